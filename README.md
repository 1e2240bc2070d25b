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
simulated on their extracted netlists.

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
| VDD | input | 1.8 V | watched core rail; feeds div_vdd and the down-shifter only |
| V12, V10, V08, V06, V05, V04 | output | analog | taps; no DC load, up to 0.5 pF each |
| ENBL | output | VCC | reference within 10% of final and the loop closed |
| VCC_OK | output | VCC | VCC above its falling threshold (2.4 V), with hysteresis, once ENBL_Q is high |
| VDD_OK | output | VCC | VDD above its falling threshold (1.5 V), with hysteresis, while VCC_OK's comparator and ENBL_Q are high |
| RST_N | output | VCC | low = reset; high when ENBL_Q and both comparators are high |
| RSTN_1V8 | output | VDD | RST_N shifted to the core rail; low while VCC is absent |

ENBL_Q is ENBL delayed by about 2 us on its rise and cleared at once on its fall. While VCC is
under about 0.9 V, clamps supplied from VDD hold ENBL, ENBL_Q and the three VCC-domain outputs low.

## Results

The extracted figures come from the CI run named below (`.ci/run`, that is `make test`, on a clean
clone, RESULT_COMMIT), copied from its `build/signoff/needle_guard/spec/table.md`. In that run the
four drawn leaves are simulated from their extractions (capacitance only, `signoff extract`);
tap_string, the dividers, the comparators and release, and the levels above (bg_core,
needle_guard) stay schematic with their estimated wire loads, which is why signoff words each
status "on the schematic". The schematic column is a separate run of the same netlists with
`signoff sim ... --schematic --samples 0` (nominal corners only, no mismatch), from which the
drawn leaves' wiring is absent. Corners are tt (3.3 V, 27 C), ss_cold (ss, 2.7 V, -40 C, high
resistors and capacitors) and ff_hot (ff, 3.6 V, 125 C, low); mismatch rows run 30 fixed-seed
samples at each corner they name. "pending" means that the row is on `signoff/pending` with its
reason; the run's verdict is SIGNOFF OPEN, which is not a sign-off.

RESULTS_TABLE

The drawn cells, each with its own configuration in `signoff/` (kind analog, the three corners,
one row on the block alone), in the same CI run:

CELLS_TABLE

![Power-up on a 10 us VCC ramp at tt](doc/plots/powerup_tt.png)

The power-up plot is the output of `make` (ramp10 at tt, drawn core) at commit RESULT_COMMIT:
ENBL and RST_N each rise once, and the tap overshoots 8% after the hold lets go of X, which is
still open (doc/failures.rst). The corner crossings are in `doc/crossings.rst`, the design
review's table in `doc/design_review.rst`, and the layouts in `doc/plots/`.

![bg_pnp](doc/plots/bg_pnp.png) ![bg_start](doc/plots/bg_start.png)

## Commands

You need ngspice 45, the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3.11 with NumPy,
pytest and matplotlib, GNU make, and `signoff`, the sign-off tool that judges this project. Only
a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on
the list in `signoff/pending`.

```
make          # the whole monitor at typical on a 10 us VCC ramp; writes build/powerup.png
make test     # the CI: sizing tables, pytest, then signoff run on signoff/needle_guard.toml
```

`.ci/run` installs what the tests need (pinned pytest, matplotlib and gdstk, make and rsync) and
then runs `make test`: the layouts, the sizing tables, pytest, and `signoff run` on every
configuration in `signoff/` (the whole monitor, then each drawn cell). CI_TIME_TEXT

`make crossings` runs each block's shortest bench at the corner crossings (outside CI) and writes
`doc/crossings.rst`; `make layout` writes `build/gds/CELL.gds` for the four drawn cells.

## Layout of the project

| folder | content |
|---|---|
| `netlist/` | one subcircuit a file; bg_core and needle_guard are the levels above the leaf cells |
| `bench/` | ngspice decks, one per bench of the configuration, and `measure.py`, which prints their figures |
| `sizing/` | gm/ID and V_BE sweeps of the kit's devices, written to `build/sizing/` |
| `layout/` | one gdstk script a drawn cell and `primitives.py`, the shared drawing primitives |
| `signoff/` | the locked limits, the configuration `needle_guard.toml`, one configuration a drawn cell, and the open items in `pending` |
| `crossings/` | the corner-crossing configuration, kept out of `signoff/` since CI runs every configuration there |
| `tests/` | pytest for `bench/measure.py`; planted faults in `tests/faults/` (a circuit fault and a layout fault) |
| `doc/` | the design review table, the design failures, the corner crossings, the power-up plot and the layout plots |

`netlist/bg_res.spice` and `netlist/tap_string.spice` are typed out by `netlist/gen_arrays.py`;
the others are maintained by hand. Device sizes cite the rows of the sizing tables (for
example `pfet tt L8 G18`), which `make sizing` writes to `build/sizing/gmid_*.txt`.
