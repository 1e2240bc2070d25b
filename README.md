# needle-guard

needle-guard is a bandgap-referenced power-on reset and brown-out monitor for an image-sensor
chip on SKY130 (sky130A). It runs from the 3.3 V I/O rail VCC (2.7 to 3.6 V, -40 to 125 C),
delivers a 1.2 V reference with taps at 0.4, 0.5, 0.6, 0.8, 1.0 and 1.2 V, watches VCC and the
1.8 V core rail VDD, and releases its reset within 10 us of each VCC ramp, because the sensor
switches VCC off between frames. The core is a ratio-set bandgap whose loop amplifier gets a
start-up assist: while VCC rises, the assist boosts the amplifier's tail current and pulls the
core's LV2 and LV3 nodes down, so that the amplifier sees a real input difference, and then it
switches fully off. Every block is a transistor-level SPICE subcircuit on the kit's g5v0d10v5 MOS,
pnp_05v5, res_xhigh_po and cap_mim_m3_1 devices. The core's four leaves (bg_pnp, bg_res, bg_ota,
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
| ENBL | output | VCC | reference within 10% of final and the loop closed |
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

The extracted figures come from the CI run of commit b8c58b3 (`.ci/run`, that is `make test`, on a
clean clone with an empty HOME, 2026-12-26), copied from its `build/signoff/needle_guard/spec/table.md`. In that run the
four drawn leaves are simulated from their extractions (capacitance only, `signoff extract`);
tap_string, the dividers, the comparators, release, the down-shifters, vdd_por and the levels above
(bg_core, needle_guard) stay schematic with their estimated wire loads, which is why signoff words
each status "on the schematic". The schematic column is a separate run of the same netlists at the
same commit with `signoff sim ... --schematic --samples 0` of the benches ramp10, ramp1ms, tempco,
iq, vddok_ramp, vddok_step, glitch, loop, model, enblq, vccok and start_leak (nominal corners only,
no mismatch), from which the drawn leaves' wiring is absent; the sequence, restart, ota_offset,
enbl_od, logic and flow benches were not run there, so those say "not run". Corners
are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high resistors and capacitors) and ff_hot (ff,
3.6 V, 125 C, low); mismatch rows run 30 fixed-seed samples at each corner they name. "pending"
means that the row is on `signoff/pending` with its reason; the run's verdict is SIGNOFF OPEN,
which is not a sign-off. logic_bench and the flow rows are the reset logic's, run once.

