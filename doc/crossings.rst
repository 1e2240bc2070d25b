Corner crossings
================

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: slow and cold at the highest VCC, slow and hot at the lowest, fast and hot at the lowest,
fast and cold at the highest, and the passives against the transistors (slow with low resistors and
capacitors, fast with high ones). The definitions are in ``crossings/crossings.toml`` and the run is
``make crossings`` (make crossings on the tree of commit 83fec10, 2026-12-27, 4 jobs on 8 cores beside a CI run, in 8.7 minutes). This file is written by ``doc/crossings_table.py`` from that run's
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
   * - tap
     - ss_cold_3v6
     - 1.198036 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ss_hot_2v7
     - 1.200549 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ff_hot_2v7
     - 1.199988 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ff_cold_3v6 (worst)
     - 1.197496 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ss_rc_low
     - 1.199652 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - tap
     - ff_rc_high
     - 1.198349 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_cold_3v6
   * - ramp10_settle
     - ss_cold_3v6
     - 8.125 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ss_hot_2v7 (worst)
     - 9.582 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_hot_2v7
     - 6.153 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_cold_3v6
     - 8.823 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ss_rc_low
     - 7.157 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_rc_high
     - 6.356 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_release
     - ss_cold_3v6 (worst)
     - 9.572 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ss_hot_2v7
     - 9.526 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_hot_2v7
     - 6.089 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_cold_3v6
     - 5.691 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ss_rc_low
     - 6.998 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_rc_high
     - 6.187 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - enbl_ramp10
     - ss_cold_3v6
     - 1.817 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ss_hot_2v7
     - 1.4624 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ff_hot_2v7
     - 1.112 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ff_cold_3v6 (worst)
     - 4.7789 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ss_rc_low
     - 0.2101 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - enbl_ramp10
     - ff_rc_high
     - 4.2694 %
     - at most 10
     - met on the schematic, at ff_cold_3v6
   * - startup_overshoot
     - ss_cold_3v6 (worst)
     - 37.77 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ss_hot_2v7
     - 2.057 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_hot_2v7
     - 2.354 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_cold_3v6
     - 28.15 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ss_rc_low
     - 12.037 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_rc_high
     - 3.594 %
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
   * - loop_pm
     - ss_cold_3v6 (worst)
     - 55.0102 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ss_hot_2v7
     - 62.1598 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_hot_2v7
     - 65.0336 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_cold_3v6
     - 62.0376 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ss_rc_low
     - 61.0869 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_rc_high
     - 63.5212 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_cold_3v6 (worst)
     - 12.47851 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_hot_2v7
     - 14.08672 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_hot_2v7
     - 15.22364 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_cold_3v6
     - 14.45311 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_rc_low
     - 14.8904 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_rc_high
     - 14.02973 dB
     - at least 10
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
     - 2.39141 V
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
     - 2.38921 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ss_rc_low
     - 2.39276 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_rc_high
     - 2.39473 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_cold_3v6
     - 39.117 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_hot_2v7
     - 48.027 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_hot_2v7
     - 47.462 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_cold_3v6 (worst)
     - 37.503 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_rc_low
     - 37.779 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_rc_high
     - 47.258 mV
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
     - 28.207 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_rc_high
     - 33.688 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - enbl_overdrive
     - ss_cold_3v6
     - 8.05986 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ss_hot_2v7
     - 11.7234 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_hot_2v7
     - 11.399 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_cold_3v6 (worst)
     - 6.84569 mV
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
