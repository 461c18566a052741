`timescale 1ns / 1ps

module ophfsk_check (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       TEST,
    input  logic       DATA,
    output logic [7:0] ERRORS,
    output logic       PASS
);

    localparam logic [2:0] FILL_BITS = 3'd7;
    localparam logic [5:0] PASS_BITS = 6'd48;

    logic [6:0] history;
    logic [2:0] filled;
    logic [5:0] compared;
    logic       predicted;
    logic       mismatch;

    // x^7 + x^6 + 1: the next bit is the one seven back xor the one six back
    assign predicted = history[6] ^ history[5];

    // an all-zero register never occurs in a PRBS7, so a compare made there fails
    assign mismatch = (DATA != predicted) || (history == 7'd0);

    // DATA is taken on the falling edge, half a period after the slicer decides.
    // The received bit is shifted in even on a mismatch, so one flipped bit costs three
    // errors (n, n+6, n+7) and the register resynchronises. Flipping the 1 that ends the
    // run of six zeros costs eight, because the all-zero register then fails five compares.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            history  <= 7'd0;
            filled   <= 3'd0;
            compared <= 6'd0;
            ERRORS   <= 8'd0;
        end else if (!TEST) begin
            history  <= 7'd0;
            filled   <= 3'd0;
            compared <= 6'd0;
            ERRORS   <= 8'd0;
        end else begin
            history <= {history[5:0], DATA};

            if (filled != FILL_BITS) begin
                filled <= filled + 3'd1;
            end else begin
                if (compared != PASS_BITS)
                    compared <= compared + 6'd1;
                if (mismatch && ERRORS != 8'hff)
                    ERRORS <= ERRORS + 8'd1;
            end
        end
    end

    // ERRORS never wraps, so a non-zero count is the sticky failure flag
    assign PASS = TEST && (compared == PASS_BITS) && (ERRORS == 8'd0);

endmodule
