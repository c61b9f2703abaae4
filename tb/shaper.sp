shaper: crdiff and shaper on the limiter's outp edge, coil, cout, cvl and antenna

* SUPPLIES AND BIAS
Vcca vcca 0 {vdd}
Vddl vddl 0 {vddl}
Ven bias_en 0 {vdd}
Venb bias_enb 0 0
Iref vcca iref 50u
Xbias vcca 0 vddl iref bias_en bias_enb vbn vbt vbq vcasc vl bias
Vvbq vbq vb 0

* LIMITER OUTPUTS
* Erf edges, 450 mV in 35 ps (10-90 %), rising at 2 ns and falling at 6 ns, from the
* EF 2 source impedance, resting high near vcca - 0.5 V - Vbe. outn is the complement
* and drives the dummy C-R, whose charge into vbq cancels that of the real one.
Vlow outlow 0 {vdd-1.8}
Vedgep srcp outlow pwl(
+ 0p 0.0000 1940p 0.0000 1945p 0.0000 1950p 0.0001 1955p 0.0002 1960p 0.0008
+ 1965p 0.0023 1970p 0.0063 1975p 0.0151 1980p 0.0322 1985p 0.0612
+ 1990p 0.1044 1995p 0.1607 2000p 0.2250 2005p 0.2893 2010p 0.3456
+ 2015p 0.3888 2020p 0.4178 2025p 0.4349 2030p 0.4437 2035p 0.4477
+ 2040p 0.4492 2045p 0.4498 2050p 0.4499 2055p 0.4500 2060p 0.4500
+ 5940p 0.4500 5945p 0.4500 5950p 0.4499 5955p 0.4498 5960p 0.4492
+ 5965p 0.4477 5970p 0.4437 5975p 0.4349 5980p 0.4178 5985p 0.3888
+ 5990p 0.3456 5995p 0.2893 6000p 0.2250 6005p 0.1607 6010p 0.1044
+ 6015p 0.0612 6020p 0.0322 6025p 0.0151 6030p 0.0063 6035p 0.0023
+ 6040p 0.0008 6045p 0.0002 6050p 0.0001 6055p 0.0000 6060p 0.0000)
Rsrcp srcp outp 20
Vedgen srcn outlow pwl(
+ 0p 0.4500 1940p 0.4500 1945p 0.4500 1950p 0.4499 1955p 0.4498 1960p 0.4492
+ 1965p 0.4477 1970p 0.4437 1975p 0.4349 1980p 0.4178 1985p 0.3888
+ 1990p 0.3456 1995p 0.2893 2000p 0.2250 2005p 0.1607 2010p 0.1044
+ 2015p 0.0612 2020p 0.0322 2025p 0.0151 2030p 0.0063 2035p 0.0023
+ 2040p 0.0008 2045p 0.0002 2050p 0.0001 2055p 0.0000 2060p 0.0000
+ 5940p 0.0000 5945p 0.0000 5950p 0.0001 5955p 0.0002 5960p 0.0008
+ 5965p 0.0023 5970p 0.0063 5975p 0.0151 5980p 0.0322 5985p 0.0612
+ 5990p 0.1044 5995p 0.1607 6000p 0.2250 6005p 0.2893 6010p 0.3456
+ 6015p 0.3888 6020p 0.4178 6025p 0.4349 6030p 0.4437 6035p 0.4477
+ 6040p 0.4492 6045p 0.4498 6050p 0.4499 6055p 0.4500 6060p 0.4500)
Rsrcn srcn outn 20

* SHAPER AND DUMMY BASE LOAD
Xcr outp base vb 0 crdiff
Xsh colm base vcasc vbn vddl bias_enb 0 shaper
Xcrd outn based vb 0 crdiff
XQd vddl based emd 0 npn13G2 Nx=8
XRd emd 0 0 rppd w=24u l=0.4u m=1 b=0

* OUTPUT NETWORK
* Coil 0.85 nH with Q = 10 at 6.4 GHz, a lumped model outside the core.
Vcol col colm 0
Lcoil vl coilmid 0.85n
Rcoil coilmid col 3.42
XCout col out cap_cmim w=52u l=52u m=1
Rant out 0 50
XCvl vl 0 cap_cmim w=100u l=100u m=4

.options method=gear reltol=1e-4
.control
set num_threads=1
save i(vcol) v(out) v(vl) i(lcoil) v(col) v(vcasc)
tran 0.5p 9n

* COLLECTOR CURRENT
* i(vcol) is the cascode collector current, the CE pulse on top of the constant bleed.
* sigma is FWHM/2.3548 of the pulse above its resting value.
meas tran icol_rest avg i(vcol) from=1.5n to=1.95n
let ipulse = i(vcol) - icol_rest
meas tran ipk max ipulse from=1.95n to=3n
let ihalf = ipk/2
meas tran thalf1 when ipulse=ihalf rise=1 from=1.95n
meas tran thalf2 when ipulse=ihalf fall=1 from=1.95n
let ipk_ma = ipk*1e3
let fwhm_ps = (thalf2 - thalf1)*1e12
let sigma_ps = fwhm_ps/2.3548
print ipk_ma fwhm_ps sigma_ps

* ANTENNA AND VL
meas tran vrise_max max v(out) from=1.95n to=4n
meas tran vrise_min min v(out) from=1.95n to=4n
meas tran vfall_max max v(out) from=5.95n to=9n
meas tran vfall_min min v(out) from=5.95n to=9n
let amp_rise_mvpp = (vrise_max - vrise_min)*1e3
let amp_fall_mvpp = (vfall_max - vfall_min)*1e3
let vbccas = v(vcasc) - v(col)
meas tran vbc_cas_v max vbccas from=1.95n to=9n
meas tran il_rest avg i(lcoil) from=1.5n to=1.95n
let ilpulse = i(lcoil) - il_rest
meas tran qvl integ ilpulse from=1.95n to=3.5n
meas tran vl_rest avg v(vl) from=1.5n to=1.95n
meas tran vl_min min v(vl) from=1.95n to=3.5n
let q_vl_pc = qvl*1e12
let vl_sag_mv = (vl_rest - vl_min)*1e3
print amp_rise_mvpp amp_fall_mvpp q_vl_pc vl_sag_mv

* QUIESCENT CURRENT
* The CE is cut off by 0.4 V on its bias line; the bleed stays, so the drop in the
* collector current is the CE quiescent current.
op
let icol_on = i(vcol)
setplot const
let icol_keep = op1.icol_on
setplot op1
alter vvbq dc=0.4
op
let iq_ua = (icol_keep - i(vcol))*1e6
print iq_ua
.endc
.end
