maypulse wake bench: power-down to ready, first monocycle on a trigger right after ready, quiet output, a 1 ns enable drop and sleep entry
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/probes_top.sp
.option method=gear reltol=1e-4

* A negative en_phase_ns puts en high before vcca: vddl is up, vcca ramps from 0 over 1 us, and
* ready must wait for the analog side. The rows' phases wake the circuit with both supplies up.
.param en_phase_ns=-1040
.param vddl_first={en_phase_ns < 0 ? 1 : 0}
.param t_up={vddl_first ? 1.05u : 0} v_start={vddl_first ? 0 : vdd}
.param t_ramp0={vddl_first ? 50n : 1n} t_ramp1={vddl_first ? 1.05u : 2n}
.param tclk=5n t_edge0={t_up+1.025n} t_en={t_edge0+2*tclk+en_phase_ns*1n}
.param t_stop={t_up+200n}
.param ready_level={vddl/2}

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
* Sleep entry: 12 ns after the answered trigger of the rewake.
Bsl 0 sl I = 1m*max(step(v(st) - 60, 0.1)*step(v(tr) - 12, 0.1), step(v(sl) - 0.05, 5m))
Csl sl 0 1p
Rsl sl 0 1T
* The counters are latches of their own, so the operating point is pinned at zero.
.ic v(st)=0 v(tr)=0 v(sl)=0

* ENABLE
* en rises at t_en, drops for 1 ns 52 ns after the first ready (2 ns after the third trigger
* after it falls), and falls for good at sleep entry. iref follows en, as the chip's reference does.
Venp enp 0 PWL(0 0 {t_en - 50p} 0 {t_en + 50p} 1)
Bens en_s 0 V = {vddl}*(step(v(st) - 0.05, 5m)*pwl(min(max(v(st), 51), 54), 51, 1, 51.95, 1, 52.05, 0, 52.95, 0, 53.05, 1, 54, 1)*pwl(min(v(sl), 1), 0, 1, 0.1, 0, 1, 0)
+ + step(0.05 - v(st), 5m)*v(enp))
Ren en_s en 50
Biref vcca_s iref I = 50u*v(en_s)/{vddl}*min(1, v(vcca_s)/2)

* TRIGGER: 300 mV pp differential, 200 ps edges, 50 ohm a side
* Before the first ready it runs at 50 MHz with a falling edge 2.5 ns before the ready clock edge
* and rising edges 10 ns before that (none in the vddl-first run). From ready on it restarts with a
* rising edge at ready, as a baseband that fires on ready would, every 20 ns while ready is high.
Vfix fix 0 PULSE(0 {vddl_first ? 0 : 1} {t_edge0+9*tclk-12.6n} 200p 200p 9.8n 20n)
Bs s 0 V = step(v(st) - 0.05, 5m)*step(v(ready) - {ready_level}, 50m)
+ *pwl(max(v(tr), 0) - 20*floor(max(v(tr), 0)/20), 0, 0, 0.2, 1, 10, 1, 10.2, 0, 20, 0)
+ + step(0.05 - v(st), 5m)*v(fix)
Btp tp_s 0 V = {vdd - 0.525} + 0.15*v(s)
Btn tn_s 0 V = {vdd - 0.375} - 0.15*v(s)
Rtp tp_s trig_p 50
Rtn tn_s trig_n 50

* DUT
xdut vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out maypulse
Rant out 0 50
Cready ready 0 10f

.save v(out) v(trig_p) v(trig_n) v(ready) v(en) v(vcca)

* The step is bounded at 20 ps and otherwise set by the truncation error. In the vddl-first run
* the bound is 200 ps, because its 1 us vcca ramp at 20 ps would take over 30 minutes.
.tran 20p {t_stop} 0 {vddl_first ? 200p : 20p}

.control
set num_threads=1
run
wrdata wake.txt v(out) v(trig_p,trig_n) v(ready) v(en) v(vcca)
.endc
.end
