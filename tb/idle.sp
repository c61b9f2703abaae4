maypulse idle bench: power-down current and headroom with the clock running, vddl coming up 1 us after vcca
.include $ROOT/spice/maypulse.spice
.include $ROOT/build/spice/sequencer.spice
.include $ROOT/build/spice/probes_idle_seq.sp
.include $ROOT/build/spice/probes_idle_pd.sp
.option method=gear reltol=1e-4

* SUPPLIES: vcca first, a linear ramp from 0 over vcca_rise_ns, vddl 1 us later
.param vcca_rise_ns=100
Vcca vcca_s 0 PWL(0 0 {vcca_rise_ns*1n} {vdd})
Rcca vcca_s vcca 1
Vddl vddl_s 0 PWL(0 0 1u 0 1.1u {vddl})
Rddl vddl_s vddl 1

* INPUTS: en low, no reference, trigger resting low
* The 200 MHz clock runs in sleep on the chip. Here it starts 20 ns before the current is
* measured, since every clock edge costs simulation time over the 3 us run.
Vclk clk_s 0 PULSE(0 {vddl} 2.88u 50p 50p 2.45n 5n)
Rclk clk_s clk 50
Ven en_s 0 0
Ren en_s en 50
Iref vcca_s iref 0
Rwc0 wc0 0 1k
Rwc1 vddl wc1 1k
Rwc2 wc2 0 1k
Vtp tp_s 0 PWL(0 0 {vcca_rise_ns*1n} {vdd - 0.525})
Vtn tn_s 0 PWL(0 0 {vcca_rise_ns*1n} {vdd - 0.375})
Rtp tp_s trig_p 50
Rtn tn_s trig_n 50

* DUT
xdut vcca vddl 0 trig_p trig_n iref en clk wc0 wc1 wc2 ready out maypulse
Rant out 0 50
Cready ready 0 10f

.save i(vcca) i(vddl)
.tran 1n 3u 0 2n

* SUPPLY CURRENT over 2.9 to 3 us, 20 clock periods
.control
set num_threads=1
run
let icca = -1e6*i(vcca)
let iddl = -1e6*i(vddl)
meas tran icca_ua avg icca from=2.9u to=3u
meas tran iddl_ua avg iddl from=2.9u to=3u
let ipd_ua = icca_ua + iddl_ua
echo ipd_ua = $&ipd_ua
.endc
.end
