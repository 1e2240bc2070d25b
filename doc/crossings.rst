Corner crossings
================

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: slow and cold at the highest VCC, slow and hot at the lowest, fast and hot at the lowest,
fast and cold at the highest, and the passives against the transistors (slow with low resistors and
capacitors, fast with high ones). The definitions are in ``crossings/crossings.toml`` and the run is
``make crossings`` (make crossings at commit 014c24f, 2026-12-26, on 8 cores in 94 s). This file is written by ``doc/crossings_table.py`` from that run's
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
     - 1.197076 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ss_hot_2v7
     - 1.197792 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ff_hot_2v7
     - 1.198064 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ff_cold_3v6
     - 1.196109 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ss_rc_low
     - 1.197999 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ff_rc_high (worst)
     - 1.195758 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - ramp10_settle
     - ss_cold_3v6
     - 7.384 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ss_hot_2v7 (worst)
     - 9.847 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_hot_2v7
     - 6.398 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_cold_3v6
     - 4.352 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ss_rc_low
     - 6.678 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_rc_high
     - 7.448 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_release
     - ss_cold_3v6 (worst)
     - 9.343 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ss_hot_2v7
     - 8.484 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_hot_2v7
     - 5.239 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_cold_3v6
     - 5.553 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ss_rc_low
     - 7.016 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_rc_high
     - 7.161 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - enbl_ramp10
     - ss_cold_3v6
     - 2.2244 %
     - at most 10
     - met on the schematic, at ff_hot_2v7
   * - enbl_ramp10
     - ss_hot_2v7
     - 7.4787 %
     - at most 10
     - met on the schematic, at ff_hot_2v7
   * - enbl_ramp10
     - ff_hot_2v7 (worst)
     - 8.2168 %
     - at most 10
     - met on the schematic, at ff_hot_2v7
   * - enbl_ramp10
     - ff_cold_3v6
     - 4.2506 %
     - at most 10
     - met on the schematic, at ff_hot_2v7
   * - enbl_ramp10
     - ss_rc_low
     - 2.1725 %
     - at most 10
     - met on the schematic, at ff_hot_2v7
   * - enbl_ramp10
     - ff_rc_high
     - 1.6917 %
     - at most 10
     - met on the schematic, at ff_hot_2v7
   * - startup_overshoot
     - ss_cold_3v6 (worst)
     - 30.26 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ss_hot_2v7
     - 5.087 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_hot_2v7
     - 5.075 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_cold_3v6
     - 21.6 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ss_rc_low
     - 4.748 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_rc_high
     - 9.548 %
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
     - 56.2918 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ss_hot_2v7
     - 58.9757 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_hot_2v7
     - 61.352 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_cold_3v6
     - 61.9405 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ss_rc_low
     - 61.6289 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_rc_high
     - 60.2971 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_cold_3v6 (worst)
     - 12.37265 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_hot_2v7
     - 13.04085 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_hot_2v7
     - 14.04653 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_cold_3v6
     - 14.0393 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_rc_low
     - 14.51408 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_rc_high
     - 13.05069 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - vddok_delay
     - ss_cold_3v6
     - 1.064 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ss_hot_2v7 (worst)
     - 1.068 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ff_hot_2v7
     - 0.773 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ff_cold_3v6
     - 0.755 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ss_rc_low
     - 0.757 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ff_rc_high
     - 1.065 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vccok_fall
     - ss_cold_3v6
     - 2.38925 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ss_hot_2v7
     - 2.3916 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_hot_2v7
     - 2.39295 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_cold_3v6 (worst)
     - 2.38763 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ss_rc_low
     - 2.38987 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_rc_high
     - 2.38904 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_cold_3v6
     - 38.023 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_hot_2v7
     - 48.364 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_hot_2v7
     - 47.13 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_cold_3v6 (worst)
     - 35.743 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_rc_low
     - 37.052 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_rc_high
     - 47.63 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vddok_hysteresis
     - ss_cold_3v6
     - 29.401 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ss_hot_2v7 (worst)
     - 35.66 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_hot_2v7
     - 33.007 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_cold_3v6
     - 26.779 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ss_rc_low
     - 27.304 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_rc_high
     - 35.101 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - enbl_overdrive
     - ss_cold_3v6
     - 10.6676 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ss_hot_2v7
     - 17.64 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_hot_2v7
     - 17.0 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_cold_3v6 (worst)
     - 9.55443 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ss_rc_low
     - 9.96 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_rc_high
     - 17.4738 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - assist_leakage
     - ss_cold_3v6
     - 50.57116 nA
     - at most 5
     - missed on the schematic, at ff_hot_2v7
   * - assist_leakage
     - ss_hot_2v7
     - 128.0256 nA
     - at most 5
     - missed on the schematic, at ff_hot_2v7
   * - assist_leakage
     - ff_hot_2v7 (worst)
     - 191.724 nA
     - at most 5
     - missed on the schematic, at ff_hot_2v7
   * - assist_leakage
     - ff_cold_3v6
     - 0.02024168 nA
     - at most 5
     - missed on the schematic, at ff_hot_2v7
   * - assist_leakage
     - ss_rc_low
     - 173.8255 nA
     - at most 5
     - missed on the schematic, at ff_hot_2v7
   * - assist_leakage
     - ff_rc_high
     - 0.03861944 nA
     - at most 5
     - missed on the schematic, at ff_hot_2v7
