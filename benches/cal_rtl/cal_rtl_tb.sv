// Self-checking bench of cal_ctrl around the comparator model, with its reset test

`timescale 1ns / 1ps

module cal_rtl_tb;

    localparam real PERIOD = 2.0;
    localparam int STEP_UV = 3000;
    localparam int NOISE_UV = 600;
    localparam int RUNS = 8;
    localparam int PRINT_LIMIT = 40;

    // rising edges after rst_n rises
    localparam int CAL_RISE_EDGE = 3;
    localparam int FIRST_DECIDE_EDGE = 20;
    localparam int DECIDE_SPACING = 13;
    localparam int LAST_DECIDE_EDGE = 59;
    localparam int CAL_FALL_EDGE = 59;
    localparam int DONE_EDGE = 61;
    localparam int DONE_LIMIT = 64;
    localparam int TIMEOUT_EDGES = 100;
    localparam int HELD_EDGES = 40;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [31:1] t;
    logic cal, done;
    logic [31:1] trim_bit3, trim_bit2, trim_bit1, trim_bit0;
    int vin_uv = 0;

    cal_ctrl_cosim dut (
        .clk(clk), .rst_n(rst_n), .t(t), .cal(cal), .done(done),
        .trim_bit3(trim_bit3), .trim_bit2(trim_bit2), .trim_bit1(trim_bit1), .trim_bit0(trim_bit0)
    );

    comparator_bank #(.STEP_UV(STEP_UV), .NOISE_UV(NOISE_UV)) bank (
        .clk(clk), .cal(cal), .vin_uv(vin_uv),
        .trim_bit3(trim_bit3), .trim_bit2(trim_bit2), .trim_bit1(trim_bit1), .trim_bit0(trim_bit0),
        .t(t)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int unknown_outputs = 0;
    int worst_done_edges = 0;
    int printed = 0;
    logic [15:0] codes_seen = '0;

    task automatic fail(input string description);
        failures++;
        if (printed < PRINT_LIMIT) $display("failure: %s (at %0.2f ns)", description, $realtime);
        else if (printed == PRINT_LIMIT) $display("failure: further failures not printed");
        printed++;
    endtask

    function automatic logic [3:0] code_of(input int k);
        return {trim_bit3[k], trim_bit2[k], trim_bit1[k], trim_bit0[k]};
    endfunction

    function automatic logic [123:0] all_trims();
        logic [123:0] trims;
        for (int k = 1; k <= 31; k++) trims[4*k-1 -: 4] = code_of(k);
        return trims;
    endfunction

    // codes that the search may end on
    // The search ends on the largest code whose threshold, with the half step of cal, is below the
    // tap. Within three noise sigma of a boundary either code beside it is accepted.
    function automatic logic [15:0] allowed_codes(input int offset_uv);
        logic [15:0] allowed;
        int exact;
        int boundary_uv;
        exact = 0;
        for (int code = 1; code < 16; code++)
            if (offset_uv + STEP_UV * (code - 8) - STEP_UV / 2 < 0) exact = code;
        allowed = 16'd1 << exact;
        for (int code = 1; code < 16; code++) begin
            boundary_uv = STEP_UV / 2 - STEP_UV * (code - 8);
            if (offset_uv - boundary_uv < 3 * NOISE_UV && boundary_uv - offset_uv < 3 * NOISE_UV)
                allowed |= 16'b11 << (code - 1);
        end
        return allowed;
    endfunction

    // input sweep outside calibration
    always @(negedge clk)
        vin_uv <= (vin_uv + 10000) % 400000;

    // edge count and reset state
    int edges = 0;
    int low_edges = 0;
    bit armed = 0;
    realtime last_fall = -1.0;
    realtime last_rise = -1.0;
    int cal_rises = 0;
    int cal_falls = 0;
    int cal_fall_edges = 0;

    always @(posedge clk) begin
        if (rst_n === 1'b1) edges++;
        else low_edges++;
        if (low_edges >= 1) armed = 1;
    end

    always @(negedge clk) last_fall = $realtime;
    always @(posedge clk) last_rise = $realtime;

    always @(negedge rst_n) begin
        low_edges = 0;
        edges = 0;
        cal_rises = 0;
        cal_falls = 0;
    end

    // unknown outputs and reset values
    // Checked a quarter cycle after every edge, once rst_n has been low over one rising edge.
    always @(clk) begin
        #(PERIOD / 4);
        if (armed) begin
            unknown_outputs += $isunknown(cal) + $isunknown(done);
            for (int k = 1; k <= 31; k++)
                unknown_outputs += $isunknown(trim_bit3[k]) + $isunknown(trim_bit2[k])
                                   + $isunknown(trim_bit1[k]) + $isunknown(trim_bit0[k]);
            if (rst_n === 1'b0) begin
                if (cal !== 1'b0) fail("cal is not low during reset");
                if (done !== 1'b0) fail("done is not low during reset");
                for (int k = 1; k <= 31; k++)
                    if (code_of(k) !== 4'b1000) fail($sformatf("trim of slice %0d is not 1000 during reset", k));
            end
        end
    end

    // cal and done timing
    always @(cal) if (rst_n === 1'b1) begin
        if (cal === 1'b1) begin
            cal_rises++;
            if (cal_rises > 1) fail("cal rises twice in one calibration");
            if ($realtime != last_fall) fail("cal rises away from a falling clock edge");
            if (edges != CAL_RISE_EDGE)
                fail($sformatf("cal rises after rising edge %0d, not %0d", edges, CAL_RISE_EDGE));
            if (done !== 1'b0) fail("cal rises after done");
        end else begin
            cal_falls++;
            cal_fall_edges = edges;
            if (cal_falls > 1) fail("cal falls twice in one calibration");
            if ($realtime != last_fall) fail("cal falls away from a falling clock edge");
            if (edges != CAL_FALL_EDGE)
                fail($sformatf("cal falls after rising edge %0d, not %0d", edges, CAL_FALL_EDGE));
        end
    end

    // trial codes
    // Each code changes right after a decide edge and nowhere else. A change on any other edge, or
    // between edges, means that the vote window or the update has moved against the bank's cycle.
    always @(trim_bit3 or trim_bit2 or trim_bit1 or trim_bit0) if (rst_n === 1'b1) begin
        if ($realtime != last_rise)
            fail($sformatf("trims change %0.2f ns after rising edge %0d", $realtime - last_rise, edges));
        else if (edges < FIRST_DECIDE_EDGE || edges > LAST_DECIDE_EDGE
                 || (edges - FIRST_DECIDE_EDGE) % DECIDE_SPACING != 0)
            fail($sformatf("trims change on rising edge %0d, not a decide edge", edges));
    end

    always @(posedge done) if (rst_n === 1'b1) begin
        if (edges > worst_done_edges) worst_done_edges = edges;
        if (cal_falls != 1) fail("done rises before cal has fallen");
        else if (edges - cal_fall_edges != 2)
            fail($sformatf("done rises %0d rising edges after cal falls, not 2", edges - cal_fall_edges));
        if (edges != DONE_EDGE) fail($sformatf("done rises at rising edge %0d, not %0d", edges, DONE_EDGE));
        if (edges > DONE_LIMIT) fail($sformatf("done rises at rising edge %0d, beyond %0d", edges, DONE_LIMIT));
    end

    // one calibration
    // A positive abort_edge asserts rst_n for three cycles at that edge of the search, then
    // calibrates again on the same offsets.
    task automatic calibrate(input int seed, input realtime release_phase, input int abort_edge);
        logic [123:0] frozen;
        logic [15:0] allowed;
        logic [3:0] code;

        #(0.3) rst_n = 1'b0;
        bank.draw_offsets(seed);
        repeat (5) @(posedge clk);
        #(release_phase) rst_n = 1'b1;

        if (abort_edge > 0) begin
            wait (edges == abort_edge);
            #(0.7) rst_n = 1'b0;
            #(0.1);
            if (cal !== 1'b0 || done !== 1'b0 || all_trims() !== {31{4'b1000}})
                fail("outputs not at their reset values right after rst_n falls in a search");
            repeat (3) @(posedge clk);
            #(release_phase) rst_n = 1'b1;
        end

        while (done !== 1'b1 && edges < TIMEOUT_EDGES) @(posedge clk);
        if (done !== 1'b1) begin
            fail($sformatf("done has not risen %0d cycles after reset release (seed %0d)", TIMEOUT_EDGES, seed));
            return;
        end
        #(0.1);

        for (int k = 1; k <= 31; k++) begin
            allowed = allowed_codes(bank.offset_uv[k]);
            code = code_of(k);
            if ($isunknown(code) || !allowed[code])
                fail($sformatf("seed %0d slice %0d offset %0d uV froze code %0d, expected mask %b",
                               seed, k, bank.offset_uv[k], code, allowed));
            if (!$isunknown(code)) codes_seen[code] = 1'b1;
        end

        frozen = all_trims();
        repeat (HELD_EDGES) begin
            @(posedge clk);
            #(0.1);
            if (all_trims() !== frozen) fail($sformatf("trims change after done (seed %0d)", seed));
            if (done !== 1'b1) fail("done falls while rst_n is high");
            if (cal !== 1'b0) fail("cal rises after done");
        end
    endtask

    // calibrations
    initial begin
        repeat (3) @(posedge clk);
        for (int run = 0; run < RUNS; run++)
            calibrate(1000 + 17 * run, 0.2 + 0.25 * (run % 7), run == 3 ? 30 : (run == 6 ? 9 : 0));

        $display("calibrations = %0d", RUNS);
        $display("codes_seen = %0d", $countones(codes_seen));
        $display("done_cycles = %0d", worst_done_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog
    initial begin
        #(RUNS * 400 * PERIOD);
        fail("bench watchdog");
        $display("failures = %0d", failures);
        $fatal(1, "cal_rtl_tb did not finish");
    end

endmodule
