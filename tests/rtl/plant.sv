`timescale 1ns / 1ps

// Behavioural loop plant: delay from the applied codes, early while short of target
module plant #(
    parameter int LATENCY = 4
) (
    input  logic       clk,
    input  logic [4:0] fine_next,
    input  logic [3:0] select_next,
    input  logic       apply_req,
    output logic       early
);

    // LATENCY counts from the decision that requests a step to the first
    // decision that sees it, and tb_loop measures it
    localparam int Depth = LATENCY - 2;

    real fine_ps = 15.0;
    real coarse_ps = 140.0;
    real target_ps = 1000.0;

    int  coarse = 0;
    int  fine = 0;
    real delay_ps = 0.0;
    real seen_ps [Depth];
    logic last_req = 1'b0;

    initial early = 1'b0;

    function automatic int binary_of(input logic [3:0] gray);
        logic [3:0] value;
        value[3] = gray[3];
        for (int i = 2; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    always @(posedge clk) begin
        if (apply_req !== last_req) begin
            last_req = apply_req;
            coarse = binary_of(select_next);
            fine = fine_next;
        end
        delay_ps = coarse * coarse_ps + fine * fine_ps;

        for (int i = Depth - 1; i > 0; i--)
            seen_ps[i] = seen_ps[i - 1];
        seen_ps[0] = delay_ps;

        early <= seen_ps[Depth - 1] < target_ps;
    end

endmodule
