# needle-guard

needle-guard is a bandgap-referenced power-on reset and brown-out monitor for an image-sensor
chip on SKY130 (sky130A). It runs from the 3.3 V I/O rail VCC (2.7 to 3.6 V, -40 to 125 C),
delivers a 1.2 V reference with taps at 0.4, 0.5, 0.6, 0.8, 1.0 and 1.2 V, watches VCC and the
1.8 V core rail VDD, and releases its reset within 10 us of each VCC ramp, because the sensor
switches VCC off between frames. The core is a ratio-set bandgap whose loop amplifier gets a
start-up assist: while VCC rises, the assist boosts the amplifier's tail current and pulls the
core's LV2 and LV3 nodes down, so that the amplifier sees a real input difference, and then it
switches fully off. Every block is a transistor-level SPICE subcircuit on the kit's g5v0d10v5 MOS,
pnp_05v5, res_xhigh_po and cap_mim_m3_1 devices, and one core-oxide nfet_01v8, a diode in the
VCC-absent clamp, whose nodes stay under 1 V. The core's four leaves (bg_pnp, bg_res, bg_ota,
bg_start) are drawn in gdstk, pass signoff's DRC and LVS, and every row of the monitor is
simulated on their extracted netlists. Four Schmitt down-shifters and a VDD power-on detect hand
the monitor's outputs to the reset logic por_seq (synthesisable SystemVerilog on VDD, routed
through the stock OpenROAD flow on sky130hd), which the whole-monitor sequence co-simulates in
ngspice. A Python error-and-noise model, written as the core's equations and fed by block runs
at the corner of its run, predicts the tap and every threshold's spread and estimates the reset
threshold's jitter. The datasheet is `doc/datasheet.rst`.

The start-up runs in this order. A kick on the bias line, ended by a bias sense at half the running
current, brings up VBP without overdriving its mirrors. While the amplifier's input pair is still
off, its tail is pre-charged and X is held on a diode replica of the second stage at its running
share, so OUT12 cannot ride to the load's ceiling; LV2 and LV3 are pulled down during that hold.
When the mirror has charged to near its running level, the hold lets go, LOOP_OK may rise, and the
tail boost ends on it, latched until the bias or the hold returns.

## Block diagram

```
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
                   VCC_OK, VDD_OK, RST_N on VCC; Schmitt down-shifter ──> RSTN_1V8 (VDD) ┘
```

| port | direction | domain | meaning |
|---|---|---|---|
| VCC, VSS | supply | 3.3 V | monitor supply and its one ground |
| VDD | input | 1.8 V | watched core rail; feeds div_vdd, the down-shifters and vdd_por only |
| V12, V10, V08, V06, V05, V04 | output | analog | taps; no DC load, up to 0.5 pF each |
| ENBL | output | VCC | reference within 10% of final and the loop closed; at the cold crossings with VCC at 3.6 V it can rise with the reference up to 16.8% under final under mismatch (ss, -40 C, sample 25; unmet, pending) |
| VCC_OK | output | VCC | VCC above its falling threshold (2.4 V), with hysteresis, once ENBL_Q is high |
| VDD_OK | output | VCC | VDD above its falling threshold (1.5 V), with hysteresis, while VCC_OK's comparator and ENBL_Q are high |
| RST_N | output | VCC | low = reset; high when ENBL_Q and both comparators are high |
| RSTN_1V8 | output | VDD | RST_N shifted to the core rail; low while VCC is absent |
| ENBL_1V8, VCC_OK_1V8, VDD_OK_1V8 | output | VDD | ENBL, VCC_OK and VDD_OK shifted to the core rail, for por_seq |
| VDD_POR | output | VDD | VDD power-on pulse: high from the moment VDD can drive logic until an RC on VDD has charged (about 6 us at tt) |

