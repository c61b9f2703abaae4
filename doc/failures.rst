Design failures
===============

Each failure met while building the first transistor-level circuit, with its cause and fix.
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
- **outp edge 109 ps against the planned 40 ps (open).** Pair 1 stays linear over the 200 ps trigger
  edge, and the pair 2 emitter node dips across the switch and tail capacitance.

C-R differentiator and shaper
-----------------------------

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

Bias and level shifter
----------------------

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

Benches
-------

- **Measures of par() expressions failed** under a `.save` list, since ngspice keeps only the saved
  vectors. Fix: the headroom benches save every node.
- **The reference current flowed the wrong way** in the jitter bench (the source was drawn from the
  iref pin to ground), so the limiter was unbiased and the gain read -209 dB. Fix: the source feeds the
  pin from vcca.
- **Noise band one point short.** A decade sweep to 20 GHz stops at 19.95 GHz. Fix: the sweep runs
  to 21 GHz, and the integration interpolates at the band edges.
- **Measure names shadowed node names** (a result named vl hid the node vector vl). Fix: result names
  carry a suffix.
