needle-guard datasheet
======================

Bandgap-referenced power-on reset and brown-out monitor for SKY130 (sky130A)

.. contents::
   :local:
   :depth: 1

What it is
----------

needle-guard is an analog IP block for an image-sensor chip whose 3.3 V I/O rail VCC is switched
off between frames. From VCC it makes a 1.2 V reference with taps at 1.0, 0.8, 0.6, 0.5 and
0.4 V, watches VCC and the 1.8 V core rail VDD, and releases its reset within 10 us of VCC
crossing 2.7 V on every ramp, so that every frame starts with a cold start-up as fast as the
supply allows. It gives:

- ENBL: the reference is within 10% of its final value and its loop is closed;
- VCC_OK and VDD_OK: each rail is above its falling threshold (2.4 V and 1.5 V), with hysteresis;
- RST_N on VCC and RSTN_1V8 on VDD: the reset, high once ENBL and both rails are good;
- down-shifted copies of ENBL, VCC_OK and VDD_OK and a VDD power-on pulse for the core's reset
  logic, and that logic itself, por_seq, in synthesisable SystemVerilog: the core's reset with a
  synchronous release, a start-up watchdog and sticky flags that name the cause of an unplanned
  reset.

The core is a ratio-set bandgap, V_REF = V_BE1 + (R2/R3) dV_BE with dV_BE = VT ln 6, whose loop
amplifier is a PMOS-input two-stage Miller OTA. Its start-up assist boosts the amplifier's tail
and pulls the core's LV2 and LV3 nodes down while VCC rises, so the amplifier sees a real input
difference at every corner and mismatch sample, and then switches fully off. Devices are the
kit's g5v0d10v5 MOS, pnp_05v5, res_xhigh_po and cap_mim_m3_1, and one core-oxide nfet_01v8, a
diode in the VCC-absent clamp, whose nodes stay under 1 V. All offsets and accuracies in this
datasheet are before trim.

Block diagram
-------------

::

   VCC ──┬──────────────────────────────────────────────────────────────────────────────┐
         │  bg_core                                                                       │
         │   bg_start: bias kick and sense, tail boost, LV2/LV3 pull-downs                │
         │   bg_ota:   PMOS-input two-stage Miller OTA, PTAT bias VBP, tail pre-charge,     │
         │             X hold on a replica of the second stage, LOOP_OK, boost-end latch  │
         │   bg_res, bg_pnp: OUT12─R1─LV1─BT1 (2 units)   OUT12─R21─LV3─R22─LV2─R3─BT2 (4)  │
         │  tap_string: OUT12─Rtop─V12─V10─V08─V06─V05─V04─VSS                             │
         │  enbl_cmp: V(LV3)-V(LV2) above a PTAT threshold, AND LOOP_OK ──────────> ENBL    │
         ├─ div_vcc (VCC/4) ── bor_cmp vs V06 ──┐                                          │
   VDD ──┴─ div_vdd (0.4 VDD) ─ bor_cmp vs V06 ─┤                                          │
            release: ENBL_Q (ENBL delayed ~2 us on its rise, cleared at once on its fall)  │
                     VCC_OK, VDD_OK, RST_N on VCC ─────────────────────────────────────────┘
            dshift x4 (Schmitt, on VDD): RSTN_1V8, ENBL_1V8, VCC_OK_1V8, VDD_OK_1V8
            vdd_por (RC and Schmitt on VDD): VDD_POR
            por_seq (logic on VDD, core clock): CORE_RST_N, WDOG, FLAG_VCC, FLAG_VDD, FLAG_REF

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - Pin
     - Direction
     - Domain
     - Function
   * - VCC, VSS
     - supply
     - 3.3 V
     - monitor supply, 2.7 to 3.6 V; VSS is the one ground
   * - VDD
     - input
     - 1.8 V
     - watched core rail; feeds div_vdd, the down-shifters and vdd_por only
   * - V12, V10, V08, V06, V05, V04
     - output
     - analog
     - reference taps; high impedance, no DC load, up to 0.5 pF each
   * - ENBL
     - output
     - VCC
     - reference within 10% of final and loop closed; at the cold crossings with VCC at 3.6 V it can
       rise with the reference up to 16.8% under final under mismatch (ss, -40 C, sample 25; unmet)
   * - VCC_OK
     - output
     - VCC
     - VCC above 2.4 V falling (50 mV hysteresis), once ENBL_Q is high
   * - VDD_OK
     - output
     - VCC
     - VDD above 1.5 V falling (30 mV hysteresis), while VCC's comparator and ENBL_Q are high
   * - RST_N
     - output
     - VCC
     - low = reset; high when ENBL_Q and both comparators are high
   * - RSTN_1V8
     - output
     - VDD
     - RST_N shifted to VDD; low while VCC is absent
   * - ENBL_1V8, VCC_OK_1V8, VDD_OK_1V8
     - output
     - VDD
     - ENBL, VCC_OK and VDD_OK shifted to VDD, for por_seq
   * - VDD_POR
     - output
     - VDD
     - high from the moment VDD can drive logic until an RC on VDD has charged (about 6 us at tt)