| row | limit | schematic, nominal corners | extracted leaves: worst | where | status |
|---|---|---|---|---|---|
| tap | at least 1.128, at most 1.272 | 1.1975 V (ff_hot) | 1.1974 V | ff_hot | met on the schematic |
| tap_mismatch | at least 1.128, at most 1.272 | not run | 1.133 V | ff_hot sample 25 | met on the schematic |
| tempco_box | at most 1.2 | 0.3267 % (tt) | 0.3231 % | tt | met on the schematic |
| drift | at most 40 | 19.799 ppm/C (tt) | 19.58 ppm/C | tt | met on the schematic (stretch) |
| iq | at most 30 | 17.999 uA (tt) | 17.996 uA | tt | met on the schematic |
| ramp10_settle | at most 10 | 4.027 us (ss_cold) | 8.07 us | ss_cold | met on the schematic |
| ramp10_release | at most 10 | 6.914 us (ss_cold) | 9.298 us | ss_cold | met on the schematic |
| ramp1ms_settle | at most 10 | 0 us (tt) | 0 us | tt | met on the schematic |
| ramp1ms_release | at most 10 | 0 us (tt) | 0 us | tt | met on the schematic |
| enbl_ramp10 | at most 10 | 8.0766 % (ff_hot) | 3.6035 % | tt | met on the schematic |
| enbl_ramp10_mismatch | at most 10 | not run | 4.7328 % | tt sample 20 | met on the schematic |
| enbl_ramp1ms | at most 10 | 4.2528 % (tt) | 5.3137 % | tt | met on the schematic |
| enbl_ramp1ms_mismatch | at most 10 | not run |  % |  | not measured, pending |
| startup | at most 10 | not run | 194.32 us | ff_hot sample 25 | missed on the schematic, pending |
| vddok_fall | at least 1.38, at most 1.62 | 1.4751 V (ss_cold) | 1.4751 V | ss_cold | met on the schematic |
| vddok_fall_mismatch | at least 1.38, at most 1.62 | not run | 1.4021 V | ff_hot sample 25 | met on the schematic |
| vddok_delay | at most 2 | 1.065 us (ss_cold) | 1.065 us | ss_cold | met on the schematic |
| glitch | at most 30 | 64.819 mV (ff_hot) | 87.344 mV | ff_hot | missed on the schematic (stretch) |
| function_tt | at most 0 | not run | 0  | tt | met on the schematic |
| function | at most 0 | not run | 2  | ss_cold | missed on the schematic, pending |
| loop_pm | at least 45 | 57.917 deg (tt) | 58.205 deg | tt | met on the schematic |
| loop_gm | at least 10 | 14.321 dB (tt) | 13.228 dB | tt | met on the schematic |
| model_tap | at most 5 | 1.4056 mV (tt) | 1.3206 mV | tt | met on the schematic |
| logic_bench | at most 0 | not run | 0  | tt | met |
| flow_setup | at least 0 | not run | 19.984 ns | tt | met |
| flow_hold | at least 0 | not run | 0.1144 ns | tt | met |
| flow_drc | at most 0 | not run | 0  | tt | met |
| ota_offset_sigma | at most 0.5 | not run | 0.50641 mV | tt, sigma of 30 samples | missed on the schematic, pending |
| enbl_overdrive | at least 3 | not run | 7.08 mV | ff_hot sample 25 | met on the schematic |
| assist_leakage | at most 5 | 0.050777 nA (ff_hot) | 0.059638 nA | ff_hot | met on the schematic |
| restart_mismatch | at most 0 | not run | 14  | ss_cold sample 12 | missed on the schematic, pending |
| enblq_delay | at least 3 | 3.525  (ff_hot) | 3.271  | ff_hot | met on the schematic |
| startup_overshoot | at most 5 | 17.899 % (ss_cold) | 12.916 % | ss_cold | missed on the schematic, pending |
| startup_overshoot_mismatch | at most 5 | not run | 17.956 % | ss_cold sample 30 | missed on the schematic, pending |
| enbl_once | at least 1, at most 1 | 1  (tt) | 1  | tt | met on the schematic |
| enbl_once_mismatch | at least 1, at most 1 | not run | 1  | tt sample 1 | met on the schematic |
| rstn_once | at least 1, at most 1 | 1  (tt) | 1  | tt | met on the schematic |
| rstn_once_mismatch | at least 1, at most 1 | not run | 1  | tt sample 1 | met on the schematic |
| rstn_runt | at most 10 | 1.32 % (tt) | 0.81 % | ss_cold | met on the schematic |
| rstn_runt_mismatch | at most 10 | not run | 1.98 % | tt sample 8 | met on the schematic |
| line_2v7 | at most 0.5 | 0.0394 % (ff_hot) | 0.0431 % | ff_hot | met on the schematic |
| line_2v7_mismatch | at most 0.5 | not run | 5.0068 % | ff_hot sample 25 | missed on the schematic, pending |
| vccok_fall | at least 2.208, at most 2.592 | 2.3889 V (ss_cold) | 2.3889 V | ss_cold | met on the schematic |
| vccok_hysteresis | at least 25, at most 75 | 38.06 mV (ss_cold) | 38.186 mV | ss_cold | met on the schematic |
| vddok_hysteresis | at least 15, at most 45 | 33.219 mV (ff_hot) | 33.339 mV | ff_hot | met on the schematic |

The CI run of commit 3d900d7 (its account is under Commands) gave the same verdicts and the same
figures as the extracted column above but for these: vddok_fall 1.476 V and vddok_fall_mismatch
1.4028 V (ff_hot sample 25), since vddok_ramp now waits less and steps at 0.25 us once VDD_OK is
high; enblq_delay 3.292 (ff_hot), at a 50 ns step; rstn_runt 0.02% and rstn_runt_mismatch 0.03%
(ff_hot), since the measurement no longer counts the foot of the release edge; and startup,
line_2v7_mismatch and enbl_ramp1ms_mismatch give no value in ss_cold sample 12, where the core never
starts on the 1 ms ramp (the measurement had printed a settling and a line figure of 0 there). The
rows stay met, or pending, as above.

