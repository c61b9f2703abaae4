maypulse power bench: active power from both supplies at 50 MHz PRF
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/tb/stimulus.inc

.param en_phase_ns=0.2 trig_lag_ns=2.5

* DUT
xdut vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out maypulse
Rant out 0 50
Ven en_s 0 PWL(0 0 {t_en - 50p} 0 {t_en + 50p} {vddl})
Ren en_s en 50
Iref vcca_s iref PWL(0 0 {t_en} 0 {t_en + 1n} 50u)
Cready ready 0 10f

.control
set num_threads=1
tran 5p 89n 0 100p

* SUPPLY POWER over one settled trigger period, 68.025 to 88.025 ns
let p_cca = -1e3*v(vcca_s)*i(vcca)
let p_ddl = -1e3*v(vddl_s)*i(vddl)
meas tran p_cca_mw avg p_cca from=68.025n to=88.025n
meas tran p_ddl_mw avg p_ddl from=68.025n to=88.025n
let p_active_mw = p_cca_mw + p_ddl_mw
echo p_active_mw = $&p_active_mw
.endc
.end