ENBL_Q is internal: ENBL delayed by about 2 us on its rise and cleared at once on its fall. While
VCC is under 1.3 to 1.8 V (ff at 125 C to ss at -40 C, a DC sweep of the release block), clamps
supplied from VDD hold ENBL, ENBL_Q and the three VCC-domain outputs low, so every output is low
("not OK") whenever its own circuit cannot decide; they draw 0.10 to 0.15 uA from VDD while VCC is up.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - VCC
     - 2.7 to 3.6 V
     - ramps of 10 us and 1 ms from 0 V or from a partly discharged level (0.5 to 1.5 V)
   * - VDD
     - 1.8 V nominal
     - brown-outs to 1.3 V are detected; por_seq runs on VDD
   * - Junction temperature
     - -40 to 125 C
     -
   * - Tap load
     - up to 0.5 pF a tap
     - no DC load; buffer a tap that must drive current
   * - Logic load
     - 20 fF a flag output
     - the benches' load
   * - Core clock of por_seq
     - 24 MHz (product defaults)
     - flow closed at 41.67 ns; the whole-monitor bench runs it at 1 MHz

Corners used throughout: tt (typical, 3.3 V, 27 C), ss_cold (slow, 2.7 V, -40 C, resistors and
capacitors high) and ff_hot (fast, 3.6 V, 125 C, resistors and capacitors low). Mismatch runs use
30 fixed-seed samples at each corner they name.

Electrical characteristics
--------------------------

Figures of the CI run of commit 0e1a768 (2026-12-28), the four core leaves simulated from their
extracted layouts (capacitance only) and the rest from the schematic with estimated wire loads. Min
and max are over the three corners; mismatch rows give the worst of 30 fixed-seed samples at each
corner. The complete table, every row with its samples' mean and sigma, is
``doc/datasheet_table.rst`` (generated by ``doc/datasheet_table.py`` from the same run).

