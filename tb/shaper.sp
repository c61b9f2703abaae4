shaper: crdiff and shaper on the limiter's outp edge, coil, cout, cvl and antenna

* SUPPLIES AND BIAS
Vcca vcca 0 {vdd}
Vddl vddl 0 {vddl}
Ven bias_en 0 {vdd}
Venb bias_enb 0 0
Iref vcca iref 50u
Xbias vcca 0 vddl iref bias_en bias_enb vbn vbt vbtp vbq vcasc vl bias
Xvlreg vcca 0 vddl iref vbn vbtp bias_en bias_enb vl vl vlreg
Vvbq vbq vb 0

* LIMITER OUTPUTS
* Erf edges, 570 mV in 100 ps (10-90 %), as the limiter gives from the bench trigger, rising at 2 ns and falling at 6 ns, from the
* EF 2 source impedance, resting high near vcca - 0.5 V - Vbe. outn is the complement
* and drives the dummy C-R, whose charge into vbq cancels that of the real one.
Vlow outlow 0 {vdd-1.8}
Vedgep srcp outlow pwl(
+ 0p 0.0000 1850p 0.0000 1855p 0.0001 1860p 0.0001 1865p 0.0002 1870p 0.0002
+ 1875p 0.0004 1880p 0.0006 1885p 0.0009 1890p 0.0014 1895p 0.0020 1900p 0.0029
+ 1905p 0.0042 1910p 0.0060 1915p 0.0083 1920p 0.0115 1925p 0.0155 1930p 0.0207
+ 1935p 0.0272 1940p 0.0353 1945p 0.0452 1950p 0.0570 1955p 0.0708 1960p 0.0869
+ 1965p 0.1053 1970p 0.1259 1975p 0.1486 1980p 0.1733 1985p 0.1996 1990p 0.2273
+ 1995p 0.2559 2000p 0.2850 2005p 0.3141 2010p 0.3427 2015p 0.3704 2020p 0.3967
+ 2025p 0.4214 2030p 0.4441 2035p 0.4647 2040p 0.4831 2045p 0.4992 2050p 0.5130
+ 2055p 0.5248 2060p 0.5347 2065p 0.5428 2070p 0.5493 2075p 0.5545 2080p 0.5585
+ 2085p 0.5617 2090p 0.5640 2095p 0.5658 2100p 0.5671 2105p 0.5680 2110p 0.5686
+ 2115p 0.5691 2120p 0.5694 2125p 0.5696 2130p 0.5698 2135p 0.5698 2140p 0.5699
+ 2145p 0.5699 2150p 0.5700 5850p 0.5700 5855p 0.5699 5860p 0.5699 5865p 0.5698
+ 5870p 0.5698 5875p 0.5696 5880p 0.5694 5885p 0.5691 5890p 0.5686 5895p 0.5680
+ 5900p 0.5671 5905p 0.5658 5910p 0.5640 5915p 0.5617 5920p 0.5585 5925p 0.5545
+ 5930p 0.5493 5935p 0.5428 5940p 0.5347 5945p 0.5248 5950p 0.5130 5955p 0.4992
+ 5960p 0.4831 5965p 0.4647 5970p 0.4441 5975p 0.4214 5980p 0.3967 5985p 0.3704
+ 5990p 0.3427 5995p 0.3141 6000p 0.2850 6005p 0.2559 6010p 0.2273 6015p 0.1996
+ 6020p 0.1733 6025p 0.1486 6030p 0.1259 6035p 0.1053 6040p 0.0869 6045p 0.0708
+ 6050p 0.0570 6055p 0.0452 6060p 0.0353 6065p 0.0272 6070p 0.0207 6075p 0.0155
+ 6080p 0.0115 6085p 0.0083 6090p 0.0060 6095p 0.0042 6100p 0.0029 6105p 0.0020
+ 6110p 0.0014 6115p 0.0009 6120p 0.0006 6125p 0.0004 6130p 0.0002 6135p 0.0002
+ 6140p 0.0001 6145p 0.0001 6150p 0.0000)
Rsrcp srcp outp 20
Vedgen srcn outlow pwl(
+ 0p 0.5700 1850p 0.5700 1855p 0.5699 1860p 0.5699 1865p 0.5698 1870p 0.5698
+ 1875p 0.5696 1880p 0.5694 1885p 0.5691 1890p 0.5686 1895p 0.5680 1900p 0.5671
+ 1905p 0.5658 1910p 0.5640 1915p 0.5617 1920p 0.5585 1925p 0.5545 1930p 0.5493
+ 1935p 0.5428 1940p 0.5347 1945p 0.5248 1950p 0.5130 1955p 0.4992 1960p 0.4831
+ 1965p 0.4647 1970p 0.4441 1975p 0.4214 1980p 0.3967 1985p 0.3704 1990p 0.3427
+ 1995p 0.3141 2000p 0.2850 2005p 0.2559 2010p 0.2273 2015p 0.1996 2020p 0.1733
+ 2025p 0.1486 2030p 0.1259 2035p 0.1053 2040p 0.0869 2045p 0.0708 2050p 0.0570
+ 2055p 0.0452 2060p 0.0353 2065p 0.0272 2070p 0.0207 2075p 0.0155 2080p 0.0115
+ 2085p 0.0083 2090p 0.0060 2095p 0.0042 2100p 0.0029 2105p 0.0020 2110p 0.0014
+ 2115p 0.0009 2120p 0.0006 2125p 0.0004 2130p 0.0002 2135p 0.0002 2140p 0.0001
+ 2145p 0.0001 2150p 0.0000 5850p 0.0000 5855p 0.0001 5860p 0.0001 5865p 0.0002
+ 5870p 0.0002 5875p 0.0004 5880p 0.0006 5885p 0.0009 5890p 0.0014 5895p 0.0020
+ 5900p 0.0029 5905p 0.0042 5910p 0.0060 5915p 0.0083 5920p 0.0115 5925p 0.0155
+ 5930p 0.0207 5935p 0.0272 5940p 0.0353 5945p 0.0452 5950p 0.0570 5955p 0.0708
+ 5960p 0.0869 5965p 0.1053 5970p 0.1259 5975p 0.1486 5980p 0.1733 5985p 0.1996
+ 5990p 0.2273 5995p 0.2559 6000p 0.2850 6005p 0.3141 6010p 0.3427 6015p 0.3704
+ 6020p 0.3967 6025p 0.4214 6030p 0.4441 6035p 0.4647 6040p 0.4831 6045p 0.4992
+ 6050p 0.5130 6055p 0.5248 6060p 0.5347 6065p 0.5428 6070p 0.5493 6075p 0.5545
+ 6080p 0.5585 6085p 0.5617 6090p 0.5640 6095p 0.5658 6100p 0.5671 6105p 0.5680
+ 6110p 0.5686 6115p 0.5691 6120p 0.5694 6125p 0.5696 6130p 0.5698 6135p 0.5698
+ 6140p 0.5699 6145p 0.5699 6150p 0.5700)
Rsrcn srcn outn 20

