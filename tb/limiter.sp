maypulse limiter bench: outp edge, gain at threshold and swing with the real loads

* SUPPLIES
* The limiter has its own vcca branch so that its current can be read alone.
Vcca vcca_s 0 {vdd}
Rcca vcca_s vcca 1
Vlim vcca vcca_lim 0
Vddl vddl_s 0 {vddl}
Rddl vddl_s vddl 1

* BIAS, ENABLED, TAIL 2 STEERED IN
Iref vcca iref 50u
Vbias_en bias_en 0 {vdd}
Vbias_enb bias_enb 0 0
Xbias vcca 0 vddl iref bias_en bias_enb vbn vbt vbtp vbq vcasc vl nq bias
Xvlreg vcca 0 vddl iref vbn vbtp bias_en bias_enb vl vl vlreg
Vt2en t2en 0 {vdd}
Vt2enb t2enb 0 0

* TRIGGER: 50 MHz, 300 mV pp differential, 50 ohm a side
* The DC value holds it at threshold for op and ac. The transient starts low and rises at 2 ns.
* The edge must not set outp: compare trig_edge_ps = 100 and 300 against the 200 ps of the bench.
.param trig_edge_ps = 200
Vtp tp_s 0 DC {vdd-0.45} AC 0.5 PULSE({vdd-0.525} {vdd-0.375} 2n {trig_edge_ps*1p} {trig_edge_ps*1p} 9.8n 20n)
Vtn tn_s 0 DC {vdd-0.45} AC 0.5 180 PULSE({vdd-0.375} {vdd-0.525} 2n {trig_edge_ps*1p} {trig_edge_ps*1p} 9.8n 20n)
Rtp tp_s inp 50
Rtn tn_s inn 50

* LIMITER
Xlimiter vcca_lim 0 inp inn outp outn vbn vbt t2en t2enb t2done limiter

* LOADS
Xcrdiff outp base vbq 0 crdiff
Xshaper col base vcasc vbn vddl bias_enb 0 nq shaper
Lcoil vl coil_mid 0.85n
Rcoil coil_mid col 3.42
Xcout col out cap_cmim w=52u l=52u m=1
Rant out 0 50
Xcvl vl 0 cap_cmim w=100u l=100u m=4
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

.options method=gear reltol=1e-4

.control
set num_threads=1
option sparse

* THRESHOLD
op
let limiter_ma = i(vlim)*1e3
echo limiter_ma = $&limiter_ma

* GAIN AT THRESHOLD
ac dec 20 10meg 20g
let gain = v(outp,outn)/v(inp,inn)
meas ac gain_db find vdb(gain) at=100meg

* RISING EDGE AND SETTLED SWING
* Both levels are taken settled, so a slow tail after the fast part of the edge counts.
tran 1p 12.5n
meas tran outp_low avg v(outp) from=1.5n to=1.95n
meas tran outp_high avg v(outp) from=11n to=11.9n
let swing = outp_high - outp_low
let v10 = outp_low + 0.1*swing
let v90 = outp_low + 0.9*swing
meas tran t10 when v(outp)=v10 rise=1 from=1.95n
meas tran t90 when v(outp)=v90 rise=1 from=1.95n
let outp_edge_ps = (t90 - t10)*1e12
let swing_mv = swing*1e3
echo outp_edge_ps = $&outp_edge_ps
echo swing_mv = $&swing_mv

* NPN HEADROOM, ACTIVE
* Every npn13G2 of the limiter (collector, base, emitter), over the whole transient.
define upper(a, b) (a + b + abs(a - b))/2
let vce = v(xlimiter.c1n) - v(xlimiter.t1)
let vbc = v(inp) - v(xlimiter.c1n)
let vce = upper(vce, v(xlimiter.c1p) - v(xlimiter.t1))
let vbc = upper(vbc, v(inn) - v(xlimiter.c1p))
let vce = upper(vce, v(vcca_lim) - v(xlimiter.f1p))
let vbc = upper(vbc, v(xlimiter.c1p) - v(vcca_lim))
let vce = upper(vce, v(vcca_lim) - v(xlimiter.f1n))
let vbc = upper(vbc, v(xlimiter.c1n) - v(vcca_lim))
let vce = upper(vce, v(xlimiter.k2n) - v(xlimiter.e2))
let vbc = upper(vbc, v(xlimiter.f1p) - v(xlimiter.k2n))
let vce = upper(vce, v(xlimiter.k2p) - v(xlimiter.e2))
let vbc = upper(vbc, v(xlimiter.f1n) - v(xlimiter.k2p))
let vce = upper(vce, v(xlimiter.c2n) - v(xlimiter.k2n))
let vbc = upper(vbc, v(xlimiter.vcb) - v(xlimiter.c2n))
let vce = upper(vce, v(xlimiter.c2p) - v(xlimiter.k2p))
let vbc = upper(vbc, v(xlimiter.vcb) - v(xlimiter.c2p))
let vce = upper(vce, v(xlimiter.cd) - v(xlimiter.e2d))
let vbc = upper(vbc, v(xlimiter.f1p) - v(xlimiter.cd))
let vce = upper(vce, v(xlimiter.cd) - v(xlimiter.e2d))
let vbc = upper(vbc, v(xlimiter.f1n) - v(xlimiter.cd))
let vce = upper(vce, v(vcca_lim) - v(xlimiter.cd))
let vbc = upper(vbc, v(vcca_lim) - v(vcca_lim))
let vce = upper(vce, v(xlimiter.ce2) - v(outp))
let vbc = upper(vbc, v(xlimiter.c2p) - v(xlimiter.ce2))
let vce = upper(vce, v(xlimiter.ce2) - v(outn))
let vbc = upper(vbc, v(xlimiter.c2n) - v(xlimiter.ce2))
let vce_max_v = vecmax(vce)
let vbc_max_v = vecmax(vbc)
echo vce_max_v = $&vce_max_v
echo vbc_max_v = $&vbc_max_v
.endc
.end
