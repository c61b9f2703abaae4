maypulse wake bench: power-down to ready, first monocycle, quiet output, a 1 ns enable drop and sleep entry
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/probes_top.sp
.include $ROOT/tb/stimulus.inc

.param en_phase_ns=0.2 trig_lag_ns=2.5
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

* A 7 ps step limit, as in the pulse bench: 10 ps gave amplitudes within 0.6 % of 5 ps at tt, but
* stopped the pulse bench on a timestep error at ff_hot with the extracted limiter.
.tran 2p {190n+t_late} 0 7p

.control
set num_threads=1
run
wrdata wake.txt v(out) v(trig_p,trig_n) v(ready) v(en)
.endc
.end
