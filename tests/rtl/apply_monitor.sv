`timescale 1ns / 1ps

// Apply handshake checker on the falling edge
module apply_monitor (
    input logic       clk,
    input logic       rst_n,
    input logic [4:0] fine_next,
    input logic [3:0] select_next,
    input logic       apply_req
);

    int cycle = 0;
    int toggles = 0;
    int last_toggle = -100;
    int shortest_gap = 1000;
    int silent_changes = 0;
    int close_toggles = 0;
    int unknowns = 0;
    logic       last_req;
    logic [4:0] last_fine;
    logic [3:0] last_select;
    bit         started = 0;

    // Sample mid-cycle, away from the clock edge
    always @(negedge clk) begin
        cycle++;
        if (!rst_n) begin
            started = 0;
        end else begin
            if ((^{fine_next, select_next, apply_req}) === 1'bx)
                unknowns++;
            if (started) begin
                if (apply_req !== last_req) begin
                    toggles++;
                    if (cycle - last_toggle < shortest_gap)
                        shortest_gap = cycle - last_toggle;
                    if (cycle - last_toggle < 2)
                        close_toggles++;
                    last_toggle = cycle;
                end else if (fine_next !== last_fine || select_next !== last_select) begin
                    silent_changes++;
                end
            end
            started = 1;
        end
        last_req = apply_req;
        last_fine = fine_next;
        last_select = select_next;
    end

endmodule
