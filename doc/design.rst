Design notes
============

This note records where the transistor-level circuit departs from the plan, and why. Every figure
names its run and says whether it comes from the schematic or from extracted layout.

Signal path
-----------

- **Limiter.** Two pairs with two follower pairs, as planned. Pair 1 is undegenerated, three
  Nx=1 units a side on a 2 mA tail with 134 ohm rsil loads, and EF 1 runs at 1 mA behind 75 ohm. Pair 2
  is two Nx=3 units a side with an npn13G2 Nx=8 cascode whose bases sit about 0.23 V under vcca
  (an rppd from vcca with a 50 uA vbn unit and a 20 um cmim). With the cascode, pair 2's Vce plus
  Vbc is one Vbe at every corner, which no fixed rail drop achieved (Vce 1.67 V at ss_cold against
  Vbc 0.28 V at ff_hot). Each pair 2 load goes to vcca as 56 ohm of rppd in series with 65 ohm of
  rsil. EF 2 is two Nx=5 units a side on its own
  collector node ce2, about 0.15 V under vcca and bypassed by 5 pF, with 2 mA sinks behind 185 ohm.
  Tail 2 (4.25 mA at tt from vbt) is steered by sg13_hv switches between pair 2 and a dump pair whose
  bases follow the EF 1 outputs and whose collectors see a diode-connected load, so neither the
  tail node nor the dump pair's Vce moves when vddl is off. Weak sg13_hv PMOS tie outp and outn to
  vcca while t2en is low, because nothing else holds them in sleep.
- **rsil in the loads.** rsil's +3100 ppm/K is close to that of VT. In the pair 1 loads it holds
  pair 1's gain near flat over temperature, where rppd loads gave the highest gain and outp noise
  at the cold corners. In the pair 2 loads tail 2 is a current set by rppd resistors (next item),
  so the rppd share keeps the outp swing fixed over the passives' corner and the rsil share makes
  it rise with temperature. The hot corners with fast passives need that drive for the amplitude.
- **Tail 2 over temperature.** vbt carries ten 50 uA units of PTAT current (dVbe over an rppd)
  and three times a Vbe/R current (QV on a 19 kohm rppd, 40 uA at tt), 637 uA into MNT at tt.
  Both terms are set by an rppd, so the product with the rppd share of the pair 2 loads does not
  move with the passives' corner. A purely PTAT tail falls by a fifth from 27 to -40 C. With the
  rsil share on top, it left 320 mV of outp swing at cold_fast_passives against 537 mV at
  hot_fast_passives (limiter bench). There the monocycle grows about as the cube of the swing:
  tail 2 20 % larger everywhere gave 219 against 129 mV (signoff sim). The Vbe/R share falls
  with temperature, so tail 2 keeps its 85 C value (+0.3 %) and gains 9 % at -40 C (hand runs of
  the bias cell at the two fast-passives crossings), and the swing is 353 mV at
  cold_fast_passives and 539 mV at hot_fast_passives (limiter bench). QV's collector hangs from
  cv through MCV, a diode with eight times the width per uA of the MV follower, so QV's Vbc stays
  near -0.16 V; directly on cv, QV stood at Vce 1.8 to 2.0 V.
- **Limiter layout.** The p and n tracks of k2 and of c2 run three tracks apart. Side by side,
  the k2 and c2 couplings (5.8 and 2.9 fF) swing at twice the signal, and with them the
  extracted limiter cost 4.7 ps of outp edge and 0.25 GHz of PSD peak at cold_slow_high (pulse
  bench on the extracted netlist with and without the two couplings).
- **Limiter figures.** The limiter bench (``tb/limiter.sp``, the limiter with the bias cell, the
  bench trigger through 50 ohm and its real loads), limiter extracted, one ``signoff sim`` run a
  corner and trigger edge, and the jitter bench of the clean-clone CI run:

  ========  =====================  ========  =======  ====  =======  =======  ==========
  Corner    outp edge (ps) at      Swing     Gain     mA    Vce max  Vbc max  Jitter
            100/200/300 ps trig.   (mV)      (dB)           (V)      (V)      est. (ps)
  ========  =====================  ========  =======  ====  =======  =======  ==========
  tt        82.9 / 109.7 / 135.5   503       26.7     12.7  1.228    0.273    0.263
  ss_cold   87.4 / 113.0 / 137.3   371       24.9     10.8  1.299    0.260    0.318
  ss_hot    110.4 / 137.8 / 165.3  582       26.9     11.8  1.222    0.325    0.273
  ff_cold   59.3 / 82.3 / 105.3    414       26.7     13.8  1.286    0.268    0.246
  ff_hot    76.6 / 103.2 / 129.3   618       27.7     14.6  1.220    0.396    0.221
  ========  =====================  ========  =======  ====  =======  =======  ==========

