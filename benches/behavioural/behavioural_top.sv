`timescale 1ps / 1ps

// Debugging deck top: the loop logic and the behavioural plant in one Icarus
// run, because ngspice loads a single VVP simulation. Plusargs +transistor_path,
// +transistor_detector and +transistor_divider take that part of the loop
// from the deck's transistors instead of the plant.
module burtap_behavioural (
    input  logic       rx_clk,
    input  logic       clk360_in,
    input  logic       early_in,
    input  logic       clk_logic_in,
    output logic       clk360,
    output logic       early,
    output logic       clk_logic,
    output logic [4:0] fine_next,
    output logic [3:0] select_next,
    output logic       apply_req,
    output logic [2:0] band,
    output logic       lock
);

    logic plant_clk360;
    logic plant_early;
    logic plant_clk_logic;
    logic transistor_path = 1'b0;
    logic transistor_detector = 1'b0;
    logic transistor_divider = 1'b0;

    initial begin
        transistor_path = $test$plusargs("transistor_path");
        transistor_detector = $test$plusargs("transistor_detector");
        transistor_divider = $test$plusargs("transistor_divider");
    end

    burtap_plant plant (
        .rx_clk      (rx_clk),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req),
        .clk360      (plant_clk360),
        .early       (plant_early),
        .clk_logic   (plant_clk_logic)
    );

    assign clk360 = transistor_path ? clk360_in : plant_clk360;
    assign early = transistor_detector ? early_in : plant_early;
    assign clk_logic = transistor_divider ? clk_logic_in : plant_clk_logic;

    burtap_cosim logic_top (
        .clk_logic   (clk_logic),
        .early       (early),
        .line_long   (1'b0),
        .fine_next   (fine_next),
        .select_next (select_next),
        .apply_req   (apply_req),
        .band        (band),
        .lock        (lock)
    );

endmodule
