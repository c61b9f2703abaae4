# maypulse

maypulse is a hard-macro impulse-radio UWB transmitter front end on IHP SG13G2. Each rising trigger
edge becomes one Gaussian first-derivative monocycle (sigma near 25 ps, negative lobe first) into a
50 ohm antenna port. A two-stage npn13G2 limiter squares the CML trigger, a C-R network turns its
rising edge into a short base pulse, and a degenerated npn13G2 with a cascode switches a current
pulse of about 10 mA into a coil. The coil voltage reaches the antenna through a MIM capacitor. The
macro sleeps between bursts and wakes through a clocked sequencer in 34 to 43 ns.

```
trig_p/n ──► limiter ──► crdiff ──► shaper ──► coil + cout ──► out (50 ohm)
 (CML)     2 x (pair+EF)  (cmim,rppd) (CE+cascode)   (off core)
               ▲    ▲ t2en             ▲  ▲ vl (2.0 V), vcasc
   iref ──► bias (mirrors, tail 2 PTAT + Vbe/R, buffered vbq) ──► vlreg (vl series regulator)
               ▲ bias_en
 en, clk, wake_cycles ──► sequencer (1.2 V) ──► lshift x2 ──► bias_en, t2en (2.5 V)
            bias_good ◄──── biasgood (vl below vcca - 0.25 V, bias running)
                 ready ◄──── AND ◄── t2done (handover finished) back on vddl
```

## Results

Every row of the specification and of the project, with its limit and its worst figure over the
five corners (tt 2.5 V 1.2 V 27 C; ss_cold, ss_hot 2.375 V 1.14 V; ff_cold, ff_hot 2.625 V
1.26 V; cold -40 C, hot 85 C). The limiter, crdiff and the shaper are drawn, so every bench that
holds them simulates their extracted netlists; bias, vlreg, lshift and the sequencer are
schematic. Figures are from one `.ci/run` of this tree on a clean clone with an empty HOME
(`signoff run` on every configuration); the table is written from that run by
`python/results_table.py`. signoff labels a whole-circuit run "schematic" while any cell in it
is, so the Source column says where the drawn core was extracted. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the ports, the operating conditions, the spectrum
against the FCC mask, the area and the main curves. Rows that are not
met everywhere, and parts not built, are listed in [signoff/pending](signoff/pending) and printed
by CI.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function_tt | at most 0 | 0 | tt | whole circuit, core extracted | met |
| function | at most 0 | 0 | tt | whole circuit, core extracted | met |
| function_mismatch | at most 0 | 0 | tt sample 1 | whole circuit, core extracted | met |
| amp_rise | at least 150 mV | 254.91 mV | ss_cold | whole circuit, core extracted | met |
| amp_rise_mismatch | at least 150 mV | 323.05 mV | tt sample 10 | whole circuit, core extracted | met |
| amp_rise_stretch | at least 250 mV | 254.91 mV | ss_cold | whole circuit, core extracted | met (stretch) |
| amp_fall | at most 15 mV | 4.4 mV | ff_cold | whole circuit, core extracted | met |
| amp_fall_mismatch | at most 15 mV | 4.3 mV | tt sample 6 | whole circuit, core extracted | met |
| duration | at least 100, at most 220 ps | 121.45 ps | ff_hot | whole circuit, core extracted | met |
| psd_peak | at least 4.5, at most 8 GHz | 4.992 GHz | ss_cold | whole circuit, core extracted | met |
| vce_active | at most 1.5 V | 1.2979 V | ss_cold | whole circuit, core extracted | met |
| vce_wake | at most 1.5 V | 1.4269 V | tt | whole circuit with the sequencer, core extracted | met |
| vce_idle | at most 1.5 V | 1.26 V | ff_cold | whole circuit, core extracted | met |
| wake_time | at most 40 ns | 43.153 ns | ss_cold en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | missed |
| wake_time_stretch | at most 25 ns | 43.153 ns | ss_cold en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | missed (stretch) |
| wake_first_pulse | at most 10 % | 4.34 % | ss_hot en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | met |
| wake_quiet | at most 15 mV | 9.318 mV | ff_hot en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | met |
| pd_current | at most 2 uA | 0.80144 uA | ff_hot | whole circuit, core extracted | met |
| active_power | at most 50 mW | 43.694 mW | tt | whole circuit, core extracted | met |
| jitter | at most 0.5 ps | 0.3177 ps | ss_cold | .noise estimate, core extracted | met |
| vl_loop_phase_margin | at least 45 deg | 59.019 deg | ff_hot | vl loop (Tian), schematic | met |
| vl_loop_gain_margin | at least 10 dB | 19.604 dB | ff_hot | vl loop (Tian), schematic | met |
| model_agreement | at most 10 % | 1.11 % | ff_cold | model against the whole circuit, core extracted | met |
| logic_bench | at most 0 | 0 | tt | RTL in Icarus | met |
| logic_reset | at most 0 | 0 | tt | RTL in Icarus | met |
| flow_setup_slack | at least 0 ns | 0.6037 ns | tt | OpenROAD flow, routed database | met |
| flow_hold_slack | at least 0 ns | 0.063 ns | tt | OpenROAD flow, routed database | met |
| flow_violations | at most 0 | 0 | tt | OpenROAD flow, routed database | met |
| wake_quiet_all | at most 15 mV | 9.309 mV | ff_hot | whole circuit with the sequencer, core extracted | met |
| wake_quiet_aim | at most 10 mV | 9.309 mV | ff_hot | whole circuit with the sequencer, core extracted | met (stretch) |
| wake_first_pulse_aim | at most 5 % | 4.34 % | ss_hot en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | met (stretch) |
| vce_wake_phases | at most 1.5 V | 1.3004 V | ff_hot en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | met |
| vce_vcca_ramp | at most 1.5 V | 1.1566 V | ss_cold | whole circuit, core extracted | met |
| wake_vddl_first_pulse | at most 10 % | 60.273 % | ff_hot en_phase_ns=-1040 | whole circuit with the sequencer, core extracted | missed |
| wake_vddl_first_quiet | at most 15 mV | 2.401 mV | ff_hot en_phase_ns=-1040 | whole circuit with the sequencer, core extracted | met |
| shaper_peak | at least 8, at most 12 mA | 16.549 mA | ff_cold | limiter, C-R and shaper, core extracted | missed |
| shaper_sigma | at least 21, at most 30 ps | 18.719 ps | ff_cold | limiter, C-R and shaper, core extracted | missed |

