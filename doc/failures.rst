Design failures
===============

Each failure met while building and revising the transistor-level circuit, with its cause and fix.
Figures are from schematic simulations at tt unless a corner is named.

Limiter
-------

- **Sink current 13 % short.** A 1600 um sink drawn as 50 um fingers gave 3.31 mA, not 3.79 mA,
  because of the narrow-width effect against the 20 um unit. Fix: one 20 um finger per 50 uA unit
  (ng equals the number of units).
- **Gain 12.5 dB instead of 25 dB.** npn13G2 with Nx=1 has re near 28.5 ohm and its knee current
  near 2.25 mA. Fix: pair 1 Nx=3, pair 2 Nx=6, degeneration cut to 18 ohm.
- **Bandwidth 4.2 GHz.** The drain capacitance of the 400 um and 1000 um follower sinks loaded the
  follower outputs. Fix: rppd isolation of 650 ohm (EF 1) and 82 ohm (EF 2), giving 8.2 GHz.
- **Tail 2 took 12 ns to steer in.** Dumping straight into the rail moved the tail node by 0.5 V,
  which kicked vbt through the tail's gate-drain capacitance. Fix: a dump pair with its bases on the
  EF 1 outputs holds the tail node within 50 mV, so steering takes 0.26 ns.
- **outp edge 248 ps against the planned 40 ps.** With both levels taken settled (limiter bench),
  three causes showed. EF 2 on the pair 2 rail pulled it down 37 mV on each edge, recovering with
  about 280 ps. EF 2's 23.5 ohm against the C-R's 40 ohm made outp jump to 0.6 of the step and creep.
  The pair 2 emitter node e2 follows the falling EF 1 output and carries about 1 pF of tail and
  switch capacitance, so the pair starves at the crossing (an ideal source with 0 fF gave 38 ps,
  with 200 fF 77 ps). Fix so far: EF 2 on its own decoupled collector node, EF 2 Nx=6 with a 2 mA
  sink behind 185 ohm, an undegenerated pair 1 and EF 2 of Nx=10 a side (EF 2 drives the C-R, and
  c2p rose at only 6.3 mV/ps against 30 mV/ps on c2n), which gives 78 to 131 ps over the corners.
  The e2 limit is open. M4 as a saturated common-gate device took M6 out of saturation and cost
  6 to 8 % of swing, and neither a smaller cascode nor wider loads with a larger tail moved the edge
  by more than 6 ps.
- **Single-ended drive of pair 2.** It removed the e2 dip (33 ps) but left e2 at a fixed level
  that put xq5 at Vce 1.54 V (tt) and 1.76 V (ss_cold). Dropped.
- **No rail drop held pair 2 at both ends.** With an rppd drop pair 2 sat at Vce 1.67 V at ss_cold
  while Vbc was 0.28 V at ff_hot, since the EF 1 Vbe falls with temperature while the drop rises.
  Fix: an npn Nx=8 cascode with its base 0.23 V under vcca, so pair 2's Vce plus Vbc is one Vbe.
- **EF 2 at Vce 1.529 V (ff_hot) and Vbc 0.40 V** with its collectors 0.33 V under the rail. Fix:
  EF 2 collectors on ce2, about 0.15 V under vcca.
- **Dump pair at Vce 1.57 V with vddl off.** Its collectors sat at vcca, two Vbe over e2d. Fix: a
  diode-connected load (Q13).
- **Cross-coupled pair 1 load and pair 1 degeneration.** The first raised pair 1 Vbc to 0.48 V and
  slowed the edge, the second cut the crossing slope by 43 % and raised the jitter estimate to
  0.755 ps at ff_cold. Both dropped.
- **Jitter estimate 0.63 ps at ff_cold.** Nearly all outp noise was input noise (the 50 ohm
  trigger resistors 37 %, pair 1 50 %) times the gain, while the crossing slope is set by the
  stages' speed (about 10 mV/ps against the 46 mV/ps that gain times input slope would give).
  Fix: 134 ohm pair 1 loads, gain 26.2 dB at tt, 0.21 to 0.39 ps over the corners.
- **pSD.b between EF 2 cells.** An Nx=5 cell's pSD is 14.1 um wide, so a 14.4 um pitch left
  0.30 um. Fix: 14.6 um pitch.
- **LU.a at M7.** The well tap sat at the foot of a 20 um well, over 20 um from its top. Fix: tap
  at mid height.
- **LU.b at the top of the nmos row.** The substrate taps sat only under the vss strap, so the
  top 2.2 um of every 20 um finger lay beyond 20 um of a tie (11 parts). The kit's deck passes a
  shape once any part of it is near a tie, so signoff's DRC passed it. Fix: a second row of
  taps between the gate lines and the vbt track on a metal4 vss line, and a tap above M8B;
  ``make latchup`` now holds each part to the rule.
- **M2.f beside the vss strap.** Drain plates started 0.5 um from the 1.1 um strap, under the wide
  metal spacing. Fix: the plates start 0.5 um higher.
- **V1.b at the vcb capacitor's stack.** Its via1 overlapped the strap's via1 array. Fix: that
  stack starts on metal2.
- **Cascode Vbc 0.303 V at ff_hot in the extracted limiter** (0.284 V on the schematic), an
  overshoot on the edge since extraction adds only capacitance. Open.
- **outp and outn floated in sleep.** With the EF 2 sinks off nothing held them, and the sleeping
  circuit's operating point at ss_cold converged or not with the order of the matrix. Fix: weak
  sg13_hv PMOS ties to vcca while t2en is low.