- **outp edge.** The plan asks for at most 40 ps and this limiter gives 82 to 138 ps with the
  200 ps bench trigger, still following the trigger edge (about 26 ps for each 100 ps of trigger
  edge). The pair 2 emitter node e2 follows the falling EF 1 output and carries about 1 pF of tail
  and switch capacitance, so the pair starves while pair 1's outputs cross. Every way round it
  that we tried (a cascode or npn steering under e2, single-ended drive of pair 2, a saturated
  common-gate switch) breaks the Vce 1.45 V or Vbc 0.3 V bound at ss_cold or ff_hot, since e2 has
  only about 0.36 V at ss_cold. The edge stays open, with its attempts in doc/failures.rst, and
  the C-R and the shaper are tuned on the real limiter output.
- **C-R differentiator.** 1.18 pF in series and 45 ohm to vb, tau near 55 ps. The plan's tau of
  60 to 90 ps made the current pulse fall two to three times slower than it rose (PSD near
  4 GHz), because with the limiter's slow edge the base pulse is shaped mostly by the C-R's decay.
  A 5.4 pF cmim from vb to vss returns the charge of each edge locally. It was 1.95 pF, but outn
  falls 100 to 250 ps after outp rises, so the dummy takes its charge back late and vb rose 40 mV
  during the pulse.
- **Dummy load on outn.** outn drives an identical C-R into a copy of the CE cells (five npn13G2
  Nx=2 with their degeneration). Both C-R networks share vbq, so the charge that an edge pushes
  into vbq through one is taken back through the other. The dummy collectors sit on col_dummy, the
  source of an sg13_hv NMOS follower (20 um) from vcca with its gate on vcasc, bypassed by 5 pF.
  col_dummy is one Vgs under vcasc (1.0 to 1.2 V), close to the real CE's collector, so the base
  load matches and the dummy Vce stays under 1.3 V. The pulse of each falling edge (about 0.7 pC)
  comes from the bypass and vcca. The collectors were on vddl before, which put that pulse on the
  logic supply.
- **Shaper.** The CE is five npn13G2 cells of Nx=2, each with its own 5.0 ohm rppd to vss
  (1.0 ohm in all), and its replica six equal cells beside them in the drawn row. Each cell gets its
  own area draw. Heavier degeneration (3 to 5 ohm in all) stretched the fall of the current pulse
  and did not narrow its spread over the corners, which follows the limiter's swing (355 to
  552 mV) and edge. A 0.49 pF cmim on vcasc holds the cascode base during the pulse.
- **Wake-up of the cascode node.** When bias_enb falls, the sleep clamp lets go of cen before the
  bleed runs, and cen followed vcasc up to 1.57 V (CE Vce at ff_cold). A 37 fF cmim from cen to
  bias_enb kicks cen down by about 0.3 V at that moment, which holds the CE at the sleep value
  (1.26 V) until the bleed takes over.

Shaper bench
------------

The shaper bench drives crdiff and the shaper from the limiter cell with the bench trigger. It
starts asleep, enables the bias through the macro's level shifter at 0.1 ns, and steers tail 2 in
at 33 ns with the trigger low, 2.5 ns before the first rising edge. The collector current
peak of the settled edge, extracted crdiff and shaper with the schematic limiter
(``signoff run signoff/shaper.toml``, clean-clone CI run): 14.2 mA at tt, 9.7 mA at ss_cold,
11.6 mA at ss_hot, 18.4 mA at ff_cold and 17.5 mA at ff_hot. The spread is a factor of 1.9
against the plan's 8 to 12 mA, and the sigma runs from 17.7 ps (ff_cold) to 23.5 ps (ss_hot)
against 21 to 30 ps, so both plan rows stay pending. The lobe ratio of the output stays near 0.5
(0.50 to 0.53 in the pulse bench), because outp approaches its high level slowly and outn falls
late.

Whole circuit
-------------

The pulse bench with all three core cells extracted, from the clean-clone CI run of this tree
(``signoff run signoff/maypulse.toml``); amplitude is the least rising edge after ready,
duration and PSD peak the edge farthest from their nominal figures:

========  ========  ========  ==========  ========  ======  =======
Corner    Amp (mV)  Fall      Duration    PSD       Lobes   Vce max
                    (mV)      (ps)        (GHz)             (V)
========  ========  ========  ==========  ========  ======  =======
tt        406.9     3.62      139.9       5.642     0.53    1.227
ss_cold   254.9     3.49      160.2       4.992     0.52    1.298
ss_hot    305.6     3.00      154.2       5.061     0.50    1.236
ff_cold   574.5     4.40      127.0       6.226     0.52    1.284
ff_hot    563.9     3.17      121.5       6.441     0.53    1.297
========  ========  ========  ==========  ========  ======  =======

Every locked row of the pulse bench is met at every corner. Of the margins we aimed at before
drawing, 200 mV holds at every corner and a PSD peak of at least 5.0 GHz is missed by 8 MHz at
ss_cold. The amplitude rises a little with temperature (376 mV at -40 C to 425 mV at 85 C at
tt, ``make temperature``): the rsil share of the pair 2 loads lifts the hot swing, and the
Vbe/R share of tail 2 lifts the cold one (294 to 433 mV with a purely PTAT tail, make
temperature before that change). Before the k2 and c2
tracks were set apart, the extracted limiter cost 28 % of the amplitude at cold_slow_high
against its schematic (doc/failures.rst).

