maypulse pulse bench: every trigger edge after ready, amplitude, duration, PSD and headroom
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/probes_top.sp
.include $ROOT/tb/stimulus.inc

* The first answered edge comes 9.5 ns after the ready clock edge, since ready now waits for the
* finished tail 2 handover (2.8 ns after its clock edge at tt, and one clock later at ss_cold).
.param en_phase_ns=0.2 trig_lag_ns=9.5

* DUT
xdut vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out maypulse
Rant out 0 50
Ven en_s 0 PWL(0 0 {t_en - 50p} 0 {t_en + 50p} {vddl})
Ren en_s en 50
Iref vcca_s iref PWL(0 0 {t_en} 0 {t_en + 1n} 50u)
Cready ready 0 10f

.save v(out) v(trig_p) v(trig_n) v(ready) v(xdut.outp)

* The step is bounded at 100 ps and otherwise set by the truncation error. Against a 20 ps bound,
* amplitude moved by 0.5 %, duration by 0.2 % and the PSD peak by 0.04 % (tt, core extracted).
.tran 2p 108n 0 100p

.control
set num_threads=1
run
wrdata pulse.txt v(out) v(trig_p,trig_n) v(ready) v(xdut.outp)
.endc
.end
