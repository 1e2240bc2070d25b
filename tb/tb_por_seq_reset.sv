// Reset test of por_seq: every flop starts unknown (the RTL has no initial values, and
// Icarus starts every variable at X); after the VDD power-on pulse has risen no output may
// ever be X or Z again.
//
// Two instances: por_seq_cosim (the whole-monitor bench's values, through its vectors) and por_seq
// with the product's defaults. Compiled with the flattened netlists that Yosys writes from
// the RTL in place of rtl/, the same test runs on gates (the logic bench does both).
//
// Sequence: 5 cycles before any power-on pulse (some output must be unknown there, or the
// test would not start from X); the power-on pulse rising with the clock stopped (reset must
// need no clock); the clock restarted under the pulse; VDD up with VCC off for
// 3000 cycles, every monitor input low; then random stimulus from a fixed seed with further
// power-on pulses. Outputs are checked at every change and twice a cycle.
//
// Last lines: "LOGIC_RESULT failures=N" (unknown-output events, plus 1 if no output was
// unknown before the first pulse) and "LOGIC_END".
`timescale 1ns/1ps
module tb_por_seq_reset;
  parameter int SEED = 11;
  parameter int RANDOM_CYCLES = 20000;

  localparam real T = 1000.0;  // ns, 1 MHz

  logic clk = 1'b0, clk_run = 1'b1;
  logic vdd_por = 1'b0, rstn_1v8 = 1'b0, vcc_ok = 1'b0, vdd_ok = 1'b0, enbl = 1'b0;
  logic vcc_en = 1'b0, flag_clr = 1'b0;
  logic [4:0] dout_bench, dout_prod;

  always #(T / 2) if (clk_run) clk = ~clk;

  por_seq_cosim u_bench (
    .din ({flag_clr, vcc_en, enbl, vdd_ok, vcc_ok, rstn_1v8, vdd_por, clk}),
    .dout(dout_bench));

  por_seq u_prod (
    .clk, .vdd_por, .rstn_1v8, .vcc_ok, .vdd_ok, .enbl, .vcc_en, .flag_clr,
    .core_rst_n(dout_prod[0]), .wdog(dout_prod[1]), .flag_vcc(dout_prod[2]),
    .flag_vdd(dout_prod[3]), .flag_ref(dout_prod[4]));

  bit armed = 0;
  int unknown = 0, checks = 0;
  bit x_before_por = 0;

  // X or Z in any bit makes the reduction unknown ($isunknown of a concatenation reads
  // true for known values in Icarus 13)
  function automatic bit has_xz(logic [9:0] v);
    return (^v) === 1'bx;
  endfunction

  task automatic check(string where);
    checks++;
    if (has_xz({dout_bench, dout_prod})) begin
      unknown++;
      if (unknown <= 20)
        $display("UNKNOWN t=%0t %s: bench {ref,vdd,vcc,wdog,rst_n}=%b product=%b", $time,
                 where, dout_bench, dout_prod);
    end
  endtask

  always @(dout_bench or dout_prod) if (armed) #0 check("output change");
  always @(posedge clk) if (armed) begin
    #(0.05 * T) check("after edge");
    #(0.85 * T) check("before edge");
  end

  int seed = SEED;
  function automatic bit chance(int per_mille);
    return ($unsigned($random(seed)) % 1000) < per_mille;
  endfunction

  initial begin
    repeat (5) @(posedge clk);
    #(0.3 * T);
    x_before_por = has_xz({dout_bench, dout_prod});
    $display("outputs before the first power-on pulse: bench %b, product %b", dout_bench, dout_prod);

    // power-on pulse with the clock stopped
    @(negedge clk);
    clk_run = 1'b0;
    #(0.2 * T) vdd_por = 1'b1;
    #1 armed = 1;
    check("power-on pulse, clock stopped");
    #(2 * T) clk_run = 1'b1;
    repeat (4) @(posedge clk);
    #(0.3 * T) vdd_por = 1'b0;

    // VDD up with VCC off
    repeat (3000) @(posedge clk);

    // random stimulus
    for (int c = 0; c < RANDOM_CYCLES; c++) begin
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
    repeat (3) @(posedge clk);

    if (!x_before_por) $display("EXPECT FAIL: no output unknown before the first power-on pulse");
    $display("tb_por_seq_reset SEED=%0d: %0d checks, %0d unknown outputs", SEED, checks, unknown);
    $display("LOGIC_RESULT failures=%0d", unknown + (x_before_por ? 0 : 1));
    $display("LOGIC_END");
    $finish;
  end
endmodule