Crossings of the ranges
-----------------------

``make crossings`` runs the block benches once, outside CI, at ss_cold and at three crossings that
the five corners leave out (``tb/crossings.toml``): ff_hot_low (fast and 85 C at 2.375 V),
slow_passives (rppd and cap_cmim wcs, npn13G2 and MOS fast, 27 C, 2.5 V) and fast_passives
(passives bcs, transistors slow). The drawn cells are extracted. Figures of its one run:

==============  ========  =========  ==========  ==========  =============  ==========
Crossing        Gain      outp edge  Jitter      Ipk (mA) /  Shaper bench   Loop PM /
                (dB)      (ps)       est. (ps)   sigma (ps)  amp (mV)       GM (deg/dB)
==============  ========  =========  ==========  ==========  =============  ==========
ss_cold         24.9      112.4      0.318       8.7 / 25.4  253            72.4 / 24.6
ff_hot_low      26.6      106.5      0.222       11.3 / 18.6 403            62.5 / 20.0
slow_passives   30.0      103.3      0.384       21.1 / 23.5 636            70.2 / 23.1
fast_passives   23.3      114.0      0.218       6.5 / 21.6  215            59.5 / 20.1
==============  ========  =========  ==========  ==========  =============  ==========

Every limiter npn13G2 stays at Vce 1.30 V or less there, and the largest Vbc is 0.372 V at
ff_hot_low (0.310 V at slow_passives). No locked row is missed there. The shaper's peak and
sigma miss the plan's 8 to 12 mA and 21 to 30 ps, as at the corners (rows shaper_peak and
shaper_sigma, pending), and the fast-passives case gives the smallest shaper-bench amplitude
(215 mV, above the 150 mV limit and the 200 mV we aimed at).

The rsil share of the pair 2 loads gives the hot cases more swing, and in the pulse bench the
pair 2 cascode sets the largest Vbc, 0.40 V at ff_hot. With the cascode bases 0.08 V lower
that stress moved onto pair 2 (0.397 V at cold_slow_high, pulse bench, signoff sim), so the
bases stay where they are.

Four crossings where the monocycle once missed a row are judged in CI, in their own
configuration (``signoff/crossings.toml``, core extracted, every row at every crossing): the
monocycle rows of the pulse bench, the jitter estimate and the wake rows.

==================  ==========================================  ========  ========  ========  ========
Crossing            Conditions                                  Amp (mV)  PSD       outp      Jitter
                                                                          (GHz)     edge (ps) est. (ps)
==================  ==========================================  ========  ========  ========  ========
hot_fast_passives   ss MOS, npn13G2 wcs, passives bcs, 85 C,    161.7     5.678     120.1     0.219
                    2.375 V, 1.14 V
cold_fast_passives  ss MOS, npn13G2 wcs, passives bcs, -40 C,   176.9     5.845     103.3     0.221
                    2.375 V, 1.14 V
cold_slow_high      ss MOS, npn13G2 and passives wcs, -40 C,    319.2     4.760     105.6     0.329
                    2.625 V, 1.26 V
cold_slow_passives  ff MOS, npn13G2 bcs, passives wcs, -40 C,   614.6     4.953     85.8      0.447
                    2.625 V, 1.26 V
==================  ==========================================  ========  ========  ========  ========

The figures are from the clean-clone CI run of this tree. Every monocycle row and the jitter
row are met there. The monocycle follows the outp slope times the C-R time constant, and the
1 ohm CE degeneration turns that drive into a nearly exponential peak current, so the pulse is
smallest with fast passives and slow transistors at the low supply, at either end of the
temperature range (161.7 mV at 85 C, 176.9 mV at -40 C), and widest with slow passives and
cold, slow transistors at the high supply. The rsil share of the pair 2 loads gives the hot
case its outp swing, and the Vbe/R share of tail 2 gives the cold case its swing back. In the
wake bench the first monocycle after ready is within 0.3 to 5.1 % of the settled one at the
four crossings, and ready comes 37.6 ns (cold_slow_high) and 36.9 ns (cold_slow_passives)
after en at the worse phase, but 43.7 ns at hot_fast_passives and 43.2 ns at
cold_fast_passives, about one clock later, which stands in the pending list. The sleeping
circuit at cold_slow_high has no operating point without ``rshunt=1e12``, which the
configuration sets.

Output network
--------------

We use cout = 4.07 pF (cmim 52 x 52 um) and cvl = 60.1 pF (four cmim of 100 x 100 um) instead of
the plan's 2 pF and 20 pF. An ideal Gaussian current of 10 mA and sigma 25 ps into the planned
2 pF and 20 pF gives a third lobe of 14.8 % and a duration of 229 ps, over the specification's
220 ps. With 4 pF and 60 pF the third lobe is 4.1 % and the duration 149 ps (frequency-domain
calculation of the network). The larger cout doubles the feedthrough of the vl ramp, so the ramp is
limited to 0.05 V/ns both ways, which keeps the antenna feedthrough near 10 mV. The coil is 0.85 nH
with 3.42 ohm in series (Q = 10 at 6.4 GHz).

