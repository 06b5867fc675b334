// Decision filter. Each logic cycle the detector decision moves an up/down
// count by one, and when the count reaches the threshold we ask for one fine
// step that way and clear it. After RECOVERY_RUN decisions of one sign the
// threshold drops to one until the sign turns, which shortens recovery from a
// phase step. In that mode we step at most once a round trip: the decisions
// that follow a step still see the old code, and acting on them overshoots.
// A request is held until the code controller takes it, and the decisions that
// arrive meanwhile are dropped. A request still waiting when tracking stops,
// or when a preset replaces the codes it was decided on, is dropped too.
module burtap_filter #(
    parameter int RECOVERY_RUN = 24,
    parameter int ROUND_TRIP = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       clear,
    input  logic       early,
    input  logic [3:0] track_threshold,
    input  logic       step_taken,
    output logic       step_request,
    output logic       step_up
);

    localparam int RunBits = $clog2(RECOVERY_RUN + 1);
    localparam logic [RunBits-1:0] RunMax = RunBits'(RECOVERY_RUN);

    logic signed [5:0] count;
    logic request;
    logic signed [5:0] count_next;
    logic signed [5:0] limit;
    logic [RunBits-1:0] run;
    logic [2:0] blank;
    logic last_early;
    logic recovery;
    logic same_sign;
    logic decide;
    logic reach_up;
    logic reach_down;

    // Threshold for this decision
    assign same_sign = early == last_early;
    assign recovery = run == RunMax;

    always_comb begin
        if (recovery && same_sign)
            limit = 6'sd1;
        else if (track_threshold == 4'd0)
            limit = 6'sd1;
        else
            limit = $signed({2'b00, track_threshold});
    end

    assign count_next = early ? count + 6'sd1 : count - 6'sd1;
    assign reach_up = count_next >= limit;
    assign reach_down = count_next <= -limit;
    assign step_request = request && active;
    assign decide = (!request || step_taken) && blank == 3'd0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            run <= '0;
            last_early <= 1'b0;
            request <= 1'b0;
            step_up <= 1'b0;
            blank <= '0;
        end else if (!active || clear) begin
            count <= '0;
            run <= '0;
            last_early <= 1'b0;
            request <= 1'b0;
            blank <= '0;
        end else begin
            if (step_taken)
                request <= 1'b0;
            if (blank != 3'd0)
                blank <= blank - 3'd1;

            if (decide) begin
                last_early <= early;
                if (!same_sign)
                    run <= 1;
                else if (!recovery)
                    run <= run + 1'b1;

                if (reach_up || reach_down) begin
                    count <= '0;
                    request <= 1'b1;
                    step_up <= reach_up;
                    if (recovery && same_sign)
                        blank <= 3'(ROUND_TRIP - 1);
                end else begin
                    count <= count_next;
                end
            end
        end
    end

endmodule
