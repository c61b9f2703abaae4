maypulse power bench: active power from both supplies at 50 MHz PRF
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/tb/stimulus.inc

.param en_phase_ns=0.2 trig_lag_ns=2.5
* one settled trigger period, from 0.5 ns before the second rising edge after ready
.param t_from={t_edge0+9*tclk+trig_lag_ns*1n+19.5n}

* DUT
xdut vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out maypulse
Rant out 0 50
Ven en_s 0 PWL(0 0 {t_en - 50p} 0 {t_en + 50p} {vddl})
Ren en_s en 50
Iref vcca_s iref PWL(0 0 {t_en} 0 {t_en + 1n} 50u)
Cready ready 0 10f

.meas tran p_cca_mw avg par('-1e3*v(vcca_s)*i(vcca)') from={t_from} to={t_from + 20n}
.meas tran p_ddl_mw avg par('-1e3*v(vddl_s)*i(vddl)') from={t_from} to={t_from + 20n}
.meas tran p_active_mw param='p_cca_mw + p_ddl_mw'

.control
set num_threads=1
tran 5p 89n 0 10p
.endc
.end
