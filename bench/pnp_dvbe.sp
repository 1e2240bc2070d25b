needle-guard PNP array delta V_BE
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=3.3 vcore=1.8

.include ../netlist/bg_pnp.spice

* emitter currents 3:1, as R2/R1 = 3 sets them in the core (I_E2 about 1.78 uA at tt);
* with 2 units on E1 and 4 on E2 the current densities are 6:1
ie1 0 E1 5.34u
ie2 0 E2 1.78u
xdut E1 E2 0 bg_pnp

* thermal voltage at the run's temperature
bvt vt 0 v = 8.617333e-5 * (temper + 273.15)

.control
set num_threads=1
op
let dvbe_mv = 1000 * (v(E1) - v(E2))
let ideal_mv = 1000 * v(vt) * ln(6)
let dvbe_err_pct = 100 * (dvbe_mv / ideal_mv - 1)
print dvbe_mv ideal_mv dvbe_err_pct
.endc
.end
