maypulse datasheet
==================

maypulse is a hard-macro impulse-radio UWB transmitter front end on IHP SG13G2. Each rising
edge of a CML trigger becomes one Gaussian first-derivative monocycle, negative lobe first,
into a 50 ohm antenna port. A two-stage npn13G2 limiter squares the trigger, a C-R network
turns its rising edge into a short base pulse, and a degenerated npn13G2 common emitter with
an npn13G2 cascode switches a current pulse of about 10 mA into a 0.85 nH coil. The coil
voltage reaches the antenna through a MIM capacitor. Falling trigger edges cut the switch
off and send nothing. Between bursts the macro sleeps at under 1 uA, and a clocked sequencer
wakes it in about 36 ns.

::

   trig_p/n --> limiter --> crdiff --> shaper --> coil + cout --> out (50 ohm)
                  ^  ^ t2en              ^  ^ vl (2.0 V), vcasc
   iref --> bias (mirrors, tail 2 PTAT + Vbe/R, buffered vbq) --> vlreg (vl regulator)
                  ^ bias_en
   en, clk, wake_cycles --> sequencer (1.2 V) --> lshift x2 --> bias_en, t2en (2.5 V)
                    bias_good <-- biasgood (vl below vcca - 0.25 V, bias running)
                    ready <-- AND <-- t2done (handover finished) back on vddl

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - vcca
     - supply
     - 2.375 to 2.625 V
     - analog supply
   * - vddl
     - supply
     - 1.14 to 1.26 V
     - logic supply; either supply may come up first
   * - vss
     - ground
     -
     - one ground for both domains
   * - trig_p, trig_n
     - in
     - vcca
     - trigger, DC-coupled CML, 300 mV pp differential, common mode vcca - 0.45 V; each edge a linear ramp of 200 ps from 0 to 100 % (160 ps from 10 to 90 %), see Operating conditions
   * - iref
     - in
     - vcca
     - 50 uA into a diode-connected master, off in sleep; the wake-up figures hold with no capacitance added at the pin, see Operating conditions
   * - en
     - in
     - vddl
     - enable, asynchronous; low clears the sequencer, and ready, bias_en and t2en fall within 2 ns
   * - clk
     - in
     - vddl
     - 200 MHz
   * - wake_cycles[2:0]
     - in
     - vddl
     - clock cycles of the synchronised bias good before tail 2 is steered in; strapped, and may change only while en is low (0 acts as 1)
   * - ready
     - out
     - vddl
     - triggers are answered from here on, a trigger edge at once included; rises once the tail 2 handover has finished (the limiter's t2done), 2.8 ns after its clock edge at tt and 2.0 (ff_cold) to 3.9 ns (ss_hot) over the corners (wake bench, en 0.2 ns after a clock edge, core extracted)
   * - out
     - out
     -
     - to the 50 ohm antenna port through cout

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - vcca, vddl
     - 2.5 V and 1.2 V, each +/- 5 %
   * - Supply ramp
     - vcca rises from 0 in 100 ns or longer. The idle bench ramps vcca over 100 ns with vddl off and holds every npn13G2 within Vce 1.5 V at the five corners (row vce_vcca_ramp, largest 1.157 V at ss_cold). A 10 ns ramp takes the limiter cascode Q12 to 1.515 V at ss_cold, over the limit (the idle deck at ss_cold with vcca_rise_ns = 10 and its stop time cut to 1 us, core extracted; the full 3 us run stops on a timestep error when vddl rises). With vddl first, the benches ramp vcca over 1 us
   * - Temperature
     - -40 to 85 C
   * - Trigger
     - 50 MHz square wave, 300 mV pp differential from 50 ohm a side, each edge a linear ramp of 200 ps from 0 to 100 % (160 ps from 10 to 90 %). Slower edges cost margin at the cold corners: with linear ramps of 250 ps (200 ps from 10 to 90 %) the jitter estimate is 0.389 ps at ss_cold and 0.292 ps at ff_cold, and at ss_cold the amplitude is 170.3 mV pp, the PSD peak 4.932 GHz and the first monocycle after ready within 0.1 % of the settled one (jitter, pulse and wake benches with trig_edge_ps = 250, core extracted, signoff sim, before the Vbe/R share of tail 2). Edges slower than that were not run
   * - Clock
     - 200 MHz, 50 ps edges from 50 ohm; it may run in sleep, where the macro gates it
   * - Reference
     - 50 uA into iref from a source with no capacitance added at the pin, as in every bench. With 0.2 pF at iref the bias starts later: ready comes 42.6 ns (tt) and 43.7 ns (ss_hot) after en, over the 40 ns limit, while the first monocycle after ready stays within 1.6 % of the settled one at tt, ss_hot and ss_cold (wake bench with ciref = 0.2 pF, en 0.2 and 2.6 ns after a clock edge, core extracted, before the Vbe/R share of tail 2)
   * - Load
     - 50 ohm antenna, 0 dBi in the spectrum checks
   * - Coil
     - 0.85 nH with 3.42 ohm in series (Q = 10 at 6.4 GHz), outside the drawn core
   * - wake_cycles
     - 2 in every bench

The corners are tt (2.5 V, 1.2 V, 27 C), ss_cold and ss_hot (2.375 V, 1.14 V, slow MOS, HBT,
resistors and capacitors), and ff_cold and ff_hot (2.625 V, 1.26 V, fast), with cold at
-40 C and hot at 85 C. Every figure is untrimmed.

Figures
-------

Every row of the specification and of the project, with its limit, its worst figure over the
five corners and its source, from one ``.ci/run`` of this tree on a clean clone (3339 s on 8
cores). The drawn core (limiter, crdiff, shaper) is extracted in every bench that holds it;
bias, vlreg, lshift and the sequencer are schematic. A missed row without "stretch" stands in
``signoff/pending``.

.. include:: results.rst

The monocycle figures of each rising edge (``python/measure.py``) are taken of the output
against its level before the edge, the mean over the 100 ps that end 0.5 ns before the
trigger's crossing. Amplitude is the peak-to-peak from 0.5 ns before the crossing to 2 ns after
it, and duration runs between the first and last points where the output reaches 10 % of its
peak. The PSD peak is the frequency of the largest squared magnitude of the FFT of that output
over 2 ns centred on the fitted monocycle, with nothing else taken out, so the monocycle's own
net area over the window counts.

The drawn cells' own rows, from their configurations in the same run (extracted, zero DRC
errors, LVS match):

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Over the five corners
   * - limiter_gain_db
     - 21 to 32 dB
     - 24.85 (ss_cold) to 27.65 dB (ff_hot)
   * - cr_tau_ps
     - 40 to 75 ps
     - 51.7 (ff_hot) to 72.9 ps (ss_cold)
   * - shaper_ipk
     - 6 to 19 mA
     - 9.74 (ss_cold) to 18.38 mA (ff_cold)

