`timescale 1ns / 1ps

module ophfsk_logic (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       DATA,
    input  logic       CAL,
    input  logic [2:0] TRIM,
    output logic [7:0] ERRORS,
    output logic       PASS,
    output logic       CAL_DONE,
    output logic [3:0] CODE
);

    ophfsk_check prbs_check (
        .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .DATA(DATA), .ERRORS(ERRORS), .PASS(PASS));

    ophfsk_trim controller (
        .CLK(CLK), .CAL(CAL), .DATA(DATA), .TRIM(TRIM), .CAL_DONE(CAL_DONE), .CODE(CODE));

endmodule