por_seq (`rtl/por_seq.sv`, on VDD and the core clock) takes RSTN_1V8, the three shifted flags,
VDD_POR, the sensor's VCC_EN and the core's FLAG_CLR, and gives the core CORE_RST_N
(asserted at once, released 256 clocks after RSTN_1V8 is seen high through two flops), a start-up
watchdog WDOG (VCC_EN high for 48,000 clocks, 2 ms at 24 MHz, without a release) and sticky cause
flags FLAG_VCC, FLAG_VDD and FLAG_REF, which only an unplanned loss sets (a planned frame gap,
VCC_EN low first, sets nothing).

ENBL_Q is ENBL delayed by about 2 us on its rise and cleared at once on its fall. While VCC is
under 1.3 to 1.8 V (ff at 125 C to ss at -40 C), clamps supplied from VDD hold ENBL, ENBL_Q and the
three VCC-domain outputs low.

## Results

The figures come from the CI run of commit 0e1a768 (`.ci/run`, that is `make test`, on a clean clone
with an empty HOME, 2026-12-28), copied from its `build/signoff/needle_guard/spec/table.md`, with
the ramp of the two hysteresis rows added. Every bench gives res_xhigh_po the kit's body
temperature coefficient, which ngspice drops (`bench/res_tc.py`), and every whole-monitor bench
starts from the state in use, VDD up and VCC at 0 V, which the measurement checks at the ramp's start (`bench/measure.py`). In that run the four
drawn leaves are simulated from their extractions (capacitance only, `signoff extract`);
tap_string, the dividers, the comparators, release, the down-shifters, vdd_por and the levels above
(bg_core, needle_guard) stay schematic with their estimated wire loads, which is why signoff words
each status "on the schematic". A run of the schematic alone (`signoff sim ... --schematic`) was not
repeated with the corrected benches. Corners are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high
resistors and capacitors) and ff_hot (ff, 3.6 V, 125 C, low); mismatch rows run 30 fixed-seed
samples at each corner they name. "pending" means that the row is on `signoff/pending` with its
reason; the run's verdict is SIGNOFF OPEN, which is not a sign-off. logic_bench and the flow rows
are the reset logic's, run once.

