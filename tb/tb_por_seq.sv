// Self-checking bench of por_seq: the DR16 sequences with explicit expectations, then
// random stimulus from a fixed seed, with the RTL compared against por_seq_model twice in
// every clock cycle (just after the edge and just before the next one).
//
// Parameters (set with iverilog -P): HOLD and WDOG as in por_seq, SEED for the random part,
// RANDOM_CYCLES its length. The clock is 1 MHz here; the logic sees only cycle counts (the
// whole-monitor bench runs it at 500 kHz).
// Inputs change between 0.1 and 0.9 of a period after a rising edge, never at an edge:
// RTL simulation has no metastability, so an input at an edge would be an undefined test.
//
// Last lines: "LOGIC_RESULT failures=N" (mismatches plus failed expectations, any unknown
// output counts as a mismatch) and "LOGIC_END". A run without them did not finish.
`timescale 1ns/1ps
module tb_por_seq;
  parameter int HOLD = 16;
  parameter int WDOG = 2000;
  parameter int SEED = 1;
  parameter int RANDOM_CYCLES = 20000;
  parameter bit DIRECTED = 1;   // the directed part expects no watchdog outside its own test,
                                // so it needs WDOG >= 3 * HOLD + 100 (checked below)

  localparam real T = 1000.0;  // ns, 1 MHz

  logic clk = 1'b0;
  logic vdd_por = 1'b0, rstn_1v8 = 1'b0, vcc_ok = 1'b0, vdd_ok = 1'b0, enbl = 1'b0;
  logic vcc_en = 1'b0, flag_clr = 1'b0;
  logic core_rst_n, wdog, flag_vcc, flag_vdd, flag_ref;

  always #(T / 2) clk = ~clk;

  por_seq #(.HOLD_CYCLES(HOLD), .WDOG_CYCLES(WDOG)) dut (
    .clk, .vdd_por, .rstn_1v8, .vcc_ok, .vdd_ok, .enbl, .vcc_en, .flag_clr,
    .core_rst_n, .wdog, .flag_vcc, .flag_vdd, .flag_ref);

  por_seq_model #(.HOLD_CYCLES(HOLD), .WDOG_CYCLES(WDOG)) model ();

  always @(posedge clk)
    model.clock_edge(vdd_por, rstn_1v8, vcc_ok, vdd_ok, enbl, vcc_en, flag_clr);
  always @(vdd_por or rstn_1v8)
    model.async_inputs(vdd_por, rstn_1v8);

  // ---- comparison ------------------------------------------------------------------------
  bit checking = 0;          // set at the first power-on pulse: before it, flops are unknown
  int compares = 0, mismatches = 0, expect_fails = 0;
  // coverage of the random part, printed to show what it reached
  int n_release = 0, n_wdog = 0, n_fvcc = 0, n_fvdd = 0, n_fref = 0;

  function automatic logic [4:0] dut_out();
    return {flag_ref, flag_vdd, flag_vcc, wdog, core_rst_n};
  endfunction
  function automatic logic [4:0] model_out();
    return {model.flag_ref, model.flag_vdd, model.flag_vcc, model.wdog, model.core_rst_n};
  endfunction

  task automatic compare(string where);
    if (!checking) return;
    compares++;
    if (dut_out() !== model_out()) begin
      mismatches++;
      if (mismatches <= 20)
        $display("MISMATCH t=%0t %s: rtl {ref,vdd,vcc,wdog,rst_n}=%b model=%b", $time, where,
                 dut_out(), model_out());
    end
  endtask

  always @(posedge clk) begin
    #(0.05 * T) compare("after edge");
    #(0.85 * T) compare("before edge");
  end

  // rising edges of the outputs, for coverage
  always @(posedge core_rst_n) n_release++;
  always @(posedge wdog)       n_wdog++;
  always @(posedge flag_vcc)   n_fvcc++;
  always @(posedge flag_vdd)   n_fvdd++;
  always @(posedge flag_ref)   n_fref++;

  task automatic expect_out(logic rst_n_e, logic wdog_e, logic fvcc_e, logic fvdd_e,
                            logic fref_e, string what);
    logic [4:0] e;
    e = {fref_e, fvdd_e, fvcc_e, wdog_e, rst_n_e};
    if (dut_out() !== e) begin
      expect_fails++;
      $display("EXPECT FAIL t=%0t %s: {ref,vdd,vcc,wdog,rst_n}=%b, expected %b", $time, what,
               dut_out(), e);
    end
  endtask

  // ---- stimulus tasks -----------------------------------------------------------------------
  // cyc(n): wait n rising edges, then 0.3 period, where directed inputs change.
  task automatic cyc(int n);
    repeat (n) @(posedge clk);
    #(0.3 * T);
  endtask

  task automatic por_pulse(int n);
    vdd_por = 1'b1;
    #1;
    checking = 1;
    expect_out(0, 0, 0, 0, 0, "outputs cleared while vdd_por is high");
    cyc(n);
    vdd_por = 1'b0;
  endtask

  // VCC comes up with VCC_EN high, the monitor's outputs rise, then RSTN_1V8; checks the
  // release edge by edge. Flags are left as they are.
  task automatic vcc_up_and_release(logic fvcc_e, logic fvdd_e, logic fref_e, string what);
    vcc_en = 1'b1;
    cyc(4);
    vcc_ok = 1'b1;
    cyc(2);
    enbl = 1'b1;
    vdd_ok = 1'b1;
    cyc(3);
    rstn_1v8 = 1'b1;
    cyc(HOLD + 1);
    expect_out(0, 0, fvcc_e, fvdd_e, fref_e, {what, ": still in reset one edge before release"});
    cyc(1);
    expect_out(1, 0, fvcc_e, fvdd_e, fref_e, {what, ": released HOLD+2 edges after RSTN_1V8"});
  endtask

  task automatic clear_flags();
    @(posedge clk);
    #(0.1 * T) flag_clr = 1'b1;
    @(posedge clk);
    #(0.1 * T) flag_clr = 1'b0;
    cyc(0);
  endtask

  // ---- directed sequences (architecture "Modes and sequences", DR16) ----------------------
  task automatic directed();
    // 1. VDD up with VCC off: every monitor input low, power-on pulse only.
    cyc(3);
    por_pulse(4);
    cyc(3 * HOLD + 50);
    expect_out(0, 0, 0, 0, 0, "VDD up with VCC off: reset held, nothing flagged");

    // 2. VCC up: release, nothing flagged.
    vcc_up_and_release(0, 0, 0, "power-up");

    // 3. Planned frame gap: VCC_EN falls, then VCC goes off; the monitor outputs fall
    //    in the order of a collapsing supply, ENBL first.
    vcc_en = 1'b0;
    cyc(1);
    enbl = 1'b0;
    #50 vdd_ok = 1'b0;
    #50 rstn_1v8 = 1'b0;
    #1 expect_out(0, 0, 0, 0, 0, "planned gap: reset asserted at once");
    #50 vcc_ok = 1'b0;
    cyc(20);
    expect_out(0, 0, 0, 0, 0, "planned gap: nothing flagged, no watchdog");
    vcc_up_and_release(0, 0, 0, "after planned gap");

    // 3b. Planned gap with VCC_EN falling at the same instant as the whole monitor.
    vcc_en = 1'b0; vcc_ok = 1'b0; vdd_ok = 1'b0; enbl = 1'b0; rstn_1v8 = 1'b0;
    cyc(20);
    expect_out(0, 0, 0, 0, 0, "gap with VCC_EN and VCC_OK together: nothing flagged");
    vcc_up_and_release(0, 0, 0, "after simultaneous gap");

    // 4. Unplanned VCC loss, VCC_EN high. VDD_OK falls just before a clock edge and VCC_OK
    //    just after it: only the VCC flag may be set.
    @(posedge clk);
    #(0.9 * T) vdd_ok = 1'b0;
    enbl = 1'b0;
    rstn_1v8 = 1'b0;
    #1 expect_out(0, 0, 0, 0, 0, "unplanned VCC loss: reset asserted at once");
    #(0.3 * T) vcc_ok = 1'b0;
    cyc(10);
    expect_out(0, 0, 1, 0, 0, "unplanned VCC loss: only flag_vcc");

    // 5. Flag clearing by the core.
    clear_flags();
    expect_out(0, 0, 0, 0, 0, "flag_clr clears flag_vcc");
    vcc_en = 1'b0;
    cyc(5);
    vcc_up_and_release(0, 0, 0, "after VCC loss");

    // 6. VDD brown-out: VDD_OK and RSTN_1V8 fall, VCC stays.
    vdd_ok = 1'b0;
    #100 rstn_1v8 = 1'b0;
    #1 expect_out(0, 0, 0, 0, 0, "VDD brown-out: reset asserted at once");
    cyc(30);
    expect_out(0, 0, 0, 1, 0, "VDD brown-out: only flag_vdd");
    vdd_ok = 1'b1;
    cyc(2);
    rstn_1v8 = 1'b1;
    cyc(HOLD + 1);
    expect_out(0, 0, 0, 1, 0, "after brown-out: one edge before release, flag kept");
    cyc(1);
    expect_out(1, 0, 0, 1, 0, "after brown-out: released, flag kept");
    clear_flags();
    expect_out(1, 0, 0, 0, 0, "flag_clr clears flag_vdd");

    // 7. Reference loss: ENBL falls with VCC up; flag_clr held high across the loss:
    //    the loss still shows for one cycle.
    flag_clr = 1'b1;
    enbl = 1'b0;
    #100 rstn_1v8 = 1'b0;
    begin
      int seen = 0;
      repeat (8) begin
        cyc(1);
        if (flag_ref === 1'b1) seen++;
      end
      if (seen != 1) begin
        expect_fails++;
        $display("EXPECT FAIL t=%0t reference loss under flag_clr: flag_ref seen %0d cycles, expected 1",
                 $time, seen);
      end
    end
    flag_clr = 1'b0;
    enbl = 1'b1;
    cyc(3);
    enbl = 1'b0;
    cyc(10);
    expect_out(0, 0, 0, 0, 1, "reference loss: only flag_ref");
    enbl = 1'b1;
    cyc(2);
    rstn_1v8 = 1'b1;
    cyc(HOLD + 2);
    expect_out(1, 0, 0, 0, 1, "after reference loss: released, flag kept");
    clear_flags();

    // 8. Glitch on RSTN_1V8 shorter than the synchroniser.
    //  a) low for 50 ns while released: reset at once, full release again.
    rstn_1v8 = 1'b0;
    #1 expect_out(0, 0, 0, 0, 0, "low glitch on RSTN_1V8: reset asserted at once");
    #49 rstn_1v8 = 1'b1;
    cyc(HOLD + 1);
    expect_out(0, 0, 0, 0, 0, "low glitch: still in reset one edge before release");
    cyc(1);
    expect_out(1, 0, 0, 0, 0, "low glitch: released HOLD+2 edges after it");
    //  b) high for 1.2 periods (one sampling edge) while the monitor holds reset.
    vdd_ok = 1'b0;
    rstn_1v8 = 1'b0;
    cyc(5);
    clear_flags();
    rstn_1v8 = 1'b1;
    #(1.2 * T) rstn_1v8 = 1'b0;
    cyc(HOLD + 5);
    expect_out(0, 0, 0, 0, 0, "high glitch on RSTN_1V8: no release");
    //  c) a VCC_OK low pulse between two edges is never sampled.
    vdd_ok = 1'b1;
    rstn_1v8 = 1'b1;
    cyc(HOLD + 2);
    vcc_ok = 1'b0;
    #100 vcc_ok = 1'b1;
    cyc(6);
    expect_out(1, 0, 0, 0, 0, "VCC_OK pulse between edges: nothing");

    // 9. Watchdog: VCC_EN rises, VCC never comes up.
    vcc_en = 1'b0; vcc_ok = 1'b0; vdd_ok = 1'b0; enbl = 1'b0; rstn_1v8 = 1'b0;
    cyc(10);
    vcc_en = 1'b1;
    cyc(WDOG + 1);
    expect_out(0, 0, 0, 0, 0, "watchdog: not yet, one edge before WDOG_CYCLES");
    cyc(1);
    expect_out(0, 1, 0, 0, 0, "watchdog: fires WDOG_CYCLES after VCC_EN is seen");
    //    a late release does not clear it; VCC_EN low does, at the third edge (two to
    //    synchronise it, one for the wdog flop).
    vcc_ok = 1'b1; vdd_ok = 1'b1; enbl = 1'b1;
    cyc(2);
    rstn_1v8 = 1'b1;
    cyc(HOLD + 2);
    expect_out(1, 1, 0, 0, 0, "watchdog: stays high after a late release");
    vcc_en = 1'b0;
    cyc(2);
    expect_out(1, 1, 0, 0, 0, "watchdog: VCC_EN low not yet through the synchroniser");
    cyc(1);
    expect_out(1, 0, 0, 0, 0, "watchdog: cleared when VCC_EN low is seen");
    //    the longest legitimate start-up (1 ms ramp plus 60 us, 1062 cycles at 1 MHz and
    //    half as many at the whole-monitor bench's 500 kHz) must not fire it, where the
    //    watchdog is set for that bench
    if (WDOG > 1062) begin
      vcc_en = 1'b0; vcc_ok = 1'b0; vdd_ok = 1'b0; enbl = 1'b0; rstn_1v8 = 1'b0;
      cyc(10);
      vcc_en = 1'b1;
      cyc(1000);
      vcc_ok = 1'b1;
      cyc(40);
      enbl = 1'b1; vdd_ok = 1'b1;
      cyc(20 - HOLD - 2 > 0 ? 20 - HOLD - 2 : 1);
      rstn_1v8 = 1'b1;
      cyc(HOLD + 2);
      expect_out(1, 0, 0, 0, 0, "1 ms ramp plus 60 us: released, no watchdog");
    end

    // 10. A power-on pulse in operation clears flags and watchdog.
    vcc_en = 1'b1; vcc_ok = 1'b1; vdd_ok = 1'b1; enbl = 1'b1;
    cyc(6);
    vcc_ok = 1'b0;        // unplanned VCC loss with VCC_EN high
    rstn_1v8 = 1'b0;
    cyc(6);
    expect_out(0, 0, 1, 0, 0, "second VCC loss: flag_vcc");
    por_pulse(3);
    cyc(3);
    expect_out(0, 0, 0, 0, 0, "power-on pulse cleared the flag");
  endtask

  // ---- random stimulus -----------------------------------------------------------------------
  // Each of eight slots of a cycle may toggle each analog input (a few per mille a slot, so
  // levels last tens of cycles and short pulses occur too), start or end a power-on pulse;
  // flag_clr changes just after the edge, as a flop in the core would drive it.
  int seed = SEED;
  function automatic bit chance(int per_mille);
    return ($unsigned($random(seed)) % 1000) < per_mille;
  endfunction

  task automatic random_run(int cycles);
    for (int c = 0; c < cycles; c++) begin
      @(posedge clk);
      #(0.1 * T) flag_clr = chance(40);
      #(0.05 * T);
      for (int s = 0; s < 8; s++) begin
        if (vdd_por) begin
          if (chance(150)) vdd_por = 1'b0;
        end else if (chance(1)) vdd_por = 1'b1;
        if (chance(6))  vcc_en   = ~vcc_en;
        if (chance(12)) vcc_ok   = ~vcc_ok;
        if (chance(12)) vdd_ok   = ~vdd_ok;
        if (chance(12)) enbl     = ~enbl;
        if (chance(15)) rstn_1v8 = ~rstn_1v8;
        #(0.0875 * T);
      end
    end
  endtask

  initial begin
    if (DIRECTED && WDOG < 3 * HOLD + 100) begin
      expect_fails++;
      $display("EXPECT FAIL: directed sequences need WDOG >= 3 * HOLD + 100");
    end else if (DIRECTED) begin
      directed();
    end else begin
      cyc(2);
      por_pulse(3);
    end
    random_run(RANDOM_CYCLES);
    cyc(3);
    $display("tb_por_seq HOLD=%0d WDOG=%0d SEED=%0d: %0d compares, %0d mismatches, %0d failed expectations",
             HOLD, WDOG, SEED, compares, mismatches, expect_fails);
    $display("coverage: releases %0d, watchdog %0d, flag_vcc %0d, flag_vdd %0d, flag_ref %0d",
             n_release, n_wdog, n_fvcc, n_fvdd, n_fref);
    $display("LOGIC_RESULT failures=%0d", mismatches + expect_fails);
    $display("LOGIC_END");
    $finish;
  end
endmodule
