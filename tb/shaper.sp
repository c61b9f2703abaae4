shaper: crdiff and shaper driven by the limiter from the bench trigger, with the coil, cout, cvl and antenna

* SUPPLIES
Vcca vcca_s 0 {vdd}
Rcca vcca_s vcca 1
Vddl vddl_s 0 {vddl}
Rddl vddl_s vddl 1

* BIAS
* The circuit starts asleep and the bias is enabled at 0.1 ns. Started awake, the solver found no
* operating point at some corners, and which ones changed with the netlist and with starting
* guesses, while the sleeping circuit always gives one. Tail 2 steps in 33 ns later, about when
* ready would. bias_en comes through the macro's own level shifter, since the kick that it gives
* ku sets the bias: an ideal edge lifted vbq by 37 mV at ff_hot.
Vbl bias_l_s 0 PWL(0 0 0.1n 0 0.2n {vddl})
Rbl bias_l_s bias_l 50
Xlsb vcca 0 vddl bias_l bias_en bias_enb bias_on bias_en lshift
Iref vcca iref PWL(0 0 0.1n 0 1.1n 50u)
Xbias vcca 0 vddl iref bias_en bias_enb vbn vbt vbtp vbq vcasc vl nq bias
Xvlreg vcca 0 vddl iref vbn vbtp bias_en bias_enb vl vl vlreg
* Vbase_cut pulls the CE base line 0.4 V low at the end, for the quiescent current.
Vbase_cut vbq vb PWL(0 0 58n 0 58.1n 0.4)

* TAIL 2 STEP
* Tail 2 is steered in at 33 ns with the trigger low, so outp alone falls by its swing
* and the first rising edge, 2 ns after outp settles low, shows what is left on vbq.
Vt2 t2_s 0 PWL(0 0 33n 0 33.1n {vddl})
Rt2 t2_s t2l 50
Xls vcca 0 vddl t2l t2en t2enb t2on t2done lshift

* TRIGGER: 50 MHz, 300 mV pp differential, 200 ps edges, 50 ohm a side
* Rising crossings at 35.5 ns (first after the step) and 55.5 ns (settled), falling at 45.5 ns.
Vtp tp_s 0 PULSE({vdd - 0.525} {vdd - 0.375} 35.4n 200p 200p 9.8n 20n)
Vtn tn_s 0 PULSE({vdd - 0.375} {vdd - 0.525} 35.4n 200p 200p 9.8n 20n)
Rtp tp_s trig_p 50
Rtn tn_s trig_n 50

* SIGNAL PATH
Xlim vcca 0 trig_p trig_n outp outn vbn vbt t2en t2enb t2done limiter
Xcr outp base vb 0 crdiff
Xsh colm base vcasc vbn vddl bias_enb 0 nq shaper
Xcrd outn based vb 0 crdiff
XQd1 vddl based emd1 0 npn13G2 Nx=2
XRd1 emd1 0 0 rppd w=40u l=0.5u m=1 b=0
XQd2 vddl based emd2 0 npn13G2 Nx=2
XRd2 emd2 0 0 rppd w=40u l=0.5u m=1 b=0
XQd3 vddl based emd3 0 npn13G2 Nx=2
XRd3 emd3 0 0 rppd w=40u l=0.5u m=1 b=0
XQd4 vddl based emd4 0 npn13G2 Nx=2
XRd4 emd4 0 0 rppd w=40u l=0.5u m=1 b=0
XQd5 vddl based emd5 0 npn13G2 Nx=2
XRd5 emd5 0 0 rppd w=40u l=0.5u m=1 b=0

* OUTPUT NETWORK
* Vcol reads the cascode collector current, the CE pulse on top of the bleed.
Vcol col colm 0
Lcoil vl coilmid 0.85n
Rcoil coilmid col 3.42
XCout col out cap_cmim w=52u l=52u m=1
Rant out 0 50
XCvl vl 0 cap_cmim w=100u l=100u m=4

