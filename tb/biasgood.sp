maypulse bias good deck: normal wake, sleep entry and the vl sleep clamp
* Bias cell, vlreg, biasgood and the vl load as in the top; bias_en comes through the level shifter.
.csparam vddh={vdd/2}
.csparam vddlh={vddl/2}
.option method=gear reltol=1e-4

* SUPPLIES
Vcca vcca_s 0 {vdd}
Rcca vcca_s vcca 1
Vddl vddl_s 0 {vddl}
Rddl vddl_s vddl 1

* ENABLE AND REFERENCE
Ven en_s 0 PWL(0 0 20n 0 20.1n {vddl} 150n {vddl} 150.1n 0)
Ren en_s en 50
Iref vcca_s iref PWL(0 0 20n 0 21n 50u 150n 50u 150.1n 0)

* CELLS
xls vcca 0 vddl en bias_en bias_enb bias_on lshift
xbias vcca 0 vddl iref bias_en bias_enb vbn vbt vbtp vbq vcasc vl nq bias
xvlreg vcca 0 vddl iref vbn vbtp bias_en bias_enb vl vl vlreg
xbg vcca 0 vddl vl vbn bias_en bias_enb bias_good biasgood
Cbg bias_good 0 10f

* VL LOAD
* outp rests at its level before ready; the shaper draws its bleed from vl.
Voutp outp 0 {vdd - 1.8}
xcr outp base vbq 0 crdiff
xsh col base vcasc vbn vddl bias_enb 0 nq shaper
Lcoil vl coil_mid 0.85n
Rcoil coil_mid col 3.42
xcout col out cap_cmim w=52u l=52u m=1
Rant out 0 50
xcvl vl 0 cap_cmim w=100u l=100u m=4

.control
set num_threads=1

* WAKE
tran 20p 150n 0 50p
meas tran t_en when v(bias_en)=vddh rise=1
meas tran t_bg when v(bias_good)=vddlh rise=1
let bg_delay_ns = (t_bg - t_en)*1e9
let t_hold = t_bg + 1n
meas tran bg_min_v min v(bias_good) from=$&t_hold to=149n
meas tran vl_final find v(vl) at=145n
let vl_low = vl_final - 0.05
meas tran t_vl when v(vl)=vl_low rise=1
let vl_settle_ns = (t_vl - t_en)*1e9
let vl_slope = deriv(v(vl))
meas tran vl_slope_max max vl_slope from=21n to=145n
meas tran out_wake_pp pp v(out) from=21n to=145n
print bg_delay_ns bg_min_v vl_settle_ns vl_final vl_slope_max out_wake_pp

* SLEEP ENTRY
* The clamp closes tens of microseconds after sleep entry, so the run is long.
tran 1n 40u 0 2n
meas tran t_bg_off when v(bias_good)=vddlh fall=1
let bg_off_ns = (t_bg_off - 150n)*1e9
meas tran q_vddl_entry integ i(vddl) from=150n to=2u
let q_vddl_entry_pc = q_vddl_entry*1e12
let vl_slope_sleep = deriv(v(vl))
meas tran vl_slope_min min vl_slope_sleep from=151n to=2u
meas tran out_sleep_pp pp v(out) from=150n to=2u
meas tran vl_sleep_v find v(vl) at=39.9u
meas tran icca_sleep avg i(vcca) from=39u to=40u
meas tran iddl_sleep avg i(vddl) from=39u to=40u
let icca_sleep_ua = -icca_sleep*1e6
let iddl_sleep_ua = -iddl_sleep*1e6
print bg_off_ns q_vddl_entry_pc vl_slope_min out_sleep_pp vl_sleep_v icca_sleep_ua iddl_sleep_ua
.endc
.end
