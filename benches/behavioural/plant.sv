`timescale 1ps / 1ps

// Behavioural stand-in for the analog part of burtap, for the debugging deck
// only: retime, line, multiplexer, fine cell, detector and divider as ideal
// delays. It never gives a sign-off figure.
module burtap_plant (
    input  logic       rx_clk,
    input  logic [4:0] fine_next,
    input  logic [3:0] select_next,
    input  logic       apply_req,
    output logic       clk360,
    output logic       early,
    output logic       clk_logic
);


    // Plant parameters, plusargs in ps
    real path_ps = 300.0;
    real tau_ps = 130.0;
    real fine_step_ps = 9.0;
    real detector_offset_ps = 0.0;

    logic [4:0] fine = '0;
    logic [3:0] coarse = '0;
    logic [2:0] sync = '0;
    logic [1:0] divider = '0;
    logic       sample = 1'b0;
    real        delay_ps;

    initial begin
        void'($value$plusargs("path+%f", path_ps));
        void'($value$plusargs("tau+%f", tau_ps));
        void'($value$plusargs("step+%f", fine_step_ps));
        void'($value$plusargs("offset+%f", detector_offset_ps));
        clk360 = 1'b0;
        early = 1'b0;
        clk_logic = 1'b0;
    end

    function automatic logic [3:0] from_gray(input logic [3:0] code);
        logic [3:0] binary;
        binary[3] = code[3];
        for (int bit_index = 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index + 1] ^ code[bit_index];
        return binary;
    endfunction

    // Retime: toggle synchronised on the reference, codes taken a cycle later
    always @(posedge rx_clk) begin
        sync <= {sync[1:0], apply_req};
        if (sync[2] != sync[1]) begin
            fine <= fine_next;
            coarse <= from_gray(select_next);
        end
    end

    // Line, multiplexer and fine cell
    always @(rx_clk) begin
        delay_ps = path_ps + (coarse + 1) * tau_ps + fine * fine_step_ps;
        clk360 <= #(delay_ps) rx_clk;
    end

    // Detector, decision held from the falling edge
    always @(posedge rx_clk) begin
        #(detector_offset_ps) sample = clk360;
    end
    always @(negedge rx_clk) early <= sample;

    // Divider by four
    always @(posedge rx_clk) begin
        divider <= divider + 2'd1;
        clk_logic <= divider[1];
    end

endmodule
