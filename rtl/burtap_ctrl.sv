// Loop logic of burtap on CLK_LOGIC. The sequencer runs the start-up, BIST
// and relock and decides when we track, the decision filter turns detector
// decisions into fine steps, the code controller applies steps, swaps,
// sequencer loads and register commands to the codes, and the apply handshake
// hands the next codes to retime. The lock detector watches the steps, and
// the monitor reads the phase error through the analog monitor's ladder.
module burtap_ctrl #(
    parameter int RECOVERY_RUN = 24,
    parameter int SEARCH_LOW = 6,
    parameter int SEARCH_HIGH = 11
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        bist_start,
    input  logic        mon_start,
    input  logic        early,
    input  logic        line_long,
    input  logic        mon_high,

    input  logic        preset_load,
    input  logic [2:0]  preset_band,
    input  logic [3:0]  preset_coarse,
    input  logic [4:0]  preset_fine,
    input  logic [4:0]  preset_ratio,
    input  logic        force_step,
    input  logic [4:0]  force_step_amount,
    input  logic        force_step_down,
    input  logic        force_reselect,
    input  logic [3:0]  track_threshold,
    input  logic [3:0]  lock_reversals,
    input  logic [5:0]  lol_run,
    input  logic [4:0]  ratio_default,

    output logic [4:0]  fine_next,
    output logic [3:0]  select_next,
    output logic        apply_req,
    output logic [2:0]  band,
    output logic        mon_en,
    output logic [4:0]  mon_ladder,

    output logic [2:0]  code_band,
    output logic [3:0]  code_coarse,
    output logic [4:0]  code_fine,
    output logic [4:0]  code_ratio,
    output logic        ratio_valid,
    output logic        lock,
    output logic        lol,
    output logic        cal_fail,
    output logic        pinned,
    output logic        reselect_refused,
    output logic [3:0]  reselections,
    output logic [3:0]  state,
    output logic        bist_done,
    output logic        bist_pass,
    output logic [4:0]  bist_up,
    output logic [4:0]  bist_down,
    output logic [4:0]  mon_code,
    output logic        mon_valid,
    output logic [13:0] lock_cycles,
    output logic        lock_cycles_valid
);

    logic       tracking;
    logic       hold_commands;
    logic       clear_status;
    logic       line_long_sync;
    logic       step_request;
    logic       step_up;
    logic       step_taken;
    logic       ready;
    logic       load;
    logic [3:0] coarse_load;
    logic [4:0] fine_load;
    logic       move;
    logic       move_up;
    logic       swap;
    logic       pin;
    logic       preset_done;

    logic       seq_load;
    logic [2:0] seq_band;
    logic [3:0] seq_coarse;
    logic [4:0] seq_fine;
    logic       seq_reselect;
    logic       seq_taken;
    logic       seq_ratio_write;
    logic [4:0] seq_ratio;

    logic       mon_read;
    logic       mon_busy;
    logic       mon_done;
    logic [4:0] mon_reading;

    assign band = code_band;

    // LINE_LONG comes from flip-flops clocked by TAP1
    burtap_sync #(
        .WIDTH (1)
    ) line_long_synchroniser (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (line_long),
        .out   (line_long_sync)
    );

    burtap_seq #(
        .SEARCH_LOW  (SEARCH_LOW),
        .SEARCH_HIGH (SEARCH_HIGH)
    ) sequencer (
        .clk               (clk),
        .rst_n             (rst_n),
        .enable            (enable),
        .start             (start),
        .bist_start        (bist_start),
        .mon_start         (mon_start),
        .early             (early),
        .line_long         (line_long_sync),
        .lol_run           (lol_run),
        .ratio_default     (ratio_default),
        .band              (code_band),
        .coarse            (code_coarse),
        .fine              (code_fine),
        .seq_taken         (seq_taken),
        .move              (move),
        .move_up           (move_up),
        .swap              (swap),
        .pin               (pin),
        .preset_done       (preset_done),
        .lock              (lock),
        .seq_load          (seq_load),
        .seq_band          (seq_band),
        .seq_coarse        (seq_coarse),
        .seq_fine          (seq_fine),
        .seq_reselect      (seq_reselect),
        .seq_ratio_write   (seq_ratio_write),
        .seq_ratio         (seq_ratio),
        .mon_read          (mon_read),
        .mon_busy          (mon_busy),
        .mon_done          (mon_done),
        .mon_reading       (mon_reading),
        .state             (state),
        .tracking          (tracking),
        .hold_commands     (hold_commands),
        .clear_status      (clear_status),
        .cal_fail          (cal_fail),
        .lol               (lol),
        .bist_done         (bist_done),
        .bist_pass         (bist_pass),
        .bist_up           (bist_up),
        .bist_down         (bist_down),
        .mon_code          (mon_code),
        .mon_valid         (mon_valid),
        .lock_cycles       (lock_cycles),
        .lock_cycles_valid (lock_cycles_valid)
    );

    burtap_filter #(
        .RECOVERY_RUN (RECOVERY_RUN)
    ) filter (
        .clk             (clk),
        .rst_n           (rst_n),
        .active          (tracking),
        .clear           (preset_done),
        .early           (early),
        .track_threshold (track_threshold),
        .step_taken      (step_taken),
        .step_request    (step_request),
        .step_up         (step_up)
    );

    burtap_codes codes (
        .clk               (clk),
        .rst_n             (rst_n),
        .ready             (ready),
        .hold_commands     (hold_commands),
        .clear_status      (clear_status),
        .step_request      (step_request),
        .step_up           (step_up),
        .step_taken        (step_taken),
        .seq_load          (seq_load),
        .seq_band          (seq_band),
        .seq_coarse        (seq_coarse),
        .seq_fine          (seq_fine),
        .seq_reselect      (seq_reselect),
        .seq_taken         (seq_taken),
        .seq_ratio_write   (seq_ratio_write),
        .seq_ratio         (seq_ratio),
        .preset_load       (preset_load),
        .preset_band       (preset_band),
        .preset_coarse     (preset_coarse),
        .preset_fine       (preset_fine),
        .preset_ratio      (preset_ratio),
        .force_step        (force_step),
        .force_step_amount (force_step_amount),
        .force_step_down   (force_step_down),
        .force_reselect    (force_reselect),
        .band              (code_band),
        .coarse            (code_coarse),
        .fine              (code_fine),
        .ratio             (code_ratio),
        .ratio_valid       (ratio_valid),
        .pinned            (pinned),
        .reselect_refused  (reselect_refused),
        .reselections      (reselections),
        .load              (load),
        .coarse_load       (coarse_load),
        .fine_load         (fine_load),
        .move              (move),
        .move_up           (move_up),
        .swap              (swap),
        .pin               (pin),
        .preset_done       (preset_done)
    );

    burtap_apply apply (
        .clk         (clk),
        .rst_n       (rst_n),
        .load        (load),
        .coarse_load (coarse_load),
        .fine_load   (fine_load),
        .ready       (ready),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req)
    );

    burtap_lock lock_detector (
        .clk            (clk),
        .rst_n          (rst_n),
        .active         (tracking),
        .clear          (preset_done),
        .move           (move),
        .move_up        (move_up),
        .lock_reversals (lock_reversals),
        .lock           (lock)
    );

    burtap_monitor monitor (
        .clk        (clk),
        .rst_n      (rst_n),
        .read       (mon_read),
        .comparator (mon_high),
        .mon_en     (mon_en),
        .mon_code   (mon_ladder),
        .busy       (mon_busy),
        .done       (mon_done),
        .reading    (mon_reading)
    );

endmodule
