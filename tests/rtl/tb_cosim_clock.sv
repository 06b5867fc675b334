`timescale 1ps / 1ps

// The d_cosim wrapper alone, on a 7.5 ns CLK_LOGIC with EARLY and LINE_LONG low
module tb_cosim_clock;
    logic       clk_logic = 1'b0;
    logic [4:0] fine_next;
    logic [3:0] select_next;
    logic       apply_req;
    logic [2:0] band;
    logic       lock;

    burtap_cosim wrapper (
        .clk_logic   (clk_logic),
        .early       (1'b0),
        .line_long   (1'b0),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req),
        .band        (band),
        .lock        (lock)
    );

    always #3750 clk_logic = ~clk_logic;

    initial #200000 $finish;
endmodule