The model bench at each corner of the same run (block parameters against the whole circuit's
settled edge):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (mV pp)
     - Transistors (mV pp)
     - amp_err_pct
     - sigma lead / trail (ps)
     - Fit residual
     - Jitter (ps rms, estimate)
   * - tt
     - 411.7
     - 412.9
     - 0.29
     - 19.5 / 33.0
     - 0.88 %
     - 0.263
   * - ss_cold
     - 252.4
     - 254.9
     - 1.00
     - 22.5 / 37.0
     - 0.80 %
     - 0.318
   * - ss_hot
     - 310.8
     - 309.7
     - 0.36
     - 21.5 / 37.3
     - 0.95 %
     - 0.274
   * - ff_cold
     - 575.3
     - 581.7
     - 1.11
     - 17.5 / 30.0
     - 0.84 %
     - 0.246
   * - ff_hot
     - 561.2
     - 563.9
     - 0.48
     - 17.3 / 29.5
     - 0.94 %
     - 0.221

Planted faults caught in the same run: the vl regulator's kick capacitor drawn ten times too
long (vl_loop_phase_margin), crdiff's R1 via stack left out (LVS), C1 entered twice too large
(cr_tau_ps), and the sequencer's counter compared before its increment (logic_bench).

Curves
------

The monocycle at tt and at the two corners that bound it, on the settled rising edge after
ready (pulse bench, core extracted), and the wake-up at tt with en 0.2 ns after a clock edge
(wake bench). Both plots are drawn by ``python/datasheet_plots.py`` (``make datasheet``) from
the clean-clone CI run of this tree:

