// Fine and coarse controller. It holds the band, coarse and fine codes and
// the coarse-to-fine ratio, and changes them only when the apply handshake is
// ready, one command at a time: a preset, a load or re-selection from the
// sequencer, a forced step, a forced re-selection or a step from the decision
// filter, in that order. A step past either end of the fine range swaps to
// the neighbouring tap at the same phase when the ratio is known, and pins
// otherwise. Register commands are latched, so a pulse that arrives while the
// handshake is busy waits for its turn, and a second pulse of the same kind
// replaces one that has not been applied yet. While the sequencer searches,
// forced steps are dropped and forced re-selections refused.
module burtap_codes (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ready,
    input  logic       hold_commands,
    input  logic       clear_status,

    input  logic       step_request,
    input  logic       step_up,
    output logic       step_taken,

    input  logic       seq_load,
    input  logic [2:0] seq_band,
    input  logic [3:0] seq_coarse,
    input  logic [4:0] seq_fine,
    input  logic       seq_reselect,
    output logic       seq_taken,
    input  logic       seq_ratio_write,
    input  logic [4:0] seq_ratio,

    input  logic       preset_load,
    input  logic [2:0] preset_band,
    input  logic [3:0] preset_coarse,
    input  logic [4:0] preset_fine,
    input  logic [4:0] preset_ratio,
    input  logic       force_step,
    input  logic [4:0] force_step_amount,
    input  logic       force_step_down,
    input  logic       force_reselect,

    output logic [2:0] band,
    output logic [3:0] coarse,
    output logic [4:0] fine,
    output logic [4:0] ratio,
    output logic       ratio_valid,
    output logic       pinned,
    output logic       reselect_refused,
    output logic [3:0] reselections,

    output logic       load,
    output logic [3:0] coarse_load,
    output logic [4:0] fine_load,

    output logic       move,
    output logic       move_up,
    output logic       swap,
    output logic       pin,
    output logic       preset_done
);

    // Latched commands
    logic       preset_pending;
    logic [2:0] preset_band_q;
    logic [3:0] preset_coarse_q;
    logic [4:0] preset_fine_q;
    logic [4:0] preset_ratio_q;
    logic       force_pending;
    logic [4:0] force_amount_q;
    logic       force_down_q;
    logic       reselect_pending;

    logic do_preset;
    logic do_seq_load;
    logic do_seq_reselect;
    logic do_force;
    logic do_reselect;
    logic do_step;
    logic drop_force;
    logic drop_reselect;
    logic sequencer_busy;

    assign sequencer_busy = seq_load || seq_reselect;
    assign do_preset = ready && preset_pending;
    assign do_seq_load = ready && !preset_pending && seq_load;
    assign do_seq_reselect = ready && !preset_pending && !seq_load && seq_reselect;
    assign do_force = ready && !preset_pending && !sequencer_busy && !hold_commands
                      && force_pending;
    assign do_reselect = ready && !preset_pending && !sequencer_busy && !hold_commands
                         && !force_pending && reselect_pending;
    assign do_step = ready && !preset_pending && !sequencer_busy && !force_pending
                     && !reselect_pending && step_request;
    assign drop_force = hold_commands && force_pending && !preset_pending;
    assign drop_reselect = hold_commands && reselect_pending && !preset_pending;
    assign step_taken = do_step;
    assign seq_taken = do_seq_load || do_seq_reselect;

    // Filter step with swap at the ends
    logic [3:0] step_coarse;
    logic [4:0] step_fine;
    logic       step_pins;

    always_comb begin
        step_coarse = coarse;
        step_fine = fine;
        step_pins = 1'b0;
        if (step_up) begin
            if (fine != 5'd31) begin
                step_fine = fine + 5'd1;
            end else if (ratio_valid && coarse != 4'd15) begin
                step_coarse = coarse + 4'd1;
                step_fine = 5'd31 - ratio;
            end else begin
                step_pins = 1'b1;
            end
        end else begin
            if (fine != 5'd0) begin
                step_fine = fine - 5'd1;
            end else if (ratio_valid && coarse != 4'd0) begin
                step_coarse = coarse - 4'd1;
                step_fine = ratio;
            end else begin
                step_pins = 1'b1;
            end
        end
    end

    // Forced step, saturating
    logic [5:0] force_sum;
    logic [5:0] force_difference;
    logic [4:0] force_fine;

    assign force_sum = {1'b0, fine} + {1'b0, force_amount_q};
    assign force_difference = {1'b0, fine} - {1'b0, force_amount_q};

    assign force_fine = force_down_q ? (force_difference[5] ? 5'd0 : force_difference[4:0])
                                     : (force_sum[5] ? 5'd31 : force_sum[4:0]);

    // Re-selection at the same phase
    logic [5:0] down_sum;
    logic [4:0] down_fine;
    logic       can_up;
    logic       can_down;
    logic       reselect_up;
    logic       reselect_down;
    logic       reselect_done;
    logic       reselect_failed;
    logic       upper_half;

    assign upper_half = fine[4];
    assign down_sum = {1'b0, fine} + {1'b0, ratio};
    assign down_fine = down_sum[4:0];
    assign can_up = ratio_valid && coarse != 4'd15 && fine >= ratio;
    assign can_down = ratio_valid && coarse != 4'd0 && !down_sum[5];

    // The sequencer's re-selection always goes up, back to the tap it left
    always_comb begin
        if (do_seq_reselect) begin
            reselect_up = can_up;
            reselect_down = 1'b0;
        end else begin
            reselect_up = can_up && (!can_down || upper_half);
            reselect_down = can_down && !reselect_up;
        end
    end

    assign reselect_done = (do_reselect || do_seq_reselect) && (reselect_up || reselect_down);
    assign reselect_failed = (do_reselect || do_seq_reselect) && !(reselect_up || reselect_down);

    // Next codes
    logic [2:0] band_next;

    always_comb begin
        band_next = band;
        coarse_load = coarse;
        fine_load = fine;
        if (do_preset) begin
            band_next = preset_band_q;
            coarse_load = preset_coarse_q;
            fine_load = preset_fine_q;
        end else if (do_seq_load) begin
            band_next = seq_band;
            coarse_load = seq_coarse;
            fine_load = seq_fine;
        end else if (do_force) begin
            fine_load = force_fine;
        end else if (do_reselect || do_seq_reselect) begin
            if (reselect_up) begin
                coarse_load = coarse + 4'd1;
                fine_load = fine - ratio;
            end else if (reselect_down) begin
                coarse_load = coarse - 4'd1;
                fine_load = down_fine;
            end
        end else if (do_step) begin
            coarse_load = step_coarse;
            fine_load = step_fine;
        end
    end

    // A sequencer load is always applied, so that its probe timing holds
    assign load = do_preset || do_seq_load || band_next != band || coarse_load != coarse
                  || fine_load != fine;

    // Events for the lock detector and the sequencer
    assign move = do_step || (do_force && force_amount_q != 5'd0);
    assign move_up = do_step ? step_up : !force_down_q;
    assign swap = do_step && step_coarse != coarse;
    assign pin = do_step && step_pins;
    assign preset_done = do_preset;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            preset_pending <= 1'b0;
            preset_band_q <= '0;
            preset_coarse_q <= '0;
            preset_fine_q <= '0;
            preset_ratio_q <= '0;
            force_pending <= 1'b0;
            force_amount_q <= '0;
            force_down_q <= 1'b0;
            reselect_pending <= 1'b0;
        end else begin
            if (do_preset)
                preset_pending <= 1'b0;
            if (preset_load) begin
                preset_pending <= 1'b1;
                preset_band_q <= preset_band;
                preset_coarse_q <= preset_coarse;
                preset_fine_q <= preset_fine;
                preset_ratio_q <= preset_ratio;
            end

            if (do_force || drop_force)
                force_pending <= 1'b0;
            if (force_step) begin
                force_pending <= 1'b1;
                force_amount_q <= force_step_amount;
                force_down_q <= force_step_down;
            end

            if (do_reselect || drop_reselect)
                reselect_pending <= 1'b0;
            if (force_reselect)
                reselect_pending <= 1'b1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            band <= '0;
            coarse <= '0;
            fine <= '0;
            ratio <= '0;
            ratio_valid <= 1'b0;
            pinned <= 1'b0;
            reselect_refused <= 1'b0;
            reselections <= '0;
        end else begin
            band <= band_next;
            coarse <= coarse_load;
            fine <= fine_load;

            if (do_preset) begin
                ratio <= preset_ratio_q;
                ratio_valid <= preset_ratio_q != 5'd0;
            end else if (seq_ratio_write) begin
                ratio <= seq_ratio;
                ratio_valid <= seq_ratio != 5'd0;
            end

            if (pin)
                pinned <= 1'b1;
            else if (load)
                pinned <= 1'b0;

            if (clear_status)
                reselect_refused <= 1'b0;
            else if (reselect_failed || drop_reselect)
                reselect_refused <= 1'b1;
            else if (reselect_done)
                reselect_refused <= 1'b0;

            if (clear_status)
                reselections <= '0;
            else if (reselect_done && reselections != 4'd15)
                reselections <= reselections + 4'd1;
        end
    end

endmodule