Bias and vl supply
------------------

- **vl regulator.** The plan holds vl with a resistor feed and a shunt clamp. That network gave an
  RC near 20 ns, failed the ramp limit at ff and sagged at ss. vl is instead fed by a
  current-limited sg13_hv PMOS (3 mA at most) inside a series loop whose sensor is a Vbe multiplier
  with a PTAT current. The regulator is its own leaf cell, ``vlreg``, fed by the bias cell's PTAT
  PMOS gate line (vbtp), with a separate sense pin that the top ties to vl. A 0.16 pF lead
  capacitor (CFF) across the sensor's upper resistor holds the phase margin at ff_hot.
- **Ramp start.** The feed limit is taken from the iref line, so the vl ramp starts at bias_en and
  vl is within 50 mV of its value 20.7 ns after bias_en at tt (24.1 ns at ss_cold), in the bias
  cell's own bench.
- **vbq.** The replica diode alone leaves vbq at high impedance. The limiter outputs step down by
  about 1 V when the tails start, and both C-R networks carry that step into vbq. vbq is therefore
  driven by an sg13_hv NMOS source follower from a replica stack of an NMOS diode on six CE cells
  at 5 uA each, which sets the CE near 39 uA at tt. The follower runs at 1.6 mA. With 0.2 mA the
  tail 2 step (about 0.7 pC through C1) left vbq 49 mV low 2 ns later at tt and 69 mV at ss_hot.
  With 1.6 mA it is within 2 mV at tt and ss_cold and 17 mV at ss_hot. An npn13G2 follower could
  not meet Vbc at ss_cold without a cascode, and with one its Vce exceeded 1.5 V.
- **vbt.** MPT mirrors 10 times the 50 uA PTAT current and MPVC three times the Vbe/R current
  into MNT (240 um, the density of the 80 units of M6), so at wake vbt is within 10 mV of its
  value 7.3 ns after bias_en at cold_slow_high (8.4 ns with MPT alone at 12 units; hand run of
  the bias cell with an ideal bias_en edge and M6 as the load). With a third of that current
  the line was still slewing at the handover there.
- **vcasc.** The plan raises the cascode base before vl so the cascode never sees vl with its
  emitter low. With vl still at vddl this saturates the cascode (Vbc +0.65 V at tt), so a PMOS
  clamp holds vcasc near vl + 0.2 V while vl ramps. The wake bench then shows cascode Vbc of at most
  0.18 V at tt.
- **Bias devices in sleep.** The PTAT cell's Q2 and the regulator's error transistor have sg13_hv
  NMOS cascodes whose gates are low in sleep, so their collectors cannot follow vcca.
- **vl in sleep.** MSW, a PMOS with its well on vl, puts vl on the clamp node cl while bias_en
  is low. MREF sets gd one Vsg under vddl, from a reference of 25 to 60 nA (MPR into MMN and MS).
  MD has a tenth of MREF's W/L, so it sinks cl into vss once cl is a little over vddl, and cvl
  discharges into vss at sleep entry, not into vddl. MMD and MMO mirror MD's current 1:8 against
  MPG onto pg, the gate of MPC, an NMOS follower from vcca. While MD carries less than an eighth
  of MPG's current, pg is high and MPC charges cl, so vl is also brought up from vcca after a
  power-up in sleep. The clamp stays biased while awake and only MSW switches, so none of its
  nodes floats and vl carries only MSW's drain while awake.
- **Bias good.** ``biasgood`` tells the sequencer (bias_good, vddl domain) that the bias runs and
  that vl has headroom under vcca. RG (10 kohm at 25 uA) sets nr 0.25 V under vcca, MD shifts it
  down by one Vsg, and MS, at twice MD's size against twice the sink, compares vl with nr. nb falls
  once vbn runs and vl sits under nr. The threshold is above the feed's dropout while vcca ramps
  (0.13 to 0.17 V), so bias good stays low while the regulator is in dropout. Below about 1.8 V of
  vcca the level shift collapses, MG loses its gate and ng is pulled up by RPG, an rhigh that
  conducts at any supply, so good stays low however the comparator behaves there. In sleep, vbn
  is off, nb sits at vcca through MPS and the guard leg is open, so neither supply draws current.
  An sg13_hv inverter on vddl and a core inverter bring good down to vddl, so bias_good is low
  with vcca off. The vddl side draws current only when it switches.

Bias good and vl sleep figures
------------------------------

``tb/biasgood.sp`` (bias, vlreg, biasgood, the level shifter and the vl load as in the top, en
rising at 20 ns and falling at 150 ns) and ``tb/biasgood_ramp.sp`` (vddl up, en high, vcca from 0
to its corner value between 100 ns and 1.1 us) are plain decks, registered as benches with no
rows (``signoff sim signoff/maypulse.toml biasgood``). The figures below come from one
schematic run a corner with the vl discharge that was later removed (see Bias and vl supply),
so the columns on vddl charge and on vl in sleep no longer describe the macro.