- **Both tail 2 switches off at the handover** (first monocycle 11 to 20 % large, see below).
  Fix: make-before-break. gb's pull-down is M8 on t2en under M8B on gah, a buffered copy of ga
  through an inverter that trips near 1.5 V, and MNU (a follower from t2en) starts ga before
  t2enb arrives. In a block deck (limiter, bias, C-R, shaper, schematic) t2 now stays within
  18 mV of its level through the handover at every corner, against a fall from 0.57 to 0.17 V,
  and the vbt disturbance is +7 mV against -62 mV. CVBT (1.7 pF over M6) holds vbt locally.
- **e2 rose to 1.5 V as ga came up** while tail 2 was in the dump, held only by its bleed.
  It falls back as soon as M4 conducts and nothing reaches the output, so it stays.
- **No operating point at ff_hot with 0.5 um bleeds** (1u/0.5u and 2u/0.5u on e2 and e2d, in the
  block deck, trouble on the bias cell's PTAT npn). 1u/2u converged; the drawn bleeds are 2u/4u
  (about 0.6 uA each).
- **No monocycle for a trigger 0.39 ns after ready at ss_cold** (schematic wake run, t2done from a
  0.45 um NOR). ready followed gb within 0.2 ns, while outp's falling step at the handover still
  held the shaper base down through the C-R. Fix: the t2done pull-up is 1.5 um long, so ready
  comes about 0.45 ns later.
- **LVS: the bleed sources reached vss only through the substrate** (their own taps). Fix: each
  source also drops on a metal5 stack to the CVBT bottom plate, which is vss.
- **TGO.e between MGP1 and MGP2** (0.63 um), **M5.f** where the vss metal5 line ran 0.3 um
  under CC's plate, and **M1.b** between a bleed tap and its stack. Fix: MGP2 0.5 um further
  right, the line 0.6 um clear of the plate, one metal1 patch over tap and stack.

C-R differentiator and shaper
-----------------------------

- **crdiff LVS open at R1's MINUS end.** The kit's via generator centres its lower metals inside
  the TopMetal1 square. Fix: the layout's via stack paints both end metals over the footprint.
- **GDS write failed on a timestamp mismatch.** A saved crdiff.mag was loaded by the next run.
  Fix: the scripts write GDS only.
- **LU.b at the top of the shaper's bleed M1.** Its far top corner lay beyond 20 um of every
  tie (the npn rings and the taps under the bus), which signoff's DRC passed for the same
  reason as the limiter's. Fix: a tap beside the top of M1 on the raised right vss riser.
- **TM1.a at the C7 lead.** The lead left a 0.82 um TopMetal1 tab beside the plate. Fix: it
  overlaps the plate by 3 um.
- **DRC device recognition broke** (nSDB.e, CntB.h1 in every npn13G2) when the PCells' texts were
  stripped. Fix: the texts stay.
- **Extracted emitter nets renamed,** so a bench probe of the shaper's emitter node failed. Fix:
  those nets are labelled in the top cell.

- **Lopsided current pulse, PSD peak 4.2 GHz.** With 12 ohm degeneration and tau 70 to 90 ps the
  current followed the C-R's exponential tail, and the C-R charge lifted the high-impedance vbq
  node. Fix: a local 1.95 pF return capacitor on vb, the dummy C-R on outn sharing vbq,
  degeneration 7 ohm and CE Nx=8.
- **CE Vbc reached +0.30 V.** vcasc dipped 200 mV during the pulse through the cascode's Cbc and
  base current. Fix: 0.49 pF cmim on vcasc inside the shaper.

- **Shaper bench ranked the corners backwards.** A fixed 0.57 V, 100 ps erf edge gave 97 mV at
  ff_hot where the whole circuit gave 348 mV, because the real outp slope runs from 3.4 to
  8.1 mV/ps over the corners. Fix: the bench drives crdiff and the shaper from the limiter cell
  with the bench trigger, the bias cell and the real loads.
- **First monocycle after the tail 2 step 31 % short (tt), 49 % at ss_hot.** The step pushes about
  0.7 pC through C1 into vbq, which a 0.2 mA follower restores with tau near 2.5 ns. Fix: the
  follower runs at 1.6 mA. What remains at 2 ns is the limiter's own outp level, which is still
  settling and makes that edge 23 to 31 % large in the shaper bench (open).
- **CE Vce 1.57 V at ff_cold during wake-up.** The sleep clamp releases cen before the bleed runs,
  and cen rose with vcasc to 1.57 V. A wider vl-tracking clamp (MPK 16 um) did not help and pulled
  the settled vcasc down by 80 mV. Fix: a 37 fF cmim from cen to bias_enb.
- **Amplitude spread of 12.6 % in ten samples of the shaper bench.** One Nx=10 CE against one Nx=10
  replica differs by 3.7 mV, and tail 2 from the single 1:8 pair moves by about 5.5 %, which moves
  the amplitude by 11 % (block run, tail 2 lowered 5 %). Fix: CE and replica from Nx=2 cells with
  their own draws. The 1:8 pair of the bias cell still sets most of the spread (open).
- **Lobes 0.5 to 0.6 of each other.** The C-R decay (near 55 ps with the CE's input capacitance),
  vbq lifting by 40 mV during the pulse, and the slow top of the outp edge keep the current
  falling about 1.6 times slower than it rises. Larger local return capacitance, a shorter tau and
  heavier degeneration each moved the ratio by less than 0.06. Not fixed with the 109 ps outp edge (open).

- **The first monocycle after ready comes out 11 to 24 % larger than the settled one** (wake bench,
  CI run, core extracted). M8 pulls gb down before M7 has raised ga, so M4 and M5 are both off
  for about 0.3 ns, t2 falls by 0.37 V and kicks vbt through M6's gate-drain capacitance, and the
  tail current stays high while vbt recovers. Matching the dump pair's density to pair 2 only
  cut the error from 30 to 21 % in the shaper bench. A slower M8 (4.5u long) removed the kick but
  was not done when a trigger came 0.8 ns after ready at ss_hot (77 % smaller). At 1.5u the
  error spread from -8.3 to +11.0 % over the corners, and the shaper bench found no operating
  point at ss_hot in CI. Not fixed: M8 stays at 20u/0.45u (open, pending).
- **The shaper bench's operating point failed at ss_hot after M8 was lengthened.** A screen over
  M8 lengths of 0.45 to 2.0u converged at every corner for 0.45u alone. e2 floats while tail 2
  sits in the dump (and e2d once it is in pair 2), held only by leakage, so the solver's path
  turns on small changes. The same holds in sleep, where both float: the pulse bench at tt and
  -40 C (make temperature, outside CI) found no operating point. Not fixed: a bleed on e2 and
  e2d is the fix (open). The run of make temperature after the PSD measurement's fix found the
  -40 C point (262.8 mV pp), with no change to e2 or e2d.

Crossings of the ranges
-----------------------

- **Monocycle 93.6 mV pp at hot_fast_passives and jitter estimate 0.536 ps at
  cold_slow_passives** (crossings configuration, core extracted). The base pulse is the outp slope
  times the C-R time constant, and the CE's 1 ohm of degeneration turns it into a nearly
  exponential peak current, so fast passives with slow, hot transistors starve the pulse. At
  cold_slow_passives the rppd pair 1 loads give pair 1 its widest swing and gain (31.5 dB), and the
  falling EF 1 output drags e2 down by about half that swing, which starves pair 2 while outp
  crosses its threshold (5.2 mV/ps). Three attempts at different causes, each on the schematic
  and none drawn yet:

  - *CE rest current referred to temperature.* vbq rests a fixed drop (rppd RS, 45 uA) under a
    single denser replica, so the rest current rises with temperature (27 uA at ss_cold to
    154 uA at hot_fast_passives). hot_fast_passives rose from 103 to 216 mV, but the hot corners
    then get their current from the rest current rather than from the pulse, so the PSD peak fell
    from 5.58 to 4.75 GHz at ss_hot and to 4.82 GHz at hot_fast_passives. The extracted limiter
    has cost ss_hot about 0.5 GHz before, so this would miss the PSD row there. An overflow npn
    beside the cascode (peak capped at 7.7 mA at tt, fall stretched from 22.8 to 32.8 ps, no gain
    when hot) and a larger fixed rest current (29 mA and 23 mV on the falling edge at ff_cold)
    failed first. Not adopted.
  - *Pair 1 loads in rsil.* rsil's +3100 ppm/K follows VT, so pair 1's gain and swing no longer
    peak cold (24.8 to 26.9 dB over the corners). The jitter estimate fell to 0.418 ps at
    cold_slow_passives and to 0.33 ps or less at the other seven corners, and the monocycle grew
    by up to 14 % (117.5 mV at hot_fast_passives, still short), all on the schematic. Adopted
    and drawn (below). Capacitance across
    f1p and f1n (0.31 ps, but 11 % of the monocycle at tt and no sleeping operating point at
    cold_slow_high), across c1 or the inputs (slope cut as much as noise), and pair 1's tail on
    vbt (0.41 ps, first monocycle after ready 110 against 230 mV at ss_cold) were dropped.
  - *A faster outp edge.* Pair 2 driven straight from the pair 1 collectors with EF 1 removed,
    pair 1's loads on an rppd and cmim rail (vc1, 0.21 V down) so that e2 sits near 1.1 V at
    ss_cold, 139 ohm between e2 and the steering switch to hide the tail capacitance, pair 1 on
    the PTAT vbt, a 0.39 pF and 166 ohm C-R whose long time constant lets the base follow the
    swing, and 5 ohm of CE degeneration in all. On the schematic the outp edge fell to 38 to 70 ps
    (at most 50 ps at three of the eight corners), every monocycle row held at the five corners
    and the three crossings (hot_fast_passives 178 mV, PSD 4.78 to 6.6 GHz) and the jitter
    estimate was 0.18 ps or less everywhere. But it drops the first emitter-follower pair, which the
    specification's limiter must have, crdiff's time constant (61 to 87 ps) leaves the
    cr_tau_ps row at ss_cold and ss_hot, and the shaper cascode reaches Vbc 0.38 V at ff_cold. An
    ideal 4 mA tail still gave 70 ps at tt, so the tail capacitance was not the last limit. The
    remaining edge follows the 200 ps trigger, which only more gain would change, and the gain row
    caps it at 32 dB. Not adopted. A version that keeps EF 1 with the long C-R and the isolated
    tail is the next step.

- **PSD peak 4.396 GHz at cold_slow_high, and most of the amplitude lost to the limiter's
  layout.** At cold_slow_high the schematic gave 317.4 mV and 4.892 GHz with a 100.3 ps outp edge,
  the core extracted 229.7 mV and 4.396 GHz. Extracting one cell at a time (signoff sim) put the
  whole loss in the limiter (226.9 mV, 4.356 GHz, 112.4 ps), none in crdiff and the shaper (320.6 mV).
  Taking groups of wire capacitors out of the extracted limiter netlist found the cause. Without
  any wire capacitance it gave 306.6 mV. Without those on c1, f1 or outp nothing changed, without
  those on k2 it gave 258.5 mV, and without just the two couplings k2n to k2p (5.8 fF) and c2n to
  c2p (2.9 fF) 265.1 mV, 4.608 GHz and 107.7 ps. The p and n tracks ran side by side for up to
  100 um, so each coupling saw twice the signal swing and held back the cascode emitter and the
  load node while pair 2 switched. Fix: k2p and c2p moved three tracks away from k2n and c2n
  (coupling 0.8 fF and under 0.5 fF). With the rsil pair 1 loads drawn as well (2 um by 37.2 um,
  lying along the pair), the core extracted gave 283.0 mV and 4.752 GHz at cold_slow_high,
  106.8 mV at hot_fast_passives and a jitter estimate of 0.476 ps at cold_slow_passives.

- **Monocycle still 106.8 mV at hot_fast_passives.** The two remaining attempts, each with the
  core extracted unless stated:

  - *More pair 2 swing everywhere.* R6 and R7 20 % larger (schematic limiter) gave 211.3 mV there,
    but 858 mV at ff_cold with the shaper cascode's Vbc at 0.55 V, and no operating point at
    ff_hot. 9.5 % larger (drawn) gave 146.6 mV, still short, while the PSD peak at
    cold_slow_high fell to 4.593 GHz. Every pulse row is most sensitive to the swing where it
    is weakest, but the two weak cases sit at opposite ends of the temperature range.
  - *Pair 2 swing that rises with temperature.* Fix: each pair 2 load is 56 ohm of rppd in series
    with 65 ohm of rsil (120 ohm at 27 C against 114 ohm before). The tail is PTAT through an rppd,
    so the rppd share keeps the swing fixed over the passives' corner, while the rsil share lifts
    it about 13 % at 85 C and trims it about 4 % at -40 C. hot_fast_passives gave 159.8 mV, and
    cold_slow_high 260.3 mV at 4.807 GHz. The schematic of the same limiter found no operating
    point at cold_slow_high and ff_hot in the pulse bench, where the extracted one converges.

- **First monocycle after ready 22.0 % under the settled one at cold_slow_high** (wake bench in the
  crossings configuration, en phase 0.2, core extracted, signoff sim: 185.6 against 237.9 mV pp).
  There bias good meets clock edge 6, so ready comes 26.5 ns after bias_en, a clock earlier than
  at ss_cold. Two causes showed in hand runs of the exported deck with the inner nodes saved:

  - *vbt still slewing.* MPT gave vbt four times the 50 uA PTAT current, so the line slewed into
    M6 and CVBT at about 0.045 V/ns and was 15 mV low at the handover. Tail 2 then gave a pair 2
    swing 7.5 % short on the first edge. Fix: MPT and MNT three times as wide, at the same
    current density. vbt is then within 10 mV 13 ns after bias_en (25 ns before), and the
    figure fell to 4.1 % (signoff sim). The same fix moved tt from 0.26 to 4.8 % and ff_cold from
    0.48 to 5.8 % (signoff sim), because the vbt kick at the handover had been hiding the next
    cause.
  - *vbq dip at the handover.* When tail 2 steps in, outp (or outn) falls by the pair 2 swing and
    C1 pulls vbq down by about 30 mV (tt). The follower recovers it with a time constant near
    0.75 ns, and the first trigger comes 1.2 to 2.3 ns after the handover, so the base was still
    10 to 13 mV low. Doubling the follower (MF and MNF 1280 um, 3.2 mA) made it worse (66.5 % at
    cold_slow_high, 17.6 % at tt), since MF's larger gate slowed vq2 at wake. Fix: 0.15 pF from
    t2en onto vbq, which puts back most of the charge that C1 takes (0.2 pF over-compensated, with
    the first monocycle 0.9 to 2.7 % large).

  With both fixes the first monocycle is within 0.02 to 3.2 % of the settled one at the five
  corners and 0.2 to 3.3 % at the three crossings, and ready comes at most 0.07 ns later
  (signoff sim, core extracted). Active power at tt rose from 42.15 mW (clean-clone CI run) to
  43.17 mW (signoff sim).

- **Monocycle 129.2 mV at cold_fast_passives** (MOS and npn13G2 slow, passives fast, -40 C,
  2.375 V and 1.14 V; pulse bench, core extracted, signoff sim). The crossings configuration had
  taken fast passives only at 85 C. The rsil loads that mended hot_fast_passives lower pair 1's
  gain and the outp swing in the cold, and the PTAT tail 2 falls by a fifth from 27 to -40 C, so
  the swing there was 320 mV against 537 mV at hot_fast_passives (limiter bench). Tail 2 20 %
  larger everywhere (hand-edited bias netlist) gave 219 mV there, but it would raise the hot
  swing too, where the shaper's Vce has the least room (1.46 V with fast transistors, slow
  passives, 85 C and 2.625 V). A share of constant iref current would shrink the swing with
  fast passives against slow ones, since the loads follow the rppd corner and iref does not.
  Fix: three times a Vbe/R current (QV on an rppd) joins ten PTAT units in the vbt diode, which
  holds tail 2 at 85 C and adds 9 % at -40 C. cold_fast_passives gave 177.0 mV and
  hot_fast_passives 161.8 mV (signoff sim). Three faults of the first cut:

  - *QV at Vce 1.8 to 2.0 V.* Its collector sat on cv, one MV Vgs above its base (pulse bench,
    tt and cold_fast_passives). A cascode gated by vq2 let QV saturate instead (largest Vbc 0.86
    to 0.97 V in the pulse bench) and lost the operating point at ff_hot. Fix: MCV, a diode from
    cv, puts QV's Vbc near -0.16 V.
  - *No operating point at ff_cold with the diode.* The sleeping op began with NaN from a
    self-heating npn13G2: QV lacked the symbol format that passes selft=0, so it ran with
    self-heating at zero current. MSQV, a weak switch that holds cqv in sleep (between an off
    MCV and an off QV), did not converge it alone. Fix: the same format line as Q1.
  - *No operating point in the shaper configuration's bench at ff_hot* (schematic limiter,
    clean-clone CI run): the sleeping op again began with NaN, and the matrix was singular at a
    limiter dummy's base. In op-only runs of the exported deck, leaving out either sleep switch
    of the branch (MSQV or MSCV, which held cv at vss) converged it, at the other four corners
    too, and so did the pulse bench's op at ff_cold and ff_hot. Fix: MSCV is gone; cv sits a
    subthreshold MCV Vgs above cqv, which MSQV holds, so each node of the branch keeps one path
    to a rail in sleep.