* SHAPER AND DUMMY BASE LOAD
Xcr outp base vb 0 crdiff
Xsh colm base vcasc vbn vddl bias_enb 0 shaper
Xcrd outn based vb 0 crdiff
XQd vddl based emd 0 npn13G2 Nx=10
XRd emd 0 0 rppd w=96u l=0.4u m=1 b=0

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
meas tran icol_rest avg i(vcol) from=1.4n to=1.8n
let ipulse = i(vcol) - icol_rest
meas tran ipk max ipulse from=1.8n to=3n
let ihalf = ipk/2
meas tran thalf1 when ipulse=ihalf rise=1 from=1.8n
meas tran thalf2 when ipulse=ihalf fall=1 from=1.8n
let ipk_ma = ipk*1e3
let fwhm_ps = (thalf2 - thalf1)*1e12
let sigma_ps = fwhm_ps/2.3548
print ipk_ma fwhm_ps sigma_ps

* ANTENNA AND VL
meas tran vrise_max max v(out) from=1.8n to=4n
meas tran vrise_min min v(out) from=1.8n to=4n
meas tran vfall_max max v(out) from=5.8n to=9n
meas tran vfall_min min v(out) from=5.8n to=9n
let amp_rise_mvpp = (vrise_max - vrise_min)*1e3
let amp_fall_mvpp = (vfall_max - vfall_min)*1e3
let vbccas = v(vcasc) - v(col)
meas tran vbc_cas_v max vbccas from=1.8n to=9n
meas tran il_rest avg i(lcoil) from=1.4n to=1.8n
let ilpulse = i(lcoil) - il_rest
meas tran qvl integ ilpulse from=1.8n to=3.5n
meas tran vl_rest avg v(vl) from=1.4n to=1.8n
meas tran vl_min min v(vl) from=1.8n to=3.5n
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
