`timescale 1ns / 1ps

// Lock detector in open loop with steps of chosen directions
module tb_lock;

    `include "checks.svh"

    logic clk = 1'b0;
    always #3.333 clk = !clk;

    ctrl_harness h (.clk(clk));

    // Decisions alternate between steps, so the count stays near zero
    int mode = 0;

    always @(negedge clk)
        case (mode)
            1: h.early = 1'b1;
            2: h.early = 1'b0;
            default: h.early = !h.early;
        endcase

    task automatic filter_step(input bit up);
        int waited;
        mode = up ? 1 : 2;
        waited = 0;
        while (h.dut.filter.step_request == 1'b0 && waited < 20) begin
            @(negedge clk);
            waited++;
        end
        mode = 0;
        h.cycles(4);
    endtask

    task automatic steps(input string directions);
        for (int i = 0; i < directions.len(); i++)
            filter_step(directions[i] == "u");
    endtask

    initial begin
        h.start(0);
        h.preset(0, 5, 16, 9);
        h.cycles(4);
        h.enable = 1'b1;
        h.cycles(2);
        check(!h.lock, "no lock at the start of tracking");

        // Four reversals
        steps("udud");
        check(!h.lock, "three reversals are not lock");
        steps("u");
        h.cycles(2);
        check(h.lock, "lock after four reversals");
        steps("d");
        h.cycles(2);
        check(h.lock, "lock held while dithering");

        // Two steps in one direction
        steps("d");
        h.cycles(2);
        check(!h.lock, "two down steps clear lock");
        steps("udu");
        h.cycles(2);
        check(!h.lock, "three reversals after the clear are not lock");
        steps("d");
        h.cycles(2);
        check(h.lock, "lock again after four reversals");

        // Disable and preset clear the count
        h.enable = 1'b0;
        h.cycles(3);
        check(!h.lock, "lock low while disabled");
        h.enable = 1'b1;
        steps("ud");
        h.cycles(2);
        check(!h.lock, "count restarts after disable");
        steps("udu");
        h.cycles(2);
        check(h.lock, "lock after four reversals from restart");
        h.preset(0, 5, 16, 9);
        h.cycles(4);
        check(!h.lock, "preset clears lock");

        // Threshold from the configuration input
        h.lock_reversals = 4'd2;
        steps("ud");
        h.cycles(2);
        check(!h.lock, "one reversal with lock_reversals 2");
        steps("u");
        h.cycles(2);
        check(h.lock, "two reversals with lock_reversals 2");
        h.lock_reversals = 4'd4;

        // A swap counts as a step in its direction
        h.enable = 1'b0;
        h.preset(0, 5, 30, 9);
        h.cycles(4);
        h.enable = 1'b1;
        steps("udu");
        check(h.code_coarse == 4'd5 && h.code_fine == 5'd31, "at fine 31 before the swap");
        steps("u");
        check(h.code_coarse == 4'd6 && h.code_fine == 5'd22, "swap up taken");
        h.cycles(2);
        check(!h.lock, "swap after an up step is two ups");
        steps("dudu");
        h.cycles(2);
        check(h.lock, "lock with reversals after the swap");

        // A swap right after a step the other way is a reversal. The
        // re-selection moves the code to the end without a step.
        h.lock_reversals = 4'd1;
        h.enable = 1'b0;
        h.preset(0, 6, 16, 16);
        h.cycles(4);
        h.enable = 1'b1;
        steps("d");
        h.reselect();
        h.cycles(4);
        check(h.code_coarse == 4'd5 && h.code_fine == 5'd31, "reselect down to fine 31");
        check(!h.lock, "one step is no reversal");
        steps("u");
        check(h.code_coarse == 4'd6 && h.code_fine == 5'd15, "swap up to coarse 6, fine 15");
        h.cycles(2);
        check(h.lock, "swap up after a down step is a reversal");

        h.enable = 1'b0;
        h.preset(0, 4, 15, 16);
        h.cycles(4);
        h.enable = 1'b1;
        steps("u");
        h.reselect();
        h.cycles(4);
        check(h.code_coarse == 4'd5 && h.code_fine == 5'd0, "reselect up to fine 0");
        check(!h.lock, "one step is no reversal");
        steps("d");
        check(h.code_coarse == 4'd4 && h.code_fine == 5'd16, "swap down to coarse 4, fine 16");
        h.cycles(2);
        check(h.lock, "swap down after an up step is a reversal");
        h.lock_reversals = 4'd4;

        check(h.monitor.silent_changes == 0, "codes change only with a toggle");
        check(h.monitor.close_toggles == 0, "toggles two cycles apart");
        finish_bench();
    end

endmodule
