// alder_seq: test-mode sequencer of the alder-drive ADC driver.
//
// Reset = NOT(EN AND RDY), asserted asynchronously and released synchronously
// through two flops, so a supply ramp with EN held high keeps the logic in
// reset until the bias raises RDY.
// TEST is synchronised to CLK by two flops. A rise of the synchronised TEST
// runs SHORT (selz) for 64 clocks, PLUS (selp) for 64, MINUS (selm) for 64,
// then returns to NORMAL with DONE high until TEST falls. TEST low at any
// point returns to NORMAL with DONE low (a pulse that falls mid-sequence
// aborts it). The test selects and DONE are flops, one-hot, so the analog
// switches see no decode glitch; SELN = NOT(selz | selp | selm). Any state
// with more than one of those flops high is illegal and goes to NORMAL.
// In reset every select is low but SELN, and DONE is low.
//
// Port order is the d_cosim vector order: inputs clk test en rdy, then
// outputs seln selz selp selm done.

`timescale 1ns/1ps

module alder_seq (
    input  logic clk,   // 10 MHz bench clock, already gated by EN (kit and2 cell)
    input  logic test,  // tester's TEST pin, asynchronous to clk
    input  logic en,    // driver enable
    input  logic rdy,   // bias reference running
    output logic seln,  // normal input switches S_n on
    output logic selz,  // SHORT: both summing nodes to the 0.900 V taps
    output logic selp,  // PLUS: +0.25 V differential applied
    output logic selm,  // MINUS: -0.25 V differential applied
    output logic done   // sequence finished, held until TEST falls
);

    localparam int unsigned PHASE_CLOCKS = 64;
    localparam int unsigned COUNT_WIDTH = $clog2(PHASE_CLOCKS);

    // ---- reset: asynchronous assert, synchronous release -------------------
    logic reset_async_n;
    logic reset_sync1, reset_n;

    assign reset_async_n = en & rdy;

    always_ff @(posedge clk or negedge reset_async_n) begin
        if (!reset_async_n) begin
            reset_sync1 <= 1'b0;
            reset_n     <= 1'b0;
        end else begin
            reset_sync1 <= 1'b1;
            reset_n     <= reset_sync1;
        end
    end

    // ---- TEST synchroniser and rise detect ---------------------------------
    logic test_sync1, test_sync, test_delayed;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            test_sync1   <= 1'b0;
            test_sync    <= 1'b0;
            test_delayed <= 1'b0;
        end else begin
            test_sync1   <= test;
            test_sync    <= test_sync1;
            test_delayed <= test_sync;
        end
    end

    wire test_rise = test_sync & ~test_delayed;

    // ---- phase flops (one-hot) and phase counter ---------------------------
    logic [COUNT_WIDTH-1:0] phase_count;
    logic next_short, next_plus, next_minus, next_done;

    wire idle  = ~(selz | selp | selm | done);
    wire legal = idle | ({selz, selp, selm, done} == 4'b1000) | ({selz, selp, selm, done} == 4'b0100)
               | ({selz, selp, selm, done} == 4'b0010) | ({selz, selp, selm, done} == 4'b0001);
    wire last_clock = &phase_count;  // 64th clock of a phase

    always_comb begin
        next_short = 1'b0;
        next_plus  = 1'b0;
        next_minus = 1'b0;
        next_done  = 1'b0;
        if (test_sync && legal) begin
            if (idle)      next_short = test_rise;
            else if (selz) begin next_plus  = last_clock; next_short = ~last_clock; end
            else if (selp) begin next_minus = last_clock; next_plus  = ~last_clock; end
            else if (selm) begin next_done  = last_clock; next_minus = ~last_clock; end
            else           next_done = 1'b1;  // done: hold until TEST falls
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            selz <= 1'b0;
            selp <= 1'b0;
            selm <= 1'b0;
            done <= 1'b0;
            phase_count <= '0;
        end else begin
            selz <= next_short;
            selp <= next_plus;
            selm <= next_minus;
            done <= next_done;
            // Counts the clocks of a test phase; wraps to 0 at a phase change.
            phase_count <= ((selz | selp | selm) && (next_short | next_plus | next_minus))
                           ? phase_count + 1'b1 : '0;
        end
    end

    assign seln = ~(selz | selp | selm);

endmodule
