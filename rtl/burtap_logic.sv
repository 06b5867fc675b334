// burtap loop logic with its APB register block. Controls cross from PCLK to
// CLK_LOGIC through two-flop synchronisers and commands through toggles,
// while PRESET and the step fields are held by the register block and taken
// when their command arrives. The codes and the status come back as held
// snapshots. The exported codes (code_band, code_coarse, code_fine,
// code_ratio) change only together with code_update and then hold for at
// least HOLD CLK_LOGIC cycles, 64 reference cycles or 107 ns at 600 MHz, so
// a controller that synchronises code_update with two flops on a clock of
// 30 MHz or more always reads one consistent set. They stay frozen during BIST.
module burtap_logic #(
    parameter int RECOVERY_RUN = 24,
    parameter int SEARCH_LOW = 6,
    parameter int SEARCH_HIGH = 11,
    parameter int HOLD = 16
) (
    input  logic        pclk,
    input  logic        presetn,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [4:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        clk_logic,
    input  logic        rst_n,
    input  logic        early,
    input  logic        line_long,
    input  logic        mon_high,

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
    output logic        code_update,
    output logic        lock,
    output logic        lol
);

    localparam int CommandStart = 0;
    localparam int CommandBist = 1;
    localparam int CommandReselect = 2;
    localparam int CommandMonitor = 3;
    localparam int CommandStep = 4;
    localparam int CommandPreset = 5;
    localparam logic [3:0] BistState = 4'd9;

    // Either reset clears both domains. A command toggle left set on PCLK while
    // CLK_LOGIC alone was reset would otherwise be taken again after release.
    logic any_rst_n;
    logic logic_rst_n;
    logic register_rst_n;

    assign any_rst_n = rst_n && presetn;

    burtap_reset_sync logic_reset (
        .clk        (clk_logic),
        .rst_n      (any_rst_n),
        .rst_n_sync (logic_rst_n)
    );

    burtap_reset_sync register_reset (
        .clk        (pclk),
        .rst_n      (any_rst_n),
        .rst_n_sync (register_rst_n)
    );

    // Register block on PCLK
    logic        enable_p;
    logic [3:0]  lock_reversals_p;
    logic [5:0]  lol_run_p;
    logic [3:0]  track_threshold_p;
    logic [4:0]  ratio_default_p;
    logic [5:0]  command_toggles;
    logic [5:0]  command_seen;
    logic [2:0]  preset_band;
    logic [3:0]  preset_coarse;
    logic [4:0]  preset_fine;
    logic [4:0]  preset_ratio;
    logic [4:0]  step_amount;
    logic        step_down;
    logic        codes_update;
    logic [17:0] codes_held;
    logic        status_update;
    logic [46:0] status_held;

    burtap_regs registers (
        .pclk            (pclk),
        .presetn         (register_rst_n),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready),
        .pslverr         (pslverr),
        .enable          (enable_p),
        .lock_reversals  (lock_reversals_p),
        .lol_run         (lol_run_p),
        .track_threshold (track_threshold_p),
        .ratio_default   (ratio_default_p),
        .command_toggles (command_toggles),
        .command_seen    (command_seen),
        .preset_band     (preset_band),
        .preset_coarse   (preset_coarse),
        .preset_fine     (preset_fine),
        .preset_ratio    (preset_ratio),
        .step_amount     (step_amount),
        .step_down       (step_down),
        .codes_update    (codes_update),
        .codes_held      (codes_held),
        .status_update   (status_update),
        .status_held     (status_held)
    );

    // Controls into CLK_LOGIC
    logic       enable;
    logic [3:0] lock_reversals;
    logic [5:0] lol_run;
    logic [3:0] track_threshold;
    logic [4:0] ratio_default;

    burtap_sync #(
        .WIDTH (20)
    ) control_synchroniser (
        .clk   (clk_logic),
        .rst_n (logic_rst_n),
        .in    ({enable_p, lock_reversals_p, lol_run_p, track_threshold_p, ratio_default_p}),
        .out   ({enable, lock_reversals, lol_run, track_threshold, ratio_default})
    );

    logic [5:0] command;

    for (genvar i = 0; i < 6; i++) begin : commands
        burtap_pulse_sync synchroniser (
            .clk    (clk_logic),
            .rst_n  (logic_rst_n),
            .toggle (command_toggles[i]),
            .pulse  (command[i]),
            .seen   (command_seen[i])
        );
    end

    // Loop logic on CLK_LOGIC
    logic [2:0]  live_band;
    logic [3:0]  live_coarse;
    logic [4:0]  live_fine;
    logic [4:0]  live_ratio;
    logic        ratio_valid;
    logic        cal_fail;
    logic        pinned;
    logic        reselect_refused;
    logic [3:0]  reselections;
    logic [3:0]  state;
    logic        bist_done;
    logic        bist_pass;
    logic [4:0]  bist_up;
    logic [4:0]  bist_down;
    logic [4:0]  mon_code;
    logic        mon_valid;
    logic [13:0] lock_cycles;
    logic        lock_cycles_valid;

    burtap_ctrl #(
        .RECOVERY_RUN (RECOVERY_RUN),
        .SEARCH_LOW   (SEARCH_LOW),
        .SEARCH_HIGH  (SEARCH_HIGH)
    ) control (
        .clk               (clk_logic),
        .rst_n             (logic_rst_n),
        .enable            (enable),
        .start             (command[CommandStart]),
        .bist_start        (command[CommandBist]),
        .mon_start         (command[CommandMonitor]),
        .early             (early),
        .line_long         (line_long),
        .mon_high          (mon_high),
        .preset_load       (command[CommandPreset]),
        .preset_band       (preset_band),
        .preset_coarse     (preset_coarse),
        .preset_fine       (preset_fine),
        .preset_ratio      (preset_ratio),
        .force_step        (command[CommandStep]),
        .force_step_amount (step_amount),
        .force_step_down   (step_down),
        .force_reselect    (command[CommandReselect]),
        .track_threshold   (track_threshold),
        .lock_reversals    (lock_reversals),
        .lol_run           (lol_run),
        .ratio_default     (ratio_default),
        .fine_next         (fine_next),
        .select_next       (select_next),
        .apply_req         (apply_req),
        .band              (band),
        .mon_en            (mon_en),
        .mon_ladder        (mon_ladder),
        .code_band         (live_band),
        .code_coarse       (live_coarse),
        .code_fine         (live_fine),
        .code_ratio        (live_ratio),
        .ratio_valid       (ratio_valid),
        .lock              (lock),
        .lol               (lol),
        .cal_fail          (cal_fail),
        .pinned            (pinned),
        .reselect_refused  (reselect_refused),
        .reselections      (reselections),
        .state             (state),
        .bist_done         (bist_done),
        .bist_pass         (bist_pass),
        .bist_up           (bist_up),
        .bist_down         (bist_down),
        .mon_code          (mon_code),
        .mon_valid         (mon_valid),
        .lock_cycles       (lock_cycles),
        .lock_cycles_valid (lock_cycles_valid)
    );

    // Snapshots
    burtap_snapshot #(
        .WIDTH (18),
        .HOLD  (HOLD)
    ) codes_snapshot (
        .clk    (clk_logic),
        .rst_n  (logic_rst_n),
        .freeze (state == BistState),
        .data   ({ratio_valid, live_ratio, live_fine, live_coarse, live_band}),
        .held   (codes_held),
        .update (codes_update)
    );

    assign code_band = codes_held[2:0];
    assign code_coarse = codes_held[6:3];
    assign code_fine = codes_held[11:7];
    assign code_ratio = codes_held[16:12];
    assign code_update = codes_update;

    burtap_snapshot #(
        .WIDTH (47),
        .HOLD  (HOLD)
    ) status_snapshot (
        .clk    (clk_logic),
        .rst_n  (logic_rst_n),
        .freeze (1'b0),
        .data   ({lock_cycles_valid, lock_cycles, 2'b00, bist_down, bist_up, mon_valid, mon_code,
                  reselections, state, bist_pass, bist_done, reselect_refused, cal_fail, lol,
                  lock}),
        .held   (status_held),
        .update (status_update)
    );

endmodule