.. list-table::
   :header-rows: 1
   :widths: 40 16 11 11 11 11

   * - Parameter
     - Limit
     - ss_cold
     - tt
     - ff_hot
     - Mismatch, worst
   * - 1.2 V tap V12 (V)
     - 1.128 to 1.272
     - 1.1993
     - 1.2001
     - 1.1998
     - 1.1568 (ff_hot sample 25)
   * - Temperature box of V12, -40 to 125 C (%)
     - at most 1.2
     -
     - 0.176
     -
     -
   * - Drift (ppm/C, stretch)
     - at most 40
     -
     - 10.6
     -
     -
   * - VCC current at 3.3 V, 27 C (uA)
     - at most 30
     -
     - 18.34
     -
     -
   * - 10 us ramp: tap within 2%, after VCC crosses 2.7 V (us)
     - at most 10
     - 6.06
     - 6.90
     - 5.33
     -
   * - 10 us ramp: reset release after VCC crosses 2.7 V (us)
     - at most 10
     - 9.02
     - 6.76
     - 5.15
     -
   * - 1 ms ramp: settle and release after 2.7 V (us)
     - at most 10
     - 0
     - 0
     - 0
     -
   * - Tap error at the ENBL rising edge, 10 us ramp (%)
     - at most 10
     - 1.07
     - 1.03
     - 3.77
     - 7.66 (ss_cold sample 25); 8.38 there at a 10 ns step; 4.41 at ff, 125 C, VCC 2.7 V (sample 18); 16.79 at ss, -40 C, VCC 3.6 V (sample 25, unmet)
   * - Tap error at the ENBL rising edge, 1 ms ramp (%)
     - at most 10
     - 1.36
     - 4.79
     - 0.30
     - 7.80 (tt sample 5); no value in ss_cold sample 12 (pending)
   * - Overshoot of V12 over its final value, 10 us ramp (%)
     - at most 5
     - 17.2 (pending)
     - 8.1 (pending)
     - 4.4
     - 23.2 (ss_cold sample 30; pending)
   * - VDD_OK falling threshold, 10 mV/us (V)
     - 1.38 to 1.62
     - 1.4753
     - 1.4826
     - 1.4878
     - 1.4355 (ff_hot sample 25)
   * - VDD_OK delay, 1 V/us step 1.8 to 1.3 V (us)
     - at most 2
     - 1.24
     - 0.87
     - 0.58
     -
   * - VDD_OK hysteresis, 2 mV/us ramp, comparator delay included (mV)
     - 15 to 45
     - 31.0
     - 30.5
     - 32.6
     -
   * - VCC_OK falling threshold, 2 mV/us (V)
     - 2.208 to 2.592
     - 2.3914
     - 2.3957
     - 2.3972
     -
   * - VCC_OK hysteresis, 2 mV/us ramp, comparator delay included (mV)
     - 25 to 75
     - 39.1
     - 41.6
     - 47.2
     -
   * - Loop phase margin (deg) / gain margin (dB)
     - at least 45 / 10
     - 61.2 / 14.3
     - 59.0 / 13.6
     - 65.2 / 14.9
     -
   * - ENBL_Q delay over V06's loaded time constant
     - at least 3
     - 3.50
     - 3.72
     - 3.46
     -
   * - Tap at VCC = 2.7 V against its final value, 1 ms ramp (%)
     - at most 0.5
     - 0.023
     - 0.025
     - 0.007
     - 3.20 (ff_hot sample 25); no value in ss_cold sample 12 (pending)
   * - 0.6 V, 1 V/us VCC glitch: tap move (mV, stretch)
     - at most 30
     - 85.9
     - 88.9
     - 75.9
     -
   * - Whole monitor with por_seq: wrong states in the mode sequence
     - 0
     - 2 (pending)
     - 0
     - 0
     -
   * - Restarts from 0.5, 1.0, 1.5 V: wrong states
     - 0
     -
     -
     -
     - 3 (ss_cold sample 12), 1 in 9 more ss_cold samples, 0 at tt and ff_hot (pending)
   * - OTA input offset sigma (mV)
     - at most 0.5
     -
     - 0.508 (30 samples; pending)
     -
     -
   * - Model against the extracted tap, -40 to 125 C (mV)
     - at most 5
     -
     - 1.56
     -
     -
   * - por_seq logic bench failures; routed setup / hold slack (ns); routing DRC
     - 0; >= 0; 0
     -
     - 0; 19.98 / 0.114; 0
     -
     -

Error-and-noise model
---------------------