Bias and level shifter
----------------------

- **The limiter bench lost its operating point at ff_hot, then at ff_cold** (CI runs) with the
  vl discharge into vss in vlreg. Its pull-up chain MPU1 to MPU5 had every gate on bias_en, so
  while awake its inner nodes sat between off devices; with one switch the ff_hot case
  converged, but ff_cold still failed. The discharge was removed. Fix: the present clamp stays
  biased while awake and only its switch MSW opens, and the limiter bench converges at all five
  corners with it.
- **PTAT current 9.7 % high.** Delta-Vbe was 58.6 mV against VT ln 8 = 53.8 mV, because the mirror
  gave Q1 about 55 uA. Fix: RW 1.20 kohm, and the 1:8 pair from repeated Nx=1 instances.
- **Regulator phase margin 53.7 degrees at ff_hot.** The feed gate pole sat too near the crossover.
  Fix: CFF 0.16 pF.
- **vl ramp 0.052 V/ns at ff_cold.** Fix: the feed limit mirror MNI 28 um.
- **vl at 1.92 V after the PTAT correction.** Fix: MPP 5.6 um.
- **No operating point in the active block bench at the hot corners** with the repeated PTAT
  instances self-heating. Fix: selft=0 on them.
- **Nodes floating in sleep** (the Q2 and QS collectors, the QS emitter leg, node x). Fix: weak
  sg13_hv ties.

