Design review
=============

The plan was reviewed once before any circuit was drawn (findings DR1 to DR13), and a second
reading of the plan and the specification raised three more cases (R1 to R3). Each line names the
bench, row or test that covers the case and its last result. Results are from schematic runs at tt
named in the table; the corners are run by ``signoff run`` in CI, and what is unmet there stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, last result
   * - DR1
     - Current sigma near 10 to 15 ps, PSD peak 8.7 to 10.4 GHz
     - serious
     - C-R tau 60 to 90 ps with the shaper input
     - shaper bench (ipk_ma, sigma_ps, fwhm_ps) and rows psd_peak, duration; RESULT_DR1
   * - DR2
     - Peak current and width follow VT and the rppd corner
     - serious
     - PTAT tail 2, replica-set Iq, sigma centred near 25 ps
     - rows amp_rise, psd_peak, duration at every corner; RESULT_DR2
   * - DR3
     - Pair 2 saturates, EF 2 sinks without headroom
     - serious
     - rail 0.5 V below vcca by an rppd drop
     - pulse bench vbc_max_v and row function at ss_cold; RESULT_DR3
   * - DR4
     - vl settles too slowly for the wake count
     - serious
     - held vl, current-limited ramp from vddl
     - rows wake_time, wake_first_pulse, wake_quiet; RESULT_DR4
   * - DR5
     - Lobe order
     - moderate
     - A negative by convention, checked with its sign
     - test_swapped_sign_is_caught (passes); row function_tt; RESULT_DR5
   * - DR6
     - Jitter budget used the wrong slope
     - serious
     - gain at threshold 22 to 28 dB
     - row jitter; jitter bench gain_db; RESULT_DR6
   * - DR7
     - No window for the shaper stack with a vcca-following vl
     - serious
     - vl held near 2.0 V, cascode base near 2 Vbe + 0.2 V
     - pulse bench vce_max_v, vbc_max_v; row vce_active; RESULT_DR7
   * - DR8
     - npn13G2 sinks over 1.5 V
     - serious
     - every tail and follower sink is an sg13_hv NMOS
     - rows vce_active, vce_wake, vce_idle; RESULT_DR8
   * - DR9
     - Tail 2 on too slowly and off too fast
     - serious
     - tail 2 biased at bias_en and steered at tail2_en, released over about 5 ns
     - row wake_first_pulse and the wake bench's sleep_mvpp; RESULT_DR9
   * - DR10
     - Sleep protection depends on vddl
     - moderate
     - clamps to vddl, level shifter comes up disabled
     - idle bench vce_seq_v; RESULT_DR10
   * - DR11
     - Power-down current through the cascode bias
     - serious
     - resistive bias legs opened in sleep
     - row pd_current; RESULT_DR11
   * - DR12
     - Cascode sees vl at wake-up
     - serious
     - vcasc before the bleed; vcasc follows vl during the ramp
     - row vce_wake and wake bench vbc_max_v; RESULT_DR12
   * - DR13
     - CI time
     - moderate
     - 25 minutes allowed
     - CI wall time in the README; RESULT_DR13
   * - R1
     - A trigger right after ready meets an unsettled pair 2
     - serious
     - tail2_en one clock before ready
     - project row wake_early_trigger (trigger 0.4 ns after the ready clock edge); RESULT_R1
   * - R2
     - vl clamped at sleep entry, and a 1 ns drop of en, send output above 15 mV
     - serious
     - vl falls at most 0.05 V/ns, like its rise
     - project row wake_quiet_all (before ready, after a 1 ns en drop, at sleep entry); RESULT_R2
   * - R3
     - cout 2 pF and cvl 20 pF add a third lobe, duration near 235 ps
     - serious
     - cout 4 pF, cvl 60 pF, ramp 0.05 V/ns, wake_cycles = 5
     - row duration; network calculation in doc/design.rst; RESULT_R3