* 1 Tohm from every node, as in the crossings configuration. It came in while the bench started
* awake and was not tried away since.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save i(vcol) v(out) v(vl) v(outp) v(vbq) v(base) v(colm) v(vcasc) v(xsh.cen) v(xsh.ea)
* A 3 ps bound moved the current peak by 0.06 % and sigma by 0.12 % against 1 ps (tt).
tran 0.5p 60n 0 3p

* COLLECTOR CURRENT, SETTLED EDGE
* ipk is the peak above the resting current and sigma is FWHM / 2.3548. rise_ps and
* fall_ps run between the half and 95 % points on either side.
meas tran icol_rest avg i(vcol) from=54n to=55n
let ipulse = i(vcol) - icol_rest
meas tran ipk max ipulse from=55n to=57n
let ihalf = ipk/2
let itop = 0.95*ipk
meas tran ttop1 when ipulse=itop rise=1 from=55n
meas tran ttop2 when ipulse=itop fall=1 from=55n
meas tran thalf1 when ipulse=ihalf rise=1 from=55n
meas tran thalf2 when ipulse=ihalf fall=1 from=55n
let ipk_ma = ipk*1e3
let fwhm_ps = (thalf2 - thalf1)*1e12
let sigma_ps = fwhm_ps/2.3548
let rise_ps = (ttop1 - thalf1)*1e12
let fall_ps = (thalf2 - ttop2)*1e12
print ipk_ma sigma_ps fwhm_ps rise_ps fall_ps

* FIRST EDGE AFTER THE TAIL 2 STEP
meas tran icol_rest1 avg i(vcol) from=34.5n to=35n
meas tran imax1 max i(vcol) from=35n to=37n
let ipk_first_ma = (imax1 - icol_rest1)*1e3
let first_err_pct = 100*(ipk_first_ma - ipk_ma)/ipk_ma
meas tran vbq_settled avg v(vbq) from=54n to=55n
meas tran vbq_first avg v(vbq) from=35n to=35.2n
let vbq_err_mv = (vbq_first - vbq_settled)*1e3
print ipk_first_ma first_err_pct vbq_err_mv

* ANTENNA
meas tran vneg min v(out) from=55n to=57.5n
meas tran vpos max v(out) from=55n to=57.5n
meas tran vneg1 min v(out) from=35n to=37.5n
meas tran vpos1 max v(out) from=35n to=37.5n
meas tran vfall_max max v(out) from=45n to=47.5n
meas tran vfall_min min v(out) from=45n to=47.5n
let amp_rise_mvpp = (vpos - vneg)*1e3
let amp_first_mvpp = (vpos1 - vneg1)*1e3
let amp_fall_mvpp = (vfall_max - vfall_min)*1e3
let lobe_ratio = -vpos/vneg
print amp_rise_mvpp amp_first_mvpp amp_fall_mvpp lobe_ratio

* HEADROOM OF THE SHAPER HBTS
let vce_ce = v(xsh.cen) - v(xsh.ea)
let vbc_ce = v(base) - v(xsh.cen)
let vce_cas = v(colm) - v(xsh.cen)
let vbc_cas = v(vcasc) - v(colm)
meas tran vce_ce_v max vce_ce from=31n to=58n
meas tran vbc_ce_v max vbc_ce from=31n to=58n
meas tran vce_cas_v max vce_cas from=31n to=58n
meas tran vbc_cas_v max vbc_cas from=31n to=58n
meas tran vl_rest avg v(vl) from=54n to=55n
meas tran vl_min min v(vl) from=55n to=57n
let vl_sag_mv = (vl_rest - vl_min)*1e3
print vce_ce_v vbc_ce_v vce_cas_v vbc_cas_v vl_sag_mv

* QUIESCENT CURRENT
* The CE is cut off by pulling its base line 0.4 V low; the bleed stays, so the drop in
* the collector current is the CE quiescent current.
meas tran icol_cut avg i(vcol) from=59.5n to=60n
let iq_ua = (icol_rest - icol_cut)*1e6
print iq_ua
.endc
.end
