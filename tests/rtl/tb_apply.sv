`timescale 1ns / 1ps

// Apply handshake: first toggle, spacing, and no command lost or doubled
module tb_apply;

    `include "checks.svh"

    logic clk = 1'b0;
    always #3.333 clk = !clk;

    ctrl_harness h (.clk(clk));

    int seed = 11;
    int first;
    int expected_fine;
    int expected_count;
    int expected [256];
    int amount;
    int gap;
    int ups;
    int downs;
    int others;
    bit down;
    bit ok;

    initial begin
        // One toggle after reset, with the reset codes
        h.start(0);
        h.cycles(10);
        check(h.log_count == 1, "one toggle after reset");
        check(h.log_coarse[0] == 0 && h.log_fine[0] == 0, "reset codes applied");
        check(h.log_edge[0] == h.release_edge, "toggle on the first edge after release");

        // Random forced steps, three to eight cycles apart
        h.preset(0, 5, 16, 0);
        h.cycles(4);
        first = h.log_count;
        expected_fine = 16;
        expected_count = 0;
        for (int i = 0; i < 200; i++) begin
            amount = $unsigned($random(seed)) % 4;
            down = $random(seed) % 2 != 0;
            if (expected_fine - amount < 2) down = 1'b0;
            if (expected_fine + amount > 29) down = 1'b1;
            h.step(amount, down);
            expected_fine = down ? expected_fine - amount : expected_fine + amount;
            if (amount != 0) begin
                expected[expected_count] = expected_fine;
                expected_count++;
            end
            gap = $unsigned($random(seed)) % 6;
            h.cycles(1 + gap);
        end
        h.cycles(4);
        ok = h.log_count - first == expected_count;
        for (int i = 0; i < expected_count && ok; i++)
            if (h.log_fine[first + i] != expected[i])
                ok = 0;
        check(ok, "every forced step applied once and in order");
        check(h.code_fine == 5'(expected_fine), "fine code after 200 forced steps");

        // Recovery steps once a round trip, with a forced step and a preset in between
        h.preset(0, 5, 0, 0);
        h.cycles(4);
        first = h.log_count;
        h.early = 1'b1;
        h.enable = 1'b1;
        h.cycles(50);
        h.step(5, 1'b1);
        h.cycles(5);
        h.preset(0, 5, 30, 0);
        h.cycles(5);
        h.enable = 1'b0;
        h.cycles(4);
        ups = 0;
        downs = 0;
        others = 0;
        for (int i = first + 1; i < h.log_count; i++) begin
            if (h.log_fine[i] == h.log_fine[i - 1] + 1)
                ups++;
            else if (h.log_fine[i] == h.log_fine[i - 1] - 5)
                downs++;
            else
                others++;
        end
        $display("recovery steps %0d, forced steps %0d, others %0d", ups, downs, others);
        check(downs == 1, "forced step applied once among recovery steps");
        check(others == 1, "preset applied once among recovery steps");
        check(ups >= 9, "recovery steps once a round trip");
        check(h.monitor.shortest_gap == 2, "shortest toggle gap is two cycles");

        check(h.monitor.silent_changes == 0, "codes change only with a toggle");
        check(h.monitor.close_toggles == 0, "toggles two cycles apart");
        check(h.monitor.unknowns == 0, "no unknown next code");
        check(h.code_mismatches == 0, "next codes match the exported codes");
        finish_bench();
    end

endmodule