.. image:: plots/monocycle_corners.png
.. image:: plots/wake.png

Amplitude over temperature at tt and 2.5 V, the least rising edge after ready, with the
duration and PSD peak of the edge farthest from their nominal figures (``make temperature``,
pulse bench, core extracted, one run of this tree):

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - -40
     - 0
     - 27
     - 55
     - 85
   * - Amplitude (mV pp)
     - 376.2
     - 394.3
     - 406.9
     - 418.0
     - 424.6
   * - Duration (ps)
     - 143.9
     - 141.9
     - 139.9
     - 138.6
     - 136.8
   * - PSD peak (GHz)
     - 5.52
     - 5.59
     - 5.64
     - 5.67
     - 5.71

.. image:: plots/temperature.png


Spectrum
--------

The spectrum comes from the model (``make spectrum``), whose parameters the model bench
fitted at tt with the core extracted (amp_err_pct 0.29 % against the whole circuit). A train
of 400 monocycles at 50 MHz, with the falling-edge residue and 0.26 ps rms of edge jitter,
gives these levels against the FCC indoor mask (average EIRP in 1 MHz, 0 dBi antenna):

.. list-table::
   :header-rows: 1

   * - Operation
     - Strongest line
     - Least margin to the average mask
     - Peak in 50 MHz
     - Mask
   * - 50 MHz without a break
     - -48.3 dBm at 5.8 GHz
     - -29.9 dB at 1.60 GHz (GPS band, -85.3 dBm)
     - -48.3 dBm (limit 0 dBm)
     - missed
   * - bursts at 0.1 % duty
     - -78.3 dBm at 5.8 GHz
     - +0.06 dB at 1.60 GHz
     - -48.3 dBm
     - met

In 3.1 to 10.6 GHz the continuous train stays 7.0 dB under -41.3 dBm/MHz. What binds is
the GPS band at 1.559 to 1.610 GHz, where the monocycle's low-frequency tail sits about
30 dB over -85.3 dBm, so the average limit is met only with bursts of at most about 0.1 %
duty (for example 1 us of pulses in each millisecond). Lighter use, a filter at the
antenna, or the BPSK and time-hopping modes planned next are needed for more. The mask is
not judged below 30 MHz.

.. image:: plots/model_psd.png


Area
----