``bench/model.py`` (the model bench, run by the sign-off at the corner of its run) simulates
bg_pnp's V_BE1(T) and V_BE2(T) at their currents, the values of bg_res and the string, and the
sensitivities the equations need, all through the extracted core leaves, then computes OUT12(T)
and V12(T) from the core's equations (``model/core.py``) and propagates the kit's mismatch
coefficients through the devices' sizes to the sigma of every threshold (``model/spread.py``).
The jitter is the rms noise at each bor_cmp input from ngspice ``.noise`` (with the poly strips
made to show their 4kTR noise, which the kit's model leaves silent), integrated over the
comparator's bandwidth and divided by the divided supply's slope (``model/noise.py``). It is an
estimate, not a measurement: ngspice devices are silent in a transient run.

Model figures at the three corners (``signoff sim signoff/needle_guard.toml model --corner C
--samples 0``, development runs of 2026-12-27 with the netlists of commit 50b91cf; every block run
gives res_xhigh_po its body temperature coefficient, ``bench/res_tc.py``):

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Model figure
     - tt
     - ss_cold
     - ff_hot
   * - Model V12 against the whole extracted core, largest difference over -40 to 125 C (row model_tap at tt, at most 5 mV)
     - 1.56 mV
     - 1.04 mV
     - 1.76 mV
   * - Temperature box of V12 over -40 to 125 C
     - 0.19%
     - 0.17%
     - 0.21%
   * - OTA input offset sigma (pair and mirror)
     - 0.45 mV
     - 0.45 mV
     - 0.45 mV
   * - bor_cmp input offset sigma
     - 0.83 mV
     - 0.92 mV
     - 0.75 mV
   * - V12 sigma
     - 5.53 mV
     - 5.52 mV
     - 5.39 mV
   * - V06 sigma
     - 2.80 mV
     - 2.79 mV
     - 2.73 mV
   * - VCC_OK falling threshold sigma
     - 12.2 mV
     - 12.2 mV
     - 11.8 mV
   * - VDD_OK falling threshold sigma
     - 7.36 mV
     - 7.40 mV
     - 7.14 mV
   * - rms noise at the VCC comparator's inputs, over its bandwidth
     - 287 uV
     - 255 uV
     - 296 uV
   * - Reset-threshold jitter estimate, 10 us VCC ramp
     - 3.5 ns
     - 3.8 ns
     - 3.3 ns
   * - Reset-threshold jitter estimate, 1 ms VCC ramp
     - 256 ns
     - 282 ns
     - 235 ns
   * - VDD_OK threshold jitter estimate, 10 mV/us VDD ramp
     - 65 ns
     - 57 ns
     - 66 ns

Over 1 Hz to 1 GHz the noise at the comparator inputs is dominated by flicker noise of two small
2/1 nfets in bg_ota's bias (the tail copy and the bias diode), about 125 uV each at tt.

Model against the mismatch runs
-------------------------------

The model's sigmas against two mismatch runs: the 30 fixed-seed samples of the CI run of commit
83fec10 (2026-12-27), and one 200-sample run of ramp10 and vddok_ramp at ss_cold and ff_hot made
outside CI with ``make mc`` (commit 2294534, 2026-12-25 23:14 to 2026-12-26 00:01, 46.6 minutes on
4 workers, 10,781 CPU seconds; one vddok_ramp sample at each corner gave no value, ss_cold sample
123 and ff_hot sample 40). The 200-sample run was made before the benches gave res_xhigh_po its
temperature coefficient and started from the state in use, and before the core's resistors were
re-centred, and has not been repeated. The model's figures are from the runs named in the model
table above.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Sigma
     - model
     - 30 samples (CI)
     - 200 samples (make mc)
   * - V12, tt
     - 5.53 mV
     - 6.68 mV
     - not run
   * - V12, ss_cold
     - 5.52 mV
     - 6.49 mV
     - 6.31 mV
   * - V12, ff_hot
     - 5.39 mV
     - 10.7 mV (sample 25 at 1.1568 V)
     - 9.12 mV (range 1.1356 to 1.2113 V)
   * - VDD_OK falling threshold, tt
     - 7.36 mV
     - 8.85 mV
     - not run
   * - VDD_OK falling threshold, ss_cold
     - 7.40 mV
     - 8.46 mV
     - 8.35 mV
   * - VDD_OK falling threshold, ff_hot
     - 7.14 mV
     - 13.4 mV (sample 25 at 1.436 V)
     - 11.7 mV (range 1.401 to 1.502 V)

The model sits 10 to 20% under the runs at tt and ss_cold. It leaves out the PNPs' saturation
current and Early-voltage mismatch and the start-up block's leakage; how much of the gap each
explains was not broken down. At ff_hot a few samples (sample 25 among the 30) lose their tap as VCC rises (the line
regulation case in Known limits), which no mismatch equation of the model covers; they dominate
the measured spread there.

Start-up sequence and timing
----------------------------

While VCC is under 1.3 to 1.8 V the VCC-absent clamp holds the outputs low and ties the bias line
VBP to VCC, so a ramp from a partly discharged VCC, or after a VCC-off gap with VDD up, starts as a
cold start. On a VCC ramp, with VDD at 1.8 V, in this order (the figures follow the list):

1. A weak kick on the bias line brings VBP up; a bias sense ends it at half the running current.
2. While the amplifier's input pair is still off, its tail is pre-charged and X is held on a
   replica of the second stage, so OUT12 does not ride to the load's ceiling; LV2 and LV3 are
   pulled down during this hold.
3. When the mirror is near its running level the hold lets go, LOOP_OK may rise, and the tail
   boost ends on it.
4. ENBL rises once the drop across R22 is above its threshold and LOOP_OK has been high for the
   gate's delay, which waits out the mirror's settling after the boost and, at ss_cold with VCC at
   2.7 V, the tap's dip after LOOP_OK (0.66 us at ff_hot, 0.92 us at tt, 1.41 us at ss_cold;
   development runs of ramp10 at a 10 ns step, commit 83fec10).