Rows of the drawn cells' own configurations (extracted layout, zero DRC errors, LVS match):

| Configuration | Row | Limit | Figures over the five corners |
|---|---|---|---|
| signoff/limiter.toml | limiter_gain_db | 21 to 32 dB | 24.85 (ss_cold) to 27.65 dB (ff_hot) |
| signoff/crdiff.toml | cr_tau_ps | 40 to 75 ps | 51.7 (ff_hot) to 72.9 ps (ss_cold) |
| signoff/shaper.toml | shaper_ipk | 6 to 19 mA | 9.74 (ss_cold) to 18.38 mA (ff_cold) |

Rows of the crossings configuration (`signoff/crossings.toml`), the monocycle, jitter and wake rows
at four crossings of the specification's ranges that the five corners leave out:
hot_fast_passives (ss MOS, npn13G2 wcs, rppd and cap_cmim bcs, 85 C, 2.375 V and 1.14 V),
cold_fast_passives (the same at -40 C), cold_slow_high (ss MOS, npn13G2 and passives wcs, -40 C, 2.625 V and 1.26 V) and
cold_slow_passives (ff MOS, npn13G2 bcs, passives wcs, -40 C, 2.625 V and 1.26 V). The table
is written by `python/results_table.py` from the same CI run.

| Row | Limit | Worst figure | Where | Source | Status |
|---|---|---|---|---|---|
| function | at most 0 | 0 | hot_fast_passives | whole circuit, core extracted | met |
| amp_rise | at least 150 mV | 161.68 mV | hot_fast_passives | whole circuit, core extracted | met |
| amp_fall | at most 15 mV | 5.25 mV | cold_slow_passives | whole circuit, core extracted | met |
| duration | at least 100, at most 220 ps | 136.3 ps | cold_fast_passives | whole circuit, core extracted | met |
| psd_peak | at least 4.5, at most 8 GHz | 4.76 GHz | cold_slow_high | whole circuit, core extracted | met |
| vce_active | at most 1.5 V | 1.2997 V | cold_fast_passives | whole circuit, core extracted | met |
| jitter | at most 0.5 ps | 0.4469 ps | cold_slow_passives | .noise estimate, core extracted | met |
| wake_time | at most 40 ns | 43.696 ns | hot_fast_passives en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | missed |
| wake_first_pulse | at most 10 % | 5.142 % | hot_fast_passives en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | met |
| wake_quiet | at most 15 mV | 8.625 mV | cold_slow_passives en_phase_ns=0.2 | whole circuit with the sequencer, core extracted | met |