- **Level shifter edge of 1 to 2 ns.** The 20:1 NMOS to PMOS ratio makes the PMOS-driven latch
  edge slow. Fix: both outputs are driven from the node that the NMOS pulls down, so a rising input
  is fast and a falling one slow (which also suits the slow release of tail 2).
- **Level shifter crowbar of 570 uA.** Large output inverters on the slowly rising latch node
  conducted through. Fix: a medium output stage and the first pull-down driven straight from the input.
- **vbn line slewed for 26 ns.** A 300 uA slave diode charged about 10 pF of sink gates. Fix: a
  12-unit slave.
- **Resistor feed and shunt clamp for vl.** An RC of about 20 ns failed the ramp limit at ff and sagged
  at ss. Fix: a current-limited feed PMOS under a series regulation loop (see doc/design.rst).
- **vl loop rang** (1.77 V, then 1.65 V) with an undegenerated sensor transistor. Fix: 2 kohm (now
  2.5 kohm) emitter resistor, crossover near 26 MHz.
- **vl ramp waited for vbn,** so vl settled 43 ns after en. Fix: the feed limit is taken from the
  iref line, the sensor's PTAT sink from its own fast line, and a half-unit copy on vbn stands in
  for the bleed during the ramp.
- **The sensor held vl near 1.2 V at wake** until its PTAT term arrived. Fix: a switch in the
  sensor's emitter leg keeps it off until the PTAT sink runs.
