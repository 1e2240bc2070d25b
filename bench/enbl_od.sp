needle-guard ENBL overdrive in regulation
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/bg_core.spice
.include ../netlist/bg_pnp.spice
.include ../netlist/bg_res.spice
.include ../netlist/bg_ota.spice
.include ../netlist/bg_start.spice
.include ../netlist/tap_string.spice
.include ../netlist/enbl_cmp.spice

* supply through 10 Ohm, 1 nF on the pin
vcc_source vcc_src 0 pwl(0 0 1u 0 11u {vdd})
rcc vcc_src vcc 10
ccc vcc 0 1n

xcore vcc 0 out12 lv1 lv2 lv3 vbp loop_ok bg_core
xstring out12 v12 v10 v08 v06 v05 v04 0 tap_string
xenbl lv3 lv2_shifted loop_ok vbp enbl vcc 0 enbl_cmp

* tap and logic loads
ct12 v12 0 0.5p
ct10 v10 0 0.5p
ct08 v08 0 0.5p
ct06 v06 0 0.5p
ct05 v05 0 0.5p
ct04 v04 0 0.5p
cl_enbl enbl 0 20f

* added voltage in series with the LV2 input: 0 until 40 us, then 0.2 mV/us up to 40 mV
vadd lv2_shifted lv2 pwl(0 0 40u 0 240u 40m)

.control
* one thread a run: CI runs one ngspice a core
set num_threads=1
* res_xhigh_po with the kit's body temperature coefficient, which ngspice drops (bench/res_tc.py)
listing expand > res_tc_devices.txt
shell python3 $ROOT/bench/res_tc.py
source res_tc.ngs
save v(vcc) v(enbl) v(lv2_shifted) v(lv2)
* every node starts discharged, as VCC at 0 V means; an operating point there can
* converge to a false state through the kit's poly resistor model
* largest step 0.4 us: against 0.2 us the overdrive moved by at most 0.33% (first sample at tt, ss_cold
* and ff_hot), and 0.8 us against 0.4 us by 0.6%; 0.4 us keeps the last high point within 0.08 mV
* end the run once ENBL has fallen after the ramp started (the rest of the ramp only waits; a run whose
* ENBL never falls still runs to 240 us and prints no figure): against the full run, all 90 samples
* (30 at each corner) gave the same overdrive to the last printed digit, 7.08 to 19.39 mV; first samples
* 692 -> 360 rows at tt, 703 -> 341 at ss_cold, 672 -> 396 at ff_hot; signoff CPU 606 -> 394 s for the 90 runs
stop when time > 40u when v(enbl) < 0.3
* trtol=1: at ngspice's default, ss_cold sample 18 left the physical solution on the way up (VCC 49 mV
* above its source, LV2 at 1.07 V and LV3 at 1.53 V, ENBL low; current into the supply, which no device
* here gives) in the CI run of commit b9ef16f; with trtol=1 it starts and gives 14.03 mV, and samples 1
* to 3 move by at most 0.04 mV at 40% more CPU (development copies without the stop, 2026-12-27)
option trtol=1
tran 20n 240u 0 0.4u uic

* find the added voltage at the last moment ENBL was high, once the ramp has started
let half = v(vcc)[length(v(vcc)) - 1] / 2
let added = v(lv2_shifted) - v(lv2)
let ramping = time gt 40u
let high = v(enbl) gt half
let last = length(time) - 1
let high_at_start = 0
let index = 0
while time[index] lt 40u
  let high_at_start = high[index]
  let index = index + 1
end
let od = vecmax(added * high * ramping) * 1000
if (high_at_start gt 0.5) & (high[last] lt 0.5)
  echo "od_mv = $&od"
end
.endc

.end
