// Held copy of a word for readers on another clock. When the word differs
// from the copy, the copy takes it and the update toggle changes, and then
// the copy holds for at least HOLD cycles whatever the word does. A reader
// that synchronises the toggle and takes the copy within HOLD cycles of this
// clock after the toggle changed always sees one whole, consistent word.
module burtap_snapshot #(
    parameter int WIDTH = 8,
    parameter int HOLD = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             freeze,
    input  logic [WIDTH-1:0] data,
    output logic [WIDTH-1:0] held,
    output logic             update
);

    localparam int CountBits = $clog2(HOLD + 1);

    logic [CountBits-1:0] hold_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held <= '0;
            update <= 1'b0;
            hold_count <= '0;
        end else if (hold_count != '0) begin
            hold_count <= hold_count - 1'b1;
        end else if (!freeze && data != held) begin
            held <= data;
            update <= !update;
            hold_count <= CountBits'(HOLD - 1);
        end
    end

endmodule