========  ==========  ==========  ==========  ============  ==========  ==========
Corner    bias_good   vl within   vl ramp     Into vddl,    vl at       Sleep entry
          after       50 mV       max         150 ns to     40 us       output
          bias_en     (ns)        (V/ns)      2 us (pC)     (V)         (mV pp)
          (ns)
========  ==========  ==========  ==========  ============  ==========  ==========
tt        3.01        22.3        0.041       0.20          1.269       1.55
ss_cold   3.77        27.6        0.035       0.60          1.208       1.41
ss_hot    3.62        30.9        0.034       0.25          1.258       1.18
ff_cold   2.54        16.3        0.049       0.15          1.289       2.01
ff_hot    2.55        17.5        0.048       -0.25         1.328       1.63
========  ==========  ==========  ==========  ============  ==========  ==========

The same deck with the former vlreg gives 22.6 ns (tt) and 27.9 ns (ss_cold) for vl within 50 mV,
so the wake ramp is unchanged. The charge into vddl in the first 2 us includes the static current.
In the ramp deck bias_good rises once, at vcca 2.186 V with vl at 1.936 V (ff_hot) and at vcca
2.227 V with vl at 1.953 V (ss_cold), and never rises before.

The configuration's benches with these changes, schematic:

- idle at ff_hot gives pd_current 0.584 uA (vcca 0.216, vddl 0.367 uA) against 0.274 uA before,
  and vce_idle 1.26 V. The bench reads it 1.4 us after vddl comes up, while col_dummy and vl
  still settle. The same deck read at 30 us gives 0.429 uA, of which about 0.16 uA is the new
  clamp (reference sink, MD's share and MK's mirror). ss_cold gives 0.230 uA.
- loop gives 58.97 degrees and 19.58 dB at ff_hot, and 72.37 degrees and 24.55 dB at ss_cold, as
  before (the loop bench has no bias good cell, whose load on vl is under 5 uA).
- wake at tt gives wake_time 33.4 to 35.8 ns, the quiet output 9.81 mV (10.19 mV with an early
  trigger), a settled monocycle of 327.8 mV and 2.44 mV at sleep entry. vce_wake is 1.416 V on the
  shaper cascode after the 1 ns enable drop (1.407 V before), because vl no longer falls toward
  vddl during the drop. first_err_pct stays at 17.2 % (the tail 2 handover).

vl sleep clamp figures
----------------------

We checked the clamp in two decks of the whole top with the sequencer replaced by en, schematic,
one run a corner. In the power-up deck vcca rises in 100 ns, vddl 1 us later, and en stays low.
Figures are read at 12 us, without the clock. The former vlreg gives 0.142 uA (vcca) and 0.029 uA
(vddl) at ff_hot in the same deck.

========  ========  =========  ============  ============
Corner    vddl (V)  vl (V)     vcca (uA)     vddl (uA)
========  ========  =========  ============  ============
tt        1.20      1.270      0.268         0.053
ss_cold   1.14      1.195      0.235         0.050
ss_hot    1.14      1.201      0.195         0.036
ff_cold   1.26      1.336      0.384         0.082
ff_hot    1.26      1.352      0.363         0.087
========  ========  =========  ============  ============

Most of the added current is MPG's pull-up of pg, which must be strong enough that MPC has
charged cvl before the idle bench reads its current. The vddl figure includes MREF's reference
current. MPC brings vl to its level about 0.7 us after vddl starts to rise (ff_hot). While vddl
rises over a vl that is still low, vddl gives about 21 pC through the shaper cascode's
base-collector junction, once per power-up.

In the sleep-entry deck en rises at 0.3 us and falls at 1.3 us. The table gives the charge that
goes into vddl after en falls (negative when vddl supplies it, for the shaper's cen and vcasc
ties) and vl after the fall.

========  ===============  ===============  ============================
Corner    Into vddl,       Into vddl,       vl 1, 5 and 19 us after
          100 ns (pC)      1 us (pC)        (V)
          before / after   before / after
========  ===============  ===============  ============================
tt        14.7 / -0.53     49.4 / -0.59     1.77, 1.51, 1.37
ss_cold   7.6 / 0.27       57.0 / 0.22      1.69, 1.41, 1.28
ff_hot    22.3 / -1.46     40.2 / -1.54     1.82, 1.60, 1.46
========  ===============  ===============  ============================

MD discharges cvl at 10 to 20 uA, so vl takes tens of microseconds to reach its level. A wake
in that time starts from a higher vl and is only quicker. The configuration's benches, schematic:

- idle gives pd_current 0.812 uA at ff_hot (0.434 uA before) and 0.364 uA at ss_cold, with
  vce_idle 1.26 V and 1.14 V.
- limiter converges at all five corners with its figures unchanged (outp edge 87.97 ps at
  ff_cold, 87.98 ps before).
