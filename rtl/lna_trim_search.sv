// ----------------------------------------------------------------------------
// lna_trim_search.sv    Successive-approximation trim search of the LNA
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module lna_trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       sample,
    input  logic       above,
    input  logic       load,
    input  logic [3:0] code_in,
    output logic [3:0] trim,
    output logic       busy,
    output logic       done,
    output logic       pinned_low,
    output logic       pinned_high
);

    // Nominal code, held from reset so that the LNA works before any search.
    // The typical corner picks it or the code above.
    localparam logic [3:0] NOMINAL_CODE = 4'd6;

    typedef enum logic [1:0] {
        IDLE,
        APPLY,
        DECIDE,
        TEST_ZERO
    } state_t;

    // ------------------------------------------------------------------------
    // Reset and synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [1:0] above_sync;
    logic       start_last;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            above_sync <= 2'b00;
            start_last <= 1'b0;
        end else begin
            above_sync <= {above_sync[0], above};
            start_last <= start;
        end

    logic above_now, start_edge;

    assign above_now  = above_sync[1];
    assign start_edge = start & ~start_last;

    // ------------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------------

    state_t     state;
    logic [3:0] code;
    logic [1:0] bit_index;
    logic [3:0] kept;
    logic       settled;

    // the trial bit is cleared again when the detector fires
    always_comb begin
        kept = code;
        if (above_now) kept[bit_index] = 1'b0;
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state       <= IDLE;
            code        <= NOMINAL_CODE;
            bit_index   <= 2'd3;
            settled     <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
            pinned_low  <= 1'b0;
            pinned_high <= 1'b0;
        end else begin
            case (state)
                // busy has its own flop, since a decode of two state bits
                // can glitch
                IDLE:
                    if (start_edge) begin
                        state       <= APPLY;
                        busy        <= 1'b1;
                        done        <= 1'b0;
                        pinned_low  <= 1'b0;
                        pinned_high <= 1'b0;
                    end else if (load) begin
                        code        <= code_in;
                        done        <= 1'b0;
                        pinned_low  <= 1'b0;
                        pinned_high <= 1'b0;
                    end

                // first trial code, applied at the end of a window
                APPLY:
                    if (sample) begin
                        code      <= 4'b1000;
                        bit_index <= 2'd3;
                        settled   <= 1'b0;
                        state     <= DECIDE;
                    end

                // The window after a code change only lets the DAC settle,
                // since turning the MSB group on leaves the bias 0.12 of a
                // step short one window later at ss_cold. The decision
                // reads the second window.
                DECIDE:
                    if (sample && !settled) begin
                        settled <= 1'b1;
                    end else if (sample) begin
                        settled <= 1'b0;
                        if (bit_index != 2'd0) begin
                            code                <= kept;
                            code[bit_index - 1] <= 1'b1;
                            bit_index           <= bit_index - 2'd1;
                        end else if (kept == 4'd0) begin
                            code  <= 4'd0;
                            state <= TEST_ZERO;
                        end else begin
                            code        <= kept;
                            pinned_high <= (kept == 4'd15);
                            busy        <= 1'b0;
                            done        <= 1'b1;
                            state       <= IDLE;
                        end
                    end

                // code 0 is tested in one more decision
                TEST_ZERO:
                    if (sample && !settled) begin
                        settled <= 1'b1;
                    end else if (sample) begin
                        pinned_low <= above_now;
                        busy       <= 1'b0;
                        done       <= 1'b1;
                        state      <= IDLE;
                    end

                default: begin
                    state <= IDLE;
                    busy  <= 1'b0;
                end
            endcase
        end

    assign trim = code;

endmodule
