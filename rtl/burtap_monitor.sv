// Monitor read. A read turns MON_EN on, waits for the averager to settle, and
// finds by successive approximation the highest ladder code at which the
// comparator still reads the averaged error above the ladder. The comparator
// output goes through a two-flop synchroniser, so each step waits STEP_WAIT
// cycles before it is read.
module burtap_monitor #(
    parameter int SETTLE_WAIT = 16,
    parameter int STEP_WAIT = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       read,
    input  logic       comparator,
    output logic       mon_en,
    output logic [4:0] mon_code,
    output logic       busy,
    output logic       done,
    output logic [4:0] reading
);

    localparam logic [4:0] SettleTime = 5'(SETTLE_WAIT - 1);
    localparam logic [4:0] StepTime = 5'(STEP_WAIT - 1);

    logic       comparator_high;
    logic [4:0] timer;
    logic       settling;
    logic [2:0] bit_index;
    logic [4:0] kept;

    burtap_sync #(
        .WIDTH (1)
    ) comparator_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (comparator),
        .out   (comparator_high)
    );

    // Next ladder code
    logic [4:0] next_kept;

    assign next_kept = comparator_high ? mon_code : kept;
    assign mon_en = busy;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            settling <= 1'b0;
            timer <= '0;
            bit_index <= '0;
            kept <= '0;
            mon_code <= '0;
            reading <= '0;
        end else begin
            done <= 1'b0;
            if (!busy) begin
                if (read) begin
                    busy <= 1'b1;
                    settling <= 1'b1;
                    timer <= '0;
                    kept <= '0;
                    mon_code <= '0;
                end
            end else if (settling) begin
                timer <= timer + 5'd1;
                if (timer == SettleTime) begin
                    settling <= 1'b0;
                    timer <= '0;
                    bit_index <= 3'd4;
                    mon_code <= 5'b10000;
                end
            end else begin
                timer <= timer + 5'd1;
                if (timer == StepTime) begin
                    timer <= '0;
                    kept <= next_kept;
                    if (bit_index == 3'd0) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                        reading <= next_kept;
                        mon_code <= '0;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        mon_code <= next_kept | (5'd1 << (bit_index - 3'd1));
                    end
                end
            end
        end
    end

endmodule