- loop gives 58.97 degrees and 19.58 dB at ff_hot and 64.67 degrees and 21.59 dB at tt.
- wake at tt (en_phase_ns 0.2) gives wake_time 37.53 ns, first_err_pct 0.111 %, quiet_mvpp
  8.776 mV and vce_max_v 1.425 V on the shaper cascode, against 37.53 ns, 0.888 %, 8.292 mV and
  1.408 V before.

Feedback loops
--------------

The vl regulator is the one feedback amplifier of the design, and it is not in the plan. No cell
is self-biased: every bias line starts from iref. The loop bench (``tb/loop.sp``) breaks the loop
at the sense pin with Tian's method (a 0 V probe source and a current probe) and loads vl with
cvl, the coil, cout into 50 ohm, and the shaper with its C-R for the bleed. Schematic, one
``signoff sim`` run a corner:

========  ===========  ===========  ============  ======
Corner    Phase (deg)  Gain (dB)    Unity (MHz)   vl (V)
========  ===========  ===========  ============  ======
tt        64.7         21.6         27.6          2.00
ss_cold   72.4         24.5         21.7          1.97
ss_hot    72.1         22.5         19.9          2.02
ff_cold   63.5         21.8         33.6          1.97
ff_hot    59.0         19.6         32.3          2.00
========  ===========  ===========  ============  ======

Tail 2 handover
---------------

Tail 2 moves from the dump pair (Q9, Q10) to pair 2 through M4 and M5, make before break: M8B in
series with M8 lets gb fall only once ga is high, and small bleeds hold e2 and e2d while their
pair carries no current. The tail shifter's done reports t2done (gb low and ga high), and ready
waits for it.

The handover still disturbs two bias lines. M6's drain moves and kicks vbt through M6's
gate-drain capacitance, which MNT (12 units) and CVBT hold to 7 mV at tt. outp or outn falls by
the pair 2 swing, and C1 carries that step into vbq (30 mV down at tt without correction). A
0.15 pF cmim from t2en to vbq in the top level puts most of that charge back as t2en rises. The
values that null the first monocycle's error at tt, ff_cold, ss_hot and cold_slow_high lie
between 0.12 and 0.17 pF, interpolated from hand runs of the wake deck with none and with
0.2 pF. With it the first monocycle after ready is within 0.02 to 3.2 % of the settled one at
the five corners and 0.2 to 3.3 % at the three crossings (wake bench, signoff sim, core
extracted).

Sequencer
---------

The sequencer runs on a gated copy of clk. An sg13g2_or2_1 gives gclk = clk | ~en, so gclk is
held high while en is low and no flop is clocked in sleep. Every rising edge of gclk is one of
clk's: a rise of en while clk is low only pulls gclk low early, and a rise just ahead of a clk
edge gives at worst a short low pulse followed by that edge. At that first edge every flop but
the two synchroniser first stages has its D equal to its cleared Q, so a runt or a recovery miss
can only make a first stage late or metastable, and its second stage has a whole period to
settle. The gate cell is instantiated in the RTL, since synthesis otherwise writes
sg13g2_nand2b_1 with clk on A_N, whose internal inverter toggles in sleep.

en is synchronised into bias_en by two flops. bias_good, high while the vcca side is up, is
synchronised by two more flops on the same clock and cleared by en as well. The wake counter
advances only on clock edges at which bias_en and the synchronised bias good are both high,
and tail2_en rises at the wake_cycles-th such edge in a row (0 acts as 1). A drop of bias good
clears the count and tail2_en at the next edge, and the count starts again from zero when it
returns. ready is tail2_en AND tail2_on, where tail2_on reports the finished tail 2 handover on
vddl, so ready never rises before the analog side is up and tail 2 is steered. en low clears
every flop and drops bias_en, tail2_en and ready at once.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - clk
     - in
     - 200 MHz, free-running
   * - en
     - in
     - asynchronous enable; low clears every flop and holds gclk high
   * - wake_cycles[2:0]
     - in
     - strapped; clock edges from the synchronised bias good to tail2_en
   * - bias_good
     - in
     - asynchronous, from the vcca-side detector through a level shifter
   * - tail2_on
     - in
     - finished tail 2 handover, on vddl
   * - bias_en, tail2_en
     - out
     - to the level shifters
   * - ready
     - out
     - tail2_en AND tail2_on

The synthesised netlist (``build/spice/sequencer.spice``) has the ports clk, en, wake_cycles_0
to wake_cycles_2, bias_good, tail2_on, bias_en, tail2_en, ready, vddl and vss, in that order.

With en rising 0.2 ns after clock edge 2, bias_en rises at edge 4. A bias good first taken
at edge N is synchronised at edge N + 1, and tail2_en rises wake_cycles edges after that, with
ready about 1 ns later. For ready within 40 ns of en, tail2_en must rise by edge 9, so bias good
must be high before edge 8 - wake_cycles. That leaves the vcca side about 10 ns from bias_en
(edge 4) for wake_cycles = 2 and 5 ns for wake_cycles = 3.

An earlier version raised tail2_en one clock before ready, and a trigger edge in that clock
period fired a monocycle before ready (W2). The wake bench places trigger edges 0.4 ns after the
ready clock edge and 2.5 ns before it, and the project rows wake_early_trigger and
wake_quiet_early judge them.

