maypulse pulse bench: every trigger edge after ready, amplitude, duration, PSD and headroom
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/probes_top.sp
.include $ROOT/tb/stimulus.inc

.param en_phase_ns=0.2 trig_lag_ns=2.5

* DUT
xdut vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out maypulse
Rant out 0 50
Ven en_s 0 PWL(0 0 {t_en - 50p} 0 {t_en + 50p} {vddl})
Ren en_s en 50
Iref vcca_s iref PWL(0 0 {t_en} 0 {t_en + 1n} 50u)
Cready ready 0 10f

* A 7 ps step limit gives figures within 0.2 % of a 5 ps one (ff_hot, 394 mV); 10 ps stopped on a
* timestep error at ff_hot with the extracted limiter.
.control
set num_threads=1
tran 2p 101n 0 7p
wrdata pulse.txt v(out) v(trig_p,trig_n) v(ready) v(xdut.outp)
.endc
.end
