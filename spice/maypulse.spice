* maypulse: IR-UWB monocycle transmitter front end, top level
.subckt maypulse vcca vddl vss trig_p trig_n iref en clk wake_cycles_0 wake_cycles_1 wake_cycles_2 ready out

* SEQUENCER AND LEVEL SHIFTERS
xseq clk en wake_cycles_0 wake_cycles_1 wake_cycles_2 bias_good tail2_on bias_en_l tail2_en_l ready vddl vss sequencer
xls_bias vcca vss vddl bias_en_l bias_en bias_enb bias_on bias_en lshift
xls_tail vcca vss vddl tail2_en_l t2en t2enb tail2_on t2done lshift

* BIAS
xbias vcca vss vddl iref bias_en bias_enb vbn vbt vbtp vbq vcasc vl nq bias
xvlreg vcca vss vddl iref vbn vbtp bias_en bias_enb vl vl vlreg
xbg vcca vss vddl vl vbn bias_en bias_enb bias_good biasgood

* SIGNAL PATH
xlim vcca vss trig_p trig_n outp outn vbn vbt t2en t2enb t2done limiter
xcr outp base vbq vss crdiff
xsh col base vcasc vbn vddl bias_enb vss nq shaper

* When tail 2 steps in, outp or outn falls by the pair 2 swing and C1 pulls vbq down with it.
* 0.15 pF from t2en puts most of that charge back as t2en rises. Values from 0.12 to 0.17 pF
* null the first monocycle's error at the corners that were run.
xck t2en vbq cap_cmim w=10u l=10u m=1

* outn carries the same C-R and base load as outp
xcr_dummy outn base_dummy vbq vss crdiff
* Its base load is a copy of the CE cells, so its charge into vbq cancels the real one's.
* Their collectors sit on col_dummy, one Vgs under vcasc (1.0 to 1.2 V, near the real CE's cen),
* so the falling-edge pulse comes from vcca through the follower and never from vddl.
xm_dummy vcca vcasc col_dummy vss sg13_hv_nmos w=20u l=0.5u ng=1 m=1 as=6.8e-12 ad=6.8e-12 ps=40.68e-6 pd=40.68e-6
* 5 pF holds col_dummy within about 0.15 V through the 0.7 pC pulse
xc_dummy col_dummy vss cap_cmim w=58u l=58u m=1
xq_dummy1 col_dummy base_dummy emitter_dummy1 vss npn13G2 Nx=2
xr_dummy1 emitter_dummy1 vss vss rppd w=40u l=0.5u b=0 m=1
xq_dummy2 col_dummy base_dummy emitter_dummy2 vss npn13G2 Nx=2
xr_dummy2 emitter_dummy2 vss vss rppd w=40u l=0.5u b=0 m=1
xq_dummy3 col_dummy base_dummy emitter_dummy3 vss npn13G2 Nx=2
xr_dummy3 emitter_dummy3 vss vss rppd w=40u l=0.5u b=0 m=1
xq_dummy4 col_dummy base_dummy emitter_dummy4 vss npn13G2 Nx=2
xr_dummy4 emitter_dummy4 vss vss rppd w=40u l=0.5u b=0 m=1
xq_dummy5 col_dummy base_dummy emitter_dummy5 vss npn13G2 Nx=2
xr_dummy5 emitter_dummy5 vss vss rppd w=40u l=0.5u b=0 m=1

* OUTPUT NETWORK (off core)
* Coil: 0.85 nH with 3.42 ohm for Q = 10 at 6.4 GHz.
Lcoil vl coil_mid 0.85n
Rcoil coil_mid col 3.42
* cout 4 pF and cvl 60 pF keep the droop lobe under 10 %
xcout col out cap_cmim w=52u l=52u m=1
xcvl vl vss cap_cmim w=100u l=100u m=4
.ends
