Corner crossings
================

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: slow and cold at the highest VCC, slow and hot at the lowest, fast and hot at the lowest,
fast and cold at the highest, and the passives against the transistors (slow with low resistors and
capacitors, fast with high ones). The definitions are in ``crossings/crossings.toml`` and the run is
``make crossings`` (make crossings at commit dd90572, 2026-12-25, on 8 cores in 73 s). This file is written by ``doc/crossings_table.py`` from that run's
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
     - 1.196611 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ss_hot_2v7
     - 1.197542 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ff_hot_2v7
     - 1.198052 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ff_cold_3v6
     - 1.195758 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ss_rc_low
     - 1.197894 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - tap
     - ff_rc_high (worst)
     - 1.194959 V
     - at least 1.128, at most 1.272
     - met on the schematic, at ff_rc_high
   * - ramp10_settle
     - ss_cold_3v6
     - 7.555 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ss_hot_2v7 (worst)
     - 9.539 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_hot_2v7
     - 6.238 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_cold_3v6
     - 4.792 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ss_rc_low
     - 6.55 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_settle
     - ff_rc_high
     - 7.306 us
     - at most 10
     - met on the schematic, at ss_hot_2v7
   * - ramp10_release
     - ss_cold_3v6 (worst)
     - 8.163 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ss_hot_2v7
     - 7.748 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_hot_2v7
     - 4.689 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_cold_3v6
     - 4.671 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ss_rc_low
     - 6.23 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - ramp10_release
     - ff_rc_high
     - 6.333 us
     - at most 10
     - met on the schematic, at ss_cold_3v6
   * - enbl_ramp10
     - ss_cold_3v6
     - 1.5798 %
     - at most 10
     - missed on the schematic, at ss_hot_2v7
   * - enbl_ramp10
     - ss_hot_2v7 (worst)
     - 15.1275 %
     - at most 10
     - missed on the schematic, at ss_hot_2v7
   * - enbl_ramp10
     - ff_hot_2v7
     - 14.593 %
     - at most 10
     - missed on the schematic, at ss_hot_2v7
   * - enbl_ramp10
     - ff_cold_3v6
     - 7.2891 %
     - at most 10
     - missed on the schematic, at ss_hot_2v7
   * - enbl_ramp10
     - ss_rc_low
     - 3.3438 %
     - at most 10
     - missed on the schematic, at ss_hot_2v7
   * - enbl_ramp10
     - ff_rc_high
     - 6.1852 %
     - at most 10
     - missed on the schematic, at ss_hot_2v7
   * - startup_overshoot
     - ss_cold_3v6 (worst)
     - 29.702 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ss_hot_2v7
     - 5.961 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_hot_2v7
     - 5.21 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_cold_3v6
     - 20.808 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ss_rc_low
     - 5.454 %
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - startup_overshoot
     - ff_rc_high
     - 10.442 %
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
     - 55.5177 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ss_hot_2v7
     - 59.5073 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_hot_2v7
     - 62.5662 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_cold_3v6
     - 61.8567 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ss_rc_low
     - 61.7581 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_pm
     - ff_rc_high
     - 61.4343 deg
     - at least 45
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_cold_3v6 (worst)
     - 12.61829 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_hot_2v7
     - 13.47003 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_hot_2v7
     - 14.76346 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_cold_3v6
     - 14.56109 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ss_rc_low
     - 15.16041 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - loop_gm
     - ff_rc_high
     - 13.53428 dB
     - at least 10
     - met on the schematic, at ss_cold_3v6
   * - vddok_delay
     - ss_cold_3v6
     - 1.064 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ss_hot_2v7 (worst)
     - 1.067 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ff_hot_2v7
     - 0.773 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ff_cold_3v6
     - 0.753 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ss_rc_low
     - 0.757 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vddok_delay
     - ff_rc_high
     - 1.064 us
     - at most 2
     - met on the schematic, at ss_hot_2v7
   * - vccok_fall
     - ss_cold_3v6
     - 2.38986 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ss_hot_2v7
     - 2.39134 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_hot_2v7
     - 2.39218 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_cold_3v6 (worst)
     - 2.38719 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ss_rc_low
     - 2.38968 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_fall
     - ff_rc_high
     - 2.38848 V
     - at least 2.208, at most 2.592
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_cold_3v6
     - 37.183 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_hot_2v7
     - 48.405 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_hot_2v7
     - 47.968 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_cold_3v6 (worst)
     - 35.784 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ss_rc_low
     - 37.147 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vccok_hysteresis
     - ff_rc_high
     - 47.482 mV
     - at least 25, at most 75
     - met on the schematic, at ff_cold_3v6
   * - vddok_hysteresis
     - ss_cold_3v6
     - 29.339 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ss_hot_2v7 (worst)
     - 35.718 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_hot_2v7
     - 33.019 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_cold_3v6
     - 26.751 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ss_rc_low
     - 26.437 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - vddok_hysteresis
     - ff_rc_high
     - 35.032 mV
     - at least 15, at most 45
     - met on the schematic, at ss_hot_2v7
   * - enbl_overdrive
     - ss_cold_3v6
     - 12.1301 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ss_hot_2v7
     - 23.5 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_hot_2v7
     - 23.02 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_cold_3v6 (worst)
     - 11.02 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ss_rc_low
     - 11.4471 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - enbl_overdrive
     - ff_rc_high
     - 23.3 mV
     - at least 3
     - met on the schematic, at ff_cold_3v6
   * - assist_leakage
     - ss_cold_3v6 (worst)
     - 282.6136 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ss_hot_2v7
     - 195.6171 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ff_hot_2v7
     - 196.1254 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ff_cold_3v6
     - 0.01510106 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ss_rc_low
     - 84.67022 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
   * - assist_leakage
     - ff_rc_high
     - 0.2828292 nA
     - at most 5
     - missed on the schematic, at ss_cold_3v6