The model's sigmas against the 30-sample runs and against one 200-sample run of ramp10 and
vddok_ramp at ss_cold and ff_hot (`make mc`, outside CI, commit 2294534, 2026-12-25 23:14 to
2026-12-26 00:01, 10,781 CPU seconds; the later changes to bg_ota's pair were undone, and the
the bg_ota it ran is the current one, and the release's changes since act only while VCC is low):

| sigma | model | 30 samples (CI, b8c58b3) | 200 samples (make mc, 2294534) |
|---|---|---|---|
| V12, ss_cold | 5.62 mV | 6.52 mV | 6.31 mV |
| V12, ff_hot | 5.52 mV | 14.0 mV (sample 25 at 1.1330 V) | 9.12 mV |
| VDD_OK falling, ss_cold | 7.51 mV | 8.44 mV | 8.35 mV |
| VDD_OK falling, ff_hot | 7.30 mV | 17.3 mV (sample 25 at 1.4021 V) | 11.7 mV |

The model's figures, its jitter estimate (3.5 ns on the 10 us ramp, 261 ns on the 1 ms ramp at tt)
and the tap box with the kit's resistor temperature coefficient restored (1.04%) are in the
datasheet, `doc/datasheet.rst`.

The drawn cells, each with its own configuration in `signoff/` (kind analog, the three corners,
one row on the block alone), in the same CI run:

| cell | row on the cell alone | limit | figure at ss_cold, tt, ff_hot | area | wiring | verdict |
|---|---|---|---|---|---|---|
| bg_pnp | dV_BE of E1 (2 units) against E2 (4 units) at 3:1 emitter currents, error against (kT/q) ln 6 | 1.1 to 1.7% | 1.228, 1.303, 1.500% | 1103 um2 | 25 fF | PASS |
| bg_res | R2/R1 = (R21 + R22)/R1, 30 samples at each corner | 2.991 to 3.009 | 2.9972 to 3.0042 | 42983 um2 | 360 fF | PASS |
| bg_ota | input offset sigma, 30 samples at each corner, core loop closed with HOLD low | at most 0.5 mV | no value: 2 of 90 runs give none (pending) | 61691 um2 | 3853 fF | OPEN |
| bg_start | leakage of the switched-off assist into LV2 and LV3 | at most 5 nA | 0.0015, 0.0016, 0.0376 nA | 2175 um2 | 126 fF | PASS |

The bg_res configuration also holds the layout fault `tests/faults/bg_res_link_on_neighbour.patch`
(a series link landing on the neighbouring strip's head), which its LVS catches.

![Power-up on a 10 us VCC ramp at the three corners](doc/plots/powerup_corners.png)

The power-up plot is the output of `make plots` (ramp10 at tt, ss_cold and ff_hot, drawn core) at
commit b8c58b3: ENBL and RST_N each rise once, and the tap overshoots 8 to 13%, which is still open
(doc/failures.rst). `make` alone writes the tt panel to
build/powerup.png. The corner crossings are in `doc/crossings.rst`, the design review's table in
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
machines of different speed compare. A run's time is from its command file to its log's last write
in its run folder; each run is one ngspice thread, and signoff runs one a core, so that is the
simulator's CPU time. The account of the CI run of commit 3d900d7 (`.ci/run` on a clean clone with an
empty HOME, 8 cores, this machine, 2026-12-26): the unit was 18.4 s; `make` and `make test` took
2379 s of wall time and 297 (294.9 user, 2.8 system) CPU minutes in all (bash's `time`; `make` alone 31 s).

| configuration | bench | runs | seconds | units | longest run, units |
|---|---|---|---|---|---|
| needle_guard | restart | 90 | 8631 | 468.8 | 6.38 (ss_cold_sample_27) |
| needle_guard | ramp1ms | 93 | 3086 | 167.6 | 2.59 (ss_cold_sample_25) |
| needle_guard | ramp10 | 93 | 1893 | 102.9 | 1.45 (tt_sample_15) |
| needle_guard | vddok_ramp | 93 | 1519 | 82.5 | 1.21 (ss_cold) |
| needle_guard | sequence | 3 | 1167 | 63.4 | 23.89 (ss_cold) |
| needle_guard | enbl_od | 90 | 397 | 21.6 | 0.35 (ss_cold_sample_14) |
| needle_guard | vccok | 3 | 138 | 7.5 | 2.90 (tt) |
| needle_guard | tempco | 1 | 110 | 6.0 | 6.00 (tt) |
| needle_guard | ota_offset | 30 | 91 | 5.0 | 0.21 (tt_sample_27) |
| bg_ota | ota_alone | 90 | 79 | 4.3 | 0.10 (ss_cold_sample_20) |
| needle_guard | enblq | 3 | 72 | 3.9 | 1.39 (ss_cold) |
| needle_guard | vddok_step | 3 | 72 | 3.9 | 1.39 (ss_cold) |
| needle_guard | glitch | 3 | 71 | 3.8 | 1.56 (ss_cold) |
| needle_guard | flow | 1 | 69 | 3.7 | 3.73 (tt) |
| needle_guard, fault bg_res_trim_length | ramp10 | 3 | 63 | 3.4 | 1.17 (tt) |
| needle_guard | model | 1 | 52 | 2.8 | 2.82 (tt) |
| needle_guard, fault vdd_cmp_wrong_tap | vddok_ramp | 3 | 48 | 2.6 | 0.96 (ss_cold) |
| needle_guard | loop | 3 | 28 | 1.5 | 0.77 (ss_cold) |
| powerup | ramp10 | 1 | 23 | 1.3 | 1.27 (tt) |
| bg_res | res_ratio | 90 | 22 | 1.2 | 0.03 (tt_sample_2) |
| needle_guard | logic | 1 | 21 | 1.1 | 1.15 (tt) |
| needle_guard | iq | 1 | 20 | 1.1 | 1.10 (tt) |
| needle_guard, fault release_one_flop_sync | logic | 1 | 19 | 1.0 | 1.04 (tt) |
| needle_guard | start_leak | 1 | 12 | 0.7 | 0.67 (ff_hot) |
| bg_start | start_alone | 3 | 1 | 0.0 | 0.01 (ff_hot) |
| bg_pnp | pnp_dvbe | 3 | 0 | 0.0 | 0.01 (ss_cold) |

longest run: 23.89 units (needle_guard sequence ss_cold)

total: 962 units

Neither of the budget's two figures is met (signoff/pending, ci_time): the total is 962 units
against 300, and the longest run, the sequence at ss_cold (440 s), is 23.9 units against 16. The unit
is one run and moves with the load at the moment it runs: the 93 ramp10 runs of the same CI run
averaged 20.4 s, by which the total is 868 units and the sequence 21.6; an earlier clean-clone run of
commit f01d1b6 (the same decks, red for a measurement fault since mended) had a unit of 24.8 s, a
total of 763 and a longest run of 16.0. restart keeps `.option trtol=1`, without which one ss_cold
sample fell into the kit resistor's false solution and five changed their wrong states
(doc/failures.rst), and costs 469 units over its 90 runs, about half of the total; ramp1ms (168
units) stays at its 0.5 us step, since no cheaper deck held its figures within 1% of their windows,
its own step not being converged either (ramp1ms_time_step); ramp10 (103 units) is the unit itself.
The sequence's clock is a sine with no breakpoints and its steps grow where nothing moves, a third of
its former CPU at every corner (tt 1421 s before in a development run on this machine beside seven
other runs, 375 s in this CI run); what is left is the monitor's
own start-up edges, which ngspice times at trtol=1 in any deck with XSPICE devices. vddok_ramp and
vddok_step wait less, enbl_od ends once ENBL has fallen, enblq steps at 50 ns. Before these changes
the same benches came to about 950 units in the CI run of commit 692c18b on a slower machine, where
the sequence at tt passed signoff's 30-minute time-out; counted in ramp10 runs of their own CI run,
the total went from about 11 to 9.3 ramp10 sets of 93 runs, and the longest run from past signoff's
30-minute time-out there (24 minutes here) to 7.3 minutes here.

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
