needle-guard core resistor ratio R2/R1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/bg_res.spice

* core operating point: OUT12 at the zero-TC level, LV1 and LV2 at V_BE1 as the
* amplifier holds them; E2 at LV2, so R3 carries nothing and LV2's source sees R22 alone
vout OUT12 0 1.23
vlv1 LV1 0 0.68
vlv2 LV2 0 0.68
ve2 E2 0 0.68
xdut OUT12 LV1 LV3 LV2 E2 0 bg_res

.control
set num_threads=1
* res_xhigh_po with the kit's body temperature coefficient, which ngspice drops (bench/res_tc.py)
listing expand > res_tc_devices.txt
shell python3 $ROOT/bench/res_tc.py
source res_tc.ngs
op
let r1_kohm = (v(OUT12) - v(LV1)) / i(vlv1) / 1000
let r2_kohm = (v(OUT12) - v(LV2)) / i(vlv2) / 1000
let r2_r1 = r2_kohm / r1_kohm
print r1_kohm r2_kohm r2_r1
.endc
.end
