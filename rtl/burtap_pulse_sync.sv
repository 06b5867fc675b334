// Toggle to pulse across clock domains. Every change of the toggle gives one
// pulse, and seen returns the toggle's value once the pulse has been made.
// Two changes closer than three destination cycles can cancel, so the
// sending side waits for seen before it toggles again.
module burtap_pulse_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic toggle,
    output logic pulse,
    output logic seen
);

    logic [2:0] stages;

    assign pulse = stages[2] != stages[1];
    assign seen = stages[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stages <= '0;
        else
            stages <= {stages[1:0], toggle};
    end

endmodule
