// ============================================================================
//  calsearch_tb.sv   trim searches at the shipped calibration timing, in Verilator
// ============================================================================

`timescale 1ns / 1ps

// Each lane is one channel, a trim search with its default parameters beside a
// channel that replays the height of every calibration pulse. logic/calsearch.py
// writes those heights from the model of the channel, run at the strobe times
// that this bench recorded on a first run, so the pulses carry the servo's pull
// and the tail of the pulse before. Because CAL is timed by the search alone,
// never by HIT, the strobe times of the second run must repeat the first; the
// script compares the two records.
//
// Plusargs:
//   +margins=FILE  per lane and strobe, in milli-electrons, the pulse's height
//                  over the lane's threshold at code 16 (hex, 32-bit two's
//                  complement, lane after lane); without it no lane ever fires
//   +strobes=N     strobes a search, which is the length of each lane's record
//   +step=N        trim step in milli-electrons a code
//   +record=FILE   strobe times of lane 0, in ns, one a line

module calsearch_tb;

    // ------------------------------------------------------------------------
    //  Bench settings
    // ------------------------------------------------------------------------

    localparam real CLOCK_NS    = 50.0;      // 20 MHz
    localparam real DELAY_NS    = 940.0;     // calibration strobe to discriminator edge
    localparam real WIDTH_NS    = 500.0;
    localparam int  LANES       = 17;
    localparam int  MAX_STROBES = 4096;
    localparam int  MAX_CLOCKS  = 40_000_000;

    // ------------------------------------------------------------------------
    //  Lanes
    // ------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       hit  [LANES];
    logic       cal  [LANES];
    logic [4:0] trim [LANES];
    logic       done [LANES];

    logic signed [31:0] margins [LANES * MAX_STROBES];
    integer             strobes = 0;
    integer             step_me = 0;
    logic               replay  = 1'b0;
    integer             failures = 0;
    integer             seen [LANES];

    always #(CLOCK_NS / 2.0) clk = ~clk;

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic fires;

        initial begin
            hit[lane]  = 1'b0;
            seen[lane] = 0;
        end

        trim_search dut (
            .clk, .rst_n, .start, .hit(hit[lane]), .cal(cal[lane]), .trim(trim[lane]), .done(done[lane])
        );

        // The pulse fires when its height clears the threshold of the code that
        // the search holds at the strobe. Strobes are at least 5 us apart, so the
        // discriminator's edge ends before the next one.
        always @(posedge cal[lane]) begin
            if (seen[lane] >= strobes) begin
                failures = failures + 1;
                $display("FAIL lane %0d: strobe %0d beyond the %0d of a search", lane, seen[lane] + 1, strobes);
                fires = 1'b0;
            end else begin
                fires = replay && (margins[lane * strobes + seen[lane]] > (int'(trim[lane]) - 16) * step_me);
            end
            seen[lane] = seen[lane] + 1;
            if (fires) begin
                #(DELAY_NS) hit[lane] = 1'b1;
                #(WIDTH_NS) hit[lane] = 1'b0;
            end
        end
    end

    // ------------------------------------------------------------------------
    //  Strobe record of lane 0
    // ------------------------------------------------------------------------

    integer record = 0;

    always @(posedge cal[0]) begin
        if (record != 0)
            $fdisplay(record, "%0d", longint'($realtime));
    end

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    string  path;
    integer clocks;
    logic   all_done;

    initial begin
        if (!$value$plusargs("strobes=%d", strobes) || strobes < 1 || strobes > MAX_STROBES) begin
            $display("FAIL: +strobes=N with N from 1 to %0d is needed", MAX_STROBES);
            $finish;
        end
        if ($value$plusargs("margins=%s", path)) begin
            if (!$value$plusargs("step=%d", step_me) || step_me <= 0) begin
                $display("FAIL: +step=N with N above 0 is needed with +margins");
                $finish;
            end
            for (int index = 0; index < LANES * MAX_STROBES; index++)
                margins[index] = 32'sh7fff_ffff;
            $readmemh(path, margins, 0, LANES * strobes - 1);
            for (int index = 0; index < LANES * strobes; index++)
                if (margins[index] == 32'sh7fff_ffff) begin
                    $display("FAIL: %s holds fewer than %0d values", path, LANES * strobes);
                    $finish;
                end
            replay = 1'b1;
        end
        if ($value$plusargs("record=%s", path)) begin
            record = $fopen(path, "w");
            if (record == 0) begin
                $display("FAIL: cannot write %s", path);
                $finish;
            end
        end

        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;

        clocks = 0;
        do begin
            @(negedge clk);
            clocks = clocks + 1;
            all_done = 1'b1;
            for (int lane = 0; lane < LANES; lane++)
                all_done = all_done & done[lane];
        end while (!all_done && clocks < MAX_CLOCKS);

        if (record != 0)
            $fclose(record);
        if (!all_done) begin
            failures = failures + 1;
            $display("FAIL: not every search ended within %0d clocks", MAX_CLOCKS);
        end
        for (int lane = 0; lane < LANES; lane++)
            $display("lane %0d code = %0d strobes = %0d", lane, trim[lane], seen[lane]);
        $display("lanes = %0d", LANES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
