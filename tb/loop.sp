maypulse loop bench: loop gain of the vl regulator by Tian's method, cvl and the shaper bleed as load

* SUPPLIES AND CONTROLS
Vcca vcca 0 {vdd}
Vddl vddl 0 {vddl}
Ven bias_en 0 {vdd}
Venb bias_enb 0 0
Iref vcca iref 50u

* BIAS AND REGULATOR
* The loop is broken at the sense tap: Vprobe carries the voltage injection and Iprobe the current injection.
xbias vcca 0 vddl iref bias_en bias_enb vbn vbt vbtp vbq vcasc vl nq bias
xvlreg vcca 0 vddl iref vbn vbtp bias_en bias_enb vl sense vlreg
Vprobe vl sense dc 0 ac 0
Iprobe 0 sense dc 0 ac 0

* LOAD
* The shaper at rest draws its 1 mA bleed and the CE current through the coil. outp sits at its rest level.
Voutp outp 0 {vdd - 1.8}
xcr outp base vbq 0 crdiff
xsh col base vcasc vbn vddl bias_enb 0 nq shaper
Lcoil vl coil_mid 0.85n
Rcoil coil_mid col 3.42
xcout col out cap_cmim w=52u l=52u m=1
Rant out 0 50
xcvl vl 0 cap_cmim w=100u l=100u m=4

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let vl_v = v(vl)
print vl_v

* VOLTAGE INJECTION
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 40 10k 10g
let ratio = v(vl)/v(sense)

* CURRENT INJECTION
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10k 10g

* LOOP GAIN
* Tv is the voltage return ratio, Ti the current return ratio (Iprobe drives the sense side).
let tv = -ac1.ratio
let ti = -i(vprobe)/(i(vprobe) + 1)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf
meas ac f180 when loop_deg=-180 cross=1
meas ac gain_f180 find loop_db at=f180
let phase_margin_deg = 180 + phase_ugf
let gain_margin_db = -gain_f180
let ugf_mhz = ugf/1e6
let f180_mhz = f180/1e6
let dc_gain_db = loop_db[0]
print phase_margin_deg gain_margin_db ugf_mhz f180_mhz dc_gain_db
.endc
.end
