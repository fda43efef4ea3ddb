// Behavioural model of the 31 comparator slices, as the controller's bench sees them

`timescale 1ns / 1ps

module comparator_bank #(
    parameter int STEP_UV = 3000,
    parameter int NOISE_UV = 600,
    parameter int OFFSET_SPAN_UV = 25000,
    parameter int TAP_UV = 12500,
    parameter int SETTLE_DECISIONS = 2,
    parameter real CLOCK_TO_T = 1.2,
    parameter real BANK_TO_T = 0.8,
    parameter real TRIM_LEAD = 1.1
) (
    input  logic        clk,
    input  logic        cal,
    input  int          vin_uv,
    input  logic [31:1] trim_bit3,
    input  logic [31:1] trim_bit2,
    input  logic [31:1] trim_bit1,
    input  logic [31:1] trim_bit0,
    output logic [31:1] t
);

    localparam real TRIM_SETTLED = 0.1;

    int offset_uv [1:31];
    int noise_seed;
    int cal_decisions;
    logic [31:1] latched;
    realtime trim_changed_at [1:31];

    // offsets and noise seed
    // Offsets span about 25 mV each way, so that with a 3 mV step the search ends on every code
    // from 0 to 15, the end codes included.
    task automatic draw_offsets(input int seed);
        int offset_seed;
        offset_seed = seed;
        noise_seed = seed + 7919;
        for (int k = 1; k <= 31; k++)
            offset_uv[k] = $dist_uniform(offset_seed, -OFFSET_SPAN_UV, OFFSET_SPAN_UV);
    endtask

    function automatic logic [3:0] code_of(input int k);
        return {trim_bit3[k], trim_bit2[k], trim_bit1[k], trim_bit0[k]};
    endfunction

    // decisions
    // This is the bench's model of a slice and its bank register. The threshold is offset + step
    // * (code - 8) plus Gaussian noise, and while cal is high the slice adds half a step below it.
    // The input is the bus less the tap, and zero once cal has been high for SETTLE_DECISIONS
    // decisions. The latch holds a decision from CLOCK_TO_T after its rising edge, the bank takes
    // it on the next rising edge, and t follows BANK_TO_T later, so t carries the decision of the
    // previous edge. An unknown trim or cal gives an unknown decision. A trim that changes less
    // than TRIM_LEAD before a rising edge, or just after it, switches its capacitors while the
    // latch regenerates, so that decision is unknown too, and a controller that counts it
    // freezes X.
    initial begin
        t = '0;
        latched = '0;
        cal_decisions = 0;
        for (int k = 1; k <= 31; k++) trim_changed_at[k] = -1.0e9;
        draw_offsets(1);
    end

    // trim change times
    for (genvar k = 1; k <= 31; k++) begin : slice
        always @(trim_bit3[k] or trim_bit2[k] or trim_bit1[k] or trim_bit0[k])
            trim_changed_at[k] = $realtime;
    end

    // bank register
    always @(posedge clk) t <= #(BANK_TO_T) latched;

    // slices
    always @(posedge clk) begin
        int input_uv;
        int threshold_uv;
        logic [3:0] code;
        logic [31:1] decision;
        logic [3:0] code_at_edge [1:31];

        if (cal === 1'b1) cal_decisions <= cal_decisions + 1;
        else cal_decisions <= 0;

        for (int k = 1; k <= 31; k++) begin
            code = code_of(k);
            code_at_edge[k] = code;
            if (cal === 1'b1 && cal_decisions >= SETTLE_DECISIONS) input_uv = 0;
            else input_uv = vin_uv - TAP_UV * k;
            threshold_uv = offset_uv[k] + STEP_UV * (int'(code) - 8)
                           + $dist_normal(noise_seed, 0, NOISE_UV);
            if (cal === 1'b1) threshold_uv -= STEP_UV / 2;

            // Icarus 13's $isunknown can call a known function result or array element unknown,
            // so here and in the bench it only takes a plain variable.
            if ($isunknown(code) || $isunknown(cal)) decision[k] = 1'bx;
            else if ($realtime - trim_changed_at[k] < TRIM_LEAD) decision[k] = 1'bx;
            else decision[k] = input_uv > threshold_uv;
        end

        #(TRIM_SETTLED);
        for (int k = 1; k <= 31; k++)
            if (code_of(k) !== code_at_edge[k]) decision[k] = 1'bx;
        latched <= #(CLOCK_TO_T - TRIM_SETTLED) decision;
    end

endmodule
