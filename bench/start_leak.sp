Start-up assist leakage into LV2 and LV3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/bg_pnp.spice
.include ../netlist/bg_res.spice
.include ../netlist/bg_ota.spice
.include ../netlist/bg_start.spice
.include ../netlist/tap_string.spice

* 10 us VCC ramp through the source impedance, then steady
vsupply SUPPLY 0 pwl(0 0 1u 0 11u {vdd})
rsupply SUPPLY VCC 10

* core as in bg_core, the assist pins reached through current probes
xpnp LV1 E2 0 bg_pnp
xres OUT12 LV1 LV3 LV2 E2 0 bg_res
xota LV2 LV1 OUT12 TAIL VBP VBN VBT HOLD LOOP_OK XHOLD ENDB VCC 0 bg_ota
xstart VBP VBN TAIL ASSIST_LV2 ASSIST_LV3 ENDB HOLD XHOLD VCC 0 bg_start
vprobe_lv2 LV2 ASSIST_LV2 0
vprobe_lv3 LV3 ASSIST_LV3 0

* monitor loads on the reference
xstring OUT12 V12 V10 V08 V06 V05 V04 0 tap_string
ctap12 V12 0 0.5p
ctap10 V10 0 0.5p
ctap08 V08 0 0.5p
ctap06 V06 0 0.5p
ctap05 V05 0 0.5p
ctap04 V04 0 0.5p

.control
* one thread a run: CI runs one ngspice a core
set num_threads=1
* res_xhigh_po with the kit's body temperature coefficient, which ngspice drops (bench/res_tc.py)
listing expand > res_tc_devices.txt
shell python3 $ROOT/bench/res_tc.py
source res_tc.ngs
save v(LOOP_OK) v(VCC) i(vprobe_lv2) i(vprobe_lv3)
* every node starts discharged, as VCC at 0 V means; an operating point there can
* converge to a false state through the kit's poly resistor model
tran 20n 60u uic
let leak = abs(i(vprobe_lv2) + i(vprobe_lv3))
let ok_end = -1
let vcc_end = 0
meas tran ok_end find v(LOOP_OK) at=59u
meas tran vcc_end find v(VCC) at=59u
let running = ok_end - 0.5*vcc_end
if running > 0
  meas tran leak_max max leak from=40u to=60u
  let leak_na = 1e9*leak_max
  print leak_na
else
  echo "loop not regulating at the end of the run, no leakage figure"
end
.endc
.end
