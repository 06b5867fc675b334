`timescale 1ns / 1ps

// Reset test of burtap_logic: every output bit known on every cycle after reset
module tb_reset;

    `include "checks.svh"

    logic clk_logic = 1'b0;
    logic pclk = 1'b0;
    logic clocks_on = 1'b0;

    // PCLK and CLK_LOGIC are unrelated on purpose
    always #3.333 clk_logic = clocks_on ? !clk_logic : 1'b0;
    always #5.119 pclk = clocks_on ? !pclk : 1'b0;

    logic        rst_n = 1'b1;
    logic        presetn = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        early = 1'b0;
    logic        line_long = 1'b0;
    logic        mon_high = 1'b0;

    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic [4:0]  fine_next;
    logic [3:0]  select_next;
    logic        apply_req;
    logic [2:0]  band;
    logic        mon_en;
    logic [4:0]  mon_ladder;
    logic [2:0]  code_band;
    logic [3:0]  code_coarse;
    logic [4:0]  code_fine;
    logic [4:0]  code_ratio;
    logic        code_update;
    logic        lock;
    logic        lol;

    burtap_logic dut (
        .pclk        (pclk),
        .presetn     (presetn),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .clk_logic   (clk_logic),
        .rst_n       (rst_n),
        .early       (early),
        .line_long   (line_long),
        .mon_high    (mon_high),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req),
        .band        (band),
        .mon_en      (mon_en),
        .mon_ladder  (mon_ladder),
        .code_band   (code_band),
        .code_coarse (code_coarse),
        .code_fine   (code_fine),
        .code_ratio  (code_ratio),
        .code_update (code_update),
        .lock        (lock),
        .lol         (lol)
    );

    logic [74:0] outputs;
    assign outputs = {prdata, pready, pslverr, fine_next, select_next, apply_req, band, mon_en,
                      mon_ladder, code_band, code_coarse, code_fine, code_ratio, code_update,
                      lock, lol};

    function automatic int unknown_bits();
        int count;
        count = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                count++;
        return count;
    endfunction

    // Unknown output bits, counted at every edge of either clock once released
    int  unknown_outputs = 0;
    int  sampled_edges = 0;
    bit  counting = 0;

    logic [15:0] states_seen = '0;

    always @(negedge clk_logic) begin
        if (counting && !$isunknown(dut.state))
            states_seen[dut.state] = 1'b1;
    end

    always @(negedge clk_logic or negedge pclk) begin
        if (counting) begin
            unknown_outputs += unknown_bits();
            sampled_edges++;
        end
    end

    // APB master with random traffic
    int seed = 7;

    task automatic apb_write(input logic [4:0] address, input logic [31:0] data);
        @(posedge pclk);
        psel <= 1'b1;
        pwrite <= 1'b1;
        paddr <= address;
        pwdata <= data;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
    endtask

    task automatic apb_read(input logic [4:0] address);
        @(posedge pclk);
        psel <= 1'b1;
        pwrite <= 1'b0;
        paddr <= address;
        @(posedge pclk);
        penable <= 1'b1;
        @(posedge pclk);
        psel <= 1'b0;
        penable <= 1'b0;
    endtask

    // Detector, band check and comparator at random
    always @(posedge clk_logic) begin
        early <= $random(seed) % 2 != 0;
        line_long <= $random(seed) % 8 == 0;
        mon_high <= $random(seed) % 2 != 0;
    end

    task automatic expect_reset_values(input string when);
        check(unknown_bits() == 0, {"no unknown output ", when});
        check({fine_next, select_next, apply_req, band, mon_en, mon_ladder, code_band, code_coarse,
               code_fine, code_ratio, code_update, lock, lol} === '0,
              {"every loop output at its reset value ", when});
    endtask

    initial begin
        int choice;
        int address;
        int data;

        // Asynchronous reset with no clock
        #1 rst_n = 1'b0;
        presetn = 1'b0;
        #1 expect_reset_values("after reset without a clock");

        // Clocks running in reset
        clocks_on = 1'b1;
        repeat (5) @(negedge clk_logic);
        expect_reset_values("with the clocks running in reset");

        // Release, then random register traffic with every command
        @(negedge pclk);
        presetn = 1'b1;
        @(negedge clk_logic);
        rst_n = 1'b1;
        counting = 1;
        repeat (3) @(negedge pclk);
        apb_write(5'h08, 32'h0c06_1002);
        apb_write(5'h00, 32'h0000_0013);
        apb_write(5'h04, 32'h000a_1b96);
        apb_write(5'h00, 32'h0000_0003);
        for (int i = 0; i < 600; i++) begin
            choice = $urandom(seed) % 16;
            data = $urandom(seed);
            address = ($urandom(seed) % 8) * 4;
            case (choice)
                0: apb_write(5'h00, 32'h0000_0013);
                1: apb_write(5'h00, 32'h0000_0015);
                2: apb_write(5'h00, 32'h0000_0019);
                3: apb_write(5'h00, 32'h0000_0031);
                4: apb_write(5'h00, 32'h0000_0351 | (data & 32'h0000_2000));
                5: apb_write(5'h04, data & 32'h001f_1ff7);
                6: apb_write(5'h00, 32'h0000_0000);
                7: apb_write(5'h00, 32'h0000_0011);
                default: apb_read(5'(address));
            endcase
            repeat ($urandom(seed) % 40) @(posedge clk_logic);
        end
        check(unknown_outputs == 0, "no unknown output bit after release");
        check(states_seen[9:0] == 10'h3ff, "every sequencer state visited");

        // Asynchronous reset in the middle of a cycle
        #1 rst_n = 1'b0;
        presetn = 1'b0;
        #0.1 expect_reset_values("right after an asynchronous reset");
        repeat (3) @(negedge clk_logic);
        expect_reset_values("held in reset");
        rst_n = 1'b1;
        presetn = 1'b1;
        repeat (20) @(negedge clk_logic);
        check(unknown_bits() == 0, "no unknown output after the second release");

        $display("UNKNOWN outputs=%0d edges=%0d states_seen=%b", unknown_outputs, sampled_edges,
                 states_seen);
        finish_bench();
    end

endmodule
