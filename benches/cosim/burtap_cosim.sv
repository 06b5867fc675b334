// ngspice instance, vectors most significant bit first:
// alogic [clk_logic early line_long] [fn4 fn3 fn2 fn1 fn0 sn3 sn2 sn1 sn0 apply_req band2 band1 band0 lock] logic
// .model logic d_cosim simulation="ivlng" sim_args=["burtap_cosim.vvp" "+schedule+schedule.txt" "+log+logic.log"] delay=10p
// ngspice takes "=" inside sim_args for a parameter assignment, so the file
// names follow a "+": +schedule+NAME and +log+NAME. A direct vvp run also
// takes +schedule=NAME and +log=NAME. Names must be lower case, because
// ngspice lowers the case of the netlist.

`timescale 1ps / 1ps

// burtap_logic for d_cosim. An APB master on CLK_LOGIC (PCLK is CLK_LOGIC
// here) writes the schedule's commands into the register block, so the codes
// on the transistors come from the product's own registers and sequencer.
//
// A preset scheduled for cycle 0 is in place at reset instead. From time zero
// the wrapper forces the register block's stored fields (enable, preset_en,
// CONFIG and PRESET) with the preset's command toggle, the CLK_LOGIC side of
// the control and preset synchronisers, the code registers and the apply
// outputs, and releases them once both resets are over. The outputs show the
// preset from the start, and the code controller takes it through its own
// preset path in the first logic cycles, so tracking starts at once. Later
// commands (force_step, reselect and further presets) are still written over
// APB and cross the synchronisers.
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

    // A command written at cycle C - Lead reaches the code controller at
    // cycle C: two cycles of APB transfer and three of the toggle synchroniser.
    localparam int Lead = 5;
    localparam int ResetCycles = 1;
    localparam int EnableCycle = 8;
    localparam int MaxEvents = 256;
    localparam int MaxWrites = MaxEvents + 4;

    localparam int KindPreset = 1;
    localparam int KindStep = 2;
    localparam int KindReselect = 3;
    localparam int KindStart = 4;
    localparam int KindEnable = 5;
    localparam int KindConfig = 6;
    localparam int KindPresetEnable = 7;

    localparam logic [4:0] CtrlAddress = 5'h00;
    localparam logic [4:0] PresetAddress = 5'h04;
    localparam logic [4:0] ConfigAddress = 5'h08;

    logic        rst_n = 1'b1;
    logic        psel = 1'b0;
    logic        penable = 1'b0;
    logic        pwrite = 1'b0;
    logic [4:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready;
    logic        pslverr;
    logic        mon_en;
    logic [4:0]  mon_ladder;
    logic [2:0]  code_band;
    logic [3:0]  code_coarse;
    logic [4:0]  code_fine;
    logic [4:0]  code_ratio;
    logic        code_update;
    logic        lol;

    burtap_logic dut (
        .pclk        (clk_logic),
        .presetn     (rst_n),
        .psel        (psel),
        .penable     (penable),
        .pwrite      (pwrite),
        .paddr       (paddr),
        .pwdata      (pwdata),
        .prdata      (prdata),
        .pready      (pready),
        .pslverr     (pslverr),
        .clk_logic   (clk_logic),
        .rst_n       (rst_n),
        .early       (early),
        .line_long   (line_long),
        .mon_high    (1'b0),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req),
        .band        (band),
        .mon_en      (mon_en),
        .mon_ladder  (mon_ladder),
        .code_band   (code_band),
        .code_coarse (code_coarse),
        .code_fine   (code_fine),
        .code_ratio  (code_ratio),
        .code_update (code_update),
        .lock        (lock),
        .lol         (lol)
    );

    // Schedule
    int    event_count = 0;
    int    event_cycle [MaxEvents];
    int    event_kind [MaxEvents];
    int    event_value [MaxEvents][4];
    int    log_file;
    string schedule_name;
    string log_name;
    // CONFIG is written only when a plusarg moves it from its reset value
    int    reversals = 2;
    int    lol_run = 16;
    bit    cold_start = 0;
    bit    in_place = 0;
    bit    enabled = 0;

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
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            fields = $sscanf(line, "%d %s", cycle, kind);
            if (fields < 2)
                continue;
            if (event_count == MaxEvents)
                $fatal(1, "more than %0d schedule events", MaxEvents);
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
            end else if (kind == "start") begin
                event_kind[event_count] = KindStart;
                cold_start = 1;
            end else begin
                $fatal(1, "unknown schedule event: %s", line);
            end
            if (event_count > 0 && cycle < event_cycle[event_count - 1])
                $fatal(1, "schedule out of order: %s", line);
            if (cycle == 0 && event_kind[event_count] == KindPreset) begin
                if (event_count > 0)
                    $fatal(1, "a preset for cycle 0 must come first: %s", line);
                in_place = 1;
            end
            event_count++;
        end
        $fclose(file);
    endtask

    // Register writes in the order they go out
    int write_count = 0;
    int write_due [MaxWrites];
    int write_kind [MaxWrites];
    int write_event [MaxWrites];

    task automatic queue(input int due, input int kind, input int source);
        int slot;
        slot = write_count;
        while (slot > 0 && write_due[slot - 1] > due) begin
            write_due[slot] = write_due[slot - 1];
            write_kind[slot] = write_kind[slot - 1];
            write_event[slot] = write_event[slot - 1];
            slot--;
        end
        write_due[slot] = due;
        write_kind[slot] = kind;
        write_event[slot] = source;
        write_count++;
    endtask

    task automatic plan_writes();
        if (in_place) begin
            enabled = 1;
        end else begin
            if (reversals != 2 || lol_run != 16)
                queue(-Lead - 1, KindConfig, -1);
            queue(-Lead - 1, KindPresetEnable, -1);
            if (!cold_start)
                queue(EnableCycle - Lead, KindEnable, -1);
        end
        for (int i = in_place; i < event_count; i++)
            queue(event_cycle[i] - Lead, event_kind[i], i);
    endtask

    // Preset in place at reset
    logic [2:0]  preset_band;
    logic [3:0]  preset_coarse;
    logic [4:0]  preset_fine;
    logic [4:0]  preset_ratio;
    logic [3:0]  preset_select;
    logic [3:0]  preset_reversals;
    logic [5:0]  preset_lol_run;
    logic [19:0] preset_controls;

    // Icarus evaluates the right side of a force once, so every value is set first
    task automatic place_preset();
        preset_band = 3'(event_value[0][0]);
        preset_coarse = 4'(event_value[0][1]);
        preset_fine = 5'(event_value[0][2]);
        preset_ratio = 5'(event_value[0][3]);
        preset_select = preset_coarse ^ (preset_coarse >> 1);
        preset_reversals = 4'(reversals);
        preset_lol_run = 6'(lol_run);
        preset_controls = {1'b1, preset_reversals, preset_lol_run, 4'd6, 5'd12};

        // register block, as the writes of CTRL, CONFIG and PRESET leave it
        force dut.registers.enable = 1'b1;
        force dut.registers.preset_en = 1'b1;
        force dut.registers.lock_reversals = preset_reversals;
        force dut.registers.lol_run = preset_lol_run;
        force dut.registers.preset_band = preset_band;
        force dut.registers.preset_coarse = preset_coarse;
        force dut.registers.preset_fine = preset_fine;
        force dut.registers.preset_ratio = preset_ratio;
        force dut.registers.command_toggles = 6'b100000;

        // CLK_LOGIC side: the controls settled, and the preset's toggle one
        // stage from its pulse, which it gives at the first edge after release
        force dut.control_synchroniser.first = preset_controls;
        force dut.control_synchroniser.out = preset_controls;
        force dut.commands[5].synchroniser.stages = 3'b011;

        // codes and the outputs to retime and the line
        force dut.control.codes.band = preset_band;
        force dut.control.codes.coarse = preset_coarse;
        force dut.control.codes.fine = preset_fine;
        force dut.control.apply.fine_next = preset_fine;
        force dut.control.apply.select_next = preset_select;
    endtask

    task automatic release_preset();
        release dut.registers.enable;
        release dut.registers.preset_en;
        release dut.registers.lock_reversals;
        release dut.registers.lol_run;
        release dut.registers.preset_band;
        release dut.registers.preset_coarse;
        release dut.registers.preset_fine;
        release dut.registers.preset_ratio;
        release dut.registers.command_toggles;
        release dut.control_synchroniser.first;
        release dut.control_synchroniser.out;
        release dut.commands[5].synchroniser.stages;
        release dut.control.codes.band;
        release dut.control.codes.coarse;
        release dut.control.codes.fine;
        release dut.control.apply.fine_next;
        release dut.control.apply.select_next;
    endtask

    // Each flip-flop keeps its forced value once released, until the next
    // clock edge loads it with reset over
    initial begin
        wait (in_place);
        wait (dut.logic_rst_n && dut.register_rst_n);
        @(negedge clk_logic);
        release_preset();
    end

    // The reset is asserted by an edge at 1 ps, so that the asynchronous
    // reset acts before the first clock edge whatever the process order
    initial begin
        if (!$value$plusargs("log=%s", log_name) && !$value$plusargs("log+%s", log_name))
            log_name = "logic.log";
        log_file = $fopen(log_name, "w");
        if (log_file == 0)
            $fatal(1, "cannot open log %s", log_name);
        $fdisplay(log_file, "# cycle time_ps early band coarse fine ratio_valid apply_req lock pinned reselect_refused");
        if ($value$plusargs("lock_reversals+%d", reversals) && (reversals < 1 || reversals > 15))
            $fatal(1, "lock_reversals must lie within 1 to 15");
        if ($value$plusargs("lol_run+%d", lol_run) && (lol_run < 0 || lol_run > 63))
            $fatal(1, "lol_run must lie within 0 to 63");
        if ($value$plusargs("schedule=%s", schedule_name)
            || $value$plusargs("schedule+%s", schedule_name))
            read_schedule(schedule_name);
        plan_writes();
        if (in_place) begin
            place_preset();
            $fdisplay(log_file, "event 0 preset %0d %0d %0d %0d", event_value[0][0], event_value[0][1],
                      event_value[0][2], event_value[0][3]);
        end
        #1 rst_n = 1'b0;
    end

    // One log line a cycle, with the codes before the edge and the decision
    // taken at it
    int cycle = 0;

    always @(posedge clk_logic) begin
        $fdisplay(log_file, "%0d %0.1f %b %0d %0d %0d %b %b %b %b %b", cycle, $realtime, early,
                  dut.control.code_band, dut.control.code_coarse, dut.control.code_fine,
                  dut.control.ratio_valid, apply_req, lock, dut.control.pinned,
                  dut.control.reselect_refused);
        $fflush(log_file);
    end

    always @(posedge clk_logic) begin
        for (int i = 0; i < event_count; i++) begin
            if (event_cycle[i] == cycle + 1) begin
                case (event_kind[i])
                    KindPreset:
                        $fdisplay(log_file, "event %0d preset %0d %0d %0d %0d", cycle + 1,
                                  event_value[i][0], event_value[i][1], event_value[i][2],
                                  event_value[i][3]);
                    KindStep:
                        if (event_value[i][1] != 0)
                            $fdisplay(log_file, "event %0d step %0d down", cycle + 1,
                                      event_value[i][0]);
                        else
                            $fdisplay(log_file, "event %0d step %0d up", cycle + 1,
                                      event_value[i][0]);
                    KindReselect:
                        $fdisplay(log_file, "event %0d reselect", cycle + 1);
                    default:
                        $fdisplay(log_file, "event %0d start", cycle + 1);
                endcase
            end
        end
    end

    // APB master: setup at one edge, access at the next, and the register
    // takes the write at the third, where the next setup can start
    int next_write = 0;

    function automatic logic [31:0] ctrl_word(input bit enable, input bit start, input bit reselect,
                                              input bit step, input int amount, input bit down);
        return {18'd0, down, 5'(amount), 1'b0, step, 1'b0, 1'b1, reselect, 1'b0, start, enable};
    endfunction

    always @(posedge clk_logic) begin
        int source;
        cycle <= cycle + 1;
        rst_n <= cycle + 1 >= ResetCycles;

        if (psel && !penable) begin
            penable <= 1'b1;
        end else if (rst_n && next_write < write_count && write_due[next_write] <= cycle) begin
            source = write_event[next_write];
            psel <= 1'b1;
            penable <= 1'b0;
            pwrite <= 1'b1;
            case (write_kind[next_write])
                KindConfig: begin
                    paddr <= ConfigAddress;
                    pwdata <= {3'd0, 5'd12, 4'd0, 4'd6, 2'd0, 6'(lol_run), 4'd0, 4'(reversals)};
                end
                KindPresetEnable: begin
                    paddr <= CtrlAddress;
                    pwdata <= ctrl_word(0, 0, 0, 0, 0, 0);
                end
                KindEnable: begin
                    enabled = 1;
                    paddr <= CtrlAddress;
                    pwdata <= ctrl_word(1, 0, 0, 0, 0, 0);
                end
                KindStart: begin
                    enabled = 1;
                    paddr <= CtrlAddress;
                    pwdata <= ctrl_word(1, 1, 0, 0, 0, 0);
                end
                KindPreset: begin
                    paddr <= PresetAddress;
                    pwdata <= {11'd0, 5'(event_value[source][3]), 3'd0, 5'(event_value[source][2]),
                               4'(event_value[source][1]), 1'b0, 3'(event_value[source][0])};
                end
                KindStep: begin
                    paddr <= CtrlAddress;
                    pwdata <= ctrl_word(enabled, 0, 0, 1, event_value[source][0],
                                        event_value[source][1] != 0);
                end
                default: begin
                    paddr <= CtrlAddress;
                    pwdata <= ctrl_word(enabled, 0, 1, 0, 0, 0);
                end
            endcase
            next_write++;
        end else begin
            psel <= 1'b0;
            penable <= 1'b0;
            pwrite <= 1'b0;
        end
    end

endmodule
