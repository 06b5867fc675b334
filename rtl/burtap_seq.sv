// Start-up sequencer. A start command runs the band search, a binary coarse
// search over SEARCH_LOW to SEARCH_HIGH at fine code 0, a binary fine
// acquisition, and calibration by one relock at tap k-1 (R = f' - f), then
// re-selects back to tap k with the measured ratio and hands over to tracking.
// Every probe loads its codes through the code controller, waits the loop's
// round trip and reads early only when two decisions in a row are early. In
// tracking we watch for loss of lock and relock from the coarse search, and
// run the monitor reads and the BIST when they are asked for.
module burtap_seq #(
    parameter int SEARCH_LOW = 6,
    parameter int SEARCH_HIGH = 11,
    parameter int START_WAIT = 4,
    parameter int BAND_WAIT = 4,
    parameter int PROBE_WAIT = 4,
    parameter int SETTLE_WAIT = 8,
    parameter int BIST_SUM_LOW = 26,
    parameter int BIST_SUM_HIGH = 50
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        start,
    input  logic        bist_start,
    input  logic        mon_start,
    input  logic        early,
    input  logic        line_long,
    input  logic [5:0]  lol_run,
    input  logic [4:0]  ratio_default,

    input  logic [2:0]  band,
    input  logic [3:0]  coarse,
    input  logic [4:0]  fine,
    input  logic        seq_taken,
    input  logic        move,
    input  logic        move_up,
    input  logic        swap,
    input  logic        pin,
    input  logic        preset_done,
    input  logic        lock,

    output logic        seq_load,
    output logic [2:0]  seq_band,
    output logic [3:0]  seq_coarse,
    output logic [4:0]  seq_fine,
    output logic        seq_reselect,
    output logic        seq_ratio_write,
    output logic [4:0]  seq_ratio,

    output logic        mon_read,
    input  logic        mon_busy,
    input  logic        mon_done,
    input  logic [4:0]  mon_reading,

    output logic [3:0]  state,
    output logic        tracking,
    output logic        hold_commands,
    output logic        clear_status,
    output logic        cal_fail,
    output logic        lol,
    output logic        bist_done,
    output logic        bist_pass,
    output logic [4:0]  bist_up,
    output logic [4:0]  bist_down,
    output logic [4:0]  mon_code,
    output logic        mon_valid,
    output logic [13:0] lock_cycles,
    output logic        lock_cycles_valid
);

    localparam logic [3:0] Idle = 4'd0;
    localparam logic [3:0] Track = 4'd1;
    localparam logic [3:0] Start = 4'd2;
    localparam logic [3:0] Band = 4'd3;
    localparam logic [3:0] Coarse = 4'd4;
    localparam logic [3:0] Fine = 4'd5;
    localparam logic [3:0] Calibrate = 4'd6;
    localparam logic [3:0] Reselect = 4'd7;
    localparam logic [3:0] Settle = 4'd8;
    localparam logic [3:0] Bist = 4'd9;

    localparam logic [4:0] WindowLow = 5'(SEARCH_LOW);
    localparam logic [4:0] SearchBelow = 5'(SEARCH_LOW - 1);
    localparam logic [4:0] SearchAbove = 5'(SEARCH_HIGH + 1);
    localparam logic [3:0] StartTime = 4'(START_WAIT - 1);
    localparam logic [3:0] BandTime = 4'(BAND_WAIT - 1);
    localparam logic [3:0] FirstDecision = 4'(PROBE_WAIT - 1);
    localparam logic [3:0] SecondDecision = 4'(PROBE_WAIT);
    localparam logic [3:0] SettleTime = 4'(SETTLE_WAIT - 1);
    localparam logic [3:0] FirstProbe = 4'((SEARCH_LOW + SEARCH_HIGH) / 2);
    localparam logic [3:0] FirstCoarse = 4'(SEARCH_LOW);
    localparam logic [5:0] SumLow = 6'(BIST_SUM_LOW);
    localparam logic [5:0] SumHigh = 6'(BIST_SUM_HIGH);

    if (SEARCH_LOW < 1 || SEARCH_HIGH > 15 || SEARCH_LOW > SEARCH_HIGH)
        $error("the coarse search window must lie within 1 to 15");

    logic       load_request;
    logic [2:0] target_band;
    logic [3:0] target_coarse;
    logic [4:0] target_fine;
    logic       reselect_request;
    logic [3:0] timer;
    logic       first_early;
    logic       relock;

    // Search results
    logic [4:0] search_low;
    logic [4:0] search_high;
    logic [3:0] coarse_found;
    logic [4:0] fine_found;
    logic [4:0] acquired;
    logic [2:0] bit_index;

    // Tracking watch
    logic [5:0] run;
    logic       last_up;
    logic       have_last;
    logic       refine_pending;
    logic       refine_up;
    logic       lock_before;
    logic       timing_lock;

    // Monitor and BIST
    logic       bist_pending;
    logic [1:0] bist_phase;
    logic [3:0] bist_coarse;
    logic [4:0] bist_fine;
    logic       mon_pending;
    logic       mon_plain;

    assign tracking = state == Track;
    assign hold_commands = state != Idle && state != Track;
    assign clear_status = enable && start;

    // Probe decisions
    logic waiting;
    logic first_decision;
    logic second_decision;
    logic probe_early;

    assign waiting = load_request || reselect_request;
    assign first_decision = !waiting && timer == FirstDecision;
    assign second_decision = !waiting && timer == SecondDecision;
    assign probe_early = first_early && early;

    // Band step, decided on the synchronised LINE_LONG in the cycle it is read
    logic       band_read;
    logic       band_done;

    assign band_read = state == Band && !waiting && timer >= BandTime;
    assign band_done = line_long || band == 3'd7;

    always_comb begin
        seq_load = load_request;
        seq_band = target_band;
        seq_coarse = target_coarse;
        seq_fine = target_fine;
        if (band_read) begin
            seq_load = 1'b1;
            if (band_done) begin
                seq_band = band;
                seq_coarse = FirstProbe;
            end else begin
                seq_band = band + 3'd1;
                seq_coarse = FirstCoarse;
            end
            seq_fine = 5'd0;
        end
    end

    assign seq_reselect = reselect_request;

    // Coarse search step
    logic [4:0] probe_coarse;
    logic [4:0] next_low;
    logic [4:0] next_high;
    logic [4:0] next_probe;
    logic [3:0] search_result;

    assign probe_coarse = (search_low + search_high) >> 1;
    assign next_low = probe_early ? probe_coarse : search_low;
    assign next_high = probe_early ? search_high : probe_coarse;
    assign next_probe = (next_low + next_high) >> 1;
    assign search_result = next_low < WindowLow ? FirstCoarse : next_low[3:0];

    // Fine acquisition step, most significant bit first
    logic [4:0] trial;
    logic [4:0] next_acquired;
    logic [4:0] next_trial;

    assign trial = acquired | (5'd1 << bit_index);
    assign next_acquired = probe_early ? trial : acquired;
    assign next_trial = next_acquired | (5'd1 << (bit_index - 3'd1));

    // Calibration result
    logic [4:0] measured_ratio;
    logic       relock_pins;

    assign measured_ratio = next_acquired - fine_found;
    assign relock_pins = next_acquired == 5'd31 || next_acquired <= fine_found;

    // BIST result
    logic [5:0] bist_sum;

    assign bist_sum = {1'b0, bist_up} + {1'b0, mon_reading};

    // Refined ratio after a swap with an uncalibrated ratio
    logic [4:0] refined_ratio;

    assign refined_ratio = refine_up ? 5'd31 - fine : fine;

    task automatic request(input logic [2:0] next_band, input logic [3:0] next_coarse,
                           input logic [4:0] next_fine);
        load_request <= 1'b1;
        target_band <= next_band;
        target_coarse <= next_coarse;
        target_fine <= next_fine;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= Idle;
            load_request <= 1'b0;
            target_band <= '0;
            target_coarse <= '0;
            target_fine <= '0;
            reselect_request <= 1'b0;
            timer <= '0;
            first_early <= 1'b0;
            relock <= 1'b0;
            search_low <= '0;
            search_high <= '0;
            coarse_found <= '0;
            fine_found <= '0;
            acquired <= '0;
            bit_index <= '0;
            run <= '0;
            last_up <= 1'b0;
            have_last <= 1'b0;
            refine_pending <= 1'b0;
            refine_up <= 1'b0;
            lock_before <= 1'b0;
            timing_lock <= 1'b0;
            cal_fail <= 1'b0;
            lol <= 1'b0;
            seq_ratio_write <= 1'b0;
            seq_ratio <= '0;
            bist_pending <= 1'b0;
            bist_phase <= '0;
            bist_coarse <= '0;
            bist_fine <= '0;
            bist_done <= 1'b0;
            bist_pass <= 1'b0;
            bist_up <= '0;
            bist_down <= '0;
            mon_pending <= 1'b0;
            mon_plain <= 1'b0;
            mon_read <= 1'b0;
            mon_code <= '0;
            mon_valid <= 1'b0;
            lock_cycles <= '0;
            lock_cycles_valid <= 1'b0;
        end else begin
            seq_ratio_write <= 1'b0;
            mon_read <= 1'b0;
            lock_before <= lock && tracking;

            // Probe timing restarts on every accepted load
            if (seq_taken) begin
                load_request <= 1'b0;
                reselect_request <= 1'b0;
                timer <= '0;
            end else if (timer != 4'd15) begin
                timer <= timer + 4'd1;
            end
            if (first_decision)
                first_early <= early;

            // Reference cycles to lock, counted in logic cycles
            if (timing_lock && lock && tracking) begin
                timing_lock <= 1'b0;
                lock_cycles_valid <= 1'b1;
            end else if (timing_lock && lock_cycles != 14'h3fff) begin
                lock_cycles <= lock_cycles + 14'd1;
            end

            // Plain monitor reads
            if (mon_start)
                mon_pending <= 1'b1;
            if (mon_pending && !mon_busy && !mon_read && state != Bist) begin
                mon_pending <= 1'b0;
                mon_plain <= 1'b1;
                mon_valid <= 1'b0;
                mon_read <= 1'b1;
            end
            if (mon_done && mon_plain) begin
                mon_plain <= 1'b0;
                mon_code <= mon_reading;
                mon_valid <= 1'b1;
            end

            if (bist_start)
                bist_pending <= 1'b1;

            if (!enable) begin
                state <= Idle;
                load_request <= 1'b0;
                reselect_request <= 1'b0;
                timing_lock <= 1'b0;
                if (bist_pending || bist_start) begin
                    bist_pending <= 1'b0;
                    bist_done <= 1'b1;
                    bist_pass <= 1'b0;
                end
            end else if (preset_done) begin
                if (state == Bist) begin
                    bist_done <= 1'b1;
                    bist_pass <= 1'b0;
                end
                state <= Track;
                load_request <= 1'b0;
                reselect_request <= 1'b0;
                have_last <= 1'b0;
                run <= '0;
                refine_pending <= 1'b0;
            end else if (start) begin
                state <= Start;
                relock <= 1'b0;
                cal_fail <= 1'b0;
                lol <= 1'b0;
                refine_pending <= 1'b0;
                reselect_request <= 1'b0;
                lock_cycles <= '0;
                lock_cycles_valid <= 1'b0;
                timing_lock <= 1'b1;
                request(3'd0, FirstCoarse, 5'd0);
            end else begin
                case (state)
                    Idle: begin
                        state <= Track;
                        have_last <= 1'b0;
                        run <= '0;
                    end

                    Start: begin
                        if (!waiting && timer == StartTime) begin
                            state <= Band;
                            timer <= '0;
                        end
                    end

                    Band: begin
                        if (band_read && seq_taken && band_done) begin
                            state <= Coarse;
                            search_low <= SearchBelow;
                            search_high <= SearchAbove;
                        end
                    end

                    Coarse: begin
                        if (second_decision) begin
                            search_low <= next_low;
                            search_high <= next_high;
                            if (next_high - next_low == 5'd1) begin
                                state <= Fine;
                                coarse_found <= search_result;
                                acquired <= '0;
                                bit_index <= 3'd4;
                                request(band, search_result, 5'd16);
                            end else begin
                                request(band, next_probe[3:0], 5'd0);
                            end
                        end
                    end

                    Fine: begin
                        if (second_decision) begin
                            acquired <= next_acquired;
                            bit_index <= bit_index - 3'd1;
                            if (bit_index != 3'd0) begin
                                request(band, coarse_found, next_trial);
                            end else begin
                                fine_found <= next_acquired;
                                if (relock) begin
                                    state <= Settle;
                                    request(band, coarse_found, next_acquired);
                                end else begin
                                    state <= Calibrate;
                                    acquired <= '0;
                                    bit_index <= 3'd4;
                                    request(band, coarse_found - 4'd1, 5'd16);
                                end
                            end
                        end
                    end

                    Calibrate: begin
                        if (second_decision) begin
                            acquired <= next_acquired;
                            bit_index <= bit_index - 3'd1;
                            if (bit_index != 3'd0) begin
                                request(band, coarse_found - 4'd1, next_trial);
                            end else if (relock_pins) begin
                                // A pinned relock leaves R unmeasured: take the
                                // default and go back to the codes acquired at tap k
                                cal_fail <= 1'b1;
                                seq_ratio_write <= 1'b1;
                                seq_ratio <= ratio_default;
                                state <= Settle;
                                request(band, coarse_found, fine_found);
                            end else begin
                                seq_ratio_write <= 1'b1;
                                seq_ratio <= measured_ratio;
                                state <= Reselect;
                                request(band, coarse_found - 4'd1, next_acquired);
                            end
                        end
                    end

                    Reselect: begin
                        if (load_request && seq_taken) begin
                            reselect_request <= 1'b1;
                        end else if (reselect_request && seq_taken) begin
                            state <= Settle;
                        end
                    end

                    Settle: begin
                        if (!waiting && timer == SettleTime) begin
                            state <= Track;
                            relock <= 1'b0;
                            have_last <= 1'b0;
                            run <= '0;
                        end
                    end

                    Track: begin
                        // Loss of lock: a long run one way, or a pin no swap clears.
                        // A lol_run of zero turns the detection off.
                        if (move) begin
                            have_last <= 1'b1;
                            last_up <= move_up;
                            if (have_last && move_up == last_up) begin
                                if (run != 6'd63)
                                    run <= run + 6'd1;
                            end else begin
                                run <= 6'd1;
                            end
                        end
                        if (swap && cal_fail) begin
                            refine_pending <= 1'b1;
                            refine_up <= move_up;
                        end
                        if (refine_pending && lock && !lock_before && refined_ratio != 5'd0) begin
                            refine_pending <= 1'b0;
                            seq_ratio_write <= 1'b1;
                            seq_ratio <= refined_ratio;
                        end

                        if (lol_run != 6'd0 && (pin || (move && have_last && move_up == last_up
                                                        && run + 6'd1 >= lol_run))) begin
                            lol <= 1'b1;
                            relock <= 1'b1;
                            state <= Coarse;
                            search_low <= SearchBelow;
                            search_high <= SearchAbove;
                            request(band, FirstProbe, 5'd0);
                        end else if (bist_pending && lock && !mon_busy && !mon_read && !mon_pending) begin
                            bist_pending <= 1'b0;
                            bist_done <= 1'b0;
                            bist_pass <= 1'b0;
                            if (coarse == 4'd0 || coarse == 4'd15) begin
                                bist_done <= 1'b1;
                            end else begin
                                state <= Bist;
                                bist_phase <= 2'd0;
                                bist_coarse <= coarse;
                                bist_fine <= fine;
                                request(band, coarse + 4'd1, fine);
                            end
                        end
                    end

                    Bist: begin
                        case (bist_phase)
                            2'd0: if (!waiting) begin
                                mon_read <= 1'b1;
                                bist_phase <= 2'd1;
                            end
                            2'd1: if (mon_done) begin
                                bist_up <= mon_reading;
                                bist_phase <= 2'd2;
                                request(band, bist_coarse - 4'd1, bist_fine);
                            end
                            2'd2: if (!waiting) begin
                                mon_read <= 1'b1;
                                bist_phase <= 2'd3;
                            end
                            default: if (mon_done) begin
                                bist_down <= mon_reading;
                                bist_done <= 1'b1;
                                bist_pass <= bist_sum >= SumLow && bist_sum <= SumHigh;
                                state <= Settle;
                                request(band, bist_coarse, bist_fine);
                            end
                        endcase
                    end

                    default: state <= Idle;
                endcase
            end
        end
    end

endmodule
