`timescale 1ns / 1ps

module ophfsk_trim #(
    // the baseband poles settle to 1% about 130 ns after a code change at the slow fit, so the
    // decisions made 50 and 150 ns after it are skipped. five decisions outvote one that noise
    // or the 2f ripple flips near the threshold at the 20 mV tone.
    parameter int SETTLE_CLOCKS = 2,
    parameter int DECISIONS = 5
) (
    input  logic       CLK,
    input  logic       CAL,
    input  logic       DATA,
    input  logic [2:0] TRIM,
    output logic       CAL_DONE,
    output logic [3:0] CODE
);

    localparam int STEP_CLOCKS = SETTLE_CLOCKS + DECISIONS;
    localparam int MAJORITY = DECISIONS / 2 + 1;
    localparam int CLOCK_BITS = $clog2(STEP_CLOCKS);
    localparam int COUNT_BITS = $clog2(DECISIONS + 1);

    logic [1:0]            synchroniser;
    logic                  searching;
    logic                  found;
    logic [3:0]            trial;
    logic [1:0]            position;
    logic [CLOCK_BITS-1:0] clocks;
    logic [COUNT_BITS-1:0] ones;
    logic                  step_done;
    logic                  above;

    assign step_done = clocks == CLOCK_BITS'(STEP_CLOCKS - 1);

    // the decision that ends a step counts with those before it
    assign above = ones + COUNT_BITS'(DATA) >= COUNT_BITS'(MAJORITY);

    // CAL low holds every flop clear, and static operation needs no reset. on the edge after
    // CAL rises only the first synchroniser stage can change, which is why the release is not
    // timed.
    always_ff @(negedge CLK or negedge CAL) begin
        if (!CAL) begin
            synchroniser <= '0;
            searching    <= 1'b0;
            found        <= 1'b0;
            trial        <= '0;
            position     <= '0;
            clocks       <= '0;
            ones         <= '0;
        end else begin
            synchroniser <= {synchroniser[0], 1'b1};

            // start from the MSB
            if (synchroniser[1] && !searching && !found) begin
                searching <= 1'b1;
                trial     <= 4'b1000;
                position  <= 2'd3;
            end

            // one bit a step
            if (searching) begin
                clocks <= step_done ? '0 : clocks + 1'b1;

                if (step_done)
                    ones <= '0;
                else if (clocks >= CLOCK_BITS'(SETTLE_CLOCKS) && DATA)
                    ones <= ones + 1'b1;

                if (step_done) begin
                    // a 1 says the lag at the tone is past 90 degrees
                    if (above)
                        trial[position] <= 1'b0;

                    if (position == 2'd0) begin
                        searching <= 1'b0;
                        found     <= 1'b1;
                    end else begin
                        trial[position - 2'd1] <= 1'b1;
                        position               <= position - 2'd1;
                    end
                end
            end
        end
    end

    // gated by CAL, so the outputs are known from power-up, before any clock edge
    assign CAL_DONE = CAL && found;
    assign CODE = (CAL && (searching || found)) ? trial : {TRIM, 1'b0};

endmodule