- **Slow gate lines at wake** (feed gate 7 ns, mirror lines 4 to 7 ns late). Fix: small kick
  capacitors from bias_enb and bias_en.
- **vl overshoot of 48 mV** at the end of the ramp. Fix: shorter feed PMOS (l=0.4u), a smaller kick
  capacitor and a 50 fF lead capacitor across the sensor's upper resistor.
- **Bias good high at vcca 0.68 V** (ff_hot, 0.85 V at ss_cold) with vddl first and vcca ramping.
  The level shift (MD, MND) collapses at low vcca, MS cannot pull nb up, and the vbn sink wins.
  Fix: a guard on the level-shifted node (MG) whose output joins nb in a NOR.
- **The guard let bias good rise at the same vcca** with a long PMOS pull-up on ng, since that
  PMOS is off under its threshold and ng sagged. Fix: an rhigh pull-up (RPG, 200 kohm), gated
  through MSG so that it draws nothing in sleep.
- **Bias good at vcca 2.03 V with vl 1.86 V** (ff_hot ramp) with a 0.2 V threshold, while the
  regulator was still in dropout, because the feed's drop during the ramp is 0.13 to 0.17 V.
  Fix: RG 10 kohm, a 0.25 V threshold.
- **Bias good 3.95 ns after bias_en at ss_cold** once wire loads were added. Taking the comparator's
  sinks from iref instead of vbn slowed the iref line and so the vl ramp (0.9 ns at tt). Fix: the
  sinks stay on vbn, a 15 fF kick from bias_enb starts nb lower, and a weak MI1 raises the NOR's
  trip (3.77 ns at ss_cold).
