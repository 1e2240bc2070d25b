// por_seq: reset sequencer of needle-guard, on the core rail VDD, clocked by the core clock.
//
// It turns the monitor's level-shifted outputs into the core's reset, a start-up watchdog
// and three sticky cause flags (architecture "Reset logic", design review DR16).
//
// Parameter defaults are the product's, for the image sensor's 24 MHz master clock
// (41.67 ns, the period that flow/ closes timing at):
//   HOLD_CYCLES = 256    10.7 us of hold after RSTN_1V8 is seen high: the core's own
//                        reset synchronisers and clock start see a long, clean reset.
//   WDOG_CYCLES = 48000  2.0 ms: the longest legitimate wait from VCC_EN rising to the
//                        release is a 1 ms VCC ramp plus about 60 us (1.06 ms); 2 ms
//                        leaves almost a factor of 2 for a slower supply and clock.
// The whole-monitor ngspice bench clocks por_seq at 500 kHz through por_seq_cosim, whose
// defaults are its values (HOLD_CYCLES = 2, WDOG_CYCLES = 2000).
//
// No flop has an initial value: the VDD power-on pulse is the only reset (DR16), and the
// reset test in tb/ starts from all flops unknown.
module por_seq #(
  parameter int HOLD_CYCLES = 256,
  parameter int WDOG_CYCLES = 48000
) (
  input  logic clk,         // core clock, VDD domain
  input  logic vdd_por,     // VDD power-on pulse, active high, from an RC and Schmitt on VDD
  input  logic rstn_1v8,    // the monitor's reset, down-shifted to VDD (low = reset)
  input  logic vcc_ok,      // down-shifted VCC_OK
  input  logic vdd_ok,      // down-shifted VDD_OK
  input  logic enbl,        // down-shifted ENBL (reference good)
  input  logic vcc_en,      // the sensor's VCC_EN: VCC is meant to be on
  input  logic flag_clr,    // the core clears the cause flags after reading them
  output logic core_rst_n,  // asynchronously asserted, synchronously released
  output logic wdog,        // VCC_EN high for WDOG_CYCLES cycles without a release
  output logic flag_vcc,    // sticky: VCC lost while VCC_EN was high
  output logic flag_vdd,    // sticky: VDD lost while the VCC_OK copy was high
  output logic flag_ref     // sticky: reference lost while the VCC_OK copy was high
);

  // Counter widths: one more state than the count, so a parameter of 1 still has a bit.
  localparam int HW = $clog2(HOLD_CYCLES + 1);
  localparam int WW = $clog2(WDOG_CYCLES + 1);

  // ---- VDD power-on reset: asserted at once, released on the clock --------------------
  // vdd_por is asynchronous to clk. Its fall is synchronised by two flops so that every
  // other flop leaves reset on a clock edge with a whole period of recovery time; its rise
  // resets them at once through these flops' asynchronous reset.
  logic por_q1, por_n;
  always_ff @(posedge clk or posedge vdd_por)
    if (vdd_por) begin
      por_q1 <= 1'b0;
      por_n  <= 1'b0;
    end else begin
      por_q1 <= 1'b1;
      por_n  <= por_q1;
    end

  // ---- Input synchronisers ------------------------------------------------------------
  // Every input from the analog side (and VCC_EN, which comes from another clock domain
  // of the sensor) passes two flops before any logic uses it. The VCC_OK, VDD_OK and ENBL
  // chains have two more flops: a fall is taken between stages 3 and 4, one clock after
  // the qualifiers (stage 2 of VCC_EN and VCC_OK) have seen the same instant. A qualifier
  // that falls together with, or up to about one clock after, the signal it qualifies
  // therefore suppresses the flag: a VCC collapse that takes VDD_OK and ENBL down a few
  // nanoseconds before VCC_OK sets only what it should.
  logic [3:0] vcc_ok_q, vdd_ok_q, enbl_q;  // [0] first stage ... [3] fourth
  logic [1:0] vcc_en_q;
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      vcc_ok_q <= '0;    // reset low: after power-on the monitor's outputs rise from low,
      vdd_ok_q <= '0;    // which is no fall, so nothing is flagged at start-up
      enbl_q   <= '0;
      vcc_en_q <= '0;
    end else begin
      vcc_ok_q <= {vcc_ok_q[2:0], vcc_ok};
      vdd_ok_q <= {vdd_ok_q[2:0], vdd_ok};
      enbl_q   <= {enbl_q[2:0],   enbl};
      vcc_en_q <= {vcc_en_q[0],   vcc_en};
    end

  logic vcc_en_s, vcc_ok_s;           // synchronised qualifiers
  logic vcc_ok_fell, vdd_ok_fell, enbl_fell;
  assign vcc_en_s    = vcc_en_q[1];
  assign vcc_ok_s    = vcc_ok_q[1];
  assign vcc_ok_fell = vcc_ok_q[3] & ~vcc_ok_q[2];
  assign vdd_ok_fell = vdd_ok_q[3] & ~vdd_ok_q[2];
  assign enbl_fell   = enbl_q[3]   & ~enbl_q[2];

  // ---- Core reset: asynchronous assertion, synchronous release -------------------------
  // The release chain is held in reset while RSTN_1V8 is low or the power-on reset is on,
  // so core_rst_n falls at once (no clock needed: the clock may be stopped in reset) and
  // a low glitch of any width restarts the whole release. core_rst_n is itself a flop, so
  // it never glitches high. Two flops take RSTN_1V8 into the clock domain; a high glitch
  // shorter than them is lost when RSTN_1V8 falls again and resets them.
  logic rel_arst_n;
  assign rel_arst_n = rstn_1v8 & por_n;

  logic rel_q1, rel_q2;
  logic [HW-1:0] hold_cnt;
  always_ff @(posedge clk or negedge rel_arst_n)
    if (!rel_arst_n) begin
      rel_q1     <= 1'b0;
      rel_q2     <= 1'b0;
      hold_cnt   <= '0;
      core_rst_n <= 1'b0;
    end else begin
      rel_q1 <= 1'b1;
      rel_q2 <= rel_q1;
      // Hold count: core_rst_n rises HOLD_CYCLES clock edges after rel_q2 has risen.
      if (rel_q2 && !core_rst_n) begin
        if (hold_cnt == HW'(HOLD_CYCLES - 1))
          core_rst_n <= 1'b1;
        else
          hold_cnt <= hold_cnt + 1'b1;
      end
    end

  // ---- Start-up watchdog -------------------------------------------------------------
  // Armed by VCC_EN only, so a planned frame gap (VCC_EN low) never counts. It counts the
  // clock edges at which VCC_EN is high and the core is still in reset; a release or VCC_EN
  // low restarts it. wdog stays high until VCC_EN falls (the sensor has to cycle VCC), so
  // a release that comes late does not hide the event. The counter saturates.
  logic [WW-1:0] wdog_cnt;
  logic wdog_run;
  assign wdog_run = vcc_en_s & ~core_rst_n;
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      wdog_cnt <= '0;
      wdog     <= 1'b0;
    end else begin
      if (!wdog_run)
        wdog_cnt <= '0;
      else if (wdog_cnt != WW'(WDOG_CYCLES))
        wdog_cnt <= wdog_cnt + 1'b1;
      wdog <= vcc_en_s & (wdog | (wdog_run & (wdog_cnt == WW'(WDOG_CYCLES - 1))));
    end

  // ---- Sticky cause flags ----------------------------------------------------------------
  // Only an unplanned loss sets a flag: VCC_OK falling while VCC_EN is high, VDD_OK or ENBL
  // falling while VCC_OK is high (with VCC off, every monitor output is low, so their fall
  // then says nothing about VDD or the reference). Only the power-on reset and flag_clr
  // clear them, so they survive the core reset that the loss causes. flag_clr comes from
  // the core on this clock and is used directly. A loss in the same cycle as flag_clr wins:
  // no event is lost.
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      flag_vcc <= 1'b0;
      flag_vdd <= 1'b0;
      flag_ref <= 1'b0;
    end else begin
      flag_vcc <= (vcc_ok_fell & vcc_en_s) | (flag_vcc & ~flag_clr);
      flag_vdd <= (vdd_ok_fell & vcc_ok_s) | (flag_vdd & ~flag_clr);
      flag_ref <= (enbl_fell   & vcc_ok_s) | (flag_ref & ~flag_clr);
    end

endmodule
