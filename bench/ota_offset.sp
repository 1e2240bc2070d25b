Bandgap amplifier input offset
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/bg_pnp.spice
.include ../netlist/bg_res.spice
.include ../netlist/bg_ota.spice
.include ../netlist/bg_start.spice
.include ../netlist/tap_string.spice

* supply through its source impedance, ramped in 10 us as in the ramp benches
vsupply SUPPLY 0 pwl(0 0 1u 0 11u {vdd})
rsupply SUPPLY VCC 10

* The amplifier regulates its own core, so its inputs sit at V_BE of the corner and
* temperature. In regulation LV1 - LV2 is the amplifier's input offset; the core's own
* mismatch moves OUT12 but not that difference, beyond the loop's finite gain.
xpnp LV1 E2 0 bg_pnp
xres OUT12 LV1 LV3 LV2 E2 0 bg_res
xota LV2 LV1 OUT12 TAIL VBP VBN VBT HOLD LOOP_OK XHOLD ENDB VCC 0 bg_ota
xstart VBP VBN TAIL LV2 LV3 ENDB HOLD XHOLD VCC 0 bg_start
xstring OUT12 V12 V10 V08 V06 V05 V04 0 tap_string

* taps loaded as in the monitor
ct12 V12 0 0.5p
ct10 V10 0 0.5p
ct08 V08 0 0.5p
ct06 V06 0 0.5p
ct05 V05 0 0.5p
ct04 V04 0 0.5p

.control
set num_threads=1
* res_xhigh_po with the kit's body temperature coefficient, which ngspice drops (bench/res_tc.py)
listing expand > res_tc_devices.txt
shell python3 $ROOT/bench/res_tc.py
source res_tc.ngs
* the core starts from zero through its start-up, as on a VCC ramp: an operating point from a
* nodeset can land on a false solution of res_xhigh_po's model (hundreds of volts across a
* strip, "out of range" in its equations)
save v(LV1) v(LV2) v(LOOP_OK) v(VCC)
tran 10n 40u 0 0.2u uic
meas tran lv1 avg v(LV1) from=35u to=40u
meas tran lv2 avg v(LV2) from=35u to=40u
let last = length(time) - 1
let running = v(LOOP_OK)[last] - 0.5*v(VCC)[last]
if running > 0
  let vos_mv = 1000*(lv1 - lv2)
  print vos_mv
else
  echo "amplifier not regulating, no offset figure"
end
.endc
.end