- **Sleep clamp onto vddl.** MCL tied vl to vddl whenever bias_enb was high, so cvl's 48 pC went
  into vddl at every sleep entry (14.7 pC in the first 100 ns at tt). Fix: MCL is gone. MSW puts
  vl on a clamp that sinks into vss through MD and charges from vcca through MPC, both referred
  to vddl through MREF, so vl sleeps 0.05 to 0.09 V over vddl and vddl gives 0.5 pC instead.
- **vl stuck under vddl after power-up in sleep** with a weak pull-up from vcca into a stack of
  two diode-connected NMOS (the first clamp tried). With vddl 1 us after vcca (idle bench), vl
  was at 0.75 V 1.4 us after vddl at ff_hot, and vddl fed it 2.6 uA through the shaper cascode's
  base-collector junction and the bias cell's vcasc clamp (MPK). The stack's level also spans
  0.98 V (ff_hot) to 1.46 V (ss_cold) at 30 nA, and under about 1.2 V at ff_hot vddl draws
  current again. Fix: a clamp referred to vddl with a strong charger from vcca (MPC).
- **Clamp still charging in the idle window.** A source follower from vcca with its gate one
  Vgs over vddl approaches its level exponentially, so 1.4 us after vddl it still drew 11 uA at
  ff_hot. With an NMOS switch (gate on bias_enb) the clamp node could not rise over vcca minus
  Vth, which held the discharge to about 8 uA. Fix: a PMOS switch, and MPC gated by MD's own
  current through the 1:8 mirror MMD, MMO against MPG, so it stays fully on until the level.
- **pd_current 1.48 uA at ff_hot** with MSW 4 um and MPC 10 um. vl lagged the clamp node by
  0.3 V through the switch, so cvl was still charging in the bench's window. Fix: both 20 um,
  0.81 uA.
- **vl at 1.959 V after a slow vcca ramp** (ff_hot, vddl first, en high), against 2.004 V after a
  normal wake at the same corner, with the former vlreg too. ku sits at 2.40 V and vq2 at 1.51 V
  in that state. Open: the bias cell needs its state after a slow supply ramp checked.

- **Tail shifter's done reported t2en, not the handover.** Fix: the done stage takes a new input
  fb, the limiter's t2done (ga high and gb under about 0.8 V) for the tail shifter and bias_en
  for the bias shifter, so ready follows the finished handover.

Whole circuit
-------------

- **No monocycle at all.** When the tails come on, outp and outn step down by about 1 V together,
  and through both C-R networks they pulled the shared vbq to -0.28 V, which the 3.75 uA replica
  recharges over hundreds of ns. With vbq held stiff the circuit makes 202 mV pp monocycles.
  Fix: vbq becomes a buffered, low-impedance line.
- **Cascode saturated during wake** (Vbc +0.65 V). vcasc came up before vl, as planned against
  DR12, but then sat 0.6 V above the coil supply. Fix: vcasc follows vl during the ramp.
- **Bias devices over 1.5 V in power-down.** The PTAT cell's Q2 (2.5 V) and the regulator's error
  transistor (2.1 V with vddl still off) had their collectors pulled to vcca through their loads.
- **Monocycle ahead of the trigger crossing.** The limiter switches before the bench trigger reaches
  its midpoint, so the negative lobe peaked 39 ps after the crossing and a window opened at the crossing
  cut it. Fix: the edge windows of the measurement open 0.5 ns before the crossing.

- **No run at ss_cold (open).** The operating point of the sleeping circuit at -40 C does not
  converge ("timestep too small" in the transient's operating point), so the pulse and wake benches
  give no figure there. Ramping both supplies from 0 V over 4 ns lets the operating point converge,
  but the first time point then stalls on the PTAT cell's diode-connected npn13G2 at zero current.
  Not fixed; the rows stand in the pending list.

- **Wake-up at ss_cold: ready a clock late (open).** With en 0.2 ns after a clock edge, bias good
  rises 9.4 ns after bias_en (32.0 ns), misses clock edge 6 by about 1 ns, and ready follows at
  54.3 ns (wake 43.1 ns, 40.7 ns with en 2.6 ns after the edge). The wake-up is set by settling,
  not by the sequencer: vl ramps at about 32 mV/ns (a faster ramp raises the quiet output through
  cout) and vbq needs about 27 ns after bias_en, while en to bias_en takes 11.4 ns of the 40.
  Four attempts, each at a different cause (wake bench, core extracted, signoff sim):

  - wake_cycles 1, one clock less after bias good. ready came at 43.8 ns at tt and 49.3 ns at
    ss_cold, but the first monocycle at tt was 26.8 % off, since vbq and vl were still settling
    (vbq 11 mV high at 44 ns), and at ss_cold bias good dropped after the rewake, taking ready
    down once.
  - vl held at 1.40 V in sleep instead of vddl (a bench-side source in place of the clamp's
    vddl). vl reached 1.95 V 7 ns earlier, but bias good still rose at 31.96 ns, since it waits
    for vbn (0.81 V of 0.85 V at 32 ns), so wake stayed 43.1 ns.
  - A 0.6 pF kick from bias_en onto vbn. vbn reached 0.77 V 3 ns earlier and bias good rose at
    30.24 ns, so ready came a clock earlier (wake 38.1 ns), but the first monocycle after ready
    was 79 % off, since the handover then falls before vl and vbq have settled. Removed.
  - Ready from the finished handover, with the tail shifter's done from t2done (the limiter
    notes). It removed the answered pre-ready edge, and the first monocycle at ss_cold is now
    9.2 % off with the vl clamp referred to vddl (10.9 % with vl slept at vddl), but the 3.3 ns
    from the clock edge to ready at ss_cold is part of the 40.

  What is left is a vl and vbq start-up that settles in about 20 ns at -40 C without a larger
  step on the output, or an enable path that starts the bias before the synchroniser's second
  flop. The row stands in the pending list with these figures.

