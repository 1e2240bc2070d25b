Start-up block alone, switched-off assist leakage into LV2 and LV3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/bg_start.spice

* supply and running core levels: bias lines at their running values,
* LV2 and LV3 at the core's inputs, the tail near its running level
vcc VCC 0 {vdd}
vvbp VBP 0 {vdd-1.22}
vvbn VBN 0 0.79
vtail TAIL 0 1.6
vlv2 LV2_SRC 0 0.70
vlv3 LV3_SRC 0 0.79

* switched off: loop regulating, X hold over
vloop LOOP_OK 0 {vdd}
vxhold XHOLD 0 0

* current probes on the assist pins
vprobe_lv2 LV2_SRC LV2 0
vprobe_lv3 LV3_SRC LV3 0

xdut VBP VBN TAIL LV2 LV3 LOOP_OK HOLD XHOLD VCC 0 bg_start

.control
set num_threads=1
op
* current from bg_start into each pin, both counted; at tt and ss_cold the
* figure is the solver's gmin across the two drain junctions, about 1.5 pA
let leak_na = 1e9*(abs(i(vprobe_lv2)) + abs(i(vprobe_lv3)))
print leak_na
.endc
.end
