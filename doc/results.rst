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
     - 181.71 mV
     - ss_cold
     - whole circuit, core extracted
     - met
   * - amp_rise_mismatch
     - at least 150 mV
     - 246.47 mV
     - tt sample 4
     - whole circuit, core extracted
     - met
   * - amp_rise_stretch
     - at least 250 mV
     - 181.71 mV
     - ss_cold
     - whole circuit, core extracted
     - missed (stretch)
   * - amp_fall
     - at most 15 mV
     - 5.02 mV
     - ff_cold
     - whole circuit, core extracted
     - met
   * - amp_fall_mismatch
     - at most 15 mV
     - 4.08 mV
     - tt sample 6
     - whole circuit, core extracted
     - met
   * - duration
     - at least 100, at most 220 ps
     - 121.65 ps
     - ff_hot
     - whole circuit, core extracted
     - met
   * - psd_peak
     - at least 4.5, at most 8 GHz
     - 4.768 GHz
     - ss_cold
     - whole circuit, core extracted
     - met
   * - vce_active
     - at most 1.5 V
     - 1.2982 V
     - ss_cold
     - whole circuit, core extracted
     - met
   * - vce_wake
     - at most 1.5 V
     - 1.4252 V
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
     - 43.1 ns
     - ss_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - missed
   * - wake_time_stretch
     - at most 25 ns
     - 43.1 ns
     - ss_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - missed (stretch)
   * - wake_first_pulse
     - at most 10 %
     - 9.156 %
     - ss_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_quiet
     - at most 15 mV
     - 10.128 mV
     - ff_cold en_phase_ns=2.6
     - whole circuit with the sequencer, core extracted
     - met
   * - pd_current
     - at most 2 uA
     - 0.80004 uA
     - ff_hot
     - whole circuit, core extracted
     - met
   * - active_power
     - at most 50 mW
     - 42.149 mW
     - tt
     - whole circuit, core extracted
     - met
   * - jitter
     - at most 0.5 ps
     - 0.4634 ps
     - ff_cold
     - .noise estimate, core extracted
     - met
   * - vl_loop_phase_margin
     - at least 45 deg
     - 58.968 deg
     - ff_hot
     - vl loop (Tian), schematic
     - met
   * - vl_loop_gain_margin
     - at least 10 dB
     - 19.584 dB
     - ff_hot
     - vl loop (Tian), schematic
     - met
   * - model_agreement
     - at most 10 %
     - not measured
     - 
     - model against the whole circuit, core extracted
     - not measured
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
     - 10.127 mV
     - ff_cold
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_quiet_aim
     - at most 10 mV
     - 10.127 mV
     - ff_cold
     - whole circuit with the sequencer, core extracted
     - missed (stretch)
   * - wake_first_pulse_aim
     - at most 5 %
     - 9.156 %
     - ss_cold en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - missed (stretch)
   * - vce_wake_phases
     - at most 1.5 V
     - 1.2982 V
     - ss_cold en_phase_ns=0.2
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
     - 68.005 %
     - ff_hot en_phase_ns=-1040
     - whole circuit with the sequencer, core extracted
     - missed
   * - wake_vddl_first_quiet
     - at most 15 mV
     - 2.363 mV
     - ff_hot en_phase_ns=-1040
     - whole circuit with the sequencer, core extracted
     - met
   * - shaper_peak
     - at least 8, at most 12 mA
     - not measured
     - 
     - limiter, C-R and shaper, core extracted
     - not measured
   * - shaper_sigma
     - at least 21, at most 30 ps
     - not measured
     - 
     - limiter, C-R and shaper, core extracted
     - not measured