Sleep current with the clock running
------------------------------------

We ran the sequencer and both level shifters at ff, 85 C, vddl 1.26 V and vcca 2.625 V, with en
low and the 200 MHz clock applied through 50 ohm with 50 ps edges, and averaged the supply
currents from 1 to 3 us.

.. list-table::
   :header-rows: 1

   * - Sequencer
     - vddl (uA)
     - vcca (uA)
   * - clocked flops held in reset
     - 21.05
     - 0.0016
   * - gated clock
     - 0.273
     - 0.0017
   * - gated clock, clk stopped low
     - 0.242
     - 0.0017

The gate takes the sleep current from 21.05 uA to 0.273 uA, of which the running clock adds
0.031 uA over a stopped one. The rest is leakage of the cells and the level shifters. The
clock's own source supplies the charge of the gate's input, which vddl does not see.

Enable phase on the transistor netlist
--------------------------------------

The gate's window lies between the clk edge and the en path through the inverter and the OR
gate, so we checked it on the synthesised netlist at tt. Twenty-seven sequencers shared one clock
(200 MHz, 50 ps edges, through 50 ohm), each with en rising in 50 ps at its own offset from the
clock's 50 % point, from -400 to +300 ps, in 10 ps steps from -150 to +50 ps. bias_good was
high and wake_cycles 2. Every sequencer raised bias_en either at 25.38 ns (en taken at the edge)
or at 30.38 ns (taken at the next edge), and tail2_en exactly 10 ns later, with no falling
crossing on either output. A second run in 5 ps steps from -300 to -200 ps put the switch-over
between -220 ps (taken at the edge) and -215 ps (taken at the next edge), with the same two
outcomes and nothing between them. The switch-over is set by the en path and the flops'
recovery time rather than by the gate alone.

Level shifter
-------------

The output stage is driven from the node that the strong NMOS pulls down, so a rising input passes
in about 250 ps and a falling one takes 1.7 to 2.1 ns. A small sg13_hv inverter on vddl, followed
by a core inverter, gives ``done``, a vddl copy of the output that the sequencer uses for ready. The slow fall suits both uses. No static
current flows, and with vddl at 0 V the cell comes up disabled (out low, outb at vcca) at tt, ss and
ff for vcca ramps of 10 ns and 1 us.

Wake bench and run cost
-----------------------

The wake bench runs the macro as a user would. The 200 MHz clock runs in sleep, the trigger
runs before ready, and the bench restarts the trigger with a rising edge at ready, as a
baseband that fires on ready would, so the first answered edge crosses about 0.1 ns after
ready at every corner. Before ready the trigger gives two 50 MHz periods that end with a
falling edge 2.6 ns before clock edge 8, the earliest edge that can raise tail2_en, so no
trigger lands inside the handover when ready is late. These timing sources are bench-side
behavioural sources (tanh steps, clamped pwl tables and two integrators); they feed the macro
through 50 ohm like the other bench sources, and the trigger's common mode follows vcca as the
datasheet gives it.

Each run wakes the macro and answers two or more triggers after ready; the last of them gives
the settled amplitude. The rows' enable phases (0.2 and 2.6 ns) stop there. The deck's own
phase (1.4 ns) goes on to a 1 ns drop of en 32 ns after ready, a rewake with one answered
trigger, and 40 ns or more of sleep. These steps are timed from ready, which follows a clock
edge whatever the enable phase, so the rows' phases do not repeat them; their drop and sleep
quiet is therefore judged at the deck's phase only (wake_quiet_all, wake_quiet_aim), while the
pre-ready quiet is judged at every phase (wake_quiet). That run also serves vce_wake. A negative
en_phase_ns puts en high before vcca, with vddl up and vcca ramping from 0 over 1 us; it runs
only at ff_hot and ss_cold, for the two vddl-first rows. No run repeats another's case.

Each whole-circuit bench saves only its measured nodes and the headroom probes
(``tools/npn_probes.py`` writes a ``.save`` line for each probe), and every transient is
stepped by the truncation error under a bound. The cost of these runs is the number of time
points, about 22 ms each for the whole circuit; the clock's edges after ready add little (a
pulse run with the clock stopped after 60 ns took 58 s against 60 s), and the KLU solver
gave no gain. ``reltol`` stays at 1e-4, since 1e-3 moved the pulse bench's amplitude by 17 %.
The bounds and what they moved, one run each against the finer setting (tt, core extracted,
schematic bias, signoff sim outside CI):

