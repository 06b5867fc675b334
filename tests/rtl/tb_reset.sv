`timescale 1ns / 1ps

// Reset test: fails on any unknown or floating output bit
module tb_reset;

    `include "checks.svh"

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    always #3.333 clk = clock_on ? !clk : 1'b0;

    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       early = 1'b0;
    logic       preset_load = 1'b0;
    logic       force_step = 1'b0;
    logic       force_reselect = 1'b0;
    logic [4:0] fine_next;
    logic [3:0] select_next;
    logic       apply_req;
    logic [2:0] band;
    logic [2:0] code_band;
    logic [3:0] code_coarse;
    logic [4:0] code_fine;
    logic [4:0] code_ratio;
    logic       ratio_valid;
    logic       lock;
    logic       pinned;
    logic       reselect_refused;
    logic [2:0] state;

    burtap_ctrl dut (
        .clk               (clk),
        .rst_n             (rst_n),
        .enable            (enable),
        .early             (early),
        .line_long         (1'b0),
        .preset_load       (preset_load),
        .preset_band       (3'd6),
        .preset_coarse     (4'd12),
        .preset_fine       (5'd27),
        .preset_ratio      (5'd10),
        .force_step        (force_step),
        .force_step_amount (5'd3),
        .force_step_down   (1'b0),
        .force_reselect    (force_reselect),
        .track_threshold   (4'd6),
        .lock_reversals    (4'd4),
        .fine_next         (fine_next),
        .select_next       (select_next),
        .apply_req         (apply_req),
        .band              (band),
        .code_band         (code_band),
        .code_coarse       (code_coarse),
        .code_fine         (code_fine),
        .code_ratio        (code_ratio),
        .ratio_valid       (ratio_valid),
        .lock              (lock),
        .pinned            (pinned),
        .reselect_refused  (reselect_refused),
        .state             (state)
    );

    logic [36:0] outputs;
    assign outputs = {fine_next, select_next, apply_req, band, code_band, code_coarse, code_fine,
                      code_ratio, ratio_valid, lock, pinned, reselect_refused, state};

    int unknown_cycles = 0;
    int seed = 7;

    function automatic bit known();
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                return 0;
        return 1;
    endfunction

    task automatic expect_reset_values(input string when);
        check(known(), {"no unknown output ", when});
        check(outputs === 37'd0, {"every output at its reset value ", when});
    endtask

    initial begin
        // Asynchronous reset with no clock
        #1 rst_n = 1'b0;
        #1 expect_reset_values("after reset without a clock");

        // Clock running in reset
        clock_on = 1'b1;
        repeat (5) @(negedge clk);
        expect_reset_values("with the clock running in reset");

        // Release, then track, preset and force with random decisions
        rst_n = 1'b1;
        @(negedge clk);
        check(known() && apply_req === 1'b1 && fine_next === 5'd0 && select_next === 4'd0,
              "one toggle with the reset codes after release");
        enable = 1'b1;
        for (int i = 0; i < 400; i++) begin
            early = $random(seed) % 2 != 0;
            preset_load = i == 20;
            force_step = i == 200;
            force_reselect = i == 250;
            @(negedge clk);
            if (!known()) unknown_cycles++;
        end
        check(unknown_cycles == 0, "no unknown output in 400 cycles after release");
        check(code_band === 3'd6 && ratio_valid === 1'b1, "preset taken");

        // Asynchronous reset in the middle of a cycle
        #1 rst_n = 1'b0;
        #0.1 expect_reset_values("right after an asynchronous reset");
        repeat (3) @(negedge clk);
        expect_reset_values("held in reset");
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        check(known(), "no unknown output after the second release");

        finish_bench();
    end

endmodule
