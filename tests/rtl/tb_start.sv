`timescale 1ns / 1ps

// Start-up sequencer around the behavioural plant: band search, coarse search,
// fine acquisition, calibration, re-selection, a pinned relock and a loss of lock
module tb_start;

    `include "checks.svh"

    logic clk = 1'b0;
    always #3.333 clk = !clk;

    localparam int LongBand = 3;

    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       start = 1'b0;
    logic       early;
    logic       line_long = 1'b0;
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
    logic       lol;
    logic       cal_fail;
    logic       reselect_refused;
    logic [3:0] reselections;
    logic [3:0] state;
    logic [13:0] lock_cycles;
    logic       lock_cycles_valid;

    burtap_ctrl dut (
        .clk               (clk),
        .rst_n             (rst_n),
        .enable            (enable),
        .start             (start),
        .bist_start        (1'b0),
        .mon_start         (1'b0),
        .early             (early),
        .line_long         (line_long),
        .mon_high          (1'b0),
        .preset_load       (1'b0),
        .preset_band       (3'd0),
        .preset_coarse     (4'd0),
        .preset_fine       (5'd0),
        .preset_ratio      (5'd0),
        .force_step        (1'b0),
        .force_step_amount (5'd0),
        .force_step_down   (1'b0),
        .force_reselect    (1'b0),
        .track_threshold   (4'd6),
        .lock_reversals    (4'd2),
        .lol_run           (6'd16),
        .ratio_default     (5'd12),
        .fine_next         (fine_next),
        .select_next       (select_next),
        .apply_req         (apply_req),
        .band              (band),
        .mon_en            (),
        .mon_ladder        (),
        .code_band         (code_band),
        .code_coarse       (code_coarse),
        .code_fine         (code_fine),
        .code_ratio        (code_ratio),
        .ratio_valid       (ratio_valid),
        .lock              (lock),
        .lol               (lol),
        .cal_fail          (cal_fail),
        .pinned            (),
        .reselect_refused  (reselect_refused),
        .reselections      (reselections),
        .state             (state),
        .bist_done         (),
        .bist_pass         (),
        .bist_up           (),
        .bist_down         (),
        .mon_code          (),
        .mon_valid         (),
        .lock_cycles       (lock_cycles),
        .lock_cycles_valid (lock_cycles_valid)
    );

    plant loop_plant (
        .clk         (clk),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req),
        .early       (early)
    );

    // The band check reads long from LongBand up
    always @(posedge clk)
        line_long <= band >= 3'(LongBand);

    // Coarse codes probed at fine code 0, and codes loaded from calibration on;
    // sampled just after each edge, counting edges from the one that takes start
    int edge_count = 0;
    int track_edge = -1;
    string coarse_probes;
    string calibration_probes;
    logic [3:0] last_coarse;
    logic [4:0] last_fine;

    always @(posedge clk) begin
        #0.1;
        edge_count++;
        if (code_coarse !== last_coarse || code_fine !== last_fine) begin
            if (state == 4'd4 && code_fine == 5'd0)
                coarse_probes = {coarse_probes, $sformatf("%0d ", code_coarse)};
            if (state >= 4'd6 && state <= 4'd8)
                calibration_probes = {calibration_probes, $sformatf("%0d:%0d ", code_coarse, code_fine)};
        end
        if (state == 4'd1 && track_edge < 0)
            track_edge = edge_count;
        last_coarse = code_coarse;
        last_fine = code_fine;
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic cold_start(input real fine_ps, input real target_ps);
        loop_plant.fine_ps = fine_ps;
        loop_plant.coarse_ps = 140.0;
        loop_plant.target_ps = target_ps;
        rst_n = 1'b0;
        enable = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);
        coarse_probes = "";
        calibration_probes = "";
        enable = 1'b1;
        start = 1'b1;
        @(posedge clk);
        #0.2;
        edge_count = 0;
        track_edge = -1;
        @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_lock(input int limit);
        int waited;
        int lock_edge;
        waited = 0;
        while (!lock && waited < limit) begin
            @(negedge clk);
            waited++;
        end
    endtask

    initial begin
        int waited;
        int lock_edge;

        // Tap 10 early at fine 0, lock between fine 6 and 7 (15 ps steps), and
        // between 15 and 16 on tap 9, so R = 9
        cold_start(15.0, 9 * 140.0 + 6.5 * 15.0);
        wait_lock(400);
        $display("start: coarse probes %s, calibration %s, track after %0d cycles, lock after %0d",
                 coarse_probes, calibration_probes, track_edge, lock_cycles);
        check(code_band == 3'(LongBand), "band search stops at the first long band");
        check(coarse_probes == "8 10 9 ", "coarse probes 8, 10 and 9 at fine 0");
        check(calibration_probes == "8:16 8:8 8:12 8:14 8:15 9:6 ",
              "calibration acquires 15 at tap 9 and re-selects back to tap 10 at 6");
        check(code_ratio == 5'd9 && ratio_valid, "R = f' - f = 9");
        // one cycle for the start's load request, then the counts of the start-up table
        check(track_edge == 1 + 4 + 4 * 4 + 3 * 6 + 5 * 6 + 5 * 6 + 10,
              "tracking after the counts of the start-up table");
        check(lock && code_coarse == 4'd9 && (code_fine == 5'd6 || code_fine == 5'd7), "lock on tap 10 at 6 or 7");
        check(reselections == 4'd1 && !reselect_refused && !cal_fail && !lol,
              "one re-selection, no refusal, no cal_fail, no lol");
        lock_edge = edge_count;
        cycles(1);
        check(lock_cycles_valid && lock_cycles == lock_edge,
              $sformatf("LOCKTIME counts the %0d edges from start to lock", lock_edge));

        // Loss of lock: the lock point moves 400 ps earlier, 26 fine steps
        loop_plant.target_ps = loop_plant.target_ps - 400.0;
        waited = 0;
        while (!lol && waited < 400) begin
            @(negedge clk);
            waited++;
        end
        $display("lol after %0d cycles, codes %0d:%0d state %0d", waited, code_coarse, code_fine, state);
        wait_lock(600);
        $display("relock: codes %0d:%0d state %0d lock %b", code_coarse, code_fine, state, lock);
        check(lol && lock && state == 4'd1, "lol set and lock again");
        check(code_coarse == 4'd6 && (code_fine == 5'd7 || code_fine == 5'd8),
              "relock on tap 7 between 7 and 8");
        check(code_ratio == 5'd9 && !cal_fail, "ratio kept through the relock");

        // A weak fine cell: 31 steps of 3 ps can't reach tap 9, so the relock pins
        cold_start(3.0, 9 * 140.0 + 6.5 * 3.0);
        wait_lock(600);
        $display("pinned: calibration %s", calibration_probes);
        check(calibration_probes == "8:16 8:24 8:28 8:30 8:31 9:6 ",
              "calibration pins at 31 and goes back to tap 10 at 6");
        check(cal_fail && code_ratio == 5'd12 && ratio_valid, "cal_fail set and the default ratio taken");
        check(lock && code_coarse == 4'd9 && !lol && reselections == 4'd0, "lock on tap 10 with cal_fail");

        finish_bench();
    end

endmodule
