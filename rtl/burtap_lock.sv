// Lock detector. We count direction reversals of successive fine steps, and
// two steps in the same direction clear the count. Lock is asserted while
// the count is at least lock_reversals.
module burtap_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       active,
    input  logic       clear,
    input  logic       move,
    input  logic       move_up,
    input  logic [3:0] lock_reversals,
    output logic       lock
);

    logic       have_last;
    logic       last_up;
    logic [3:0] reversals;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            have_last <= 1'b0;
            last_up <= 1'b0;
            reversals <= '0;
            lock <= 1'b0;
        end else if (!active || clear) begin
            have_last <= 1'b0;
            reversals <= '0;
            lock <= 1'b0;
        end else begin
            if (move) begin
                have_last <= 1'b1;
                last_up <= move_up;
                if (have_last && move_up != last_up) begin
                    if (reversals != 4'd15)
                        reversals <= reversals + 4'd1;
                end else if (have_last) begin
                    reversals <= '0;
                end
            end
            lock <= reversals >= lock_reversals;
        end
    end

endmodule
