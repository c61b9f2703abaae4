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
     - 255.01 mV
     - ss_cold
     - whole circuit, core extracted
     - met
   * - amp_rise_mismatch
     - at least 150 mV
     - 322.1 mV
     - tt sample 10
     - whole circuit, core extracted
     - met
   * - amp_rise_stretch
     - at least 250 mV
     - 255.01 mV
     - ss_cold
     - whole circuit, core extracted
     - met (stretch)
   * - amp_fall
     - at most 15 mV
     - 4.4 mV
     - ff_cold
     - whole circuit, core extracted
     - met
   * - amp_fall_mismatch
     - at most 15 mV
     - 4.32 mV
     - tt sample 6
     - whole circuit, core extracted
     - met
   * - duration
     - at least 100, at most 220 ps
     - 121.43 ps
     - ff_hot
     - whole circuit, core extracted
     - met
   * - psd_peak
     - at least 4.5, at most 8 GHz
     - 4.994 GHz
     - ss_cold
     - whole circuit, core extracted
     - met
   * - vce_active
     - at most 1.5 V
     - 1.2986 V
     - ff_hot
     - whole circuit, core extracted
     - met
   * - vce_wake
     - at most 1.5 V
     - 1.4269 V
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
     - 43.153 ns
     - ss_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - missed
   * - wake_time_stretch
     - at most 25 ns
     - 43.153 ns
     - ss_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - missed (stretch)
   * - wake_first_pulse
     - at most 10 %
     - 3.562 %
     - ss_hot en_phase_ns=2.6
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_quiet
     - at most 15 mV
     - 9.33 mV
     - ff_hot en_phase_ns=2.6
     - whole circuit with the sequencer, core extracted
     - met
   * - pd_current
     - at most 2 uA
     - 0.80137 uA
     - ff_hot
     - whole circuit, core extracted
     - met
   * - active_power
     - at most 50 mW
     - 43.693 mW
     - tt
     - whole circuit, core extracted
     - met
   * - jitter
     - at most 0.5 ps
     - 0.3175 ps
     - ss_cold
     - .noise estimate, core extracted
     - met
   * - vl_loop_phase_margin
     - at least 45 deg
     - 59.019 deg
     - ff_hot
     - vl loop (Tian), schematic
     - met
   * - vl_loop_gain_margin
     - at least 10 dB
     - 19.604 dB
     - ff_hot
     - vl loop (Tian), schematic
     - met
   * - model_agreement
     - at most 10 %
     - 1.163 %
     - ff_cold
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
     - 0.6037 ns
     - tt
     - OpenROAD flow, routed database
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 0.063 ns
     - tt
     - OpenROAD flow, routed database
     - met
   * - flow_violations
     - at most 0
     - 0
     - tt
     - OpenROAD flow, routed database
     - met
   * - wake_quiet_all
     - at most 15 mV
     - 9.326 mV
     - ff_hot
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_quiet_aim
     - at most 10 mV
     - 9.326 mV
     - ff_hot
     - whole circuit with the sequencer, core extracted
     - met (stretch)
   * - wake_first_pulse_aim
     - at most 5 %
     - 3.562 %
     - ss_hot en_phase_ns=2.6
     - whole circuit with the sequencer, core extracted
     - met (stretch)
   * - vce_wake_phases
     - at most 1.5 V
     - 1.3009 V
     - ff_hot en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - met
   * - vce_vcca_ramp
     - at most 1.5 V
     - 1.1566 V
     - ss_cold
     - whole circuit, core extracted
     - met
   * - wake_vddl_first_pulse
     - at most 10 %
     - 60.455 %
     - ff_hot en_phase_ns=-1040
     - whole circuit with the sequencer, core extracted
     - missed
   * - wake_vddl_first_quiet
     - at most 15 mV
     - 2.362 mV
     - ff_hot en_phase_ns=-1040
     - whole circuit with the sequencer, core extracted
     - met
   * - shaper_peak
     - at least 8, at most 12 mA
     - 16.556 mA
     - ff_cold
     - limiter, C-R and shaper, core extracted
     - missed
   * - shaper_sigma
     - at least 21, at most 30 ps
     - 18.715 ps
     - ff_cold
     - limiter, C-R and shaper, core extracted
     - missed
