Design review
=============

The plan was reviewed once before any circuit was drawn (findings DR1 to DR13), and a second
reading of the plan and the specification raised three more cases (R1 to R3). A review of the
first whole circuit raised W1 to W10, and a fresh reading of the model (M1 to M7) and of the
sequencer's flow script (F1 to F6) raised the last lines. Each line names the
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
     - shaper bench (ipk_ma, sigma_ps) and rows psd_peak, duration; PSD 4.992 to 6.441 GHz and duration 121.5 to 160.2 ps over the corners (clean-clone CI run, core extracted); shaper sigma 18.7 to 25.4 ps, under the plan's 21 ps at ff, pending
   * - DR2
     - Peak current and width follow VT and the rppd corner
     - serious
     - tail 2 PTAT with a Vbe/R share, both over rppd; replica-set Iq, sigma centred near 25 ps
     - rows amp_rise, psd_peak, duration at every corner; amplitude 254.9 (ss_cold) to 574.5 mV (ff_cold), all met (clean-clone CI run, core extracted)
   * - DR3
     - Pair 2 saturates, EF 2 sinks without headroom
     - serious
     - rail 0.5 V below vcca by an rppd drop
     - pulse bench vbc_max_v and row function at ss_cold; function met at every corner; pair 2 sits under an npn cascode, Vbc at most 0.30 V in the limiter bench
   * - DR4
     - vl settles too slowly for the wake count
     - serious
     - held vl, current-limited ramp from vddl
     - rows wake_time, wake_first_pulse, wake_quiet; wake_time 36.25 ns and wake_quiet 13.18 mV worst over the corners (CI run); wake_first_pulse missed (W1), pending
   * - DR5
     - Lobe order
     - moderate
     - A negative by convention, checked with its sign
     - test_swapped_sign_is_caught (passes); row function_tt; function_tt met (0 errors); test_swapped_sign_is_caught passes
   * - DR6
     - Jitter budget used the wrong slope
     - serious
     - gain at threshold 22 to 28 dB
     - row jitter; 0.4544 ps worst (ff_cold, CI run) with gain 23.9 to 29.3 dB
   * - DR7
     - No window for the shaper stack with a vcca-following vl
     - serious
     - vl held near 2.0 V, cascode base near 2 Vbe + 0.2 V
     - pulse bench vce_max_v, vbc_max_v; row vce_active 1.2974 V worst (CI run)
   * - DR8
     - npn13G2 sinks over 1.5 V
     - serious
     - every tail and follower sink is an sg13_hv NMOS
     - rows vce_active, vce_wake, vce_idle; 1.2974, 1.4069 and 1.26 V worst (CI run)
   * - DR9
     - Tail 2 on too slowly and off too fast
     - serious
     - tail 2 biased at bias_en and steered at tail2_en, released over about 5 ns
     - row wake_first_pulse and the wake bench's sleep_mvpp; tail 2 now steers in with ready, and the first pulse is too large rather than too small (W1, pending); sleep_mvpp 2.3 mV at tt
   * - DR10
     - Sleep protection depends on vddl
     - moderate
     - clamps to vddl, level shifter comes up disabled
     - row vce_vcca_ramp (idle bench, vcca rising over 100 ns and 900 ns more with vddl off); 0.98 (ff_hot) to 1.157 V (ss_cold), met (clean-clone CI run, core extracted)
   * - DR11
     - Power-down current through the cascode bias
     - serious
     - resistive bias legs opened in sleep
     - row pd_current; 0.274 uA at ff_hot (CI run)
   * - DR12
     - Cascode sees vl at wake-up
     - serious
     - vcasc before the bleed; vcasc follows vl during the ramp
     - row vce_wake and wake bench vbc_max_v; cascode Vbc at most 0.18 V at tt and 0.20 V at ff_cold during wake (wake bench); the CE reaches Vce 1.497 V at tt and 1.574 V at ff_cold 14 ns after en, pending
   * - DR13
     - CI time
     - moderate
     - 25 minutes allowed
     - CI wall time in the README; 82 minutes on 8 cores for the clean-clone run, over the 25 minutes allowed, mostly the wake bench (open)
   * - R1
     - A trigger right after ready meets an unsettled pair 2
     - serious
     - tail2_en one clock before ready
     - replaced by the W2 fix (ready follows the steered tail 2); project row wake_early_trigger 1.09 % worst (CI run)
   * - R2
     - vl clamped at sleep entry, and a 1 ns drop of en, send output above 15 mV
     - serious
     - vl falls at most 0.05 V/ns, like its rise
     - project rows wake_quiet_all and wake_quiet_early; 13.18 and 12.35 mV worst (ff_cold, CI run)
   * - R3
     - cout 2 pF and cvl 20 pF add a third lobe, duration near 235 ps
     - serious
     - cout 4 pF, cvl 60 pF, ramp 0.05 V/ns, wake_cycles = 5
     - row duration; network calculation in doc/design.rst; duration 120 to 172 ps over the corners
   * - W1
     - First monocycle after ready short (153 mV at ss_hot); amp_rise skipped edges within 15 ns of ready
     - serious
     - vbq follower at 1.6 mA; amp_rise, duration and PSD over every edge after ready, each less the output level before it
     - tests test_first_edge_after_ready_counts and test_offset_before_edge_is_taken_off (pass); amp_rise holds on every edge after ready (CI run). The first edge is now larger than settled, 11.2 to 20.5 % over the corners (wake bench, core extracted, CI run), from a vbt kick at the tail 2 handover; a slower M8 traded it for an unfinished handover at ss_hot and an operating point that e2's floating level left to chance (doc/design.rst, Tail 2 handover). Row wake_first_pulse open after three recorded attempts, pending
   * - W2
     - A trigger between tail2_en and ready fired a monocycle before ready
     - serious
     - one flop steers tail 2, ready waits for the level shifter's copy of t2en
     - project rows wake_early_trigger and wake_quiet_early (trigger 0.4 ns after the ready clock edge, and 2.5 ns before it); at tt quiet 9.9 and 10.0 mV, first pulse error 0.07 and 0.12 % (wake bench)
   * - W3
     - Mismatch spread amplitude by about 20 %
     - serious
     - CE and replica as five and six Nx=2 cells with their own emitter resistors, drawn in one common-centroid row; the 1:8 PTAT pair from repeated Nx=1 instances
     - rows amp_rise_mismatch and function_mismatch (10 samples) and make montecarlo (doc/montecarlo.rst, 200 samples); 200 samples in doc/montecarlo.rst (before the limiter was drawn): 0 failures, 261 mV least, sigma 13.6 % of the mean, over the 10 % target, set mostly by the limiter swing's own spread. Open
   * - W4
     - EF 2 at Vce 1.529 V at ff_hot
     - serious
     - EF 2 collectors on their own node ce2, about 0.15 V under vcca; pair 2 cascode; diode load on the dump pair
     - row vce_active and the limiter bench's vce_max_v; limiter Vce at most 1.30 V at every corner (limiter bench), vce_active 1.2974 V worst (ss_cold, CI run, core extracted)
   * - W5
     - Shaper bench drove an edge the limiter never gives
     - moderate
     - the bench drives crdiff and the shaper from the limiter cell with the bench trigger
     - tb/shaper.sp; rows shaper_peak and shaper_sigma judge it, pending (7.2 to 17 mA)
   * - W6
     - No operating point at ss_cold
     - serious
     - sleep ties on the floating nodes (outp and outn in the limiter, the PTAT and regulator collectors); no option added
     - every bench at ss_cold in CI, with no simulator option but the shaper bench's rshunt=1e12; the pulse bench at ss_cold gives 254.9 mV and a 4.992 GHz PSD peak (clean-clone CI run, core extracted)
   * - W7
     - vl regulator stability shown at tt only
     - serious
     - regulator in its own leaf vlreg; loop bench with Tian's method
     - rows vl_loop_phase_margin and vl_loop_gain_margin; worst 58.96 degrees and 19.58 dB (ff_hot, CI run); 59.5 degrees and 19.9 dB worst at the crossings; planted fault vlreg_kick_cap is caught
   * - W8
     - Lobes -178 / +95 mV, PSD 5.4 GHz, 4.555 GHz at ss_cold
     - serious
     - C-R re-centred (45 ohm, 5.4 pF return), CE degeneration 1.0 ohm, faster limiter edge
     - pulse bench lobe_ratio: 0.50 to 0.54 over the corners against the 0.75 target; PSD 5.01 to 6.44 GHz (clean-clone CI run, core extracted). The lobes stay open, since outp approaches its high level slowly and outn falls late
   * - W9
     - make failed on a fresh machine (no matplotlib, no pytest)
     - serious
     - make builds build/venv from requirements.txt and runs every Python step in it
     - make and make check on a clean clone with an empty HOME (README)
   * - W10
     - outp edge 109 ps against 40 ps; amplitude followed the trigger edge
     - serious
     - EF 2 off the pair 2 rail and sized for the C-R, undegenerated pair 1, pair 2 cascode
     - limiter bench outp_edge_ps at 100, 200 and 300 ps trigger edges: 82 to 138 ps at 200 ps over the corners with the limiter extracted, still about 26 ps per 100 ps of trigger edge. Open after the attempts in doc/failures.rst; e2's capacitance within the headroom limits it
   * - M1
     - A failed fit passed: with a 130 mV bump 0.9 ns after the edge the centre search missed the lobe, both sigmas sat at 90 ps, the residual was 28.8 %, and amp_err_pct stayed at 0.03 % because the shape is scaled to the measured peak-to-peak
     - serious
     - the search is centred on the largest extreme; a fit fails on a residual over 5 % of the peak, a scale more than 5 % from 1, or a sigma on an end of its grid
     - tests test_a_failed_fit_raises and test_fit_carries_the_measured_peak_to_peak (pass)
   * - M2
     - The mask missed the GPS bands of 15.517(d) (-85.3 dBm) and the limits below 960 MHz (15.209), so a train 8.9 dB over at 1.6 GHz read "met"
     - serious
     - both added; the mask is not judged below 30 MHz, which is written in doc/model.rst
     - test test_gps_bands_and_the_general_limit (pass); make spectrum result in doc/datasheet.rst
   * - M3
     - A parameter file in the wrong unit (sigma or jitter in ps written as s) or with pp = 0 loaded and could meet the mask
     - minor
     - range checks in the loader; an empty train fails
     - test test_bad_parameter_files_fail over seven files and test_an_empty_train_fails (pass)
   * - M4
     - Fitted values on grid edges went unflagged (fall sigma 8 ps at tt)
     - minor
     - sigmas on a grid end fail the fit; the falling edge is no longer fitted but taken as its measured residue
     - test test_a_failed_fit_raises (pass)
   * - M5
     - The tests passed with a 3 dB or 6 dB peak-power slip, a misplaced or sign-swapped fall residue, the jitter slope in the wrong unit, or no scaling
     - minor
     - tests of the peak in 50 MHz against the closed form, of the residue's place and sign, of the jitter from a known noise and slope, and of the scaling
     - tests test_peak_in_50_mhz_is_the_one_line, test_falling_edge_residue_sits_half_a_period_later_with_its_sign, test_jitter_from_a_known_noise_and_slope, test_fit_carries_the_measured_peak_to_peak (pass)
   * - M6
     - An inverted block waveform fitted with amp_err_pct 1.1 %; the model's sign was never checked
     - minor
     - the bench fails when the block run's monocycle has its positive lobe first
     - test test_block_run_with_the_positive_lobe_first_fails (pass)
   * - M7
     - The record ran count / PRF + 1 ns, so the lines fell between bins and read up to 0.38 dB low
     - minor
     - the record is exactly count periods and the pulses wrap around its ends
     - test test_spectrum_of_a_known_train holds five lines to 0.05 dB of the closed form (pass)
   * - F1
     - A route report that the parser did not understand read as zero violations
     - serious
     - every line must be a violation or one of its detail lines, and the count must equal the router's own count in its JSON
     - tests on a garbled route report and a count mismatch in tests/test_flow_reports.py (pass)
   * - F2
     - The fall of en to the outputs through the clear was never timed and its release was not bounded
     - minor
     - en is an unclocked input with a 2 ns bound to the outputs and to the reset pins (recovery and removal), and the clear arcs are on
     - flow bench: clear to ready 0.93 ns of slack at slow, removal 0.45 ns (flow run)
   * - F3
     - The flow tests passed with the worst picked by corner name, max for min, or only the first path kept
     - minor
     - real reports with two paths of a kind, the second worse, and a corner pair with the worst setup at fast
     - tests/test_flow_reports.py (pass)
   * - F4
     - The kit deck's density rules are switched off in the flow's DRC without a written waiver
     - minor
     - the rules left out, the block's densities and the chip fill's duty are written in the datasheet
     - doc/datasheet.rst, Sequencer
   * - F5
     - The pending list still held the three flow rows after they were met
     - minor
     - rows removed
     - signoff/pending
   * - F6
     - The wake_cycles false path rested on a use that no document gives
     - minor
     - the datasheet says wake_cycles is strapped and may change only while en is low
     - doc/datasheet.rst, Ports