| row | limit | worst | unit | where | status |
|---|---|---|---|---|---|
| tap | at least 1.128, at most 1.272 | 1.1993 | V | ss_cold | met on the schematic |
| tap_mismatch | at least 1.128, at most 1.272 | 1.1568 | V | ff_hot sample 25 | met on the schematic |
| tempco_box | at most 1.2 | 0.1755 | % | tt | met on the schematic |
| drift | at most 40 | 10.636 | ppm/C | tt | met on the schematic (stretch) |
| iq | at most 30 | 18.345 | uA | tt | met on the schematic |
| ramp10_settle | at most 10 | 6.895 | us | tt | met on the schematic |
| ramp10_release | at most 10 | 9.018 | us | ss_cold | met on the schematic |
| ramp1ms_settle | at most 10 | 0 | us | tt | met on the schematic |
| ramp1ms_release | at most 10 | 0 | us | tt | met on the schematic |
| enbl_ramp10 | at most 10 | 3.7669 | % | ff_hot | met on the schematic |
| enbl_ramp10_mismatch | at most 10 | 7.6593 | % | ss_cold sample 25 | met on the schematic |
| enbl_ramp1ms | at most 10 | 4.7945 | % | tt | met on the schematic |
| enbl_ramp1ms_mismatch | at most 10 |  | % |  | not measured, pending |
| startup | at most 10 |  | us |  | not measured, pending |
| vddok_fall | at least 1.38, at most 1.62 | 1.4753 | V | ss_cold | met on the schematic |
| vddok_fall_mismatch | at least 1.38, at most 1.62 | 1.4355 | V | ff_hot sample 25 | met on the schematic |
| vddok_delay | at most 2 | 1.239 | us | ss_cold | met on the schematic |
| glitch | at most 30 | 88.902 | mV | tt | missed on the schematic (stretch) |
| function_tt | at most 0 | 0 |  | tt | met on the schematic |
| function | at most 0 | 2 |  | ss_cold | missed on the schematic, pending |
| loop_pm | at least 45 | 58.966 | deg | tt | met on the schematic |
| loop_gm | at least 10 | 13.563 | dB | tt | met on the schematic |
| model_tap | at most 5 | 1.5632 | mV | tt | met on the schematic |
| logic_bench | at most 0 | 0 |  | tt | met |
| flow_setup | at least 0 | 19.984 | ns | tt | met |
| flow_hold | at least 0 | 0.1144 | ns | tt | met |
| flow_drc | at most 0 | 0 |  | tt | met |
| ota_offset_sigma | at most 0.5 | 0.50842 | mV | tt, sigma of 30 samples | missed on the schematic, pending |
| enbl_overdrive | at least 3 | 5.391 | mV | ff_hot sample 25 | met on the schematic |
| assist_leakage | at most 5 | 0.046476 | nA | ff_hot | met on the schematic |
| restart_mismatch | at most 0 | 3 |  | ss_cold sample 12 | missed on the schematic, pending |
| enblq_delay | at least 3 | 3.456 |  | ff_hot | met on the schematic |
| release_vdd_up | at most 10 | 9.572 | us | ss_cold vdd=3.6 | met on the schematic |
| enbl_ramp10_2v7_mismatch | at most 10 | 4.4123 | % | ff_hot vdd=2.7 sample 18 | met on the schematic |
| enbl_ramp10_step10ns_mismatch | at most 10 | 8.3773 | % | ss_cold tmax=10n sample 25 | met on the schematic |
| enbl_ramp10_3v6_mismatch | at most 10 | 16.791 | % | ss_cold tmax=20n vdd=3.6 sample 25 | missed on the schematic, pending |
| startup_overshoot | at most 5 | 17.247 | % | ss_cold | missed on the schematic, pending |
| startup_overshoot_mismatch | at most 5 | 23.15 | % | ss_cold sample 30 | missed on the schematic, pending |
| enbl_once | at least 1, at most 1 | 1 |  | tt | met on the schematic |
| enbl_once_mismatch | at least 1, at most 1 | 1 |  | tt sample 1 | met on the schematic |
| rstn_once | at least 1, at most 1 | 1 |  | tt | met on the schematic |
| rstn_once_mismatch | at least 1, at most 1 | 1 |  | tt sample 1 | met on the schematic |
| rstn_runt | at most 10 | 0.02 | % | ff_hot | met on the schematic |
| rstn_runt_mismatch | at most 10 | 0.03 | % | ff_hot sample 3 | met on the schematic |
| line_2v7 | at most 0.5 | 0.0247 | % | tt | met on the schematic |
| line_2v7_mismatch | at most 0.5 |  | % |  | not measured, pending |
| vccok_fall | at least 2.208, at most 2.592 | 2.3914 | V | ss_cold | met on the schematic |
| vccok_hysteresis (2 mV/us ramp, comparator delay included) | at least 25, at most 75 | 39.088 | mV | ss_cold | met on the schematic |
| vddok_hysteresis (2 mV/us ramp, comparator delay included) | at least 15, at most 45 | 32.63 | mV | ff_hot | met on the schematic |

