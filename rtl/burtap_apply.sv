// Apply handshake towards the retime block. The next codes are registered
// here and change only together with a toggle of apply_req, and the next
// toggle waits GAP logic cycles so that retime has loaded the last one. The
// first cycle after reset sends one toggle so that the analog registers take
// the reset codes.
module burtap_apply #(
    parameter int GAP = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [3:0] coarse_load,
    input  logic [4:0] fine_load,
    output logic       ready,
    output logic [4:0] fine_next,
    output logic [3:0] select_next,
    output logic       apply_req
);

    localparam int WaitBits = $clog2(GAP + 1);

    logic                boot;
    logic [WaitBits-1:0] wait_count;

    assign ready = !boot && wait_count == '0;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            boot <= 1'b1;
            wait_count <= '0;
            fine_next <= '0;
            select_next <= '0;
            apply_req <= 1'b0;
        end else if (boot || load) begin
            boot <= 1'b0;
            wait_count <= WaitBits'(GAP - 1);
            fine_next <= fine_load;
            select_next <= coarse_load ^ (coarse_load >> 1);
            apply_req <= !apply_req;
        end else if (wait_count != '0) begin
            wait_count <= wait_count - 1'b1;
        end
    end

endmodule
