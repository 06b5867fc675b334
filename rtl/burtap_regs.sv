// APB register block on PCLK. Writes to CTRL set the levels and send each
// command as a toggle, and a write to PRESET sends a preset while preset_en
// is set. The loop's codes and its status come back as held snapshots, which
// are taken into CODES, RATIO, STATUS, MONITOR and LOCKTIME when their update
// toggles arrive through the synchronisers here.
module burtap_regs (
    input  logic                    pclk,
    input  logic                    presetn,
    input  logic                    psel,
    input  logic                    penable,
    input  logic                    pwrite,
    input  logic [4:0]              paddr,
    input  logic [31:0]             pwdata,
    output logic [31:0]             prdata,
    output logic                    pready,
    output logic                    pslverr,

    // Controls and commands toward CLK_LOGIC
    output logic                    enable,
    output logic [3:0]              lock_reversals,
    output logic [5:0]              lol_run,
    output logic [3:0]              track_threshold,
    output logic [4:0]              ratio_default,
    output logic [5:0]              command_toggles,
    input  logic [5:0]              command_seen,
    output logic [2:0]              preset_band,
    output logic [3:0]              preset_coarse,
    output logic [4:0]              preset_fine,
    output logic [4:0]              preset_ratio,
    output logic [4:0]              step_amount,
    output logic                    step_down,

    // Snapshots from CLK_LOGIC
    input  logic                    codes_update,
    input  logic [17:0]             codes_held,
    input  logic                    status_update,
    input  logic [46:0]             status_held
);

    localparam logic [2:0] Ctrl = 3'd0;
    localparam logic [2:0] Preset = 3'd1;
    localparam logic [2:0] Config = 3'd2;
    localparam logic [2:0] Status = 3'd3;
    localparam logic [2:0] Codes = 3'd4;
    localparam logic [2:0] Ratio = 3'd5;
    localparam logic [2:0] Monitor = 3'd6;
    localparam logic [2:0] LockTime = 3'd7;

    // Command bits of CTRL and their toggles
    localparam int CommandStart = 0;
    localparam int CommandBist = 1;
    localparam int CommandReselect = 2;
    localparam int CommandMonitor = 3;
    localparam int CommandStep = 4;
    localparam int CommandPreset = 5;

    logic       preset_en;
    logic [2:0] word;
    logic       write;

    assign word = paddr[4:2];
    assign write = psel && penable && pwrite;
    assign pready = 1'b1;
    assign pslverr = 1'b0;

    // Command handshake
    logic [5:0] seen_sync;
    logic       busy;

    burtap_sync #(
        .WIDTH (6)
    ) seen_synchroniser (
        .clk   (pclk),
        .rst_n (presetn),
        .in    (command_seen),
        .out   (seen_sync)
    );

    assign busy = command_toggles != seen_sync;

    // Snapshot capture
    logic                    codes_pulse;
    logic                    status_pulse;
    logic [17:0]             codes;
    logic [46:0]             status;

    burtap_pulse_sync codes_synchroniser (
        .clk    (pclk),
        .rst_n  (presetn),
        .toggle (codes_update),
        .pulse  (codes_pulse),
        .seen   ()
    );

    burtap_pulse_sync status_synchroniser (
        .clk    (pclk),
        .rst_n  (presetn),
        .toggle (status_update),
        .pulse  (status_pulse),
        .seen   ()
    );

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            codes <= '0;
            status <= '0;
        end else begin
            if (codes_pulse)
                codes <= codes_held;
            if (status_pulse)
                status <= status_held;
        end
    end

    // Writes
    logic       write_ctrl;
    logic       write_preset;
    logic [5:0] issue;

    assign write_ctrl = write && word == Ctrl;
    assign write_preset = write && word == Preset;
    assign issue[CommandStart] = write_ctrl && pwdata[1];
    assign issue[CommandBist] = write_ctrl && pwdata[2];
    assign issue[CommandReselect] = write_ctrl && pwdata[3];
    assign issue[CommandMonitor] = write_ctrl && pwdata[5];
    assign issue[CommandStep] = write_ctrl && pwdata[6];
    assign issue[CommandPreset] = write_preset && preset_en;

    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) begin
            enable <= 1'b0;
            preset_en <= 1'b0;
            step_amount <= '0;
            step_down <= 1'b0;
            preset_band <= '0;
            preset_coarse <= '0;
            preset_fine <= '0;
            preset_ratio <= '0;
            lock_reversals <= 4'd2;
            lol_run <= 6'd16;
            track_threshold <= 4'd6;
            ratio_default <= 5'd12;
            command_toggles <= '0;
        end else begin
            command_toggles <= command_toggles ^ issue;
            if (write) begin
                case (word)
                    Ctrl: begin
                        enable <= pwdata[0];
                        preset_en <= pwdata[4];
                        step_amount <= pwdata[12:8];
                        step_down <= pwdata[13];
                    end
                    Preset: begin
                        preset_band <= pwdata[2:0];
                        preset_coarse <= pwdata[7:4];
                        preset_fine <= pwdata[12:8];
                        preset_ratio <= pwdata[20:16];
                    end
                    Config: begin
                        lock_reversals <= pwdata[3:0];
                        lol_run <= pwdata[13:8];
                        track_threshold <= pwdata[19:16];
                        ratio_default <= pwdata[28:24];
                    end
                    default: ;
                endcase
            end
        end
    end

    // Reads
    logic [31:0] ctrl_word;
    logic [31:0] preset_word;
    logic [31:0] config_word;
    logic [31:0] status_word;
    logic [31:0] codes_word;
    logic [31:0] ratio_word;
    logic [31:0] monitor_word;
    logic [31:0] lock_time_word;

    assign ctrl_word = {18'd0, step_down, step_amount, 3'd0, preset_en, 3'd0, enable};
    assign preset_word = {11'd0, preset_ratio, 3'd0, preset_fine, preset_coarse, 1'b0, preset_band};
    assign config_word = {3'd0, ratio_default, 4'd0, track_threshold, 2'd0, lol_run, 4'd0,
                          lock_reversals};
    assign status_word = {16'd0, status[13:6], 1'b0, busy, status[5:0]};
    assign codes_word = {19'd0, codes[11:3], 1'b0, codes[2:0]};
    assign ratio_word = {23'd0, codes[17], 3'd0, codes[16:12]};
    assign monitor_word = {3'd0, status[29:25], 3'd0, status[24:20], 7'd0, status[19], 3'd0,
                           status[18:14]};
    assign lock_time_word = {status[46], 15'd0, status[45:30]};

    always_comb begin
        case (word)
            Ctrl: prdata = ctrl_word;
            Preset: prdata = preset_word;
            Config: prdata = config_word;
            Status: prdata = status_word;
            Codes: prdata = codes_word;
            Ratio: prdata = ratio_word;
            Monitor: prdata = monitor_word;
            default: prdata = lock_time_word;
        endcase
    end

endmodule