In that run enbl_ramp1ms_mismatch, startup and line_2v7_mismatch have no figure: ss_cold sample 12
of the 1 ms ramp gives no value, as LOOP_OK never rises there (the bias generator's mismatch). Samples
7 and 13, which gave no value in the CI run of commit 7ce279b (the kit resistor's false solution, and
a run that did not end within signoff's 30 minutes), ran to the end in this one. restart_mismatch has a
figure in every sample; its wrong states are those listed in `signoff/pending`.

The model's sigmas against the 30-sample runs of the CI run above and against one 200-sample run of
ramp10 and vddok_ramp at ss_cold and ff_hot (`make mc` outside CI at commit 2294534, 2026-12-25 23:14
to 2026-12-26 00:01, 10,781 CPU seconds), which was made before the benches gave res_xhigh_po its
body temperature coefficient and started from the state in use, and before the core's resistors were
re-centred, and has not been repeated:

| sigma | model | 30 samples (CI, 83fec10) | 200 samples (make mc, 2294534) |
|---|---|---|---|
| V12, ss_cold | 5.52 mV | 6.49 mV | 6.31 mV |
| V12, ff_hot | 5.39 mV | 10.7 mV (sample 25 at 1.1568 V) | 9.12 mV |
| VDD_OK falling, ss_cold | 7.40 mV | 8.46 mV | 8.35 mV |
| VDD_OK falling, ff_hot | 7.14 mV | 13.4 mV (sample 25 at 1.4355 V) | 11.7 mV |

The model's figures and its jitter estimate (3.5 ns on the 10 us ramp, 256 ns on the 1 ms ramp at
tt), from runs whose block runs carry the resistor's temperature coefficient, are in the datasheet,
`doc/datasheet.rst`; its temperature box is 0.19% at tt, against 0.17% on the transistors.

The drawn cells, each with its own configuration in `signoff/` (kind analog, the three corners,
one row on the block alone), in the same CI run:

| cell | row on the cell alone | limit | figure at ss_cold, tt, ff_hot | area | wiring | verdict |
|---|---|---|---|---|---|---|
| bg_pnp | dV_BE of E1 (2 units) against E2 (4 units) at 3:1 emitter currents, error against (kT/q) ln 6 | 1.1 to 1.7% | 1.228, 1.303, 1.500% | 1103 um2 | 25 fF | PASS |
| bg_res | R2/R1 = (R21 + R22)/R1, 30 samples at each corner | 2.991 to 3.009 | 2.9960 to 3.0043 | 42967 um2 | 375 fF | PASS |
| bg_ota | input offset sigma, 30 samples at each corner, core loop closed with HOLD low | at most 0.5 mV | 0.494, 0.497, 0.790 mV read from the run logs; signoff gives no figure, since it voids 3 ss_cold runs (pending) | 61691 um2 | 3853 fF | OPEN |
| bg_start | leakage of the switched-off assist into LV2 and LV3 | at most 5 nA | 0.0015, 0.0016, 0.0376 nA | 2175 um2 | 126 fF | PASS |

The bg_res configuration also holds the layout fault `tests/faults/bg_res_link_on_neighbour.patch`
(a series link landing on the neighbouring strip's head), which its LVS catches.

![Power-up on a 10 us VCC ramp at the three corners](doc/plots/powerup_corners.png)

The power-up plot is the output of the runs of `make plots` (ramp10 at tt, ss_cold and ff_hot from VDD
up and VCC at 0 V, drawn core) on the netlists of commit 83fec10, 2026-12-27: ENBL and RST_N each rise
once, RST_N 6.76, 9.02 and 5.15 us after VCC crosses 2.7 V at tt, ss_cold and ff_hot, and the tap
overshoots 4.4 to 17.2%, which is still open (doc/failures.rst). `make` alone writes the tt panel to
build/powerup.png. The corner crossings are in `doc/crossings.rst` (make crossings on the netlists of
commit 83fec10, 2026-12-27), the design review's table in
`doc/design_review.rst`, the datasheet in `doc/datasheet.rst`, and the layouts in `doc/plots/`.

![bg_pnp](doc/plots/bg_pnp.png) ![bg_start](doc/plots/bg_start.png)

## Commands

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3.11 with NumPy,
pytest and matplotlib, GNU make, and `signoff`, the sign-off tool that judges this project. Only
a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the list in `signoff/pending`.

```
make          # the whole monitor at typical on a 10 us VCC ramp; writes build/powerup.png
make test     # the CI: layouts, sizing tables, pytest, then signoff run on every configuration
```

`.ci/run` installs what the tests need (pinned pytest, matplotlib and gdstk, make and rsync), prints
`signoff/pending`, and runs the two commands above in turn: `make` (the power-up at tt, which builds
the layouts first) and `make test`: the layouts, the sizing tables, pytest, `signoff run` on every
configuration in `signoff/` (the whole monitor, then each drawn cell), and last the account below
(`doc/ci_account.py`, also written to `build/ci_account.md`).

### CI's account

CI's simulation is counted in units of one ramp10 run at tt timed in the same CI run, so that
machines of different speed compare. A run's time is from its command file
to its log's last write in its run folder; each run is one ngspice thread, and signoff runs one a
core, so that is the simulator's CPU time. The account of the CI run of commit 0e1a768 (`.ci/run` on
a clean clone with an empty HOME, 8 cores, this machine, 2026-12-28, nothing else running): the unit
was 28.7 s; `make` and `make test` took 71 minutes of wall time and 536 CPU minutes in all (bash's
`time`). The CI run of commit bd88f62, on the same netlists less the row enbl_ramp10_3v6_mismatch,
gave 1274 units at a unit of 27.4 s on the same machine, against 1048 here without that row, so the
account of the same work moves by up to a fifth from run to run.

| configuration | bench | runs | seconds | units | longest run, units |
|---|---|---|---|---|---|
| needle_guard | restart | 90 | 11935 | 416.2 | 6.22 (ss_cold_sample_30) |
| needle_guard | ramp10 | 185 | 7988 | 278.6 | 4.26 (ss_cold_tmax_10n_sample_30) |
| needle_guard | ramp1ms | 93 | 5722 | 199.6 | 10.73 (ff_hot_sample_5) |
| needle_guard | vddok_ramp | 93 | 2032 | 70.9 | 1.04 (ss_cold_sample_1) |
| needle_guard | sequence | 3 | 1586 | 55.3 | 20.17 (ss_cold) |
| needle_guard | enbl_od | 90 | 1110 | 38.7 | 0.61 (tt_sample_4) |
| needle_guard | vccok | 3 | 248 | 8.7 | 3.07 (tt) |
| bg_ota | ota_alone | 90 | 184 | 6.4 | 0.14 (ss_cold_sample_27) |
| needle_guard | tempco | 1 | 142 | 4.9 | 4.95 (tt) |
| needle_guard | ota_offset | 30 | 122 | 4.3 | 0.21 (tt_sample_25) |
| needle_guard | enblq | 3 | 110 | 3.8 | 1.44 (ss_cold) |
| needle_guard | glitch | 3 | 101 | 3.5 | 1.24 (ss_cold) |
| needle_guard | vddok_step | 3 | 101 | 3.5 | 1.40 (ss_cold) |
| needle_guard | flow | 1 | 94 | 3.3 | 3.26 (tt) |
| needle_guard, fault bg_res_trim_length | ramp10 | 3 | 93 | 3.3 | 1.20 (ff_hot) |
| needle_guard, fault vdd_cmp_wrong_tap | vddok_ramp | 3 | 76 | 2.6 | 0.94 (ss_cold) |
| powerup | ramp10 | 3 | 75 | 2.6 | 1.00 (tt_vdd_2.7) |
| bg_res | res_ratio | 90 | 58 | 2.0 | 0.04 (tt_sample_3) |
| needle_guard | model | 1 | 56 | 2.0 | 1.96 (tt) |
| needle_guard | loop | 3 | 35 | 1.2 | 0.56 (ss_cold) |
| needle_guard, fault release_one_flop_sync | logic | 1 | 33 | 1.2 | 1.16 (tt) |
| needle_guard | logic | 1 | 30 | 1.0 | 1.04 (tt) |
| needle_guard | start_leak | 1 | 25 | 0.9 | 0.89 (ff_hot) |
| needle_guard | iq | 1 | 21 | 0.7 | 0.73 (tt) |
| bg_start | start_alone | 3 | 1 | 0.0 | 0.01 (tt) |
| bg_pnp | pnp_dvbe | 3 | 1 | 0.0 | 0.01 (ss_cold) |
unit: 28.7 s
longest run: 20.17 units (needle_guard sequence ss_cold)
total: 1115 units

Neither of the budget's two figures is met (signoff/pending, ci_time): the total is 1115 units
against 300, and the longest run, the sequence at ss_cold, is 20.2 units against 16. restart keeps
`.option trtol=1`, without which one ss_cold sample fell into the kit resistor's false solution and
five changed their wrong states (doc/failures.rst), and costs 416 units over its 90 runs; ramp1ms
(200 units; every run ended, the longest 10.7 units) stays at its 0.5 us step, since no cheaper deck
held its figures within 1% of their windows, its own step not being converged either
(ramp1ms_time_step). ramp10 is the unit itself; its 30 runs at a 10 ns step at ss_cold
(enbl_ramp10_step10ns_mismatch) take 97 units, up to 4.26 units a run, its 30 runs at ff,
125 C, 2.7 V (enbl_ramp10_2v7_mismatch) 30, and its 30 runs at ss, -40 C, 3.6 V at a 20 ns step
(enbl_ramp10_3v6_mismatch) 67, up to 2.52 units a run. The sequence's clock is a sine with no breakpoints
and its steps grow where nothing moves; a pacer keeps them short where the VCC-absent clamp lets go,
which costs it about 30% more rows than at commit 3d900d7. enbl_od runs at `trtol=1` (39 units),
against 20 units without it in the CI run of commit b9ef16f.

`make crossings` runs each block's shortest bench at the corner crossings (outside CI) and writes
`doc/crossings.rst`; `make layout` writes `build/gds/CELL.gds` for the four drawn cells.
`make plots` runs ramp10 at the three corners and tempco at tt and writes the datasheet's plots and
`doc/datasheet_table.rst` from a sign-off run's values; `make mc` makes the 200-sample run above.
`make logic` runs the reset logic's Icarus benches (`bench/logic.py`, about 20 s) and `make flow`
its stock OpenROAD flow on sky130hd with the timing at both corners (`bench/flow.py`, 60 s wall
and 74 s CPU on this machine with `NUM_CORES=2`); signoff runs both as the benches logic and flow.

## Layout of the project

| folder | content |
|---|---|
| `netlist/` | one subcircuit a file; bg_core and needle_guard are the levels above the leaf cells |
| `bench/` | ngspice decks, one per bench of the configuration, and `measure.py`, which prints their figures |
| `sizing/` | gm/ID and V_BE sweeps of the kit's devices, written to `build/sizing/` |
| `layout/` | one gdstk script a drawn cell and `primitives.py`, the shared drawing primitives |
| `signoff/` | the locked limits, the configuration `needle_guard.toml`, one configuration a drawn cell, and the open items in `pending` |
| `crossings/` | the corner-crossing configuration, kept out of `signoff/` since CI runs every configuration there |
| `model/` | the error-and-noise model: the core's equations, the spread of each threshold, the noise integration; `bench/model.py` runs its block simulations |
| `rtl/`, `tb/`, `flow/` | por_seq and its d_cosim wrapper; its Icarus benches (a self-checking bench around a behavioural model, the reset test); its ORFS script on sky130hd |
| `tests/` | pytest for the project's measurement and bench scripts; their cases in `tests/cases/`; planted faults in `tests/faults/` (two circuit faults, a layout fault and a logic fault) |
| `doc/` | the datasheet, the design review table, the design failures, the corner crossings, the plots, and CI's account (`ci_account.py`) |

`netlist/bg_res.spice` and `netlist/tap_string.spice` are typed out by `netlist/gen_arrays.py`;
the others are maintained by hand. Device sizes cite the rows of the sizing tables (for
example `pfet tt L8 G18`), which `make sizing` writes to `build/sizing/gmid_*.txt`.
