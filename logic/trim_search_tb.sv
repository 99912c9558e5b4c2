// ============================================================================
//  trim_search_tb.sv   self-checking trim-search bench on a noisy channel
// ============================================================================

`timescale 1ns / 1ps

module trim_search_tb;

    // ------------------------------------------------------------------------
    //  Bench settings
    // ------------------------------------------------------------------------

    localparam real CLOCK_NS  = 50.0;        // 20 MHz
    localparam int  PULSES    = 256;
    // The behavioural channel has no baseline, so the spacing sets only the
    // run's length; the shipped spacing runs in the calsearch bench.
    localparam int  SPACING   = 100;         // 5 us
    localparam real HALF_E    = 1117.5;      // half of the 2235 e photon
    localparam real OFFSET_E  = 83.0;        // untrimmed offset of this channel
    localparam real STEP_E    = 34.0;
    localparam real ENC_E     = 115.0;
    localparam int  BITS      = 5;
    localparam int  TIMEOUT   = (BITS * (PULSES + 1) + 4) * SPACING;
    localparam int  RESTARTED = 9;           // target that gets a second start mid-search

    // ------------------------------------------------------------------------
    //  Channel and search
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic       hit;
    logic       cal;
    logic [4:0] trim;
    logic       done;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    trim_search #(.PULSES(PULSES), .SPACING(SPACING)) dut (
        .clk, .rst_n, .start, .hit, .cal, .trim, .done
    );

    channel_model #(
        .THR16_E(HALF_E + OFFSET_E), .STEP_E(STEP_E), .ENC_E(ENC_E)
    ) channel (
        .cal, .trim, .hit
    );

    // ------------------------------------------------------------------------
    //  Strobe monitor
    // ------------------------------------------------------------------------

    // Every strobe is one clock wide and belongs to a group of PULSES strobes
    // at one trial code. The channel's own log of firings feeds a reference
    // search, whose trial codes and result the search must repeat.
    integer     failures  = 0;
    integer     strobes   = 0;
    integer     searching = 0;
    integer     bit_index;
    logic       cal_last  = 1'b0;
    logic [4:0] group_code;
    logic [4:0] reference;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL at %0t ns: %s", $time, message);
    endtask

    task automatic decide_reference(input int group);
        integer count;

        count = 0;
        for (int index = group * PULSES; index < (group + 1) * PULSES; index++)
            count = count + channel.fired_log[index];
        if (count <= PULSES / 2)
            reference[bit_index] = 1'b0;
        bit_index = bit_index - 1;
        if (bit_index >= 0)
            reference[bit_index] = 1'b1;
    endtask

    always @(posedge clk) begin
        if (cal && cal_last)
            fail("CAL high for two clocks");
        if (cal && !searching)
            fail("CAL outside a search");
        if (cal && searching) begin
            if (strobes % PULSES == 0) begin
                if (strobes > 0)
                    decide_reference(strobes / PULSES - 1);
                group_code = trim;
                if (trim !== reference)
                    fail($sformatf("trial code %0d, the reference search tries %0d",
                                   trim, reference));
            end else if (trim !== group_code) begin
                fail("TRIM moved inside a group of strobes");
            end
            strobes = strobes + 1;
        end
        cal_last <= cal;
    end

    // ------------------------------------------------------------------------
    //  One search
    // ------------------------------------------------------------------------

    task automatic search(input int target, output logic [4:0] found);
        integer clocks;

        channel.charge_e = HALF_E + OFFSET_E + (target - 16) * STEP_E;
        strobes          = 0;
        channel.strobes  = 0;
        channel.fired    = 0;
        reference        = 5'b10000;
        bit_index        = BITS - 1;
        searching        = 1;

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        if (done !== 1'b0)
            fail("DONE still high after START");

        clocks = 0;
        while (done !== 1'b1 && clocks < TIMEOUT) begin
            @(negedge clk);
            clocks = clocks + 1;
            if (target == RESTARTED && clocks == 2 * PULSES * SPACING + 7)
                start = 1'b1;
            else
                start = 1'b0;
        end
        found = trim;
        if (strobes == BITS * PULSES)
            decide_reference(BITS - 1);

        if (done !== 1'b1)
            fail($sformatf("target %0d: no DONE within %0d clocks", target, TIMEOUT));
        if (strobes != BITS * PULSES)
            fail($sformatf("target %0d: %0d strobes, %0d expected", target, strobes,
                           BITS * PULSES));
        if (found !== reference)
            fail($sformatf("target %0d: code %0d, the reference search ends at %0d",
                           target, found, reference));

        // result held while idle
        repeat (3 * SPACING) begin
            @(negedge clk);
            if (trim !== found || done !== 1'b1)
                fail($sformatf("target %0d: result not held after DONE", target));
        end
        searching = 0;
    endtask

    // ------------------------------------------------------------------------
    //  Targets
    // ------------------------------------------------------------------------

    // A target charge sits on the 50 % point of its own code, so the count at
    // that code is a coin toss and the search ends on the code or the one
    // below it. Both are counted as found and every other code is a miss.
    integer     found_codes = 0;
    integer     missed      = 0;
    logic [4:0] found;

    initial begin
        repeat (5) @(negedge clk);
        rst_n = 1'b1;
        repeat (5) @(negedge clk);

        for (int target = 0; target < 32; target++) begin
            search(target, found);
            if (found == target || (target > 0 && found == target - 1)) begin
                found_codes = found_codes + 1;
            end else begin
                missed = missed + 1;
                $display("MISS target %0d: code %0d", target, found);
            end
            $display("target %0d found %0d", target, found);
        end

        $display("codes_found = %0d", found_codes);
        $display("failures = %0d", missed + failures);
        $finish;
    end

endmodule
