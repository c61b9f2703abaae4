maypulse bias good deck: vddl first, en high, vcca ramps from 0 over 1 us
.csparam vddlh={vddl/2}
.option method=gear reltol=1e-4

* SUPPLIES
Vcca vcca_s 0 PWL(0 0 100n 0 1.1u {vdd})
Rcca vcca_s vcca 1
Vddl vddl_s 0 {vddl}
Rddl vddl_s vddl 1

* ENABLE AND REFERENCE
Ven en_s 0 PWL(0 0 5n 0 5.1n {vddl})
Ren en_s en 50
Iref vcca_s iref PWL(0 0 5n 0 6n 50u)

* CELLS
xls vcca 0 vddl en bias_en bias_enb bias_on lshift
xbias vcca 0 vddl iref bias_en bias_enb vbn vbt vbtp vbq vcasc vl nq bias
xvlreg vcca 0 vddl iref vbn vbtp bias_en bias_enb vl vl vlreg
xbg vcca 0 vddl vl vbn bias_en bias_enb bias_good biasgood
Cbg bias_good 0 10f

* VL LOAD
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
tran 0.5n 1.5u 0 1n
meas tran t_bg when v(bias_good)=vddlh rise=1
meas tran vcca_at_bg find v(vcca) when v(bias_good)=vddlh rise=1
meas tran vl_at_bg find v(vl) when v(bias_good)=vddlh rise=1
let t_before = t_bg - 2n
meas tran bg_before_max max v(bias_good) from=0 to=$&t_before
let t_after = t_bg + 2n
meas tran bg_after_min min v(bias_good) from=$&t_after to=1.5u
meas tran vl_end find v(vl) at=1.49u
print vcca_at_bg vl_at_bg bg_before_max bg_after_min vl_end
.endc
.end
