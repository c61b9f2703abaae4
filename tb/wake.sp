maypulse wake bench: power-down to ready, first monocycle, quiet output, a 1 ns enable drop and sleep entry
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/probes_top.sp
.include $ROOT/tb/stimulus.inc

* en_phase_ns is 1.4 where a row names no phase, so no run repeats the rows' 0.2 or 2.6.
.param en_phase_ns=1.4 trig_lag_ns=2.5
* en drops for 1 ns 2 ns after the third trigger after ready falls, and for good after the next answered one.
* ready rises about 1 ns after its clock edge (tt), so a trigger with trig_lag_ns under 1.5 comes before
* ready (a negative one in the clock period before it) and the first one after ready comes 20 ns later.
.param t_late={trig_lag_ns < 1.5 ? 20n : 0}
.param t_drop={t_edge0+9*tclk+trig_lag_ns*1n+52n+t_late} t_sleep={t_drop+60n}

* DUT
xdut vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out maypulse
Rant out 0 50
Ven en_s 0 PWL(0 0 {t_en - 50p} 0 {t_en + 50p} {vddl} {t_drop - 50p} {vddl} {t_drop + 50p} 0
+ {t_drop + 950p} 0 {t_drop + 1050p} {vddl} {t_sleep - 50p} {vddl} {t_sleep + 50p} 0)
Ren en_s en 50
Iref vcca_s iref PWL(0 0 {t_en} 0 {t_en + 1n} 50u {t_drop} 50u {t_drop + 100p} 0
+ {t_drop + 1n} 0 {t_drop + 2n} 50u {t_sleep} 50u {t_sleep + 100p} 0)
Cready ready 0 10f

* The step is bounded at 20 ps and otherwise set by the truncation error, and held at 7 ps
* from 0.5 ns before each ready clock edge to past the first monocycle after it, where the
* tail 2 handover stopped a 20 ps run on a timestep error at ff_hot. Against a 7 ps bound
* throughout, 20 ps moved the amplitudes by 0.6 % and first_err_pct by 0.7 points at tt.
* The rewake's ready edge is the sixth clock edge after the one that first sees en again.
.include $ROOT/tb/steer_steps.inc
.param t_ready_edge2={t_edge0+(ceil((t_drop+1n-t_edge0)/tclk)+6)*tclk}
xsteps1 steer_steps start={t_edge0+9*tclk-0.5n}
xsteps2 steer_steps start={t_ready_edge2-0.5n}
.tran 20p {190n+t_late} 0 20p

.control
set num_threads=1
run
wrdata wake.txt v(out) v(trig_p,trig_n) v(ready) v(en)
.endc
.end
