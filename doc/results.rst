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
     - 254.91 mV
     - ss_cold
     - whole circuit, core extracted
     - met
   * - amp_rise_mismatch
     - at least 150 mV
     - 323.05 mV
     - tt sample 10
     - whole circuit, core extracted
     - met
   * - amp_rise_stretch
     - at least 250 mV
     - 254.91 mV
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
     - 4.3 mV
     - tt sample 6
     - whole circuit, core extracted
     - met
   * - duration
     - at least 100, at most 220 ps
     - 121.45 ps
     - ff_hot
     - whole circuit, core extracted
     - met
   * - psd_peak
     - at least 4.5, at most 8 GHz
     - 4.992 GHz
     - ss_cold
     - whole circuit, core extracted
     - met
   * - vce_active
     - at most 1.5 V
     - 1.2979 V
     - ss_cold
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
     - 4.34 %
     - ss_hot en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_quiet
     - at most 15 mV
     - 9.318 mV
     - ff_hot en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - met
   * - pd_current
     - at most 2 uA
     - 0.80144 uA
     - ff_hot
     - whole circuit, core extracted
     - met
   * - active_power
     - at most 50 mW
     - 43.694 mW
     - tt
     - whole circuit, core extracted
     - met
   * - jitter
     - at most 0.5 ps
     - 0.3177 ps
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
     - 1.11 %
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
     - 9.309 mV
     - ff_hot
     - whole circuit with the sequencer, core extracted
     - met
   * - wake_quiet_aim
     - at most 10 mV
     - 9.309 mV
     - ff_hot
     - whole circuit with the sequencer, core extracted
     - met (stretch)
   * - wake_first_pulse_aim
     - at most 5 %
     - 4.34 %
     - ss_hot en_phase_ns=0.2
     - whole circuit with the sequencer, core extracted
     - met (stretch)
   * - vce_wake_phases
     - at most 1.5 V
     - 1.3004 V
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
     - 60.273 %
     - ff_hot en_phase_ns=-1040
     - whole circuit with the sequencer, core extracted
     - missed
   * - wake_vddl_first_quiet
     - at most 15 mV
     - 2.401 mV
     - ff_hot en_phase_ns=-1040
     - whole circuit with the sequencer, core extracted
     - met
   * - shaper_peak
     - at least 8, at most 12 mA
     - 16.549 mA
     - ff_cold
     - limiter, C-R and shaper, core extracted
     - missed
   * - shaper_sigma
     - at least 21, at most 30 ps
     - 18.719 ps
     - ff_cold
     - limiter, C-R and shaper, core extracted
     - missed
