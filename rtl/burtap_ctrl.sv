// Loop logic of burtap on CLK_LOGIC. The sequencer decides when we track,
// the decision filter turns detector decisions into fine steps, the code
// controller applies steps, swaps and register commands to the codes, and
// the apply handshake hands the next codes to retime. The lock detector
// watches the steps.
module burtap_ctrl #(
    parameter int RECOVERY_RUN = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       early,
    input  logic       line_long,

    input  logic       preset_load,
    input  logic [2:0] preset_band,
    input  logic [3:0] preset_coarse,
    input  logic [4:0] preset_fine,
    input  logic [4:0] preset_ratio,
    input  logic       force_step,
    input  logic [4:0] force_step_amount,
    input  logic       force_step_down,
    input  logic       force_reselect,
    input  logic [3:0] track_threshold,
    input  logic [3:0] lock_reversals,

    output logic [4:0] fine_next,
    output logic [3:0] select_next,
    output logic       apply_req,
    output logic [2:0] band,
    output logic [2:0] code_band,
    output logic [3:0] code_coarse,
    output logic [4:0] code_fine,
    output logic [4:0] code_ratio,
    output logic       ratio_valid,
    output logic       lock,
    output logic       pinned,
    output logic       reselect_refused,
    output logic [2:0] state
);

    logic       tracking;
    logic       step_request;
    logic       step_up;
    logic       step_taken;
    logic       ready;
    logic       load;
    logic [3:0] coarse_load;
    logic [4:0] fine_load;
    logic       move;
    logic       move_up;
    logic       preset_done;

    assign band = code_band;

    burtap_seq sequencer (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (enable),
        .state    (state),
        .tracking (tracking)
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
        .step_request      (step_request),
        .step_up           (step_up),
        .step_taken        (step_taken),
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
        .load              (load),
        .coarse_load       (coarse_load),
        .fine_load         (fine_load),
        .move              (move),
        .move_up           (move_up),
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

endmodule