.. list-table::
   :header-rows: 1

   * - Bench
     - Bound
     - Finer run
     - Figures moved
     - Time points, run time
   * - pulse
     - 100 ps
     - 20 ps
     - amplitude 319.91 to 321.51 mV (0.5 %), duration 139.88 to 139.61 ps (0.2 %), PSD peak 5.685 to 5.687 GHz (0.04 %, window mean taken out, as the measurement then did)
     - 2,624 against 6,094; 60 s against 111 s
   * - wake (full sequence, phase 0.2)
     - 100 ps
     - 20 ps
     - first monocycle 316.93 to 318.44 mV (0.5 %), settled 322.60 to 320.52 mV (0.6 %), quiet 8.30 to 8.22 mV (1.0 %), wake 37.528 to 37.524 ns; first_err_pct, a difference of the two, 1.76 to 0.65 %
     - 4,106 against 9,507 saved points
   * - shaper
     - 3 ps
     - 1 ps
     - collector peak 9.861 to 9.855 mA (0.06 %), sigma 21.04 to 21.07 ps (0.12 %)
     - 77 s
   * - power
     - 100 ps
     - 10 ps
     - active power 42.147 to 42.148 mW
     -

The vddl-first run is bounded at 200 ps; it has no finer run to compare with. The idle bench
starts the clock 20 ns before its 100 ns current window (20 clock periods, 2.9 to 3 us). At
ff_hot it gave 0.421 uA in 82 s, against 0.434 uA in 187 s for the earlier window of
100 periods from 2.5 us (same tree, signoff sim, one run each). The 3 % between them was
not traced further; both are far under the 2 uA limit.

Sequencer verification
----------------------

We verify the sequencer in Icarus against a separate behavioural model (``tb/logic/``, run by
``python/logic_bench.py`` as the ``logic`` bench). The model counts rising clock edges: bias_en
is expected two edges after en rises, the synchronised bias good two edges after bias good, and
tail2_en once wake_cycles edges in a row (0 counts as 1) have found both high, with ready as
tail2_en and tail2_on. An asynchronous input that changes in the time step of a clock edge may
be taken at that edge or at the next one, so the model keeps every state that these choices
allow (at most 8), and each comparison drops the states that differ from the sequencer. A
failure is an output that no state allows, or a rising edge of the gated clock while en is low.

The testbench covers every wake_cycles value and 18 offsets of en and of bias good within the
5 ns period, including exactly on the clock edge in both event orders and 1, 2 and 10 ps before
it, where the gated clock is low for only that long ahead of the edge. It runs three groups:

- en raised and dropped at every phase, from before the synchroniser to well into ready, with
  bias good following bias_en after 1 ps to 12 ns and falling 1 ps to 20 ns after it, so that
  a new wake can start with a stale bias good still high;
- en high first, then bias good raised, dropped after 0 to wake_cycles + 4 edges and raised
  again at every phase, before en falls with ready up;
- tail2_on coming back 0.3 to 1 ns after tail2_en, or held low, released and lost again.

Outputs are compared after every clock, en, bias good and tail2_on edge, so the asynchronous
clear must act at once. A separate reset test starts every flop unknown, clears with en low,
and counts unknown outputs with the clock stopped low, stopped high and running. The bench
checks 3,908,828 points over 107,568 wakes and reports 0 failures and 0 unknown outputs on the
RTL, in about 90 s. The planted fault (the counter compared before its increment) gives
174,953 failures.

In Icarus the gate's output does not move when en and clk change in the same time step, so a
rise of en exactly on the edge is always taken at the next edge. The short low pulses ahead of
an edge are taken at that edge. The synchroniser's behaviour inside the gate's real window is
a transistor matter, checked on the synthesised netlist (see "Enable phase on the transistor
netlist").

Sequencer flow
--------------

The sequencer is placed and routed by the stock OpenROAD flow on the ihp-sg13g2 platform, from
``flow/sequencer_flow.py``, in about a minute. The flow repairs timing at the slow and fast
corners of the kit's standard-cell Liberty with a 50 ps hold margin, after the clock tree is
built and the SDC is read again so that port budgets count from the mean clock arrival. The
clock tree is built on gclk behind the gate (three buffers for eight flops). We then time the
final database one corner at a time with 5 % derates on cells and nets and with the extracted
RC scaled by 1.11 and 0.89, and with the flops' clear arcs turned on.

en is an unclocked input. Its fall must reach bias_en, tail2_en and ready through the clear
within 2 ns (under half a clock period, so a host that drops en at one clock edge finds ready
low at the next), and its release must reach every reset pin within 2 ns and after the removal
time. At the slow corner the clear reaches ready with 0.71 ns to spare, and recovery and
removal hold with 1.24 and 0.29 ns. The path from en to the gate is not timed. A fall of en
while clk is low raises gclk, but in the routed block the gate's inverter hangs on the same
buffered en net as the reset pins, so the clear reaches every flop before that edge, which
then finds them all held. bias_good is bounded to 2 ns into its first synchroniser stage.
wake_cycles is a false path, because it is strapped and may change only while en is low.
tail2_on arrives unclocked, and its path to ready is bounded to 1 ns.

The worst slacks are 0.60 ns for setup (slow) and 0.06 ns for hold (fast), with no routing or
DRC violations. The kit deck's density rules are left out of the flow's DRC, because fill is
placed at chip level (see the datasheet). The flow's ``make lvs`` fails as installed and is not
run.

Model
-----

The error-and-noise model and its fit are described in ``doc/model.rst``.
