Corner crossings
================

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: slow and cold at the highest VCC, slow and hot at the lowest, fast and hot at the lowest,
fast and cold at the highest, and the passives against the transistors (slow with low resistors and
capacitors, fast with high ones). The definitions are in ``crossings/crossings.toml`` and the run is
``make crossings`` (make crossings on the tree of the commit that sets enbl_cmp's boost to W/L 0.42/12, 2026-12-27, on 7 cores in 96 s). This file is written by ``doc/crossings_table.py`` from that run's
``spec/table.md`` and ``spec/values.csv``; the verdict of each row is signoff's, judged on the
worst case of the row, which the last column names.


.. list-table::
   :header-rows: 1
   :widths: 20 16 14 20 30

   * - Row
     - Case
     - Figure
     - Limit
     - Row verdict (worst case)
   * - loop_pm
     - every case
     - no figure
     - at least 45
     - not measured
   * - loop_gm
     - every case
     - no figure
     - at least 10
     - not measured
   * - tap
     - ss_cold_3v6
     - 1.198034 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ss_hot_2v7
     - 1.200548 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ff_hot_2v7
     - 1.199988 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ff_cold_3v6 (worst)
     - 1.197492 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ss_rc_low
     - 1.199653 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ff_rc_high
     - 1.19835 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - ramp10_settle
     - ss_cold_3v6
     - 8.189 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ss_hot_2v7 (worst)
     - 9.581 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_hot_2v7
     - 6.111 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_cold_3v6
     - 8.651 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ss_rc_low
     - 7.01 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_rc_high
     - 6.373 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_release
     - ss_cold_3v6 (worst)
     - 9.697 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ss_hot_2v7
     - 9.519 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_hot_2v7
     - 6.031 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_cold_3v6
     - 5.715 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ss_rc_low
     - 6.831 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_rc_high
     - 6.205 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - enbl_ramp10
     - ss_cold_3v6
     - 2.1 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ss_hot_2v7
     - 1.5812 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ff_hot_2v7
     - 0.9901 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ff_cold_3v6 (worst)
     - 4.6473 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ss_rc_low
     - 0.5306 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ff_rc_high
     - 3.9255 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - startup_overshoot
     - ss_cold_3v6 (worst)
     - 37.451 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ss_hot_2v7
     - 2.092 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_hot_2v7
     - 2.433 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_cold_3v6
     - 28.327 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ss_rc_low
     - 12.12 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_rc_high
     - 3.838 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - enbl_once
     - ss_cold_3v6 (worst)
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - enbl_once
     - ss_hot_2v7
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - enbl_once
     - ff_hot_2v7
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - enbl_once
     - ff_cold_3v6
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - enbl_once
     - ss_rc_low
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - enbl_once
     - ff_rc_high
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - rstn_once
     - ss_cold_3v6 (worst)
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - rstn_once
     - ss_hot_2v7
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - rstn_once
     - ff_hot_2v7
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - rstn_once
     - ff_cold_3v6
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - rstn_once
     - ss_rc_low
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - rstn_once
     - ff_rc_high
     - 1.0
     - at least 1, at most 1
     - met on the schematic, at ss_cold_3v6
   * - vddok_delay
     - ss_cold_3v6 (worst)
     - 1.25 us
     - at most 2
     - met on the schematic, at ss_cold_3v6
   * - vddok_delay
     - ss_hot_2v7
     - 0.865 us
     - at most 2
     - met on the schematic, at ss_cold_3v6
   * - vddok_delay
     - ff_hot_2v7
     - 0.578 us
     - at most 2
     - met on the schematic, at ss_cold_3v6
   * - vddok_delay
     - ff_cold_3v6
     - 0.855 us
     - at most 2
     - met on the schematic, at ss_cold_3v6
   * - vddok_delay
     - ss_rc_low
     - 0.857 us
     - at most 2
     - met on the schematic, at ss_cold_3v6
   * - vddok_delay
     - ff_rc_high
     - 0.864 us
     - at most 2
     - met on the schematic, at ss_cold_3v6
   * - vccok_fall
     - ss_cold_3v6
     - 2.39142 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ss_hot_2v7
     - 2.39777 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_hot_2v7
     - 2.39696 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_cold_3v6 (worst)
     - 2.38919 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ss_rc_low
     - 2.39276 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_rc_high
     - 2.39477 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_cold_3v6
     - 39.109 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_hot_2v7
     - 48.029 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_hot_2v7
     - 47.458 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_cold_3v6 (worst)
     - 37.522 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_rc_low
     - 37.816 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_rc_high
     - 47.214 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vddok_hysteresis
     - ss_cold_3v6
     - 30.803 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ss_hot_2v7 (worst)
     - 34.195 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_hot_2v7
     - 32.492 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_cold_3v6
     - 27.666 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ss_rc_low
     - 28.208 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_rc_high
     - 33.69 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - enbl_overdrive
     - ss_cold_3v6
     - 8.06115 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ss_hot_2v7
     - 11.7234 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_hot_2v7
     - 11.3992 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_cold_3v6 (worst)
     - 6.8457 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ss_rc_low
     - 7.32578 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_rc_high
     - 11.616 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - assist_leakage
     - ss_cold_3v6 (worst)
     - 284.2438 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ss_hot_2v7
     - 197.3154 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ff_hot_2v7
     - 107.4554 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ff_cold_3v6
     - 0.004971579 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ss_rc_low
     - 194.336 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ff_rc_high
     - 0.05012958 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
