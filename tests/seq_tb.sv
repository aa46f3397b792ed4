// seq_tb: self-checking Icarus bench of rtl/alder_seq.sv.
//
// Two instances share one 10 MHz clock:
//   dut_a: EN and RDY from the bench, its clock gated by EN as in the circuit
//          (kit and2 cell CLK AND EN ahead of the sequencer input).
//   dut_b: EN tied high from time 0 (a supply ramp with EN held high) and RDY
//          rising late; its clock runs all the time.
// Cases (each named in the messages):
//   b_ramp         dut_b: held in reset while RDY is low, TEST already high at
//                  release; the sequence then runs once, whole.
//   a_powerdown    dut_a: in reset while EN is low, clock gated.
//   a_sequence     dut_a: TEST rise -> SHORT 64, PLUS 64, MINUS 64 clocks, DONE
//                  held while TEST is high (200 clocks, past any count of a
//                  phase), NORMAL once TEST falls.
//   a_abort_short, a_abort_plus, a_abort_minus
//                  dut_a: a TEST pulse that falls mid-phase: NORMAL 3 clocks
//                  later, and no phase or DONE for 200 clocks after.
//   a_after_abort  dut_a: a whole sequence after the aborts (the counter
//                  starts from zero again).
//   a_en_drop      dut_a: EN falls between clock edges in MINUS: outputs go to
//                  reset at once (asynchronous assert, no clock).
//   a_rewake       dut_a: EN rises again with TEST still high: release takes
//                  two clocks, then the sequence runs whole.
//   a_rdy_drop     dut_a: RDY falls in DONE with EN high, clock running.
//   a_rdy_short    dut_a: RDY falls in SHORT with EN and TEST high; held in
//                  reset 10 clocks, then released on the second clock after
//                  RDY rises and the sequence runs whole from its start.
//   a_illegal_*    dut_a: illegal states (two or more of SELZ, SELP, SELM,
//                  DONE forced high): the next clock is NORMAL, and NORMAL
//                  holds while TEST stays high.
//   a_again        dut_a: a second full sequence after the others.
// Every clock (falling edge) both instances' outputs are checked for X/Z
// (unknown_outputs) and for SELN = NOT(SELZ|SELP|SELM) with at most one of
// SELZ/SELP/SELM/DONE high (failures), outside the forced illegal states.
// Every limit is a count of clocks. Prints "failures = N" and
// "unknown_outputs = N", then $finish, whatever the counts (benches/seq.sh
// and the signoff rows judge them). A bench that does not reach its end
// within 20000 clocks stops through $fatal without the figures.

