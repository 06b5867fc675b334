`timescale 1ns / 1ps

// Code controller: swaps, pins, preset, forced steps and re-selection
module tb_codes;

    `include "checks.svh"

    logic clk = 1'b0;
    always #3.333 clk = !clk;

    ctrl_harness h (.clk(clk));

    int first;

    // Applied codes of the toggles since first, as text
    function automatic string applied(input int first_toggle);
        string text;
        text = "";
        for (int i = first_toggle; i < h.log_count; i++)
            text = {text, $sformatf("%0d:%0d ", h.log_coarse[i], h.log_fine[i])};
        return text;
    endfunction

    task automatic expect_applied(input string expected, input string what);
        string seen;
        seen = applied(first);
        if (seen != expected)
            $display("applied %s, expected %s", seen, expected);
        check(seen == expected, what);
    endtask

    // Track with a fixed decision until the given number of toggles
    task automatic track(input bit early, input int toggles);
        int waited;
        h.early = early;
        h.enable = 1'b1;
        waited = 0;
        while (h.log_count < first + toggles && waited < 200) begin
            @(negedge clk);
            waited++;
        end
        h.enable = 1'b0;
        h.cycles(3);
    endtask

    task automatic load(input int coarse, input int fine, input int ratio);
        h.enable = 1'b0;
        h.preset(2, coarse, fine, ratio);
        h.cycles(4);
        first = h.log_count;
    endtask

    task automatic force_step(input int amount, input bit down);
        h.step(amount, down);
        h.cycles(4);
    endtask

    task automatic reselect();
        h.reselect();
        h.cycles(4);
    endtask

    initial begin
        h.start(0);

        // Preset
        first = h.log_count;
        h.preset(5, 9, 21, 11);
        h.cycles(4);
        expect_applied("9:21 ", "preset applied with one toggle");
        check(h.code_band == 3'd5 && h.band == 3'd5, "preset band on the line");
        check(h.code_coarse == 4'd9 && h.code_fine == 5'd21, "preset coarse and fine");
        check(h.code_ratio == 5'd11 && h.ratio_valid, "preset ratio sets ratio_valid");
        check(h.select_next == 4'b1101, "select is the Gray code of coarse 9");
        first = h.log_count;
        h.preset(5, 9, 21, 0);
        h.cycles(4);
        expect_applied("9:21 ", "preset with unchanged codes still applies");
        check(!h.ratio_valid && h.code_ratio == 5'd0, "preset ratio 0 clears ratio_valid");

        // Swap up at 31 to 31 - R, and down at 0 to R
        load(5, 29, 9);
        track(1'b1, 4);
        expect_applied("5:30 5:31 6:22 6:23 ", "swap up at fine 31 to coarse 6, fine 22");
        load(5, 2, 9);
        track(1'b0, 4);
        expect_applied("5:1 5:0 4:9 4:8 ", "swap down at fine 0 to coarse 4, fine 9");
        load(7, 31, 31);
        track(1'b1, 1);
        expect_applied("8:0 ", "swap up with ratio 31 lands on fine 0");
        check(!h.pinned, "no pin on a swap");

        // Gray select on every coarse code
        for (int coarse = 0; coarse < 16; coarse++) begin
            load(coarse, 16, 9);
            check(h.select_next == 4'(coarse ^ (coarse >> 1)), $sformatf("Gray select for coarse %0d", coarse));
        end

        // Pins without a ratio and at the ends of the coarse range
        load(5, 30, 0);
        track(1'b1, 1);
        h.early = 1'b1;
        h.enable = 1'b1;
        h.cycles(60);
        h.enable = 1'b0;
        expect_applied("5:31 ", "no swap up without ratio_valid");
        check(h.pinned, "pinned at fine 31 without ratio_valid");
        first = h.log_count;
        track(1'b0, 1);
        expect_applied("5:30 ", "step down leaves the pin");
        check(!h.pinned, "pinned clears on the next step");

        load(5, 1, 0);
        h.early = 1'b0;
        h.enable = 1'b1;
        h.cycles(60);
        h.enable = 1'b0;
        expect_applied("5:0 ", "no swap down without ratio_valid");
        check(h.pinned, "pinned at fine 0 without ratio_valid");

        load(15, 30, 9);
        h.early = 1'b1;
        h.enable = 1'b1;
        h.cycles(60);
        h.enable = 1'b0;
        expect_applied("15:31 ", "no swap above coarse 15");
        check(h.pinned, "pinned at coarse 15");

        load(0, 1, 9);
        h.early = 1'b0;
        h.enable = 1'b1;
        h.cycles(60);
        h.enable = 1'b0;
        expect_applied("0:0 ", "no swap below coarse 0");
        check(h.pinned, "pinned at coarse 0");
        load(0, 1, 9);
        check(!h.pinned, "preset clears the pin");

        // Forced steps
        load(5, 10, 9);
        force_step(8, 1'b0);
        force_step(8, 1'b1);
        force_step(20, 1'b1);
        force_step(31, 1'b0);
        force_step(5, 1'b0);
        force_step(0, 1'b1);
        force_step(3, 1'b1);
        expect_applied("5:18 5:10 5:0 5:31 5:28 ", "forced steps saturate without a swap");

        // Re-selection, both ways possible: up for fine 16 and above
        load(5, 20, 9);
        reselect();
        expect_applied("6:11 ", "reselect up from fine 20");
        load(5, 16, 9);
        reselect();
        expect_applied("6:7 ", "reselect up from fine 16");
        load(5, 15, 9);
        reselect();
        expect_applied("4:24 ", "reselect down from fine 15");
        load(5, 10, 9);
        reselect();
        expect_applied("4:19 ", "reselect down from fine 10");
        check(!h.reselect_refused, "accepted reselect raises no refusal");

        // Re-selection, one way possible
        load(5, 5, 9);
        reselect();
        expect_applied("4:14 ", "reselect down when fine is below R");
        load(5, 25, 9);
        reselect();
        expect_applied("6:16 ", "reselect up when fine + R passes 31");
        load(15, 10, 9);
        reselect();
        expect_applied("14:19 ", "reselect down at coarse 15");
        load(0, 20, 9);
        reselect();
        expect_applied("1:11 ", "reselect up at coarse 0");

        // Refusals
        load(5, 20, 0);
        reselect();
        expect_applied("", "no reselect without ratio_valid");
        check(h.reselect_refused, "refused without ratio_valid");
        load(5, 15, 20);
        reselect();
        expect_applied("", "no reselect outside the overlap");
        check(h.reselect_refused, "refusal held over a preset");
        load(5, 12, 20);
        reselect();
        expect_applied("", "no reselect outside the overlap");
        check(h.reselect_refused, "refused outside the overlap");
        load(15, 25, 9);
        reselect();
        expect_applied("", "no reselect at coarse 15 with fine + R above 31");
        load(0, 5, 9);
        reselect();
        expect_applied("", "no reselect at coarse 0 with fine below R");
        check(h.reselect_refused, "refused at the ends of the coarse range");
        load(5, 20, 9);
        reselect();
        expect_applied("6:11 ", "reselect accepted after refusals");
        check(!h.reselect_refused, "accepted reselect clears the refusal");

        // Commands that arrive while the handshake is busy wait their turn
        load(5, 10, 9);
        h.preset(3, 6, 12, 9);
        h.step(4, 1'b0);
        h.reselect();
        h.cycles(10);
        expect_applied("6:12 6:16 7:7 ", "preset, step and reselect in consecutive cycles");
        check(h.code_band == 3'd3, "band from the preset");

        check(h.monitor.silent_changes == 0, "codes change only with a toggle");
        check(h.monitor.close_toggles == 0, "toggles two cycles apart");
        check(h.code_mismatches == 0, "next codes match the exported codes");
        finish_bench();
    end

endmodule