5. ENBL_Q follows ENBL after about 2 us (at least three time constants of the loaded V06, row
   enblq_delay), so both brown-out comparators have seen a valid V06.
6. VCC_OK, VDD_OK and RST_N rise; RSTN_1V8 follows on VDD.
7. por_seq sees RSTN_1V8 through two flops and releases CORE_RST_N HOLD_CYCLES clock edges later
   (256 at 24 MHz, 10.7 us, in the product; 2 at 500 kHz in the sequence bench).

Timing on the 10 us ramp from VDD up and VCC at 0 V (CI run of commit 83fec10, 2026-12-27): the tap is
within 2% of its final value 6.9, 6.1 and 5.3 us after VCC crosses 2.7 V at tt, ss_cold and ff_hot,
and RST_N rises 6.76, 9.02 and 5.15 us after it; at ss, -40 C with VCC ramped to 3.6 V it rises 9.57
us after the crossing (row release_vdd_up).
On the 1 ms ramp both happen before VCC reaches 2.7 V. On the 10 us ramp ENBL and RST_N rise exactly
once at every corner and mismatch sample (rows enbl_once and rstn_once). On the 1 ms ramp ENBL can
rise twice in some mismatch samples, before VCC_OK rises; RST_N rises once, at VCC 2.41 to 2.47 V.
In the same CI run (ramp1ms's enbl_rises and enbl_err_pct):

- 7 of 30 ff_hot samples (1, 3, 11, 16, 18, 20 and 23): ENBL rises at VCC 1.37 to 1.38 V, falls
  0.9 to 1.9 us later and rises again by VCC 1.44 V, with the tap within 4.4% of final at each rise;
- 2 of 30 ss_cold samples (4 and 9): ENBL rises at VCC 1.90 V, falls 10 and 23 us later and rises
  again at 1.93 and 1.99 V, with the tap within 1% of final at each rise; there the drop across R22
  sits near the comparator's trip while VCC is under 2 V (doc/failures.rst);
- tt: one rise in every sample.

.. image:: plots/powerup_corners.png
   :alt: Power-up on a 10 us VCC ramp at tt, ss_cold and ff_hot

Reset logic (por_seq)
---------------------

por_seq (rtl/por_seq.sv) runs on VDD from the core clock. VDD_POR clears it, so it starts known
even with VCC off, when every monitor output is low. CORE_RST_N falls at once with RSTN_1V8 or
VDD_POR and rises HOLD_CYCLES edges after RSTN_1V8 is seen high through two flops. WDOG rises
when VCC_EN has been high for WDOG_CYCLES edges (48,000 at 24 MHz, 2.0 ms) without a release and
stays high until VCC_EN falls. The sticky flags are set only by an unplanned loss: FLAG_VCC when
VCC_OK falls while VCC_EN is high, FLAG_VDD and FLAG_REF when VDD_OK or ENBL falls while VCC_OK is
high; each fall is taken one clock after its qualifier, so a collapse of VCC flags only VCC. A
planned frame gap (VCC_EN low first) sets nothing. VDD_POR and the core's FLAG_CLR clear them.

Verification (CI run of commit b8c58b3, 2026-12-26): the logic bench (``bench/logic.py``: the self-checking bench of
``tb/`` against a behavioural model over the DR16 sequences and random stimulus, with the product's
parameters and the bench's, and the reset test from every flop unknown on the RTL and on the
Yosys netlist) gives 0 failures. The stock OpenROAD flow on sky130hd (``flow/``, 24 MHz, slow ss
1.60 V 100 C and fast ff 1.95 V -40 C, 5% derate) routes it with 0 violations, worst setup slack
19.98 ns and worst hold slack 0.114 ns. In the whole-monitor sequence, por_seq runs co-simulated
in ngspice (d_cosim and Icarus) from a 500 kHz core clock; at tt and ff_hot it makes no wrong state:
CORE_RST_N follows RSTN_1V8, the VDD dip and VDD at 1.45 V set FLAG_VDD, the VCC dip and the fast
switch-off set FLAG_VCC, the planned frame gaps and restarts set nothing, and WDOG stays low.

Curves
------

.. image:: plots/tap_temperature.png
   :alt: 1.2 V tap against temperature at tt

.. image:: plots/threshold_spread.png
   :alt: Spread of the tap and the VDD_OK falling threshold over the mismatch samples

.. image:: plots/core_layout.png
   :alt: The four drawn leaves of the core

Known limits
------------

Every row below is missed in the CI run of commit 0e1a768 (2026-12-28) and listed in
``signoff/pending`` with its reason; none is waived. The verdict of that run is not a sign-off.

- Start-up overshoot: V12 overshoots its final value by 17.2% at ss_cold and 8.1% at tt on the
  10 us ramp (4.4% at ff_hot), and by up to 23.2% under mismatch, against the project's 5% bound
  (rows startup_overshoot and startup_overshoot_mismatch). At ss_cold the bias current stays above
  its running value for microseconds after the kick while X is held; at tt the end of the ENBL
  comparator's tail boost dips the tap. ENBL rises once on the 10 us ramp, with the tap within
  7.7% of final at worst (ss_cold sample 25, whose tap dips 15.8% under final after LOOP_OK), and
  within 8.4% there at a 10 ns time step (row enbl_ramp10_step10ns_mismatch).
- ENBL at the cold crossings with VCC at 3.6 V: under mismatch ENBL rises with the tap up to 16.8%
  under final at ss, -40 C, 3.6 V (sample 25, row enbl_ramp10_3v6_mismatch; CI run of commit
  0e1a768) and 11.6% at tt, -40 C, 3.6 V (sample 25, a development run with no row). There the tap
  swings 17% under and 14% over final in the 3.5 us after LOOP_OK, and ENBL rises on the delayed
  LOOP_OK in the dip while the comparator's mirror still reads the drop as high; three changes of
  the comparator did not mend it (doc/failures.rst).
- Cold starts at ss_cold: from VDD up and VCC at 0 V the reset is released 9.0 us after VCC
  crosses 2.7 V (9.6 us with VCC ramped to 3.6 V), but a cold start after a 20 us VCC-off gap or
  the fast switch-off releases 10.4 us after it in the sequence (row function, 2 wrong states at
  ss_cold, 0 at tt and ff_hot), and the worst restart releases 10.0 to 10.7 us after it in 9 of 30
  ss_cold mismatch samples, besides sample 12 below (row restart_mismatch); tt and ff_hot release in time in every sample.
- ss_cold mismatch sample 12 on the 1 ms ramp: the bias generator's mismatch starves the
  amplifier's second stage, LOOP_OK never rises and ENBL stays low (also after the restarts).
  Rows enbl_ramp1ms_mismatch, startup and line_2v7_mismatch give no value.
- Line regulation in one ff_hot mismatch sample (25 of 30): the tap falls 3.2% as VCC rises from
  2.7 to 3.6 V on the 1 ms ramp, so it settles 143 us late (rows startup and line_2v7_mismatch).
- OTA input offset sigma: 0.508 mV over 30 samples at tt, against at most 0.5 mV (the model
  predicts 0.45 mV); in bg_ota's own configuration the run logs give 0.497, 0.494 and 0.790 mV at
  tt, ss_cold and ff_hot, but signoff voids three ss_cold runs in which the kit resistor's
  expression overflowed during the operating point's first iterations, so that row has no figure.
- The VCC glitch (stretch row, not binding): a 0.6 V, 1 V/us glitch moves the tap by up to 89 mV,
  against a goal of 30 mV.
- Project items also open: the corner crossings (doc/crossings.rst, make crossings on the tree
  of commit 83fec10) show overshoot of up to 37.8% at ss, -40 C, 3.6 V and assist leakage of 107
  to 284 nA read early in the bench's window; ENBL_Q's delay is 2.39 constants of V06 at ff,
  125 C, 2.7 V, against 3; the 10 us ramp's 50 ns time step moves the ENBL error by 5.6% when
  halved; CI's account is 1115 units against 300 (signoff/pending, ci_time).
- All offsets and accuracies are before trim; the trim of R3 is later work.