The one miss, wake_time at hot_fast_passives and cold_fast_passives, stands in signoff/pending.
The amplitude, PSD and jitter rows there were met by the limiter's rsil loads and its layout,
and at cold_fast_passives by a Vbe/R share of tail 2, with the attempts in
[doc/failures.rst](doc/failures.rst).

Planted faults, each caught in the same run: the regulator's kick capacitor drawn ten times too
long (vl_loop_phase_margin fails), crdiff's R1 via stack left out (LVS fails), C1 entered twice
too large in the schematic and the layout (cr_tau_ps fails), and the sequencer's counter compared
before its increment (logic_bench fails).

The 200-sample Monte Carlo run of the pulse bench at tt (`make montecarlo`, outside CI) is in
[doc/montecarlo.rst](doc/montecarlo.rst). It ran before the limiter was drawn (crdiff and the
shaper extracted): 0 failing samples, amplitude 400 mV mean, 54 mV sigma, 261 mV least.

## Use

Two commands do all the set-up and checking:

```
make          # Python venv, netlists from xschem, the sequencer netlist, the drawn core, the pulse bench at tt and its plots
make check    # build, the Python tests, the latch-up tie check of the drawn core, and signoff run on every configuration in signoff/
```

`make check` needs `signoff`, the project's sign-off tool, on PATH, with ngspice, xschem, Yosys,
Magic, Netgen, KLayout, Icarus Verilog and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line
reads SIGNOFF PASS is signed off. `make` builds its own Python environment in `build/venv` from
`requirements.txt`. `.ci/run` installs the system packages it needs and runs `make check`.
`.ci/run` prints its wall time and the CPU time of every process it waited for. The run of
this tree on a clean clone with an empty HOME, alone on an 8-core machine, passed with SIGNOFF
OPEN for maypulse and crossings (every failure on the pending list) and SIGNOFF PASS for
limiter, crdiff and shaper. It took 3339 s (56 min) and 280 CPU-min, over the budget's
25 minutes and 150 CPU-min. The maypulse configuration's rows took 2499 s, with its one
vddl-first wake run (vcca ramping over 1 us with the 200 MHz clock running) the longest at
1348 s of ngspice time.
The shaper bench runs 60 ns from sleep in 15 runs over three configurations. The clean-clone
runs before the ties of LU.b took 2702 s and 225 CPU-min, and before the Vbe/R share of
tail 2 4086 s and 364 CPU-min. This stands in
signoff/pending.

The kit's rule LU.b asks that every part of N+Activ in PWell lie within 20 um of a
pSD-PWell tie. The kit's KLayout deck, which signoff runs, passes a whole shape of N+Activ once
any part of it comes that near a tie, so a tall nmos with ties at its foot passes there.
`make latchup` (part of `make check`) holds every part to the rule with `tools/latchup.py`,
and fails on any part left beyond 20 um of a tie.

Runs too long for CI are make targets: `make montecarlo` (200 mismatch samples),
`make crossings` (the block benches at the crossings of the ranges that the corners leave out),
`make temperature` (the pulse bench at tt from -40 to 85 C) and `make spectrum` (the model's
parameters at tt and a 400-pulse train against the FCC indoor mask). `make datasheet` draws the
datasheet's curves from the last `signoff run` and the temperature run. Their results are in
[doc/datasheet.rst](doc/datasheet.rst).

