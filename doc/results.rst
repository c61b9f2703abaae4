.. Written by python/results_table.py --rst from the spec/table.md of the CI run of signoff/maypulse.toml, do not edit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Where
     - Source
     - Status
   * - function_tt
     - at most 0
     - 0
     - tt
     - whole circuit, core extracted
     - met
   * - function
     - at most 0
     - 0
     - tt
     - whole circuit, core extracted
     - met
   * - function_mismatch
     - at most 0
     - 0
     - tt sample 1
     - whole circuit, core extracted
     - met
   * - amp_rise
     - at least 150 mV
     - 184.09 mV
     - ss_cold
     - whole circuit, core extracted
     - met
   * - amp_rise_mismatch
     - at least 150 mV
     - 284.51 mV
     - tt sample 3
     - whole circuit, core extracted
     - met
   * - amp_rise_stretch
     - at least 250 mV
     - 184.09 mV
     - ss_cold
     - whole circuit, core extracted
     - missed (stretch)
   * - amp_fall
     - at most 15 mV
     - 5.5 mV
     - ff_cold
     - whole circuit, core extracted
     - met
   * - amp_fall_mismatch
     - at most 15 mV
     - 4.38 mV
     - tt sample 7
     - whole circuit, core extracted
     - met
   * - duration
     - at least 100, at most 220 ps
     - 120.21 ps
     - ff_hot
     - whole circuit, core extracted
     - met
   * - psd_peak
     - at least 4.5, at most 8 GHz
     - 4.746 GHz
     - ss_cold
     - whole circuit, core extracted
     - met
   * - vce_active
     - at most 1.5 V
     - 1.2974 V
     - ss_cold
     - whole circuit, core extracted
     - met
   * - vce_wake
     - at most 1.5 V
     - 1.4068 V
     - tt
     - whole circuit with the sequencer, core extracted
     - met
   * - vce_idle
     - at most 1.5 V
     - 1.26 V
     - ff_cold
     - whole circuit, core extracted
     - met
   * - wake_time
     - at most 40 ns
     - 36.252 ns
     - ss_hot en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_time_stretch
     - at most 25 ns
     - 36.252 ns
     - ss_hot en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - missed (stretch)
   * - wake_first_pulse
     - at most 10 %
     - 20.469 %
     - ss_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - missed
   * - wake_quiet
     - at most 15 mV
     - 13.336 mV
     - ff_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - met
   * - pd_current
     - at most 2 uA
     - 0.27445 uA
     - ff_hot
     - whole circuit, core extracted
     - met
   * - active_power
     - at most 50 mW
     - 41.932 mW
     - tt
     - whole circuit, core extracted
     - met
   * - jitter
     - at most 0.5 ps
     - 0.4544 ps
     - ff_cold
     - .noise estimate, core extracted
     - met
   * - vl_loop_phase_margin
     - at least 45 deg
     - 58.961 deg
     - ff_hot
     - vl loop (Tian), schematic
     - met
   * - vl_loop_gain_margin
     - at least 10 dB
     - 19.581 dB
     - ff_hot
     - vl loop (Tian), schematic
     - met
   * - model_agreement
     - at most 10 %
     - 1.841 %
     - ss_cold
     - model against the whole circuit, core extracted
     - met
   * - logic_bench
     - at most 0
     - 0
     - tt
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     - 0
     - tt
     - RTL in Icarus
     - met
   * - flow_setup_slack
     - at least 0 ns
     - 0.6132 ns
     - tt
     - OpenROAD flow, routed database
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 0.0692 ns
     - tt
     - OpenROAD flow, routed database
     - met
   * - flow_violations
     - at most 0
     - 0
     - tt
     - OpenROAD flow, routed database
     - met
   * - wake_early_trigger
     - at most 10 %
     - 1.072 %
     - ss_hot en_phase_ns=0.2 trig_lag_ns=-2.5
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_quiet_all
     - at most 15 mV
     - 13.336 mV
     - ff_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_quiet_early
     - at most 15 mV
     - 12.344 mV
     - ff_cold en_phase_ns=0.2 trig_lag_ns=-2.5
     - whole circuit with the sequencer, core extracted
     - met
   * - shaper_peak
     - at least 8, at most 12 mA
     - 13.933 mA
     - ff_cold
     - limiter, C-R and shaper, core extracted
     - missed
   * - shaper_sigma
     - at least 21, at most 30 ps
     - 18.698 ps
     - ff_hot
     - limiter, C-R and shaper, core extracted
     - missed
