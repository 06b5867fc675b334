`timescale 1ns / 1ps

// One closed loop around the plant, measured here and checked by tb_loop
module loop_case #(
    parameter int RUN = 24,
    parameter int LATENCY = 4
) (
    input logic clk
);

    localparam real FinePs = 15.0;
    localparam real CoarsePs = 140.0;
    localparam int  Ratio = 9;

    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       preset_load = 1'b0;
    logic [3:0] preset_coarse = '0;
    logic [4:0] preset_fine = '0;
    logic       force_step = 1'b0;
    logic [4:0] force_step_amount = '0;
    logic       force_step_down = 1'b0;
    logic       early;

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
    logic [3:0] state;

    burtap_ctrl #(
        .RECOVERY_RUN (RUN)
    ) dut (
        .clk               (clk),
        .rst_n             (rst_n),
        .enable            (enable),
        .start             (1'b0),
        .bist_start        (1'b0),
        .mon_start         (1'b0),
        .early             (early),
        .line_long         (1'b0),
        .mon_high          (1'b0),
        .preset_load       (preset_load),
        .preset_band       (3'd3),
        .preset_coarse     (preset_coarse),
        .preset_fine       (preset_fine),
        .preset_ratio      (5'(Ratio)),
        .force_step        (force_step),
        .force_step_amount (force_step_amount),
        .force_step_down   (force_step_down),
        .force_reselect    (1'b0),
        .track_threshold   (4'd6),
        .lock_reversals    (4'd4),
        .lol_run           (6'd0),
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
        .lol               (),
        .cal_fail          (),
        .pinned            (pinned),
        .reselect_refused  (reselect_refused),
        .reselections      (),
        .state             (state),
        .bist_done         (),
        .bist_pass         (),
        .bist_up           (),
        .bist_down         (),
        .mon_code          (),
        .mon_valid         (),
        .lock_cycles       (),
        .lock_cycles_valid ()
    );

    plant #(
        .LATENCY (LATENCY)
    ) loop_plant (
        .clk         (clk),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req),
        .early       (early)
    );

    apply_monitor monitor (
        .clk         (clk),
        .rst_n       (rst_n),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req)
    );

    // Results
    bit  done = 0;
    int  longest_run = 0;
    int  dither_low = 99;
    int  dither_high = -1;
    int  dither_coarse_low = 99;
    int  dither_coarse_high = -1;
    int  dither_steps = 0;
    int  round_trip = -1;
    int  recovery_low = 1000;
    int  recovery_high = -1;
    int  settle_cycles = -1;
    int  recovery_peak = -1;
    bit  jump_missed = 0;
    int  lock_cycles = -1;
    bit  lock_in_dither = 0;
    bit  lock_dropped = 0;
    bit  lock_again = 0;
    int  swap_up_coarse = -1;
    int  swap_up_fine = -1;
    int  swap_down_coarse = -1;
    int  swap_down_fine = -1;
    real drift_error = 0.0;

    // Decision runs and codes in the dither window
    bit   measuring = 0;
    bit   have_last = 0;
    logic last_early;
    int   run_length = 0;
    int   last_fine = -1;
    logic last_request = 1'b0;
    int   cycle = 0;
    int   request_cycle = -1;
    logic request_up;

    // Each negedge is followed by exactly one decision on the early seen here
    always @(negedge clk) begin
        cycle++;
        if (measuring) begin
            if (have_last && early == last_early)
                run_length++;
            else
                run_length = 1;
            if (run_length > longest_run)
                longest_run = run_length;
            have_last = 1;
            last_early = early;

            if (int'(code_fine) < dither_low) dither_low = code_fine;
            if (int'(code_fine) > dither_high) dither_high = code_fine;
            if (int'(code_coarse) < dither_coarse_low) dither_coarse_low = code_coarse;
            if (int'(code_coarse) > dither_coarse_high) dither_coarse_high = code_coarse;
            if (last_fine >= 0 && code_fine != last_fine)
                dither_steps++;
            last_fine = code_fine;

            // A new request was made by the decision at this cycle's edge
            if (dut.filter.step_request && !last_request && round_trip < 0) begin
                request_cycle = cycle;
                request_up = dut.filter.step_up;
            end
            if (request_cycle >= 0 && round_trip < 0 && early != request_up)
                round_trip = cycle + 1 - request_cycle;
        end
        last_request = dut.filter.step_request;
    end

    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic preset(input int coarse, input int fine);
        @(negedge clk);
        preset_coarse = 4'(coarse);
        preset_fine = 5'(fine);
        preset_load = 1'b1;
        @(negedge clk);
        preset_load = 1'b0;
    endtask

    function automatic real error_ps();
        real error;
        error = loop_plant.delay_ps - loop_plant.target_ps;
        return error < 0.0 ? -error : error;
    endfunction

    initial begin
        int elapsed;
        int start_fine;
        int settled;

        loop_plant.fine_ps = FinePs;
        loop_plant.coarse_ps = CoarsePs;

        // Lock at coarse 7, target midway between fine 16 and 17
        loop_plant.target_ps = 7 * CoarsePs + 16.5 * FinePs;
        cycles(3);
        rst_n = 1'b1;
        preset(7, 12);
        cycles(4);
        enable = 1'b1;
        for (int i = 1; i <= 300; i++) begin
            @(negedge clk);
            if (lock && lock_cycles < 0) lock_cycles = i;
        end

        measuring = 1;
        cycles(600);
        measuring = 0;
        lock_in_dither = lock;

        // Eight-step phase steps at eight dither phases
        for (int phase = 0; phase < 8; phase++) begin
            cycles(phase);
            @(negedge clk);
            force_step_amount = 5'd8;
            force_step_down = 1'b1;
            force_step = 1'b1;
            @(negedge clk);
            start_fine = loop_plant.fine;
            force_step = 1'b0;
            elapsed = 0;
            while (start_fine - loop_plant.fine < 7 && elapsed < 20) begin
                start_fine = loop_plant.fine;
                @(negedge clk);
                elapsed++;
            end
            if (elapsed >= 20) jump_missed = 1;
            elapsed = 0;
            settled = -1;
            while (error_ps() > FinePs && elapsed < 500) begin
                @(negedge clk);
                elapsed++;
                if (!lock) lock_dropped = 1;
            end
            if (elapsed < recovery_low) recovery_low = elapsed;
            if (elapsed > recovery_high) recovery_high = elapsed;
            while (elapsed < 200) begin
                @(negedge clk);
                elapsed++;
                if (!lock) lock_dropped = 1;
                if (loop_plant.fine > recovery_peak) recovery_peak = loop_plant.fine;
                if (loop_plant.fine >= 16 && loop_plant.fine <= 17) begin
                    if (settled < 0) settled = elapsed;
                end else begin
                    settled = -1;
                end
            end
            if (settled > settle_cycles) settle_cycles = settled;
            if (settled < 0) settle_cycles = 1000;
        end
        cycles(300);
        lock_again = lock;

        // Drift up through a swap at fine 31
        loop_plant.target_ps = 7 * CoarsePs + 28.5 * FinePs;
        preset(7, 28);
        cycles(200);
        repeat (480) begin
            @(negedge clk);
            loop_plant.target_ps = loop_plant.target_ps + 0.25;
            if (error_ps() > drift_error) drift_error = error_ps();
            if (swap_up_coarse < 0 && loop_plant.coarse == 8) begin
                swap_up_coarse = loop_plant.coarse;
                swap_up_fine = loop_plant.fine;
            end
        end

        // Drift down through a swap at fine 0
        loop_plant.target_ps = 8 * CoarsePs + 2.5 * FinePs;
        preset(8, 3);
        cycles(200);
        repeat (240) begin
            @(negedge clk);
            loop_plant.target_ps = loop_plant.target_ps - 0.25;
            if (error_ps() > drift_error) drift_error = error_ps();
            if (swap_down_coarse < 0 && loop_plant.coarse == 7) begin
                swap_down_coarse = loop_plant.coarse;
                swap_down_fine = loop_plant.fine;
            end
        end
        done = 1;
    end

endmodule
