// ----------------------------------------------------------------------------
// search_control.sv    Calibration controller around the trim search
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Scenario events in ns from the start of the run, set with iverilog -D.
// An event left undefined does not happen. START_NS always does.
`ifndef START_NS
`define START_NS 200
`endif

module search_control (
    input  logic        above,
    output logic [17:0] probe
);

    localparam int         WINDOW_NS  = 1000;
    localparam int         RELEASE_NS = 100;
    localparam logic [3:0] RESET_CODE = 4'd6;

    // window timing, ns from the window's start
    localparam int CONTROL_END  = 30;
    localparam int CLEAR_START  = 5;
    localparam int CLEAR_END    = 15;
    localparam int FINE_START   = 17;
    localparam int BURST_START  = 18;
    localparam int HOLD_START   = 20;
    localparam int SAMPLE_START = 60;
    localparam int SAMPLE_END   = 70;
    localparam int PULSE_END    = 12;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b1;
    logic       start   = 1'b0;
    logic       sample  = 1'b0;
    logic       load    = 1'b0;
    logic [3:0] code_in = 4'd0;

    logic [3:0] trim;
    logic       busy;
    logic       done;
    logic       pinned_low;
    logic       pinned_high;

    // analog gates
    logic vctrl     = 1'b0;
    logic burst     = 1'b0;
    logic pulse     = 1'b0;
    logic fine      = 1'b0;
    logic integrate = 1'b0;
    logic clear     = 1'b0;
    logic finish    = 1'b0;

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

    // d_cosim holds every output at 0 for the operating point. The code
    // leaves here relative to the reset code and the deck inverts trim2 and
    // trim1 back, so the operating point has code 6.
    assign probe = {trim ^ RESET_CODE, busy, done, pinned_low, pinned_high, sample, start, rst_n,
                    vctrl, burst, pulse, fine, integrate, clear, finish};

    // ------------------------------------------------------------------------
    // Clock and reset
    // ------------------------------------------------------------------------

    // Rising clk edges come 5 ns after each whole 10 ns, half a cycle
    // clear of the inputs below, which change on whole 10 ns.
    always #5 clk = ~clk;

    // rst_n starts high and falls in the first delta cycle, so that the
    // flops see its falling edge and hold code 6 from time 0
    initial begin
        #0 rst_n = 1'b0;
        #(RELEASE_NS) rst_n = 1'b1;
    end

`ifdef RESET_NS
    initial begin
        #(`RESET_NS) rst_n = 1'b0;
        #(`RESET_END_NS - `RESET_NS) rst_n = 1'b1;
    end
`endif

    // ------------------------------------------------------------------------
    // Start and load
    // ------------------------------------------------------------------------

    task automatic pulse_start;
        start = 1'b1;
        #20 start = 1'b0;
    endtask

    task automatic pulse_load(input logic [3:0] code);
        code_in = code;
        load    = 1'b1;
        #10 load = 1'b0;
    endtask

    initial #(`START_NS) pulse_start();

`ifdef START_AGAIN_NS
    initial #(`START_AGAIN_NS) pulse_start();
`endif

`ifdef LOAD_NS
    initial #(`LOAD_NS) pulse_load(`LOAD_CODE);
`endif

`ifdef LOAD_BUSY_NS
    initial #(`LOAD_BUSY_NS) pulse_load(`LOAD_BUSY_CODE);
`endif

`ifdef LOAD_AFTER_NS
    initial #(`LOAD_AFTER_NS) pulse_load(`LOAD_AFTER_CODE);
`endif

    // ------------------------------------------------------------------------
    // Windows
    // ------------------------------------------------------------------------

    // The search lets the DAC settle for one window after each code change
    // and decides in the next, so the windows after the first trial code
    // alternate between settling and deciding. The window after done
    // carries the pulse. The step limiter and the burst start between clk
    // edges, at 17 and 18 ns, and drive no input of the search.
    logic applied  = 1'b0;
    logic settling = 1'b0;
    logic pending  = 1'b0;

    always @(posedge busy) applied = 1'b0;
    always @(negedge sample)
        if (busy && !applied) begin
            applied  = 1'b1;
            settling = 1'b1;
        end else if (busy) begin
            settling = !settling;
        end
    always @(posedge done) pending = 1'b1;

    task automatic window(input logic deciding, input logic last);
        fork
            begin
                vctrl = 1'b1;
                #(CONTROL_END) vctrl = 1'b0;
            end
            begin
                #(CLEAR_START) clear = 1'b1;
                #(CLEAR_END - CLEAR_START) clear = 1'b0;
            end
            begin
                #(HOLD_START) integrate = 1'b1;
                #(CONTROL_END - HOLD_START) integrate = 1'b0;
            end
            if (deciding) begin
                #(FINE_START) fine = 1'b1;
                #(BURST_START - FINE_START) burst = 1'b1;
                #(CONTROL_END - BURST_START) begin
                    fine  = 1'b0;
                    burst = 1'b0;
                end
            end
            if (last) begin
                pulse = 1'b1;
                fine  = 1'b1;
                #(PULSE_END) begin
                    fine   = 1'b0;
                    finish = 1'b1;
                end
            end
            begin
                #(SAMPLE_START) sample = 1'b1;
                #(SAMPLE_END - SAMPLE_START) sample = 1'b0;
            end
        join
    endtask

    // IDLE_BURSTS adds a burst to each window while idle, so that a sample
    // while idle meets a detector that fires
    initial begin
        #(WINDOW_NS);
        forever begin
`ifdef IDLE_BURSTS
            window(!pending && ((applied && !settling) || !busy), pending);
`else
            window(!pending && busy && applied && !settling, pending);
`endif
            #(WINDOW_NS - SAMPLE_END);
        end
    end

endmodule