- **First monocycle 68 % small with vddl first (open).** With vddl up, en high and vcca ramping
  over 1 us, bias good lets ready rise with vcca at 2.24 V (ff_hot), and the amplitude follows
  vcca (233 mV at 2.24 V, 741 mV at 2.60 V), so the first monocycle is far under the one after
  vcca is up (wake bench, core extracted, clean-clone CI run). With the trigger's common mode
  tied to the final vdd the figure was 53.9 %; the bench now follows vcca, as the datasheet gives
  the input. Not fixed; the row stands in the pending list.

Benches
-------

- **The wake bench answered no trigger at ready.** With the trigger restarted at ready by the
  bench, the first edge came 0.1 ns after ready and gave 2.3 mV (tt, old handover): ready rose
  before tail 2 was steered in. The earlier bench never put a trigger there. Fix: ready follows
  the finished handover (see the limiter notes).
- **The trigger source stopped the run at the first ready** ("timestep too small" on the enable
  source) when it switched on hard ternaries. Fix: every switch of the bench's timing sources is
  a tanh step, the latching counters are pinned to zero for the operating point with ``.ic``, and
  every ``pwl()`` argument is clamped, since ngspice extrapolates past the last point (en reached
  600 V in one run).
- **A 7 ps window over each judged edge cost more than it saved.** Each PWL corner is a
  breakpoint, so the windows held the pulse bench at 15,000 points. Fix: a 20 ps bound over the
  whole run, within 0.4 % of the windowed figures at tt.

- **The wake bench's fixed pre-ready trigger reached pair 2 at ss_cold.** Its 50 MHz train ran on
  past the expected ready edge, so once ready came a clock late a rising edge fell into the
  handover and gave 135 mV before ready. Fix: the train is two periods that end with a falling
  edge 2.6 ns before clock edge 8, the earliest that can raise tail2_en, and stays low after it.
- **The wake bench put the macro to sleep 24 ns after ready.** A braced sum inside a B-source
  expression (``v(st) - {t_drop + 8}``) is pasted without parentheses, so it read
  ``v(st) - 32 + 8``. Fix: ``v(st) - ({t_drop} + 8)``. A ``pwl()`` table in a B-source takes
  literal points only, so the enable drop is written against ``v(st) - {t_drop}``.