Drawn core and wake-up
----------------------

The drawn core, the model and the sequencer's flow were reviewed again after they landed, by
reading the netlists, the benches and the logs of one clean-clone CI run. The ids below are
that review's own (the R1 to R3 of the first table are an earlier reading of the plan).
R4, R5 and R8 are open and carried to the amplitude work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, last result
   * - R1
     - First monocycle after ready 11.2 % (ss_hot) to 20.5 % (ss_cold) over the settled one; both tail 2 switches off for 0.3 ns, vbt kicked by 56 mV, e2 and e2d floating
     - serious
     - make-before-break gates (M8B under the ga inverter, MNU starting ga from t2en), 0.6 uA bleeds on e2 and e2d, 1.7 pF on vbt over M6, ready from t2done (gb low and ga high) through the tail level shifter
     - wake bench with the trigger restarted at ready (first edge 0.1 ns after it), rows wake_first_pulse and wake_first_pulse_aim; first_err_pct at most 4.1 % over the corners (clean-clone CI run, core extracted); met, the 5 % aim met; after a 1 ns enable drop the rewake's first monocycle is 1.8 (ff_hot) to 4.5 % (ff_cold) off, within the 5 % aim, which no row judges
   * - R2
     - 21.1 uA from vddl in sleep with the 200 MHz clock running (ff_hot)
     - serious
     - clock held high inside the sequencer while en is low (kit or2 cell), so every gated edge is one of clk's
     - idle bench with the clock running over its 100 ns window, row pd_current; logic bench with en at 18 phases around the clock edge; pd_current 0.81 uA at ff_hot (clean-clone CI run, core extracted; 0.43 uA before the vl clamp moved off vddl), against 21.2 uA before; logic bench 0 failures, reset test 0 unknown outputs
   * - R3
     - vddl first, en high: ready rose with vcca at 0.70 V
     - serious
     - biasgood cell (vl below vcca - 0.25 V with the bias running), synchronised in the sequencer; the wake count runs only while it is high and restarts when it drops
     - wake bench's vddl-first run (vcca 0 to vdd over 1 us, en high, trigger common mode on vcca), rows wake_vddl_first_pulse and wake_vddl_first_quiet at ff_hot; ready with vcca at 2.24 V, quiet 2.36 mV (met), first monocycle 68 % under the one after vcca is up, since the amplitude follows vcca (pending); the ss_cold run did not finish in 30 minutes (pending)
   * - R6
     - wake_quiet 13.34 mV at ff_cold, with a -4.85 mV step at the handover
     - moderate
     - handover that moves no node (R1); the vl ramp stays at or under 0.05 V/ns
     - rows wake_quiet, wake_quiet_all and the 10 mV aim wake_quiet_aim; quiet_mvpp 8.8 mV (tt), 10.1 mV (ff_cold and ff_hot), 7.4 mV (ss_hot), 8.0 mV (ss_cold) (clean-clone CI run); met, the aim missed by 0.13 mV at ff_cold
   * - R7
     - outn's dummy CE cells and the vl sleep clamp on vddl (0.7 pC a falling edge, 48 pC a sleep entry)
     - moderate
     - dummy collectors on col_dummy, an sg13_hv follower from vcca under vcasc with 5 pF; the vl clamp sinks cvl into vss through MD and holds vl just over vddl from vcca through MPC, both referred to vddl by MREF, with only MSW switching
     - rows vce_active, vce_idle, pd_current, wake_quiet; charge into vddl in the 100 ns after sleep entry 14.7 to -0.53 pC (tt) and 22.3 to -1.46 pC (ff_hot) (sleep-entry deck, schematic); pd_current 0.81 uA at ff_hot, vce_idle 1.26 V (clean-clone CI run); met
   * - R9
     - CI took 364 CPU-min, about 182 minutes on 2 cores
     - serious (process)
     - short wake runs at the rows' phases and the drop, rewake and sleep at the deck's own phase only, no run repeating another's case, 100 ps bounds in the pulse and wake benches and 3 ps in the shaper bench (doc/design.rst gives each against its finer run), a 100 ns idle window, saved nodes only
     - .ci/run prints its wall and CPU time; clean-clone run of this tree 3339 s and 280 CPU-min on 8 cores, over both budgets (the vddl-first wake run is among the longest, and the shaper bench runs 60 ns from sleep); pending
   * - X1
     - Monocycle 93.6 mV at hot_fast_passives, jitter estimate 0.536 ps at cold_slow_passives
     - serious
     - rsil pair 1 loads, pair 2 loads partly rsil, k2 and c2 tracks apart
     - signoff/crossings.toml in CI; 161.7 mV, 0.447 ps (clean-clone CI run); met
   * - X2
     - PSD peak taken without the window's mean, so a monocycle's net area moved it up (4.52 against 4.41 GHz, cold_slow_high)
     - serious
     - FFT of the output against its level before the edge
     - tests/test_measure.py against Fourier sums; 4.760 GHz at cold_slow_high (clean-clone CI run, core extracted); met
   * - X3
     - Datasheet left trigger edge, iref capacitance and vcca ramp open; ready given 1.2 ns after its clock edge
     - moderate
     - stated in operating conditions and port rows
     - bench parameters trig_edge_ps, ciref, vcca_rise_ns; row vce_vcca_ramp 1.157 V at ss_cold, met
   * - X4
     - First monocycle after ready 22.0 % under settled at cold_slow_high
     - serious
     - MPT and MNT three times wider; 0.15 pF from t2en onto vbq
     - crossings wake rows; 1.5 % there, at most 4.3 % at the corners and 5.1 % at the crossings (clean-clone CI run, core extracted); met
   * - X5
     - Monocycle 129.2 mV at cold_fast_passives (-40 C)
     - serious
     - Vbe/R share in tail 2, same 85 C current
     - signoff/crossings.toml in CI; 176.9 mV (clean-clone CI run); met
