// Loop sequencer. Tracking runs while enable is high.
module burtap_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic [2:0] state,
    output logic       tracking
);

    // Codes 2 to 7 are kept for the start-up, calibration and relock states
    localparam logic [2:0] Idle = 3'd0;
    localparam logic [2:0] Track = 3'd1;

    assign tracking = state == Track;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            state <= Idle;
        else if (!enable)
            state <= Idle;
        else
            state <= Track;
    end

endmodule
