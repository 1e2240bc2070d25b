// Behavioural, cycle-level model of por_seq, written from the architecture ("Reset logic")
// and design review DR16, not from the RTL: it keeps the history of sampled inputs and
// counts of edges instead of flops.
//
// It is a module of variables and tasks with no ports (a task model; Icarus 13 mis-handles
// bit selects of class members, so it is not a class). The bench calls model.clock_edge()
// at each rising clock edge with the input values just before the edge, and
// model.async_inputs() whenever vdd_por or rstn_1v8 changes. Outputs are the variables
// core_rst_n, wdog, flag_vcc, flag_vdd and flag_ref.
//
// Behaviour:
// - vdd_por high clears everything at once; the logic starts on the third clock edge after
//   vdd_por falls (two edges to synchronise its fall).
// - Inputs are used through a sample history: hist[k] is the value sampled k+1 edges ago.
//   VCC_EN and VCC_OK are judged from the sample two edges back (two-flop synchroniser); a
//   fall of VCC_OK, VDD_OK or ENBL is judged one sample later than that, from samples three
//   and four edges back, so a qualifier falling at the same time suppresses the flag.
// - core_rst_n is 0 whenever rstn_1v8 is low or the logic is in its power-on reset. It
//   rises at the (HOLD + 2)-th consecutive edge at which rstn_1v8 is high: two edges to see
//   it through the synchroniser, then HOLD edges of hold.
// - wdog rises at the WDOG-th consecutive edge at which the synchronised VCC_EN is high and
//   core_rst_n (before the edge) is low, and stays high until the synchronised VCC_EN is low.
// - flag_vcc: VCC_OK fell while the synchronised VCC_EN was high; flag_vdd and flag_ref:
//   VDD_OK or ENBL fell while the synchronised VCC_OK was high. Sticky; flag_clr sampled at
//   an edge clears them unless a new loss is seen at the same edge.
module por_seq_model #(
  parameter int HOLD_CYCLES = 16,
  parameter int WDOG_CYCLES = 2000
);
  localparam int hold_cycles = HOLD_CYCLES;
  localparam int wdog_cycles = WDOG_CYCLES;

  // bit k = sample k+1 edges ago
  bit [3:0] hist_vcc_ok;
  bit [3:0] hist_vdd_ok;
  bit [3:0] hist_enbl;
  bit [3:0] hist_vcc_en;
  int edges_since_por;     // 0, 1, 2: logic runs when it is 2 before an edge
  int rstn_high_edges;     // consecutive running edges with rstn_1v8 high (saturates)
  int wait_edges;          // consecutive edges of VCC_EN high without a release (saturates)

  bit core_rst_n, wdog, flag_vcc, flag_vdd, flag_ref;

  // The model starts known; the bench only compares after the first power-on pulse.
  initial clear_all();

  task automatic clear_all();
    hist_vcc_ok = '0;
    hist_vdd_ok = '0;
    hist_enbl   = '0;
    hist_vcc_en = '0;
    edges_since_por = 0;
    rstn_high_edges = 0;
    wait_edges      = 0;
    core_rst_n = 0;
    wdog       = 0;
    flag_vcc   = 0;
    flag_vdd   = 0;
    flag_ref   = 0;
  endtask

  task automatic async_inputs(bit vdd_por, bit rstn_1v8);
    if (vdd_por) clear_all();
    if (!rstn_1v8) begin
      rstn_high_edges = 0;
      core_rst_n = 0;
    end
  endtask

  task automatic clock_edge(bit vdd_por, bit rstn_1v8, bit vcc_ok, bit vdd_ok, bit enbl,
                           bit vcc_en, bit flag_clr);
    bit en_sync, ok_sync, lost_vcc, lost_vdd, lost_ref, waiting;
    if (vdd_por) begin
      clear_all();
      return;
    end
    if (edges_since_por < 2) begin
      edges_since_por++;
      return;
    end

    en_sync  = hist_vcc_en[1];
    ok_sync  = hist_vcc_ok[1];
    lost_vcc = hist_vcc_ok[3] && !hist_vcc_ok[2] && en_sync;
    lost_vdd = hist_vdd_ok[3] && !hist_vdd_ok[2] && ok_sync;
    lost_ref = hist_enbl[3]   && !hist_enbl[2]   && ok_sync;

    // watchdog, judged on the reset state before this edge
    waiting = en_sync && !core_rst_n;
    if (waiting) begin
      if (wait_edges < wdog_cycles) wait_edges++;
    end else begin
      wait_edges = 0;
    end
    if (!en_sync) wdog = 0;
    else if (waiting && wait_edges == wdog_cycles) wdog = 1;

    // release
    if (rstn_1v8) begin
      if (rstn_high_edges < hold_cycles + 2) rstn_high_edges++;
    end else begin
      rstn_high_edges = 0;
    end
    core_rst_n = (rstn_high_edges >= hold_cycles + 2);

    // flags
    flag_vcc = lost_vcc || (flag_vcc && !flag_clr);
    flag_vdd = lost_vdd || (flag_vdd && !flag_clr);
    flag_ref = lost_ref || (flag_ref && !flag_clr);

    hist_vcc_ok = {hist_vcc_ok[2:0], vcc_ok};
    hist_vdd_ok = {hist_vdd_ok[2:0], vdd_ok};
    hist_enbl   = {hist_enbl[2:0],   enbl};
    hist_vcc_en = {hist_vcc_en[2:0], vcc_en};
  endtask
endmodule
