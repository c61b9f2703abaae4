maypulse wake bench: power-down to ready, first monocycle on a trigger right after ready, quiet output, and at the default phase a 1 ns enable drop and sleep entry
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/probes_top.sp
.option method=gear reltol=1e-4

* en rises en_phase_ns after a clock edge, with both supplies up. A negative en_phase_ns puts en
* high before vcca: vddl is up, vcca ramps from 0 over 1 us, and ready must wait for the analog
* side. The default phase lies between the two of the wake rows, so no run repeats another's case.
* Only the default phase goes on to the enable drop, the rewake and sleep entry; the other runs
* stop after the settled edge, since those steps do not depend on the enable phase.
.param en_phase_ns=1.4
.param full={abs(en_phase_ns - 1.4) < 1m ? 1 : 0}
.param vddl_first={en_phase_ns < 0 ? 1 : 0}
.param t_up={vddl_first ? 1.05u : 0} v_start={vddl_first ? 0 : vdd}
.param t_ramp0={vddl_first ? 50n : 1n} t_ramp1={vddl_first ? 1.05u : 2n}
.param tclk=5n t_edge0={t_up+1.025n} t_en={t_edge0+2*tclk+en_phase_ns*1n}
.param t_stop={t_up + (full ? 190n : 90n)}
.param ready_level={vddl/2}
* Each trigger edge is a linear ramp of trig_edge_ps from 0 to 100 % (200 ps, so 160 ps from 10 to
* 90 %). ciref is capacitance added at iref, none by default.
.param trig_edge_ps=200 trig_edge_ns={trig_edge_ps*1m} trig_fall_ns={10+trig_edge_ps*1m} ciref=0

* SUPPLIES
Vcca vcca_s 0 PWL(0 {v_start} {t_ramp0} {v_start} {t_ramp1} {vdd})
Rcca vcca_s vcca 1
Vddl vddl_s 0 {vddl}
Rddl vddl_s vddl 1

* CLOCK AND WAKE COUNT
* The clock runs from the start, in sleep too; its rising edges sit at t_up + 1.025 ns + 5 ns k.
Vclk clk_s 0 PULSE(0 {vddl} 1n 50p 50p 2.45n 5n)
Rclk clk_s clk 50
Rwc0 wc0 0 1k
Rwc1 vddl wc1 1k
Rwc2 wc2 0 1k

* TIME SINCE READY
* st counts from the first ready on and never stops; tr counts from the latest rise of ready and
* is cleared while ready is low. Both read 1 V per ns. Every switch here is a smooth step, because
* a hard one stopped the run on a timestep error at the first ready. ngspice extrapolates pwl()
* past its last point, so every argument is clamped to the table.
.func step(x, width) {0.5*(1 + tanh(x/width))}
Bst 0 st I = 1m*max(step(v(ready) - {ready_level}, 50m), step(v(st) - 0.05, 5m))
Cst st 0 1p
Rst st 0 1T
Btr 0 tr I = 1m*step(v(ready) - {ready_level}, 50m) - 10m*v(tr)*step({ready_level} - v(ready), 50m)
Ctr tr 0 1p
Rtr tr 0 1T
* Sleep entry: 12 ns after the answered trigger of the rewake. A braced sum inside a B-source
* expression is pasted without parentheses, so it is written out here.
Bsl 0 sl I = 1m*max(step(v(st) - ({t_drop} + 8), 0.1)*step(v(tr) - 12, 0.1), step(v(sl) - 0.05, 5m))
Csl sl 0 1p
Rsl sl 0 1T
* The counters are latches of their own, so the operating point is pinned at zero.
.ic v(st)=0 v(tr)=0 v(sl)=0

* ENABLE
* en rises at t_en. At the default phase it drops for 1 ns 32 ns after the first ready (2 ns after
* the second trigger after it falls) and falls for good at sleep entry. iref follows en, as the
* chip's reference does.
.param t_drop=32
Venp enp 0 PWL(0 0 {t_en - 50p} 0 {t_en + 50p} 1)
Bens en_s 0 V = {vddl}*(step(v(st) - 0.05, 5m)*({full}*pwl(min(max(v(st) - {t_drop}, -1), 2), -1, 1, -0.05, 1,
+ 0.05, 0, 0.95, 0, 1.05, 1, 2, 1)*pwl(min(v(sl), 1), 0, 1, 0.1, 0, 1, 0) + (1 - {full}))
+ + step(0.05 - v(st), 5m)*v(enp))
Ren en_s en 50
Biref vcca_s iref I = 50u*v(en_s)/{vddl}*min(1, v(vcca_s)/2)
Ciref iref 0 {ciref}

* TRIGGER: 300 mV pp differential at vcca - 0.45 V, edges of trig_edge_ps, 50 ohm a side
* Before ready it gives two 50 MHz periods, the last falling edge 2.6 ns before clock edge 8, the
* earliest edge that can raise tail2_en (fast corners, wake_cycles 2), and nothing after it, so that
* no trigger falls into the handover at a slow corner (none in the vddl-first run). From ready on it
* restarts with a rising edge at ready, as a baseband that fires on ready would, every 20 ns while
* ready is high.
.param t_fix={t_edge0+8*tclk-2.6n} fix_on={vddl_first ? 0 : 1}
Vfix fix 0 PWL(0 0 {t_fix-32.5n-trig_edge_ps*1p} 0 {t_fix-32.5n} {fix_on} {t_fix-22.5n-trig_edge_ps*1p} {fix_on}
+ {t_fix-22.5n} 0 {t_fix-12.5n-trig_edge_ps*1p} 0 {t_fix-12.5n} {fix_on} {t_fix-trig_edge_ps*1p} {fix_on} {t_fix} 0)
Bs s 0 V = step(v(st) - 0.05, 5m)*step(v(ready) - {ready_level}, 50m)
+ *pwl(max(v(tr), 0) - 20*floor(max(v(tr), 0)/20), 0, 0, {trig_edge_ns}, 1, 10, 1, {trig_fall_ns}, 0, 20, 0)
+ + step(0.05 - v(st), 5m)*v(fix)
Btp tp_s 0 V = v(vcca_s) - 0.525 + 0.15*v(s)
Btn tn_s 0 V = v(vcca_s) - 0.375 - 0.15*v(s)
Rtp tp_s trig_p 50
Rtn tn_s trig_n 50

* DUT
xdut vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out maypulse
Rant out 0 50
Cready ready 0 10f

Bfull seq_full 0 V = {full}
Rfull seq_full 0 1k

.save v(out) v(trig_p) v(trig_n) v(ready) v(en) v(vcca) v(seq_full)

* The step is bounded at 100 ps and otherwise set by the truncation error, 200 ps in the
* vddl-first run with its 1 us vcca ramp.
.tran 20p {t_stop} 0 {vddl_first ? 200p : 100p}

.control
set num_threads=1
run
wrdata wake.txt v(out) v(trig_p,trig_n) v(ready) v(en) v(vcca) v(seq_full)
.endc
.end
