`timescale 1ns / 1ps

// Closed loop around the plant with recovery runs of 8 and 24
module tb_loop;

    `include "checks.svh"

    logic clk = 1'b0;
    always #3.333 clk = !clk;

    loop_case #(.RUN(8),  .LATENCY(4)) run8 (.clk(clk));
    loop_case #(.RUN(24), .LATENCY(4)) run24 (.clk(clk));
    loop_case #(.RUN(24), .LATENCY(5)) run24_slow (.clk(clk));

    task automatic report(input string name, input int run, input int latency,
                          input int longest, input int low, input int high,
                          input int coarse_low, input int coarse_high, input int steps,
                          input int trip, input int recovery_low, input int recovery_high,
                          input int settle, input int peak);
        $display("%s: recovery_run=%0d latency=%0d round_trip=%0d longest_run=%0d fine_codes=%0d..%0d coarse=%0d..%0d steps_in_600=%0d recovery_cycles=%0d..%0d settle_cycles_max=%0d recovery_peak_fine=%0d",
                 name, run, latency, trip, longest, low, high, coarse_low, coarse_high, steps,
                 recovery_low, recovery_high, settle, peak);
    endtask

    initial begin
        wait (run8.done && run24.done && run24_slow.done);

        report("run8", 8, 4, run8.longest_run, run8.dither_low, run8.dither_high,
               run8.dither_coarse_low, run8.dither_coarse_high, run8.dither_steps,
               run8.round_trip, run8.recovery_low, run8.recovery_high, run8.settle_cycles,
               run8.recovery_peak);
        report("run24", 24, 4, run24.longest_run, run24.dither_low, run24.dither_high,
               run24.dither_coarse_low, run24.dither_coarse_high, run24.dither_steps,
               run24.round_trip, run24.recovery_low, run24.recovery_high, run24.settle_cycles,
               run24.recovery_peak);
        report("run24_slow", 24, 5, run24_slow.longest_run, run24_slow.dither_low,
               run24_slow.dither_high, run24_slow.dither_coarse_low,
               run24_slow.dither_coarse_high, run24_slow.dither_steps, run24_slow.round_trip,
               run24_slow.recovery_low, run24_slow.recovery_high, run24_slow.settle_cycles,
               run24_slow.recovery_peak);
        $display("run24: lock_cycles=%0d lock_in_dither=%0b lock_dropped=%0b lock_again=%0b swap_up=%0d:%0d swap_down=%0d:%0d drift_error_ps=%0.1f",
                 run24.lock_cycles, run24.lock_in_dither, run24.lock_dropped, run24.lock_again,
                 run24.swap_up_coarse, run24.swap_up_fine, run24.swap_down_coarse,
                 run24.swap_down_fine, run24.drift_error);

        // Plant latency as intended
        check(run24.round_trip == 4, "round trip of 4 cycles at latency 4");
        check(run24_slow.round_trip == 5, "round trip of 5 cycles at latency 5");

        // Recovery run of 8 is shorter than the dither's own runs
        check(run8.longest_run > 8, "recovery_run 8: dither runs exceed 8");
        check(run8.dither_high - run8.dither_low > 1, "recovery_run 8: dither spans more than two codes");

        // Recovery run of 24 keeps the dither on two codes
        check(run24.longest_run < 24, "recovery_run 24: dither runs stay below 24");
        check(run24.dither_low == 16 && run24.dither_high == 17, "recovery_run 24: dither on fine 16 and 17");
        check(run24.dither_coarse_low == 7 && run24.dither_coarse_high == 7, "recovery_run 24: coarse holds");
        check(run24_slow.longest_run < 24, "latency 5: dither runs stay below 24");
        check(run24_slow.dither_high - run24_slow.dither_low == 1, "latency 5: dither on two codes");

        // Phase step
        check(!run8.jump_missed && !run24.jump_missed && !run24_slow.jump_missed, "phase steps reached the plant");
        check(run24.recovery_high < 60, "phase steps recovered within 60 cycles");
        check(run24.settle_cycles < 150, "dither back on fine 16 and 17 after each phase step");

        // Lock
        check(run24.lock_in_dither, "lock asserted in dither");
        check(run24.lock_dropped, "lock cleared by the phase step");
        check(run24.lock_again, "lock asserted again after recovery");

        // Swaps while tracking a drifting target
        check(run24.swap_up_coarse == 8 && run24.swap_up_fine == 31 - 9, "swap up to coarse 8 at fine 22");
        check(run24.swap_down_coarse == 7 && run24.swap_down_fine == 9, "swap down to coarse 7 at fine 9");
        check(run24.drift_error <= 3.0 * 15.0, "error within three fine steps while drifting");

        // Handshake
        check(run8.monitor.silent_changes == 0 && run24.monitor.silent_changes == 0
              && run24_slow.monitor.silent_changes == 0, "codes change only with a toggle");
        check(run8.monitor.close_toggles == 0 && run24.monitor.close_toggles == 0
              && run24_slow.monitor.close_toggles == 0, "toggles two cycles apart");
        check(run24.monitor.unknowns == 0, "no unknown next code");

        finish_bench();
    end

endmodule
