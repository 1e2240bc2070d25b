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
kit's g5v0d10v5 MOS, pnp_05v5, res_xhigh_po and cap_mim_m3_1. All offsets and accuracies in this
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
     - reference within 10% of final and loop closed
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
VCC is under about 0.9 V, clamps supplied from VDD hold ENBL, ENBL_Q and the three VCC-domain
outputs low, so every output is low ("not OK") whenever its own circuit cannot decide.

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

RESULTS_TABLE

Start-up sequence and timing
----------------------------

On a VCC ramp, with VDD at 1.8 V (figures of the 10 us ramp at tt, bench ramp10, RUN_RAMP10):

1. A weak kick on the bias line brings VBP up; a bias sense ends it at half the running current.
2. While the amplifier's input pair is still off, its tail is pre-charged and X is held on a
   replica of the second stage, so OUT12 does not ride to the load's ceiling; LV2 and LV3 are
   pulled down during this hold.
3. When the mirror is near its running level the hold lets go, LOOP_OK may rise, and the tail
   boost ends on it.
4. ENBL rises once the drop across R22 is above its threshold and LOOP_OK is high.
5. ENBL_Q follows ENBL after about 2 us (at least three time constants of the loaded V06, row
   enblq_delay), so both brown-out comparators have seen a valid V06.
6. VCC_OK, VDD_OK and RST_N rise; RSTN_1V8 follows on VDD.
7. por_seq sees RSTN_1V8 through two flops and releases CORE_RST_N HOLD_CYCLES clock edges later
   (256 at 24 MHz, 10.7 us, in the product; 8 at 1 MHz in the bench).

STARTUP_TIMING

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

LOGIC_RESULTS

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

KNOWN_LIMITS