The drawn core (layout, zero DRC errors, LVS match, and no part of N+Activ beyond 20 um of a
substrate tie in ``make latchup``; each cell's area figure from the clean-clone CI run):

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
   * - limiter
     - 32,355
   * - crdiff (one on outp; its copy on outn is not drawn yet)
     - 6,074
   * - shaper (five CE cells, six replica cells, cascode)
     - 7,783

The whole macro is not drawn. As planned it adds the second C-R and the five dummy CE cells
on outn (about 10,000 um2), cvl (four cmim of 100 x 100 um, 40,000 um2), cout (52 x 52 um,
2,700 um2), the bias cell, the vl regulator and two level shifters (an estimate of
15,000 um2 from their device areas), and the sequencer (77.9 um square from its flow,
6,100 um2). With 30 % for wiring that is about 0.16 mm2, or about 0.2 mm2 with a 0.85 nH
spiral coil of about 200 um a side. These are estimates, not layout.

.. image:: plots/limiter_layout.png
.. image:: plots/crdiff_layout.png
.. image:: plots/shaper_layout.png


Sequencer
---------

The sequencer is synthesised by Yosys to the kit's sg13g2 standard cells and simulated as
their transistor netlists in every whole-circuit bench. Its clock is gated inside the macro
while en is low, and its wake count runs only while the vcca side reports bias good. It passes
its own testbench against a behavioural model in Icarus (0 failures over 3,908,828 checks in
107,568 wakes) and a reset test from unknown state (0 unknown outputs). The stock OpenROAD
flow places and routes it in a 77.9 um square (48 instances), and the final database, timed
one corner at a time with 5 % derates, gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup slack (ns)
     - Hold slack (ns)
   * - slow (1.08 V, 125 C)
     - 0.604
     - 0.218
   * - fast (1.32 V, -40 C)
     - 0.837
     - 0.063

with no routing or DRC violations. The clear from en reaches ready with 0.71 ns to spare in
its 2 ns bound at the slow corner. The block is checked without the kit deck's density
rules, which apply to the whole chip: the whole-layout rules AFil.g/g1, GFil.g, M1.j/k to
M5.j/k, TM1.c/d, TM2.c/d and LBE.i, and the 800 um window rules AFil.g2/g3 and M1Fil.h/k to
M5Fil.h/k. Its own densities are Activ 8.2 %, GatPoly 5.1 %, Metal1 9.0 %, Metal2 2.4 %,
Metal3 1.9 %, Metal4 0.7 %, Metal5 1.6 %, TopMetal1 33.9 % and TopMetal2 22.5 %. The chip fill must cover the block with no keep-out, and because timing
was closed without fill, fill coupling is not in the slacks. The flow's ``make lvs`` fails as
installed and is not run. wake_cycles must be strapped and may change only while en is low,
because its paths are not timed.

.. image:: plots/sequencer_layout.png


Open items
----------

These are unmet and stand in ``signoff/pending``, which CI prints:

- wake_time at ss_cold: ready comes one clock late there (43.2 ns from en at the worst phase),
  since vl and vbq need about 27 ns after bias_en at -40 C. The same holds at the crossings
  hot_fast_passives (43.7 ns) and cold_fast_passives (43.2 ns). The first monocycle with the
  trigger at ready is within 4.3 % (ss_hot) of the settled one at the five corners and within
  5.1 % at the four crossings (clean-clone CI run, core extracted).
- wake_vddl_first_pulse at ff_hot: with vddl first and en high, ready rises with vcca at 2.24 V,
  and the first monocycle is 60 % under the one after vcca is up, since the amplitude follows
  vcca. The same case at ss_cold does not finish in CI's 30 minutes.
- The CI run is over its budget of 25 minutes and 150 CPU-min.
- shaper_peak and shaper_sigma, two budgets of the plan that the specification does not hold:
  the shaper's current peak and sigma follow the limiter's edge.

Not met either, with no row of their own: the outp edge is 82 to 138 ps against the plan's
40 ps (W10), the amplitude spreads by 13.6 % of its mean over 200 mismatch samples against the
plan's 10 % (W3, ``make montecarlo`` before the limiter was drawn), the lobes stand near 0.5 of each other (W8), and the 25 ns stretch row is
missed. The whole macro is not drawn: bias, vlreg, lshift, the second C-R and the
outn dummies stay schematic, and the coil is a lumped model.

Comparison
----------

A SiGe Monocycle Impulse Generator for Impulse Radio Ultra-Wideband Applications (Section V,
Measurement Results, and the conclusion) reports 260 mV pp, a 150 ps pulse and 73.7 mW at
50 MHz PRF, measured on silicon with the same technique. maypulse gives 407 mV pp, 140 ps
and 43.7 mW at tt in simulation with the core extracted (clean-clone CI run), and sleeps
between bursts.
