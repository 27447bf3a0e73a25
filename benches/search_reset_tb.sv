// ----------------------------------------------------------------------------
// search_reset_tb.sv    Reset and unknown-output test of the trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module search_reset_tb;

    localparam logic [3:0] RESET_CODE  = 4'd6;
    localparam logic [3:0] PICKED_CODE = 4'd11;
    localparam logic [3:0] LOADED_CODE = 4'd3;
    localparam int         MAX_WINDOWS = 12;

    // Trial codes after the first eight windows of the search, first at the
    // right. Each code is held for a settling and a deciding window.
    localparam logic [31:0] TRIALS = {4'd11, 4'd11, 4'd10, 4'd10, 4'd12, 4'd12, 4'd8, 4'd8};

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       sample;
    logic       above;
    logic       load;
    logic [3:0] code_in;
    logic [3:0] trim;
    logic       busy;
    logic       done;
    logic       pinned_low;
    logic       pinned_high;

    lna_trim_search dut (
        .clk         (clk),
        .rst_n       (rst_n),
        .start       (start),
        .sample      (sample),
        .above       (above),
        .load        (load),
        .code_in     (code_in),
        .trim        (trim),
        .busy        (busy),
        .done        (done),
        .pinned_low  (pinned_low),
        .pinned_high (pinned_high)
    );

    always #5 clk = ~clk;

    // ------------------------------------------------------------------------
    // Unknown outputs at every clk edge
    // ------------------------------------------------------------------------

    int  checked_edges   = 0;
    int  unknown_outputs = 0;
    int  value_checks    = 0;
    int  value_failures  = 0;
    bit  checking        = 1'b0;

    task automatic count_unknown(string name, logic [3:0] value);
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("UNKNOWN %t %s = %b", $time, name, value);
        end
    endtask

    // Outputs are read 1 ns after each edge, once the edge's updates are done
    always @(clk) if (checking) begin
        #1;
        checked_edges++;
        count_unknown("trim", trim);
        count_unknown("busy", {3'b000, busy});
        count_unknown("done", {3'b000, done});
        count_unknown("pinned_low", {3'b000, pinned_low});
        count_unknown("pinned_high", {3'b000, pinned_high});
    end

    // ------------------------------------------------------------------------
    // Value checks
    // ------------------------------------------------------------------------

    task automatic expect_outputs(string step, logic [3:0] code, logic busy_value,
                                  logic done_value, logic low_value, logic high_value);
        value_checks++;
        if (trim !== code || busy !== busy_value || done !== done_value ||
            pinned_low !== low_value || pinned_high !== high_value) begin
            value_failures++;
            $display("FAIL %t %s: trim %b busy %b done %b pinned %b%b, expected %b %b %b %b%b",
                     $time, step, trim, busy, done, pinned_low, pinned_high,
                     code, busy_value, done_value, low_value, high_value);
        end
    endtask

    // ------------------------------------------------------------------------
    // Shortened window with a behavioural detector
    // ------------------------------------------------------------------------

    // The detector fires for every code above PICKED_CODE, so the search must
    // end there. It decides 3 cycles into the window, and sample follows 3
    // cycles later as the controller must allow for the synchroniser.
    task automatic window();
        repeat (3) @(negedge clk);
        above = (trim > PICKED_CODE);
        repeat (3) @(negedge clk);
        sample = 1'b1;
        @(negedge clk);
        sample = 1'b0;
        repeat (3) @(negedge clk);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    int windows;

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n   = 1'b0;
        start   = 1'bx;
        sample  = 1'bx;
        above   = 1'bx;
        load    = 1'bx;
        code_in = 4'bxxxx;

        // every clk edge is checked from here on
        checking = 1'b1;

        // reset with every other input unknown, released on a falling clk edge
        #50;
        expect_outputs("in reset", RESET_CODE, 1'b0, 1'b0, 1'b0, 1'b0);
        #50;
        rst_n   = 1'b1;
        start   = 1'b0;
        sample  = 1'b0;
        above   = 1'b0;
        load    = 1'b0;
        code_in = 4'd0;

        repeat (5) @(negedge clk);
        expect_outputs("after reset", RESET_CODE, 1'b0, 1'b0, 1'b0, 1'b0);

        // idle window, then a search
        window();
        expect_outputs("idle window", RESET_CODE, 1'b0, 1'b0, 1'b0, 1'b0);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(negedge clk);
        expect_outputs("search started", RESET_CODE, 1'b1, 1'b0, 1'b0, 1'b0);

        windows = 0;
        while (busy === 1'b1 && windows < MAX_WINDOWS) begin
            window();
            if (windows < 8)
                expect_outputs("trial", TRIALS[4 * windows +: 4], 1'b1, 1'b0, 1'b0, 1'b0);
            windows++;
        end
        if (windows != 9) begin
            value_failures++;
            $display("FAIL %t search took %0d windows, expected 9", $time, windows);
        end
        expect_outputs("search done", PICKED_CODE, 1'b0, 1'b1, 1'b0, 1'b0);

        // load while idle
        window();
        code_in = LOADED_CODE;
        load    = 1'b1;
        @(negedge clk);
        load    = 1'b0;
        code_in = 4'd0;
        @(negedge clk);
        expect_outputs("load", LOADED_CODE, 1'b0, 1'b0, 1'b0, 1'b0);
        window();
        expect_outputs("after load", LOADED_CODE, 1'b0, 1'b0, 1'b0, 1'b0);

        checking = 1'b0;
        #2;
        $display("search_reset checked_edges = %0d", checked_edges);
        $display("search_reset unknown_outputs = %0d", unknown_outputs);
        $display("search_reset value_checks = %0d", value_checks);
        $display("search_reset value_failures = %0d", value_failures);
        $finish;
    end

endmodule
