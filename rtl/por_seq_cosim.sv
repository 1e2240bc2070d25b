// por_seq_cosim: por_seq with one input and one output vector, for ngspice's d_cosim.
//
// The time scale maps ngspice's seconds onto Icarus's time: without one, Icarus takes 1 s
// units and every event of a microsecond-scale run lands at time 0, so no flop ever clocks.
// Its 10 ns precision is the co-simulation's time step: ngspice may back up by a fraction of
// a nanosecond after the logic has advanced (a rejected analog step), which the shim takes
// in its stride within one tick and reports as a time reversal beyond it. The logic has no
// delays and a 2 us clock in the bench, so 10 ns loses nothing.
// The sequence deck compiles this file first, so por_seq inherits it.
`timescale 1us / 10ns
//
// d_cosim runs Icarus or Verilator; Verilator's vlnggen reorders scalar ports, so the
// ports are packed into one input vector and one output vector whose bit order is fixed
// here. The defaults are the values for the whole-monitor bench, which clocks por_seq at
// 500 kHz (a sine read at mid-rail, which sets no breakpoint in ngspice; 50 kHz through the
// sequence's quiet spans, where the logic only counts the watchdog): a 2-cycle hold (4 us;
// with the two synchroniser edges the core leaves reset 8 to 10 us after RSTN_1V8 rises,
// inside the 11.5 us the sequence allows after the VDD dip) and a 2000-cycle watchdog (4 ms
// at 500 kHz, against the 1.06 ms of a 1 ms VCC ramp plus the monitor's release; with the
// slowed clock it sees about 55 edges there). A product instance uses por_seq itself, with
// its own defaults (24 MHz).
module por_seq_cosim #(
  parameter int HOLD_CYCLES = 2,
  parameter int WDOG_CYCLES = 2000
) (
  input  logic [7:0] din,   // {flag_clr, vcc_en, enbl, vdd_ok, vcc_ok, rstn_1v8, vdd_por, clk}
  output logic [4:0] dout   // {flag_ref, flag_vdd, flag_vcc, wdog, core_rst_n}
);

  por_seq #(
    .HOLD_CYCLES(HOLD_CYCLES),
    .WDOG_CYCLES(WDOG_CYCLES)
  ) u_por_seq (
    .clk       (din[0]),
    .vdd_por   (din[1]),
    .rstn_1v8  (din[2]),
    .vcc_ok    (din[3]),
    .vdd_ok    (din[4]),
    .enbl      (din[5]),
    .vcc_en    (din[6]),
    .flag_clr  (din[7]),
    .core_rst_n(dout[0]),
    .wdog      (dout[1]),
    .flag_vcc  (dout[2]),
    .flag_vdd  (dout[3]),
    .flag_ref  (dout[4])
  );

endmodule