- **The shaper bench found no operating point at some corners.** The bench started with
  the bias awake, and the operating point stalls on the PTAT diode Q1A, whose VBIC model returns
  NaN on the way: at ss_cold with the extracted limiter (signoff/maypulse.toml, and so the model
  bench's block run), and at ss_hot, ff_cold and ff_hot with the schematic limiter
  (signoff/shaper.toml), on this tree and on the one before the vl clamp moved. A node guess for
  bq and vbn and ``rshunt=1e12`` did not help; ``gmin=1e-10`` found ss_cold (6.84 mA, 28.5 ps)
  but lost ff_hot, also with ``itl1=1000``, and the schematic-limiter runs at ss_hot, ff_cold and
  ff_hot. Starting the bench asleep and waking the bias, as the whole-circuit benches do, would
  double its 28 ns. The options were taken out again, and the rows that read the bench there
  stand in the pending list. With MPT and MNT three times as wide (wake-up at cold_slow_high,
  above) the extracted-limiter bench lost tt and found ss_cold, and the schematic-limiter bench
  found ss_hot. ``rshunt=1e12`` in the deck then found all five corners with the extracted
  limiter and every corner but ff_cold with the schematic limiter (signoff sim, one run a
  corner), so the deck kept it. With the present limiter it lost ss_hot and ff_hot with the
  extracted limiter, KLU found those but lost ff_hot with the schematic limiter, and starting
  guesses at the tt values for 18 bias nodes found those and lost tt. The awake operating point
  also holds ku at 0 V, where the woken bias holds it near 1.7 V. Fix: the bench starts asleep,
  enables the bias at 0.1 ns and steers tail 2 in at 33 ns, so it runs 60 ns instead of 28 ns,
  and the quiescent current is read in the same transient after a last base-line step. bias_en
  comes through the macro's level shifter, because an ideal 0.1 ns edge kicked ku higher, and
  at ff_hot MUP then conducted and lifted vbq by 37 mV (collector current peak 25.0 against
  17.7 mA, signoff sim); through the level shifter the woken vbq matches the whole circuit's.
- **The vddl-first wake run at ss_cold did not finish in 30 minutes** (clean-clone CI run). The
  200 MHz clock runs through the whole 1 us vcca ramp, at about 15 time points a nanosecond,
  and the run at -40 C is slower still. A clock source without breakpoints saved only 15 % of
  the points over 300 ns. Not fixed: the vddl-first rows run at ff_hot, and ss_cold stands in
  the pending list.

- **The idle bench stopped at "More than 99 function calls to par()".** The repeated instances put
  140 par() measures in its two probe files. Fix: parallel devices share one measure, and each
  Vce and Vbc is a B-source node that a plain measure reads.
- **The pulse bench hid the first edge after ready.** It judged amplitude on settled edges only.
  Fix: every rising edge after ready counts, and the output's level just before an edge is taken
  off before the 10 % points and the PSD.
- **The PSD peak was read after the window's mean was taken out.** psd_peak subtracted the mean
  of its own 2 ns window from an output whose level before the edge was already off. A monocycle
  has a net area over that window (a window mean of -1.22 to -1.25 mV on each edge at
  cold_slow_high, in the clean-clone CI run after the fix), and taking it out moved the peak up,
  to 4.523 GHz in the run before the fix against the 4.407 GHz of the FFT of the first monocycle
  after ready itself (4.47 GHz on the later edges), so the crossings configuration read the row
  met. The only
  test used an ideal monocycle, whose area is zero. Fix: the FFT takes the output against its
  level before the edge as it is, and the tests compare monocycles with unequal lobes and a
  Gaussian pulse with their own Fourier sums. PSD figures in the older notes on this page were
  taken the earlier way.

- **Measures of par() expressions failed** under a `.save` list, since ngspice keeps only the saved
  vectors. Fix: the headroom benches save every node.
- **The reference current flowed the wrong way** in the jitter bench (the source was drawn from the
  iref pin to ground), so the limiter was unbiased and the gain read -209 dB. Fix: the source feeds the
  pin from vcca.
- **Noise band one point short.** A decade sweep to 20 GHz stops at 19.95 GHz. Fix: the sweep runs
  to 21 GHz, and the integration interpolates at the band edges.
- **Measure names shadowed node names** (a result named vl hid the node vector vl). Fix: result names
  carry a suffix.
- **A planted-fault build failed in CI** with FileNotFoundError for
  /tmp/bondpad_code_pre.py. The kit's KLayout PCell library writes that fixed name in the temporary
  folder and deletes it as it loads, so two layout builds running at once (the planted faults'
  copies) raced on it. Fix: each device build runs KLayout with a temporary folder of its own
  (layout/common.tcl).

Sequencer
---------

- **A trigger between tail2_en and ready fired a monocycle before ready.** tail2_en led ready by
  one clock. Fix: one flop steers tail 2 in, and ready is that flop's output ANDed with the level
  shifter's own copy of t2en brought back to vddl, so ready rises about 1 ns after its clock edge,
  once tail 2 is steered.
- **21.1 uA from vddl in sleep with the clock running** (ff_hot, sequencer and both level
  shifters). Every flop was held in reset but still clocked, and the kit's Liberty gives about
  0.0216 pJ a cycle for each. Fix: the clock is gated inside the sequencer, held high while en is
  low (gclk = clk | ~en), so no flop is clocked in sleep.
- **Synthesis put clk on the inverted input of a nand2b.** Written as clk | ~en, the gate became
  one sg13g2_nand2b_1 with clk on A_N, whose internal inverter toggles every cycle in sleep
  (about 0.007 pJ a cycle in the fast Liberty, over 1 uA at 200 MHz). Fix: the RTL instantiates
  sg13g2_or2_1 with clk on A and ~en on B, and the output stage holds still while A toggles.
- **ready rose with vcca at 0.70 V** when vddl came first with en high, because the count ran on
  vddl alone. Fix: a bias good from the vcca side is synchronised on the gated clock, the count
  runs only while it is high, and a drop restarts the count and takes tail 2 out again.
- **The flow's timer found bias_good's synchroniser stage unconstrained.** A max delay from an
  unclocked input does not make the D pin a constrained endpoint. Fix: the input delay names clk,
  and the 2 ns bound replaces the clocked check.

Model
-----

- **The ringing term stood in for the main lobe.** With the ringing free to start before the zero
  crossing at up to 14 GHz and 20 ps decay, the fit put a 206 mV, 14 GHz term under the monocycle
  at tt, and the model's peak-to-peak came out 3.3 % above the block run's. Limiting the grid
  left a step where the ringing's cosine part started. Fix: the unequal lobes are carried by
  f(t) itself (a lead and a trail sigma, ratio 0.56 at tt), the ringing is a sine that starts from
  zero, and the shape is scaled to the measured peak-to-peak (rms residual 1.0 % of the peak).
- **A line on a band edge was split between two 1 MHz bands**, which read 3 dB low or not at all
  (the test's 6 GHz line fell on the edge of two fixed bands). Fix: a 1 MHz band is centred on
  every bin of the periodogram.

CI
--

- **CI printed 0 CPU-min.** ``times`` ran inside a command substitution, so it reported the
  subshell's own children. Fix: ``times`` writes to a file from the script's shell. The run
  before the fix took 126.9 min user and 0.9 min system time by ``time`` around ``.ci/run``.
- **CI failed on a time-out.** The early-trigger wake runs took up to 27 minutes at ss_cold with
  the 7 ps step bound, against 30 minutes allowed for one run, and the CI machine was slower.
  A 50 ps bound ran at tt in 313 s against 846 s, but stopped on a timestep error at ff_hot.
  Fix: the wake bench's step is bounded at 20 ps and otherwise set by the truncation error
  (amplitudes within 0.6 % of the 7 ps bound at tt).

