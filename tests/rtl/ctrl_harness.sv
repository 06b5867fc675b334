`timescale 1ns / 1ps

// burtap_ctrl with stimulus, command tasks and a toggle log for open-loop benches
module ctrl_harness #(
    parameter int RUN = 24
) (
    input logic clk
);

    logic       rst_n = 1'b0;
    logic       enable = 1'b0;
    logic       early = 1'b0;
    logic       preset_load = 1'b0;
    logic [2:0] preset_band = '0;
    logic [3:0] preset_coarse = '0;
    logic [4:0] preset_fine = '0;
    logic [4:0] preset_ratio = '0;
    logic       force_step = 1'b0;
    logic [4:0] force_step_amount = '0;
    logic       force_step_down = 1'b0;
    logic       force_reselect = 1'b0;
    logic [3:0] track_threshold = 4'd6;
    logic [3:0] lock_reversals = 4'd4;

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
        .preset_band       (preset_band),
        .preset_coarse     (preset_coarse),
        .preset_fine       (preset_fine),
        .preset_ratio      (preset_ratio),
        .force_step        (force_step),
        .force_step_amount (force_step_amount),
        .force_step_down   (force_step_down),
        .force_reselect    (force_reselect),
        .track_threshold   (track_threshold),
        .lock_reversals    (lock_reversals),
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

    apply_monitor monitor (
        .clk         (clk),
        .rst_n       (rst_n),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req)
    );

    function automatic int binary_of(input logic [3:0] gray);
        logic [3:0] value;
        value[3] = gray[3];
        for (int i = 2; i >= 0; i--)
            value[i] = value[i + 1] ^ gray[i];
        return value;
    endfunction

    // Clock edges, enable and toggle log
    int   edge_count = 0;
    int   enable_edge = -1;
    int   release_edge = -1;
    logic enable_before = 1'b0;
    logic reset_before = 1'b0;

    always @(posedge clk) begin
        edge_count++;
        if (enable && !enable_before)
            enable_edge = edge_count;
        if (rst_n && !reset_before)
            release_edge = edge_count;
        enable_before = enable;
        reset_before = rst_n;
    end

    int   cycle = 0;
    int   log_count = 0;
    int   log_edge [4096];
    int   log_coarse [4096];
    int   log_fine [4096];
    int   code_mismatches = 0;
    logic last_req = 1'b0;

    always @(negedge clk) begin
        cycle++;
        if (rst_n && apply_req !== last_req && log_count < 4096) begin
            log_edge[log_count] = edge_count;
            log_coarse[log_count] = binary_of(select_next);
            log_fine[log_count] = fine_next;
            log_count++;
        end
        if (rst_n && (fine_next !== code_fine
                      || select_next !== (code_coarse ^ (code_coarse >> 1))
                      || band !== code_band))
            code_mismatches++;
        last_req = apply_req;
    end

    // Commands
    task automatic cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic start(input bit track);
        @(negedge clk);
        rst_n = 1'b0;
        enable = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(2);
        enable = track;
    endtask

    task automatic preset(input int band_code, input int coarse, input int fine, input int ratio);
        @(negedge clk);
        preset_band = 3'(band_code);
        preset_coarse = 4'(coarse);
        preset_fine = 5'(fine);
        preset_ratio = 5'(ratio);
        preset_load = 1'b1;
        @(negedge clk);
        preset_load = 1'b0;
    endtask

    task automatic step(input int amount, input bit down);
        @(negedge clk);
        force_step_amount = 5'(amount);
        force_step_down = down;
        force_step = 1'b1;
        @(negedge clk);
        force_step = 1'b0;
    endtask

    task automatic reselect();
        @(negedge clk);
        force_reselect = 1'b1;
        @(negedge clk);
        force_reselect = 1'b0;
    endtask

    function automatic bit codes_are(input int coarse, input int fine);
        return code_coarse == 4'(coarse) && code_fine == 5'(fine)
               && fine_next == 5'(fine) && select_next == 4'(coarse ^ (coarse >> 1));
    endfunction

endmodule
