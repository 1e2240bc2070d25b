Design review
=============

The plan was reviewed before design work began. Each finding below was shown by a worked case;
the table gives the case, its severity, the fix that the netlists carry and the row or run that
covers it. Rows named here are those of ``signoff/needle_guard.toml`` and its locked limits.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 300 um2 PMOS input pair gives about 1 mV offset sigma, 3.5% at the tap at 3 sigma, which
       breaks the tap and VDD_OK budgets.
     - Serious
     - Input devices of at least 1300 um2 each as repeated instances, NMOS mirror of at least
       300 um2 with gm_n/gm_p of 0.3 or less (bg_ota).
     - tap_mismatch, vddok_fall_mismatch, ota_offset_sigma
   * - DR2
     - One resistor ratio cannot both centre the tap at 1.200 V and flatten it: centred at 1.200 V
       the box is about 1.5%.
     - Serious
     - R2/R3 puts OUT12 at the zero-TC point of the PNP, with the resistors' body coefficient; the
       string's top segment Rtop takes V12 to 1.200 V (bg_res, tap_string).
     - tempco_box, tap; the tempco bench also prints the box of OUT12
   * - DR3
     - Before the loop closes, the second stage's PMOS load drives OUT12 about 12% high and the R22
       drop fires ENBL while the tap is far from final.
     - Serious
     - ENBL is the drop comparator AND LOOP_OK; the assist keeps the tail boost until LOOP_OK
       (bg_ota, bg_start, enbl_cmp).
     - enbl_ramp10, enbl_ramp1ms (every corner); ramp10 prints the tap's peak
   * - DR4
     - With a fixed threshold the ENBL window closes at the temperature ends under OTA offset.
     - Serious
     - Threshold set by a ratioed NMOS mirror under an equal PMOS pair of 1152 um2 a side, so no
       bias current enters it (enbl_cmp); the ratio and the pair's length are those of FC5.
     - enbl_ramp10_mismatch, enbl_ramp1ms_mismatch, enbl_overdrive
   * - DR5
     - Both OK comparators read OK while V06 is still low, so a VCC off-on with VDD at 1.45 V gives
       a 2 us reset release.
     - Serious
     - ENBL_Q (ENBL delayed on its rise, cleared at once on its fall) gates RST_N and both OK
       ports; VDD_OK is also gated by the VCC comparator; every flag pulls up only through bias
       units and is clamped low from VDD while VCC is absent (release).
     - function_tt, function (VCC off-on with VDD at 1.45 V)
   * - DR6
     - The tap and VDD_OK budgets did not add up and unit sizes were unstated.
     - Serious
     - Budgets recomputed; unit sizes stated in each netlist beside the devices.
     - tap_mismatch, vddok_fall_mismatch
   * - DR7
     - A bor_cmp can need more VCC than the OTA, so ENBL can rise before the comparators decide.
     - Minor
     - No ordering is assumed; ENBL_Q and the default-low flags carry it.
     - function at ff_hot
   * - DR8
     - A plain inverter on VDD trips at 0.75 to 0.85 V, below what RST_N keeps after a fast VCC
       switch-off.
     - Minor
     - Schmitt down-shifter on VDD (release).
     - function_tt, function (fast switch-off with RST_N high)
   * - DR9
     - A 0.6 V glitch from 2.7 V reaches 2.1 V at ss_cold, below the OTA's headroom.
     - Minor
     - Input pair n-wells tied to its source, tail in weak inversion (bg_ota).
     - glitch (stretch) at ss_cold
   * - DR10
     - 10 nA from the assist into LV2 moves the tap about 4.7 mV.
     - Minor
     - Assist fully off once running, at most 5 nA (bg_start).
     - assist_leakage
   * - DR11
     - The settling timeline was optimistic.
     - Minor
     - Timeline corrected; the tail boost stays until LOOP_OK.
     - ramp10_settle, ramp1ms_settle, startup (every corner)
   * - DR12
     - Matching areas were unstated.
     - Minor
     - Areas given beside the devices (string units, bor_cmp, enbl_cmp).
     - the mismatch rows
   * - R1
     - A ramp that starts from a partly discharged VCC (0.5 to 1.5 V, as left by the dividers after
       a frame, or a brown-out to 1 V) finds the bias line without current; a start-up circuit
       triggered by VCC rising from zero need not fire again, leaving reset asserted.
     - Serious
     - The kick is level-sensitive: it acts whenever the bias current is absent, whatever VCC did
       before (bg_start); while VCC is under 1.3 to 1.8 V the bias line is tied to VCC, so a
       restart gets the cold start's kick (FC6, FC7). In the CI run of commit 83fec10 the restarts
       release in time at tt and ff_hot; at ss_cold they release 10.0 to 10.7 us after VCC crosses
       2.7 V in 9 of 30 samples and up to 12.8 us in sample 12 (restart_mismatch), and 10.4 us in
       2 states of the sequence (function); open, signoff/pending.
     - function_tt, function, restart_mismatch

