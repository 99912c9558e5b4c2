// ============================================================================
//  trim_search_reset_tb.sv   unknown outputs after reset, in Icarus
// ============================================================================

`timescale 1ns / 1ps

module trim_search_reset_tb;

    localparam real CLOCK_NS = 50.0;
    localparam int  PULSES   = 256;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       hit;
    logic       cal;
    logic [4:0] trim;
    logic       done;

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // the shipped calibration spacing, the module's default
    trim_search #(.PULSES(PULSES)) dut (
        .clk, .rst_n, .start, .hit, .cal, .trim, .done
    );

    // ------------------------------------------------------------------------
    //  Output checks
    // ------------------------------------------------------------------------

    logic [6:0] unknown_bits = '0;
    integer     checks       = 0;
    integer     value_errors = 0;

    task automatic check_known;
        logic [6:0] outputs;

        outputs = {cal, trim, done};
        for (int index = 0; index < 7; index++)
            if ($isunknown(outputs[index]))
                unknown_bits[index] = 1'b1;
        checks = checks + 1;
    endtask

    // Outputs change only on the clock or the reset, and an output that turns
    // unknown changes, so a check on every change of an output, beside the
    // checks on the clock in and after reset, sees every unknown value. It keeps
    // the shipped spacing's long search cheap to run.
    always @(cal or trim or done)
        check_known();

    task automatic check_reset_values;
        check_known();
        if (cal !== 1'b0 || trim !== 5'b10000 || done !== 1'b0) begin
            value_errors = value_errors + 1;
            $display("FAIL at %0t ns: cal %b trim %b done %b in reset", $time, cal, trim, done);
        end
    endtask

    // ------------------------------------------------------------------------
    //  Random channel
    // ------------------------------------------------------------------------

    // Hits answer half the strobes at random, so every bit of the search is
    // taken both ways over a run.
    integer seed = 2917;
    logic   respond = 1'b0;

    always @(posedge cal) begin
        if (respond && ($random(seed) & 1)) begin
            hit <= #(940.0) 1'b1;
            hit <= #(1440.0) 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    //  Sequence
    // ------------------------------------------------------------------------

    initial begin
        // power-up: reset asserted before the first edge, inputs unknown
        start = 1'bx;
        hit   = 1'bx;
        #2 rst_n = 1'b0;
        #3 check_reset_values();
        repeat (4) begin
            @(negedge clk);
            check_reset_values();
        end

        // release, idle
        start = 1'b0;
        hit   = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (50) begin
            @(negedge clk);
            check_known();
        end

        // one whole search
        respond = 1'b1;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        #((5 * (PULSES + 1) + 4) * dut.SPACING * CLOCK_NS);
        @(negedge clk);
        if (done !== 1'b1)
            $display("FAIL: no DONE within %0d clocks", (5 * (PULSES + 1) + 4) * dut.SPACING);

        // reset in the middle of a search, off the clock edge
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        #(2 * PULSES * dut.SPACING * CLOCK_NS);
        @(negedge clk);
        @(posedge clk);
        #3;
        rst_n   = 1'b0;
        start   = 1'bx;
        hit     = 1'bx;
        respond = 1'b0;
        #1 check_reset_values();
        repeat (4) begin
            @(negedge clk);
            check_reset_values();
        end

        start = 1'b0;
        hit   = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (50) begin
            @(negedge clk);
            check_known();
        end

        $display("reset_checks = %0d", checks);
        $display("reset_value_errors = %0d", value_errors);
        $display("reset_x_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
