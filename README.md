# maypulse

maypulse is a hard-macro impulse-radio UWB transmitter front end on IHP SG13G2. Each rising trigger
edge becomes one Gaussian first-derivative monocycle (sigma near 25 ps, negative lobe first) into a
50 ohm antenna port. A two-stage npn13G2 limiter squares the CML trigger, a C-R network turns its
rising edge into a short base pulse, and a degenerated npn13G2 with a cascode switches a current
pulse of about 8 mA into a coil. The coil voltage reaches the antenna through a MIM capacitor. The
macro sleeps between bursts and wakes through a clocked sequencer in about 35 ns.

```
trig_p/n ──► limiter ──► crdiff ──► shaper ──► coil + cout ──► out (50 ohm)
 (CML)     2 x (pair+EF)  (cmim,rppd) (CE+cascode)   (off core)
               ▲    ▲ t2en             ▲  ▲ vl (2.0 V), vcasc
   iref ──► bias (mirrors, PTAT tail 2, buffered vbq, vl regulator, power-down switches)
               ▲ bias_en
 en, clk, wake_cycles ──► sequencer (1.2 V) ──► lshift x2 ──► bias_en, t2en (2.5 V)
                                  └──► ready
```

## Results

Every row of the specification, with its limit and the figure at the typical corner (2.5 V,
1.2 V, 27 C). All figures come from the schematic netlists of the leaf cells with estimated wire
loads; no layout is drawn yet, so no figure is extracted. Each was printed by one
`signoff run signoff/maypulse.toml` of this tree (bench named in the table).
Rows that are not met at every corner, and parts not built, are listed in
[signoff/pending](signoff/pending).

| Row | Limit | tt figure | Bench | Status at the five corners |
|---|---|---|---|---|
| function_tt | 0 edges answered wrongly | 0 | pulse | met |
| function | 0 | 0 | pulse | pending: no run at ss_cold |
| function_mismatch | 0, 10 samples | 0 in every sample | pulse | met |
| amp_rise | at least 150 mV pp | 273.1 mV | pulse | pending: no run at ss_cold (174.7 mV at ss_hot) |
| amp_rise_mismatch | at least 150 mV pp, 10 samples | 152.1 mV (worst sample) | pulse | met |
| amp_rise_stretch | at least 250 mV pp | 273.1 mV | pulse | stretch, missed at ss_hot |
| amp_fall | at most 15 mV pp | 1.83 mV | pulse | pending: no run at ss_cold |
| amp_fall_mismatch | at most 15 mV pp, 10 samples | 2.31 mV (worst sample) | pulse | met |
| duration | 100 to 220 ps | 147.4 ps | pulse | pending: no run at ss_cold |
| psd_peak | 4.5 to 8 GHz | 5.52 GHz | pulse | pending: no run at ss_cold |
| vce_active | at most 1.5 V | 1.4966 V | pulse | pending: 1.5745 V at ff_cold |
| vce_wake | at most 1.5 V | 1.5178 V | wake | pending: missed at tt |
| vce_idle | at most 1.5 V | 1.200 V | idle | met |
| wake_time | at most 40 ns | 35.0 ns | wake | pending: no run at ss_cold |
| wake_time_stretch | at most 25 ns | 35.0 ns | wake | stretch, missed |
| wake_first_pulse | at most 10 % | 1.18 % | wake | pending: 12.3 % at ss_hot |
| wake_quiet | at most 15 mV pp | 10.3 mV | wake | pending: no run at ss_cold |
| pd_current | at most 2 uA at ff_hot | 0.060 uA (0.324 uA at ff_hot) | idle | met |
| active_power | at most 50 mW at tt | 39.05 mW | power | met |
| jitter (estimate) | at most 0.5 ps | 0.319 ps | jitter | pending: 0.524 ps at ss_cold |
| model_agreement | at most 10 % | not built | | pending |
| logic_bench, logic_reset | 0 | not built | | pending |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, 0 | not built | | pending |

Project rows of our own configuration:

| Row | Limit | tt figure | Bench | Status |
|---|---|---|---|---|
| wake_early_trigger | at most 10 %, trigger 0.4 ns after the ready clock edge | 5.44 % | wake | pending: 22.3 % at ss_hot |
| wake_quiet_all | at most 15 mV pp, before ready, after a 1 ns en drop and at sleep entry | 10.3 mV | wake | pending: no run at ss_cold |
| shaper_peak | 8 to 12 mA (plan) | 6.69 mA | shaper | pending |
| shaper_sigma | 21 to 30 ps (plan) | 32.5 ps | shaper | pending |

The limiter's small-signal gain at threshold is 26.9 dB and the outp slope at the crossing 6.1 mV/ps
(jitter bench, tt, schematic). The jitter figure is an estimate: the .noise voltage at outp with the
trigger held at threshold, integrated from 10 MHz to 20 GHz, over that slope.

## Use

Two commands do all the set-up and checking:

```
make          # netlists from xschem, the sequencer netlist, the pulse bench at tt and its plots
make check    # build, the Python tests, and signoff run on every configuration in signoff/
```

`make check` needs `signoff`, the project's sign-off tool, on PATH, with ngspice, xschem and Yosys
and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed
off. `.ci/run` installs the Python packages of `requirements.txt` in `build/venv` and runs
`make check`. A whole `.ci/run` on a clean clone took 1124 s (18.7 minutes) on 8 cores, against
the 25 minutes that the plan allows; it ended SIGNOFF OPEN, with every failing item on the
pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells: `limiter`, `crdiff`, `shaper`, `bias`, `lshift` (schematic and symbol) |
| `spice/` | The hand-written top, `maypulse.spice` |
| `rtl/` | The wake-up sequencer in SystemVerilog |
| `tools/` | Yosys script and the generator that writes the sequencer over the kit's standard-cell netlists; the npn13G2 headroom probe generator |
| `tb/` | ngspice benches: pulse, wake, idle, power, jitter, shaper |
| `python/` | Measurements run after the benches (function check, duration, PSD, jitter) and the plot script |
| `tests/` | Tests of the measurements; their inputs are in `tests/cases/` |
| `doc/` | Design notes, the review table and the failure notes |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |

## Ports

| Port | Dir | Domain | Meaning |
|---|---|---|---|
| vcca | supply | 2.375 to 2.625 V | Analog supply |
| vddl | supply | 1.14 to 1.26 V | Logic supply; either supply may come up first |
| vss | ground | | One ground for both domains |
| trig_p, trig_n | in | vcca | Trigger, DC-coupled CML, 300 mV pp differential, common mode vcca - 0.45 V |
| iref | in | vcca | 50 uA into a diode-connected master, off in sleep |
| en | in | vddl | Enable, asynchronous; low clears the sequencer at once |
| clk | in | vddl | 200 MHz |
| wake_cycles_0..2 | in | vddl | Static; clock cycles from bias enable to ready (the benches use 5) |
| ready | out | vddl | Triggers are answered from here on |
| out | out | | To the 50 ohm antenna port, AC-coupled through cout |

## Plots

The monocycle and its PSD at tt are written by `make` to `doc/plots/` (generated by
`python/plot_pulse.py` from the pulse bench).

![monocycle](doc/plots/monocycle.png) ![PSD](doc/plots/psd.png)