Review of the first cut and of the revised plan
-----------------------------------------------

The first cut was reviewed from its netlists, the power-up waveforms of ramp10 at the three corners,
its pending list and its CI run times (FC rows); the revised plan for start-up, drawn core, model,
reset logic and CI time was reviewed by hand from its figures (DR13 to DR18, and DR23 on CI
time). Rows named here are those of ``signoff/needle_guard.toml``; results are those of the CI run
named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FC1
     - The tail kick drives the OTA tail to about 7 times its running current, XD and X rise to
       TAIL, the second stage shuts off and OUT12 rides to the load's ceiling: the tap rings between
       1.07 and 1.55 V, ENBL rises twice and RST_N shows a runt at ff_hot.
     - Serious
     - Tail kick removed; the VBP kick is one weak device ended by the bias sense at half the
       running current; a tail pre-charge runs only until a small fifth device of the pair conducts;
       X is held on a diode replica of the second stage at its running share until the mirror is
       charged, so OUT12 cannot ride up; LOOP_OK counts only after that hold; the tail boost ends on
       a latched, qualified LOOP_OK (bg_ota, bg_start, bg_core). On the 10 us ramp ENBL and RST_N now
       rise once with no runt at every corner and sample; the overshoot is still 4.4 to 17.2% at the
       three corners on the drawn core in the CI run of commit 83fec10 (open, signoff/pending).
     - startup_overshoot, startup_overshoot_mismatch, enbl_once, enbl_once_mismatch, rstn_once,
       rstn_once_mismatch, rstn_runt, rstn_runt_mismatch
   * - FC2
     - In one ff_hot sample the tap fell 44 mV as VCC rose from 1.8 to 3.6 V.
     - Serious
     - The own row holds the tap at VCC = 2.7 V within 0.5% of its final value on the 1 ms ramp.
       Cause, from ff_hot sample 25 of the CI run of commit 24eeb70: the bias current grows with
       VCC and the mirror's XD rose to within 0.09 V of TAIL, so the pair's XD side left saturation.
       Three attempts, none kept (doc/failures.rst): the pair's wells at VCC (PSRR lost: glitch
       138 mV at ff_hot, tap dip 9% on a restart ramp), a smaller mirror degeneration (overshoot 11
       to 13%), and the pair's fingers at a quarter of their W/L (startup and line met, but another
       ss_cold sample starved, offset sigma 0.59 mV). Open, signoff/pending.
     - line_2v7, line_2v7_mismatch, startup
   * - FC3
     - Mismatch samples ended in non-physical states (nodes at hundreds of volts, taps above VCC).
     - Serious
     - Traced at ss_cold: the first node out of range was the inner node of a self-cascoded ENBL
       mirror unit (3.4 V with VCC at 2.6 V), now plain units (enbl_cmp); the false solution itself
       starts in one large time step in which the nulling resistor's node XZ goes to -1347 V, where
       res_xhigh_po's voltage coefficient makes its body resistance negative. The long whole-monitor
       decks run with ``trtol=1``, which keeps the steps small at the start-up's edges
       (doc/failures.rst). Without it the restart deck runs three times faster, but one of 195
       development runs gave V12 at -177 V, so the option stays; the circuit has no mend for the
       model's region, since the poly nodes carry no junction. With VCC held at 0.5 to 1.0 V the flags'
       state had been left to the solver (they rose in 15 of 30 ss_cold samples without the
       option); the release's clamp now holds them low up to 1.3 to 1.8 V of VCC.
     - restart_mismatch and the mismatch rows of ramp1ms giving a value in every sample
   * - FC4
     - The 30 sequence samples took a third of CI's simulation time.
     - Serious
     - A restart bench of 0.33 ms holds the power-up and the three 10 us restarts with the
       sequence's checks; its own row restart_mismatch runs 30 samples at every corner, and the
       3.9 ms sequence runs at the three corners only.
     - restart_mismatch; CI time in the README
   * - FC5
     - The ENBL threshold is 0.88, 0.84 and 0.81 of the regulated drop at ss_cold, tt and ff_hot,
       since the ratioed mirror's slope n VT ln 4 falls with n.
     - Minor
     - The pair runs deeper in weak inversion (4 x W 72 / L 4 a side, 1152 um2) with a 23:5 mirror:
       0.888 to 0.897, 0.875 to 0.880 and 0.864 to 0.865 of the drop at -40, 27 and 125 C over tt,
       ss and ff (a development sweep of enbl_cmp with an ideal core at the nine process and temperature points,
       not committed). The gate takes LOOP_OK delayed (0.66 us at ff_hot, 0.92 us at tt, 1.41 us
       at ss_cold), since the end of the comparator's tail boost makes DROP read high for about half
       a microsecond and more, and at ss_cold the tap dips after LOOP_OK (doc/failures.rst). In the
       CI run of commit 83fec10: enbl_overdrive at least 5.4 mV in 90 samples; enbl_ramp10 at most
       3.8% at the three corners and 7.7% in their 90 samples, 8.4% at ss_cold at a 10 ns step;
       enbl_ramp1ms_mismatch no value in ss_cold sample 12 (signoff/pending).
     - enbl_ramp1ms_mismatch, enbl_overdrive
   * - FC6
     - At ss_cold the restart from 1.0 V released 12.9 us after VCC crossed 2.7 V.
     - Serious
     - Bias sense fires under about half the running current (three sense copies against the
       pull-up); the VCC divider got a speed-up capacitor so VCC_OK falls within 1 us of a fast
       drop. At 1.0 V the fast drop leaves VBP near 0 V and the bias line keeps a weak current, so
       the sense still fired late; while the VCC-absent clamp is high (VCC under 1.3 to 1.8 V) the
       bias line is tied to VCC, and the ramp gets the cold start's kick (release, FC7). Figures
       in the README's results and signoff/pending.
     - function, restart_mismatch
   * - FC7
     - From VDD up and VCC off, with the resistor's temperature coefficient, reset released
       11.1 us after the 2.7 V crossing at ss_cold.
     - Serious
     - VBP tied to VCC while VCC is absent; ENBL_Q's delay trips one PMOS threshold under VCC.
     - ramp10_release, release_vdd_up, enblq_delay
   * - FC8
     - With the resistor's body coefficient the tap's box at tt was 1.25%.
     - Moderate
     - R2/R3 from 11.13 to 10.61 by shorter R1 and R2 units; R3 and the branch currents kept.
     - tempco_box, drift, model_tap
   * - FC9
     - At ff, 125 C, 2.7 V the boost's charge on the mirror held DROP high past the gate's delay;
       ENBL rose with the tap 13% under final.
     - Serious
     - Boost from W/L 1/8 to 0.42/12 (1.1 to 4.5 uA).
     - enbl_ramp10_2v7_mismatch
   * - FC10
     - At ss_cold sample 25 ENBL rose on the delayed LOOP_OK in the tap's dip, 10.5% under final.
     - Moderate
     - The delay's inverter trips on one bias unit, not against a PMOS; gate 16 to 17.6 um2.
     - enbl_ramp10_step10ns_mismatch
   * - FC11
     - At ss, -40 C, 3.6 V, sample 25, ENBL rose in the tap's dip after LOOP_OK, 16.8% under final.
     - Serious
     - None kept; the core's swing after LOOP_OK decides, and three comparator changes failed
       (doc/failures.rst). Open.
     - enbl_ramp10_3v6_mismatch
   * - DR13
     - An upper bound on the ENBL drop is crossed by an allowed 5% overshoot.
     - Serious
     - No upper bound on the drop; the overshoot row bounds the tap instead.
     - enbl_ramp10_mismatch, startup_overshoot_mismatch
   * - DR14
     - A hold on X sets LOOP_OK by construction.
     - Serious
     - LOOP_OK is forced low while the X hold is on (a third input of its NOR); the hold ends when
       the mirror sense sees XD near its running level; the tail boost ends on LOOP_OK after that,
       latched until the bias or the hold returns.
     - enbl_ramp1ms, enbl_ramp1ms_mismatch, startup
   * - DR15
     - ENBL_Q's delay against the loaded V06.
     - Serious
     - Measured: the bench enblq steps 20 nA into V06 once the monitor has settled and reads
       V06's loaded constant from its response (every load on the node, the string's real source
       resistance); the delay's trip is that of FC7. In the CI run of commit 83fec10 ENBL_Q's
       delay after ENBL is 3.72, 3.50 and 3.46 of those constants at tt, ss_cold and ff_hot; at ff,
       125 C, 2.7 V it is 2.39 (signoff/pending, crossing_enblq_delay; open).
     - enblq_delay (own row, at least 3, every corner); function_tt, function (VCC off-on with
       VDD at 1.45 V)
   * - DR16
     - The reset logic has no reset of its own and reads a frame gap as a fault.
     - Serious
     - Fixed as the review says: release has a VDD power-on detect (vdd_por, an RC and Schmitt
       on VDD) and three more Schmitt down-shifters (dshift) beside RSTN_1V8's; por_seq is
       cleared by VDD_POR, sets a flag only on an unplanned loss (VCC while VCC_EN is high, VDD
       and the reference while the VCC_OK copy is high, each fall taken one clock after its
       qualifier so that a collapse of VCC flags only VCC), and its watchdog is armed by VCC_EN.
     - logic_bench (the DR16 sequences and the reset test from all flops unknown); the
       sequence bench, which co-simulates por_seq and checks its reset and cause flags at the
       three corners (function_tt, function)
   * - DR17
     - PNP cells at their own 6.7 um pitch break difftap.3.
     - Minor
     - Pitch 6.72 um, with the p+ implant drawn across the gaps (layout/bg_pnp.py).
     - drc of bg_pnp
   * - DR18
     - The overshoot bound was stated both as 5% and as 1.26 V.
     - Minor
     - The row is relative to each sample's own final value.
     - startup_overshoot, startup_overshoot_mismatch
   * - DR23
     - CI's budget did not close and was measured in minutes: on another 8-core machine the
       sequence ran past signoff's 30-minute time-out, and a 2-core machine allows 120 minutes.
     - Serious
     - CI's simulation is counted in units of one ramp10 run at tt of the same run
       (doc/ci_account.py, the README's account). The sequence's clock no longer sets breakpoints
       and its steps grow where nothing moves (about a third of its CPU); vddok_ramp, vddok_step and
       restart wait less; enbl_od ends once ENBL has fallen; enblq runs at 50 ns. Not closed: the
       total and the longest run stand in the README's account and in signoff/pending (ci_time).
       restart keeps ``trtol=1`` (without it one ss_cold sample fell into the false solution of
       FC3 and five changed their wrong states), which costs about 4 units a run over 90 runs, and
       no cheaper ramp1ms held its figures within 1% of the window, since its own step is not
       converged (ramp1ms_time_step).
     - the README's CI account; ci_time in signoff/pending
