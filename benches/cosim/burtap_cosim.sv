// ngspice instance, vectors most significant bit first:
// alogic [clk_logic early line_long] [fn4 fn3 fn2 fn1 fn0 sn3 sn2 sn1 sn0 apply_req band2 band1 band0 lock] logic
// .model logic d_cosim simulation="ivlng" sim_args=["burtap_cosim.vvp" "+schedule+schedule.txt" "+log+logic.log"] delay=10p
// ngspice takes "=" inside sim_args for a parameter assignment, so the file
// names follow a "+": +schedule+NAME and +log+NAME. A direct vvp run also
// takes +schedule=NAME and +log=NAME. Names must be lower case, because
// ngspice lowers the case of the netlist.

`timescale 1ps / 1ps

// burtap_ctrl for d_cosim, with its reset, enable and register commands
// driven from a schedule file
module burtap_cosim (
    input  logic       clk_logic,
    input  logic       early,
    input  logic       line_long,
    output logic [4:0] fine_next,
    output logic [3:0] select_next,
    output logic       apply_req,
    output logic [2:0] band,
    output logic       lock
);

    // Reset for cycles 0 to 3 and enable from cycle 8, so that a preset
    // scheduled at cycle 4 is applied before tracking starts
    localparam int ResetCycles = 4;
    localparam int EnableCycle = 8;
    localparam int MaxEvents = 256;

    localparam int KindPreset = 1;
    localparam int KindStep = 2;
    localparam int KindReselect = 3;

    // Two reversals, up then down then up, only come from the dither
    logic [3:0] lock_reversals = 4'd2;
    logic       rst_n = 1'b1;
    logic       enable = 1'b0;
    logic       preset_load = 1'b0;
    logic [2:0] preset_band = '0;
    logic [3:0] preset_coarse = '0;
    logic [4:0] preset_fine = '0;
    logic [4:0] preset_ratio = '0;
    logic       force_step = 1'b0;
    logic [4:0] force_step_amount = '0;
    logic       force_step_down = 1'b0;
    logic       force_reselect = 1'b0;

    logic [2:0] code_band;
    logic [3:0] code_coarse;
    logic [4:0] code_fine;
    logic [4:0] code_ratio;
    logic       ratio_valid;
    logic       pinned;
    logic       reselect_refused;
    logic [2:0] state;

    burtap_ctrl dut (
        .clk               (clk_logic),
        .rst_n             (rst_n),
        .enable            (enable),
        .early             (early),
        .line_long         (line_long),
        .preset_load       (preset_load),
        .preset_band       (preset_band),
        .preset_coarse     (preset_coarse),
        .preset_fine       (preset_fine),
        .preset_ratio      (preset_ratio),
        .force_step        (force_step),
        .force_step_amount (force_step_amount),
        .force_step_down   (force_step_down),
        .force_reselect    (force_reselect),
        .track_threshold   (4'd6),
        .lock_reversals    (lock_reversals),
        .fine_next         (fine_next),
        .select_next       (select_next),
        .apply_req         (apply_req),
        .band              (band),
        .code_band         (code_band),
        .code_coarse       (code_coarse),
        .code_fine         (code_fine),
        .code_ratio        (code_ratio),
        .ratio_valid       (ratio_valid),
        .lock              (lock),
        .pinned            (pinned),
        .reselect_refused  (reselect_refused),
        .state             (state)
    );

    // Schedule
    int    event_count = 0;
    int    event_cycle [MaxEvents];
    int    event_kind [MaxEvents];
    int    event_value [MaxEvents][4];
    int    log_file;
    string schedule_name;
    int    reversals;
    string log_name;

    task automatic read_schedule(input string name);
        int    file;
        int    fields;
        int    cycle;
        int    values [4];
        string kind;
        string line;
        string direction;

        file = $fopen(name, "r");
        if (file == 0)
            $fatal(1, "cannot open schedule %s", name);
        while (!$feof(file) && event_count < MaxEvents) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            fields = $sscanf(line, "%d %s", cycle, kind);
            if (fields < 2)
                continue;
            event_cycle[event_count] = cycle;
            if (kind == "preset") begin
                fields = $sscanf(line, "%d %s %d %d %d %d", cycle, kind,
                                 values[0], values[1], values[2], values[3]);
                if (fields != 6)
                    $fatal(1, "bad preset line: %s", line);
                event_kind[event_count] = KindPreset;
                for (int i = 0; i < 4; i++)
                    event_value[event_count][i] = values[i];
            end else if (kind == "step") begin
                fields = $sscanf(line, "%d %s %d %s", cycle, kind, values[0], direction);
                if (fields != 4 || (direction != "up" && direction != "down"))
                    $fatal(1, "bad step line: %s", line);
                event_kind[event_count] = KindStep;
                event_value[event_count][0] = values[0];
                event_value[event_count][1] = direction == "down";
            end else if (kind == "reselect") begin
                event_kind[event_count] = KindReselect;
            end else begin
                $fatal(1, "unknown schedule event: %s", line);
            end
            event_count++;
        end
        $fclose(file);
    endtask

    // The reset is asserted by an edge at 1 ps, so that the asynchronous
    // reset acts before the first clock edge whatever the process order
    initial begin
        if (!$value$plusargs("log=%s", log_name) && !$value$plusargs("log+%s", log_name))
            log_name = "logic.log";
        log_file = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "cannot open log %s", log_name);
        $fdisplay(log_file, "# cycle time_ps early band coarse fine ratio_valid apply_req lock pinned reselect_refused");
        if ($value$plusargs("lock_reversals+%d", reversals))
            lock_reversals = 4'(reversals);
        if ($value$plusargs("schedule=%s", schedule_name)
            || $value$plusargs("schedule+%s", schedule_name))
            read_schedule(schedule_name);
        #1 rst_n = 1'b0;
    end

    // One log line a cycle, with the codes before the edge and the decision
    // taken at it
    int cycle = 0;

    always @(posedge clk_logic) begin
        $fdisplay(log_file, "%0d %0.1f %b %0d %0d %0d %b %b %b %b %b", cycle, $realtime, early,
                  code_band, code_coarse, code_fine, ratio_valid, apply_req, lock, pinned,
                  reselect_refused);
        $fflush(log_file);
    end

    always @(posedge clk_logic) begin
        cycle <= cycle + 1;
        rst_n <= cycle + 1 >= ResetCycles;
        enable <= cycle + 1 >= EnableCycle;
        preset_load <= 1'b0;
        force_step <= 1'b0;
        force_reselect <= 1'b0;

        for (int i = 0; i < event_count; i++) begin
            if (event_cycle[i] == cycle + 1) begin
                case (event_kind[i])
                    KindPreset: begin
                        preset_load <= 1'b1;
                        preset_band <= 3'(event_value[i][0]);
                        preset_coarse <= 4'(event_value[i][1]);
                        preset_fine <= 5'(event_value[i][2]);
                        preset_ratio <= 5'(event_value[i][3]);
                        $fdisplay(log_file, "event %0d preset %0d %0d %0d %0d", cycle + 1,
                                  event_value[i][0], event_value[i][1], event_value[i][2],
                                  event_value[i][3]);
                    end
                    KindStep: begin
                        force_step <= 1'b1;
                        force_step_amount <= 5'(event_value[i][0]);
                        force_step_down <= event_value[i][1] != 0;
                        if (event_value[i][1] != 0)
                            $fdisplay(log_file, "event %0d step %0d down", cycle + 1,
                                      event_value[i][0]);
                        else
                            $fdisplay(log_file, "event %0d step %0d up", cycle + 1,
                                      event_value[i][0]);
                    end
                    default: begin
                        force_reselect <= 1'b1;
                        $fdisplay(log_file, "event %0d reselect", cycle + 1);
                    end
                endcase
            end
        end
    end

endmodule