`timescale 1ns/1ps

module seq_tb;

    localparam real TCLK = 100.0;   // the plan's 100 ns clock period
    localparam int  PHASE = 64;
    localparam int  HOLD  = 200;    // clocks DONE or NORMAL must hold: > 3 phases

    logic clk = 1'b0;
    always #(TCLK / 2) clk = ~clk;

    // ---- instance a: EN-gated clock ----------------------------------------
    logic test_a, en_a, rdy_a;      // unknown until 1 ns, as at power-up
    logic seln_a, selz_a, selp_a, selm_a, done_a;
    wire  clk_a = clk & en_a;

    alder_seq dut_a (
        .clk(clk_a), .test(test_a), .en(en_a), .rdy(rdy_a),
        .seln(seln_a), .selz(selz_a), .selp(selp_a), .selm(selm_a), .done(done_a)
    );

    // ---- instance b: EN never low, RDY late --------------------------------
    logic test_b, rdy_b;            // unknown until 1 ns
    logic seln_b, selz_b, selp_b, selm_b, done_b;

    alder_seq dut_b (
        .clk(clk), .test(test_b), .en(1'b1), .rdy(rdy_b),
        .seln(seln_b), .selz(selz_b), .selp(selp_b), .selm(selm_b), .done(done_b)
    );

    // ---- bookkeeping --------------------------------------------------------
    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;
    bit forcing = 1'b0;      // an a_illegal_* case is forcing an illegal state
    bit use_b = 1'b0;        // which instance the sequence tasks observe

    typedef enum int {NORMAL = 0, SHORT = 1, PLUS = 2, MINUS = 3, DONE = 4, BAD = 5} phase_t;

    // X/Z in any bit. (Icarus 13 gives $isunknown of a concatenation as 1.)
    function automatic bit unknown5(input logic [4:0] v);
        return (^v) === 1'bx;
    endfunction

    function automatic phase_t code(input logic n, z, p, m, d);
        if (unknown5({n, z, p, m, d}))           return BAD;
        case ({n, z, p, m, d})
            5'b10000: return NORMAL;
            5'b01000: return SHORT;
            5'b00100: return PLUS;
            5'b00010: return MINUS;
            5'b10001: return DONE;
            default:  return BAD;
        endcase
    endfunction

    function automatic phase_t phase_a();
        return code(seln_a, selz_a, selp_a, selm_a, done_a);
    endfunction

    function automatic phase_t phase_b();
        return code(seln_b, selz_b, selp_b, selm_b, done_b);
    endfunction

    function automatic phase_t phase_now();
        return use_b ? phase_b() : phase_a();
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("check failed at %0t: %s", $time, what);
        end
    endtask

    // Unknown outputs and one-hot consistency, every clock, both instances.
    always @(negedge clk) begin
        if (unknown5({seln_a, selz_a, selp_a, selm_a, done_a})) begin
            unknown_outputs++;
            $display("unknown output of dut_a at %0t: %b", $time, {seln_a, selz_a, selp_a, selm_a, done_a});
        end
        if (unknown5({seln_b, selz_b, selp_b, selm_b, done_b})) begin
            unknown_outputs++;
            $display("unknown output of dut_b at %0t: %b", $time, {seln_b, selz_b, selp_b, selm_b, done_b});
        end
        if (!forcing)
            check(phase_a() != BAD, $sformatf("dut_a outputs not a legal phase: %b",
                  {seln_a, selz_a, selp_a, selm_a, done_a}));
        check(phase_b() != BAD, $sformatf("dut_b outputs not a legal phase: %b",
              {seln_b, selz_b, selp_b, selm_b, done_b}));
    end

    // Clocks spent in phase p from now (sampled on falling edges), at most limit.
    task automatic run_length(input phase_t p, input int limit, output int n);
        n = 0;
        while (phase_now() == p && n < limit) begin
            n++;
            @(negedge clk);
        end
    endtask

    // Wait up to limit falling edges for phase p; n = edges waited.
    task automatic wait_phase(input phase_t p, input int limit, output int n);
        n = 0;
        while (phase_now() != p && n < limit) begin
            n++;
            @(negedge clk);
        end
    endtask

    // From the falling edge where SHORT is first seen: SHORT, PLUS and MINUS
    // 64 clocks each, then DONE.
    task automatic expect_phases(input string name);
        int n;
        run_length(SHORT, 200, n);
        check(n == PHASE, $sformatf("%s: SHORT lasted %0d clocks, not %0d", name, n, PHASE));
        check(phase_now() == PLUS, $sformatf("%s: PLUS does not follow SHORT (phase %0d)", name, phase_now()));
        run_length(PLUS, 200, n);
        check(n == PHASE, $sformatf("%s: PLUS lasted %0d clocks, not %0d", name, n, PHASE));
        check(phase_now() == MINUS, $sformatf("%s: MINUS does not follow PLUS (phase %0d)", name, phase_now()));
        run_length(MINUS, 200, n);
        check(n == PHASE, $sformatf("%s: MINUS lasted %0d clocks, not %0d", name, n, PHASE));
        check(phase_now() == DONE, $sformatf("%s: DONE does not follow MINUS (phase %0d)", name, phase_now()));
    endtask

    // TEST rises a third of a period after a falling edge, i.e. between
    // clock edges: the two-flop synchroniser and the rise detect give SHORT
    // on the third rising edge, seen on the third falling edge.
    task automatic full_sequence_a(input string name);
        int n;
        @(negedge clk);
        #(TCLK / 3) test_a = 1'b1;
        @(negedge clk);
        wait_phase(SHORT, 10, n);
        check(n == 2, $sformatf("%s: SHORT seen %0d clocks after TEST rose, not 3", name, n + 1));
        expect_phases(name);
        run_length(DONE, HOLD, n);
        check(n == HOLD, $sformatf("%s: DONE not held while TEST is high (%0d clocks)", name, n));
        #(TCLK / 3) test_a = 1'b0;
        @(negedge clk);
        wait_phase(NORMAL, 10, n);
        check(n == 2, $sformatf("%s: NORMAL seen %0d clocks after TEST fell, not 3", name, n + 1));
        run_length(NORMAL, 10, n);
        check(n == 10, $sformatf("%s: NORMAL not held after TEST fell", name));
    endtask

    // TEST rises, falls 10 clocks into phase p: NORMAL 3 clocks later (the
    // synchroniser's two flops and the phase flops), then nothing for HOLD
    // clocks (an aborted sequence neither goes on nor raises DONE).
    task automatic abort_in(input phase_t p, input string name);
        int n;
        @(negedge clk);
        #(TCLK / 3) test_a = 1'b1;
        wait_phase(p, 3 * PHASE + 10, n);
        check(phase_a() == p, $sformatf("%s: phase %0d not reached", name, p));
        repeat (10) @(negedge clk);
        #(TCLK / 3) test_a = 1'b0;
        @(negedge clk);
        wait_phase(NORMAL, 10, n);
        check(n == 2, $sformatf("%s: NORMAL seen %0d clocks after TEST fell, not 3", name, n + 1));
        run_length(NORMAL, HOLD, n);
        check(n == HOLD, $sformatf("%s: the sequence went on after TEST fell", name));
    endtask

    // From SHORT with TEST high, force the flops in mask {selz, selp, selm,
    // done} high for 1 ns (they hold it until the next clock): the next clock
    // must give NORMAL, which holds while TEST stays high (no new rise).
    task illegal_case(input logic [3:0] mask, input string name);
        int n;
        @(negedge clk);
        #(TCLK / 3) test_a = 1'b1;
        wait_phase(SHORT, 10, n);
        repeat (5) @(negedge clk);
        forcing = 1'b1;
        if (mask[3]) force dut_a.selz = 1'b1;
        if (mask[2]) force dut_a.selp = 1'b1;
        if (mask[1]) force dut_a.selm = 1'b1;
        if (mask[0]) force dut_a.done = 1'b1;
        #1;
        release dut_a.selz;
        release dut_a.selp;
        release dut_a.selm;
        release dut_a.done;
        check({selz_a, selp_a, selm_a, done_a} == (mask | 4'b1000),
              $sformatf("%s: could not force the illegal state", name));
        @(negedge clk);
        forcing = 1'b0;
        check(phase_a() == NORMAL, $sformatf("%s: illegal state did not go to NORMAL (phase %0d)", name, phase_a()));
        run_length(NORMAL, 20, n);
        check(n == 20, $sformatf("%s: NORMAL not held after the illegal state", name));
        test_a = 1'b0;
        repeat (5) @(negedge clk);
    endtask

    initial begin
        int n;
        $timeformat(-9, 1, " ns", 0);
        // Inputs become known at 1 ns (the flops hold X until then): the
        // resets must then act with no clock edge (dut_a's clock is gated).
        #1;
        {test_a, en_a, rdy_a} = 3'b000;
        {test_b, rdy_b} = 2'b00;

        // ---- b_ramp: EN high from time 0, TEST high at 1 us, RDY at 3.03 us
        use_b = 1'b1;
        #999 test_b = 1'b1;
        repeat (15) begin
            @(negedge clk);
            check(phase_b() == NORMAL, "b_ramp: not held in reset (NORMAL) while RDY is low");
        end
        #(TCLK / 3) rdy_b = 1'b1;
        @(negedge clk);
        // release 2 clocks, synchroniser 2, rise detect and phase flop 1
        wait_phase(SHORT, 20, n);
        check(n == 4, $sformatf("b_ramp: SHORT seen %0d clocks after RDY rose, not 5", n + 1));
        expect_phases("b_ramp");
        run_length(DONE, 10, n);
        check(n == 10, "b_ramp: DONE not held while TEST is high");
        test_b = 1'b0;
        repeat (4) @(negedge clk);
        check(phase_b() == NORMAL, "b_ramp: not NORMAL after TEST fell");
        use_b = 1'b0;

        // ---- a_powerdown: EN low since time 0 -------------------------------
        check(phase_a() == NORMAL, "a_powerdown: not in reset (NORMAL) with EN low");
        test_a = 1'b1;
        rdy_a = 1'b1;
        repeat (10) @(negedge clk);
        check(phase_a() == NORMAL, "a_powerdown: TEST acted with EN low");
        test_a = 1'b0;
        #(TCLK / 3) en_a = 1'b1;
        repeat (5) @(negedge clk);
        check(phase_a() == NORMAL, "a_powerdown: not NORMAL after wake with TEST low");

        // ---- a_sequence ------------------------------------------------------
        full_sequence_a("a_sequence");

        // ---- a_abort_*: TEST falls mid-phase, then a whole sequence ------
        abort_in(SHORT, "a_abort_short");
        abort_in(PLUS, "a_abort_plus");
        abort_in(MINUS, "a_abort_minus");
        full_sequence_a("a_after_abort");

        // ---- a_en_drop: EN falls between edges in MINUS ---------------------
        @(negedge clk);
        #(TCLK / 3) test_a = 1'b1;
        wait_phase(MINUS, 200, n);
        check(phase_a() == MINUS, "a_en_drop: MINUS not reached");
        repeat (5) @(negedge clk);
        #(TCLK / 10) en_a = 1'b0;
        #1 check(phase_a() == NORMAL, "a_en_drop: outputs not reset at once when EN fell");
        repeat (5) @(negedge clk);
        check(phase_a() == NORMAL, "a_en_drop: not held in reset with EN low");

        // ---- a_rewake: EN rises with TEST still high ------------------------
        #(TCLK / 3) en_a = 1'b1;
        @(negedge clk);
        wait_phase(SHORT, 20, n);
        check(n == 4, $sformatf("a_rewake: SHORT seen %0d clocks after EN rose, not 5", n + 1));
        expect_phases("a_rewake");

        // ---- a_rdy_drop: RDY falls with EN high, clock running --------------
        repeat (3) @(negedge clk);
        #(TCLK / 10) rdy_a = 1'b0;
        #1 check(phase_a() == NORMAL, "a_rdy_drop: outputs not reset at once when RDY fell");
        repeat (10) @(negedge clk);
        check(phase_a() == NORMAL, "a_rdy_drop: not held in reset with RDY low");
        test_a = 1'b0;
        #(TCLK / 3) rdy_a = 1'b1;
        repeat (10) @(negedge clk);
        check(phase_a() == NORMAL, "a_rdy_drop: not NORMAL after RDY rose with TEST low");

        // ---- a_rdy_short: RDY falls in SHORT, rises with TEST still high --
        @(negedge clk);
        #(TCLK / 3) test_a = 1'b1;
        wait_phase(SHORT, 10, n);
        repeat (20) @(negedge clk);
        #(TCLK / 10) rdy_a = 1'b0;
        #1 check(phase_a() == NORMAL, "a_rdy_short: outputs not reset at once when RDY fell");
        repeat (10) begin
            @(negedge clk);
            check(phase_a() == NORMAL, "a_rdy_short: not held in reset while RDY is low");
        end
        #(TCLK / 3) rdy_a = 1'b1;
        @(negedge clk);
        wait_phase(SHORT, 20, n);
        check(n == 4, $sformatf("a_rdy_short: SHORT seen %0d clocks after RDY rose, not 5", n + 1));
        expect_phases("a_rdy_short");
        test_a = 1'b0;
        repeat (5) @(negedge clk);
        check(phase_a() == NORMAL, "a_rdy_short: not NORMAL after TEST fell");

        // ---- a_illegal_*: two or more phase flops high ------------------------
        illegal_case(4'b0100, "a_illegal_short_plus");
        illegal_case(4'b0010, "a_illegal_short_minus");
        illegal_case(4'b0001, "a_illegal_short_done");
        illegal_case(4'b0111, "a_illegal_all");

        // ---- a_again: one more whole sequence -------------------------------
        full_sequence_a("a_again");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Every wait above is bounded, so the cases end within about 4000 clocks
    // whatever the sequencer does; a bench that runs on is itself broken and
    // stops without its figures (benches/seq.sh then fails to run).
    initial begin
        repeat (20000) @(posedge clk);
        $fatal(1, "sequencer bench did not finish within 20000 clocks");
    end

endmodule
