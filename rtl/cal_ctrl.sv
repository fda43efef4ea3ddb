// Offset calibration of the 31 comparator slices.
//
// After reset is released, cal is raised so that every preamp input sits on its own tap, and each
// slice's 4-bit trim code is found by an offset-binary search from the MSB down, all slices in
// parallel. t is the banked thermometer code, so a decision reaches the controller two rising
// edges after it is made. A trial bit is kept when most of VOTES decisions say the threshold is
// still below the tap, and the last of them is taken straight from t on the edge that sets the
// next trial code. The codes are then frozen, cal falls on the next falling clock edge, and done
// rises on the second rising edge after that. From then on the clock of every register but the
// reset synchroniser is stopped, until the next reset.

`timescale 1ns / 1ps

module cal_ctrl #(
    parameter int VOTES = 11,
    parameter int BITS = 4
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [31:1]          t,
    output logic                 cal,
    output logic                 done,
    output logic [31*BITS-1:0]   trim
);

    localparam int SLICES = 31;
    localparam int SETTLE_CYCLES = 4;
    localparam int HOLD_CYCLES = 2;
    localparam int TIMER_WIDTH = $clog2(VOTES + 2);
    localparam int COUNT_WIDTH = $clog2(VOTES + 1);
    localparam logic [BITS-1:0] MID_CODE = 1 << (BITS - 1);

    typedef enum logic [2:0] {START, SETTLE, SEARCH, HOLD, FINISHED} state_t;

    // reset synchroniser
    // Assertion is asynchronous. Release takes two rising edges, so that every register
    // below leaves reset on the same edge whenever rst_n rises.
    logic [1:0] release_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};

    assign reset_n = release_sync[1];

    // clock gate
    // The frozen trims need no clock, so the kit's latch-based gate stops gated_clk once done is
    // high. Reset clears done and so starts it again, a whole low phase before reset_n can rise.
    logic gated_clk;

    sg13g2_lgcp_1 clock_gate (
        .GCLK(gated_clk),
        .CLK(clk),
        .GATE(!done)
    );

    // sequence
    state_t state;
    logic [TIMER_WIDTH-1:0] timer;
    logic [BITS-1:0] trial_bit;
    logic busy;
    logic sample;
    logic decide;

    // sample and decide are registered, because each enables about 250 registers at 2 ns
    // A trial code set on a rising edge is first decided on the next one, and that decision is
    // banked one edge later and read on the edge after. sample therefore counts the decisions read
    // on the third to the twelfth edge after a code changes, and decide takes the eleventh on the
    // thirteenth.
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            state <= START;
            timer <= '0;
            trial_bit <= MID_CODE;
            busy <= 1'b0;
            done <= 1'b0;
            sample <= 1'b0;
            decide <= 1'b0;
        end else begin
            sample <= 1'b0;
            decide <= 1'b0;

            case (state)
                START: begin
                    busy <= 1'b1;
                    state <= SETTLE;
                end

                SETTLE:
                    if (timer == SETTLE_CYCLES - 1) begin
                        timer <= '0;
                        state <= SEARCH;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                SEARCH:
                    if (decide) begin
                        timer <= '0;
                        trial_bit <= trial_bit >> 1;
                        if (trial_bit[0]) begin
                            busy <= 1'b0;
                            state <= HOLD;
                        end
                    end else begin
                        timer <= timer + 1'b1;
                        sample <= timer >= 1 && timer < VOTES;
                        decide <= timer == VOTES;
                    end

                HOLD:
                    if (timer == HOLD_CYCLES - 1) begin
                        done <= 1'b1;
                        state <= FINISHED;
                    end else begin
                        timer <= timer + 1'b1;
                    end

                default: ;
            endcase
        end

    // cal leaves on the falling edge
    // cal falls half a cycle after the codes freeze, away from the edge on which the comparators
    // start to evaluate. The first code to use is registered three cycles after done, when the bus
    // has recovered from the preamp inputs moving back onto it.
    always_ff @(negedge gated_clk or negedge reset_n)
        if (!reset_n) cal <= 1'b0;
        else          cal <= busy;

    // per-slice votes and codes
    for (genvar k = 1; k <= SLICES; k++) begin : slice
        logic [COUNT_WIDTH-1:0] votes;
        logic [BITS-1:0] code;
        logic keep;

        // The last vote comes from t itself, so the update lands on the edge that reads it and the
        // new trims still have a whole cycle to settle before the next decision.
        assign keep = votes > VOTES / 2 || (votes == VOTES / 2 && t[k]);

        always_ff @(posedge gated_clk or negedge reset_n)
            if (!reset_n) begin
                votes <= '0;
                code <= MID_CODE;
            end else if (sample) begin
                votes <= votes + t[k];
            end else if (decide) begin
                votes <= '0;
                code <= (code & ~trial_bit) | ({BITS{keep}} & trial_bit) | (trial_bit >> 1);
            end

        assign trim[BITS*k-1 -: BITS] = code;
    end

endmodule
