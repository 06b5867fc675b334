`timescale 1ns / 1ps

// Decision filter in open loop: threshold, recovery entry and exit, enable
module tb_filter;

    `include "checks.svh"

    logic clk = 1'b0;
    always #3.333 clk = !clk;

    ctrl_harness h (.clk(clk));

    int first;
    int count;
    int ups;
    int downs;
    int switch_edge;
    int first_down;
    bit ok;

    // Edges of the toggles after enable, as text
    function automatic string toggle_edges(input int first_toggle, input int count_toggles);
        string text;
        text = "";
        for (int i = first_toggle; i < first_toggle + count_toggles && i < h.log_count; i++)
            text = {text, $sformatf("%0d ", h.log_edge[i] - h.enable_edge)};
        return text;
    endfunction

    task automatic expect_edges(input int first_toggle, input string expected, input string what);
        string seen;
        int count_toggles;
        count_toggles = 0;
        for (int i = 0; i < expected.len(); i++)
            if (expected[i] == " ")
                count_toggles++;
        seen = toggle_edges(first_toggle, count_toggles);
        if (seen != expected)
            $display("toggle edges %s, expected %s", seen, expected);
        check(seen == expected, what);
    endtask

    initial begin
        // Threshold 6, then recovery after 24 decisions of one sign
        h.start(0);
        h.preset(0, 5, 0, 0);
        h.cycles(4);
        first = h.log_count;
        h.early = 1'b1;
        h.enable = 1'b1;
        h.cycles(40);
        expect_edges(first, "7 13 19 25 27 30 34 38 ", "steps every 6 decisions, then once a round trip after 24");
        ok = 1;
        for (int i = first; i < h.log_count; i++)
            if (h.log_fine[i] != (i == first ? 1 : h.log_fine[i - 1] + 1))
                ok = 0;
        check(ok, "every toggle moves the fine code by exactly one");
        check(h.state == 3'd1, "state TRACK while enabled");

        // Sign turns: the held up step goes out, then six decisions for a down step
        first = h.log_count;
        switch_edge = h.edge_count;
        h.early = 1'b0;
        h.cycles(30);
        ups = 0;
        first_down = -1;
        for (int i = first; i < h.log_count; i++) begin
            if (h.log_fine[i] > h.log_fine[i - 1] && first_down < 0)
                ups++;
            if (h.log_fine[i] < h.log_fine[i - 1] && first_down < 0)
                first_down = h.log_edge[i] - switch_edge;
        end
        if (ups > 1 || first_down < 7 || first_down > 8)
            $display("ups=%0d first_down=%0d", ups, first_down);
        check(ups <= 1, "at most the held up step after the sign turns");
        check(first_down == 7 || first_down == 8, "first down step after six decisions");
        ok = 1;
        for (int i = first + ups + 1; i < first + ups + 4; i++)
            if (h.log_edge[i] - h.log_edge[i - 1] != 6)
                ok = 0;
        check(ok, "tracking threshold again after the sign turns");

        // Threshold from the configuration input
        h.enable = 1'b0;
        h.track_threshold = 4'd3;
        h.preset(0, 5, 10, 0);
        h.cycles(4);
        first = h.log_count;
        h.early = 1'b1;
        h.enable = 1'b1;
        h.cycles(12);
        expect_edges(first, "4 7 10 ", "threshold 3 steps every 3 decisions");

        h.enable = 1'b0;
        h.track_threshold = 4'd0;
        h.preset(0, 5, 10, 0);
        h.cycles(4);
        first = h.log_count;
        h.enable = 1'b1;
        h.cycles(8);
        expect_edges(first, "2 4 6 ", "threshold 0 acts as 1");
        h.track_threshold = 4'd6;

        // Alternating decisions never reach the threshold
        h.enable = 1'b0;
        h.preset(0, 5, 10, 0);
        h.cycles(4);
        first = h.log_count;
        h.enable = 1'b1;
        for (int i = 0; i < 200; i++) begin
            h.early = i % 2;
            @(negedge clk);
        end
        check(h.log_count == first, "alternating decisions take no step");

        // Runs of five each way never reach six
        for (int i = 0; i < 200; i++) begin
            h.early = (i / 5) % 2;
            @(negedge clk);
        end
        check(h.log_count == first, "runs of five take no step");

        // A preset drops the request decided on the old codes
        h.enable = 1'b0;
        h.preset(0, 5, 20, 0);
        h.cycles(4);
        h.early = 1'b0;
        h.enable = 1'b1;
        while (h.dut.filter.count != -4)
            @(negedge clk);
        h.preset(0, 5, 20, 0);
        first = h.log_count;
        h.early = 1'b1;
        h.cycles(12);
        ok = 1;
        for (int i = first; i < h.log_count; i++)
            if (h.log_fine[i] < 20)
                ok = 0;
        check(ok, "no down step after a preset that met a waiting down request");

        // Disabled: no decisions
        h.enable = 1'b0;
        h.early = 1'b1;
        h.cycles(2);
        first = h.log_count;
        h.cycles(60);
        check(h.log_count == first, "no step while enable is low");
        check(h.state == 3'd0, "state IDLE while disabled");

        // Handshake
        check(h.monitor.silent_changes == 0, "codes change only with a toggle");
        check(h.monitor.close_toggles == 0, "toggles two cycles apart");
        check(h.monitor.shortest_gap == 2, "shortest toggle gap is two cycles");
        check(h.code_mismatches == 0, "next codes match the exported codes");
        finish_bench();
    end

endmodule