## Known issues

Rules of the kit or of the project that signoff does not show, and that the design misses, are
listed here by name with their figure. None stands now. `limiter:drc:limiter/LU.b` and
`shaper:drc:shaper/LU.b` (parts of N+Activ beyond 20 um of a tie) give 0 parts in
`make latchup` on this tree: the limiter has a second row of ties over its nmos row, and the
shaper a tie beside the top of its bleed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `limiter`, `crdiff`, `shaper`, `bias`, `vlreg`, `lshift`, `biasgood` (schematic and symbol) |
| `spice/` | The hand-written top, `maypulse.spice` |
| `layout/` | Magic Tcl scripts of the drawn core (`limiter`, `crdiff`, `shaper`), the kit PCell step and the plot script |
| `rtl/` | The wake-up sequencer in SystemVerilog |
| `tools/` | Yosys script and the generator that writes the sequencer over the kit's standard-cell netlists; the npn13G2 headroom probe generator; the latch-up tie check of the drawn cells (`latchup.py`) |
| `model/` | The error-and-noise model (`maypulse_model`: monocycle, trains, spectrum and the FCC mask) and its command bench |
| `flow/` | The sequencer's OpenROAD flow script, its configuration, SDC and timing script |
| `tb/` | ngspice benches: pulse, wake, idle, power, jitter, shaper, limiter, crdiff, loop; the crossing and temperature corners; the sequencer's SystemVerilog testbench and reset test (`tb/logic/`) |
| `python/` | Measurements run after the benches (function check, duration, PSD, lobes, edges, jitter), the logic bench's runner, the Monte Carlo summary, the results table and the plot scripts |
| `tests/` | Tests of the measurements (inputs in `tests/cases/`) and the planted faults (`tests/faults/`) |
| `doc/` | The datasheet, design notes, the model notes, the review table, the failure notes, the Monte Carlo page and the plots |
| `signoff/` | The configurations (`maypulse` and `crossings` of kind models, `limiter`, `crdiff`, `shaper` of kind analog), the leaf cells that maypulse and crossings share (`cells.inc`), the copy of the locked limits and the pending list |

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| vcca | supply | 2.375 to 2.625 V | Analog supply |
| vddl | supply | 1.14 to 1.26 V | Logic supply; either supply may come up first |
| vss | ground | | One ground for both domains |
| trig_p, trig_n | in | vcca | Trigger, DC-coupled CML, 300 mV pp differential, common mode vcca - 0.45 V; each edge a linear ramp of 200 ps from 0 to 100 % (160 ps from 10 to 90 %); slower edges fail rows at the cold corners (datasheet, Operating conditions) |
| iref | in | vcca | 50 uA into a diode-connected master, off in sleep; the wake-up figures hold with no capacitance added at the pin, and 0.2 pF there takes the wake-up past 40 ns at tt and ss_hot (datasheet, Operating conditions) |
| en | in | vddl | Enable, asynchronous; low clears the sequencer at once |
| clk | in | vddl | 200 MHz; it may run in sleep, where the macro gates it |
| wake_cycles_0..2 | in | vddl | Static; clock cycles of the synchronised bias good before tail 2 is steered in (the benches use 2) |
| ready | out | vddl | Triggers are answered from here on, one at once included; it rises once the tail 2 handover has finished, 2.8 ns after its clock edge at tt |
| out | out | | To the 50 ohm antenna port, AC-coupled through cout |

## Plots

The monocycle and its PSD at tt are written by `make` to `doc/plots/` (generated by
`python/plot_pulse.py` from the pulse bench, the last rising edge, against the output's level
before that edge, as the datasheet defines the figures), and so are the layouts of the drawn
cells (`layout/plot.py`). The plots here are from `make` on a clean clone of this tree.

![monocycle](doc/plots/monocycle.png) ![PSD](doc/plots/psd.png)

![limiter](doc/plots/limiter_layout.png)
![crdiff](doc/plots/crdiff_layout.png) ![shaper](doc/plots/shaper_layout.png)
