Bandgap amplifier alone, input offset in the core's loop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/bg_pnp.spice
.include ../netlist/bg_res.spice
.include ../netlist/bg_ota.spice
.include ../netlist/tap_string.spice

* supply through its source impedance
vsupply SUPPLY 0 {vdd}
rsupply SUPPLY VCC 10

* The amplifier closes the core's loop, so its inputs sit at V_BE of the corner and its
* output carries the core's and the string's current. In regulation LV1 - LV2 is the
* amplifier's input offset; the core's own mismatch moves OUT12 but not that difference.
* HOLD low so that LOOP_OK may rise; XHOLD is the amplifier's own output. No start-up
* block: the nodeset starts the bias from its running point.
vhold HOLD 0 0
xpnp LV1 E2 0 bg_pnp
xres OUT12 LV1 LV3 LV2 E2 0 bg_res
xota LV2 LV1 OUT12 TAIL VBP VBN VBT HOLD LOOP_OK XHOLD ENDB VCC 0 bg_ota
xstring OUT12 V12 V10 V08 V06 V05 V04 0 tap_string

.nodeset v(OUT12)=1.23 v(LV1)=0.68 v(LV2)=0.68 v(LV3)=0.76 v(VBP)={vdd-1.2} v(VBN)=0.78 v(VBT)={vdd-1.0} v(LOOP_OK)={vdd} v(TAIL)=1.65

.control
set num_threads=1
* res_xhigh_po with the kit's body temperature coefficient, which ngspice drops (bench/res_tc.py)
listing expand > res_tc_devices.txt
shell python3 $ROOT/bench/res_tc.py
source res_tc.ngs
op
let running = v(LOOP_OK) - 0.5*v(VCC)
if running > 0
  let vos_mv = 1000*(v(LV1) - v(LV2))
  print vos_mv
else
  echo "amplifier not regulating, no offset figure"
  print v(OUT12) v(LOOP_OK) v(XHOLD) v(TAIL) v(VBP) v(VBN)
end
.endc
.end
