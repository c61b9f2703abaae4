maypulse jitter estimate: limiter output noise at threshold over the edge slope

* SUPPLIES
Vvcc vcc_src 0 {vdd}
Rvcc vcc_src vcca 1
Vvddl vddl_src 0 {vddl}
Rvddl vddl_src vddl 1

* BIAS, ENABLED
Iiref vcca iref 50u
Vbias_en bias_en 0 {vdd}
Vbias_enb bias_enb 0 0
Xbias vcca 0 vddl iref bias_en bias_enb vbn vbt vbtp vbq vcasc vl nq bias
Xvlreg vcca 0 vddl iref vbn vbtp bias_en bias_enb vl vl vlreg

* TAIL 2 STEERED IN
Vt2en t2en 0 {vdd}
Vt2enb t2enb 0 0

* TRIGGER, 50 OHM PER SIDE
* DC holds it at threshold for op, ac and noise. The transient uses the bench edge: 300 mV pp, a
* linear ramp of trig_edge_ps from 0 to 100 % (200 ps, so 160 ps from 10 to 90 %).
.param trig_edge_ps=200
Vtrigp srcp 0 DC {vdd-0.45} AC 0.5 PULSE({vdd-0.45-0.075} {vdd-0.45+0.075} 1n {trig_edge_ps*1p} {trig_edge_ps*1p} 4.8n 10n)
Vtrign srcn 0 DC {vdd-0.45} AC 0.5 180 PULSE({vdd-0.45+0.075} {vdd-0.45-0.075} 1n {trig_edge_ps*1p} {trig_edge_ps*1p} 4.8n 10n)
Rtrigp srcp inp 50
Rtrign srcn inn 50

* LIMITER AND ITS LOADS
Xlimiter vcca 0 inp inn outp outn vbn vbt t2en t2enb t2done limiter
Xcrdiff outp base vbq 0 crdiff
Lcoil vl col 0.85n
Xcvl vl 0 cap_cmim w=100u l=100u m=4
Xshaper col base vcasc vbn vddl bias_enb 0 nq shaper
Xcrdiff_dummy outn base_dummy vbq 0 crdiff
Xq_dummy1 vddl base_dummy emit_dummy1 0 npn13G2 Nx=2
Xr_dummy1 emit_dummy1 0 0 rppd w=40u l=0.5u m=1 b=0
Xq_dummy2 vddl base_dummy emit_dummy2 0 npn13G2 Nx=2
Xr_dummy2 emit_dummy2 0 0 rppd w=40u l=0.5u m=1 b=0
Xq_dummy3 vddl base_dummy emit_dummy3 0 npn13G2 Nx=2
Xr_dummy3 emit_dummy3 0 0 rppd w=40u l=0.5u m=1 b=0
Xq_dummy4 vddl base_dummy emit_dummy4 0 npn13G2 Nx=2
Xr_dummy4 emit_dummy4 0 0 rppd w=40u l=0.5u m=1 b=0
Xq_dummy5 vddl base_dummy emit_dummy5 0 npn13G2 Nx=2
Xr_dummy5 emit_dummy5 0 0 rppd w=40u l=0.5u m=1 b=0

* RPPD NOISE CHECK: a divider of two kit resistors, separate from the limiter
Vdiv div_top 0 DC 1 AC 1
Bkelvin kelvin 0 V=temper+273.15
Xr_div_top div_top div_mid 0 rppd w=1e-6 l=4e-6 m=1 b=0
Xr_div_bot div_mid 0 0 rppd w=1e-6 l=4e-6 m=1 b=0

.options method=gear reltol=1e-4

.control
set num_threads=1
option sparse

* RPPD NOISE CHECK
op
let r_div = 0.5/abs(i(vdiv))
let thermal_nv = sqrt(4*1.380649e-23*v(kelvin)*r_div/2)*1e9
echo rppd_divider_ohm = $&r_div
echo rppd_divider_thermal_nv_per_rthz = $&thermal_nv
noise v(div_mid) vdiv lin 3 1e8 3e8
setplot previous
let rppd_nv = onoise_spectrum[0]*1e9
echo rppd_divider_noise_nv_per_rthz = $&rppd_nv
destroy all

* THRESHOLD OPERATING POINT
op
let v_threshold = v(outp)
echo outp_threshold_v = $&v_threshold
set v_threshold = $&v_threshold

* GAIN AT THRESHOLD
ac dec 20 10meg 20g
let gain = v(outp,outn)/v(inp,inn)
meas ac gain_db find vdb(gain) at=100meg
echo gain_db = $&gain_db

* OUTPUT NOISE, 10 MHZ TO 20 GHZ
noise v(outp) vtrigp dec 50 10meg 21g
let outp_noise_total_mv = onoise_total*1e3
echo outp_noise_total_mv = $&outp_noise_total_mv
setplot previous
wrdata onoise.txt onoise_spectrum

* SLOPE AT THE THRESHOLD CROSSING, BENCH TRIGGER EDGE
tran 0.5p 2.5n 0 1p
let slope = deriv(v(outp))
meas tran t_cross when v(outp)=$v_threshold rise=1 from=0.9n
meas tran slope_cross find slope at=t_cross
let outp_slope_mv_per_ps = slope_cross*1e-9
echo outp_slope_mv_per_ps = $&outp_slope_mv_per_ps
.endc
.end
