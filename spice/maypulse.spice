* maypulse: IR-UWB monocycle transmitter front end, top level
.subckt maypulse vcca vddl vss trig_p trig_n iref en clk wake_cycles_0 wake_cycles_1 wake_cycles_2 ready out

* SEQUENCER AND LEVEL SHIFTERS
xseq clk en wake_cycles_0 wake_cycles_1 wake_cycles_2 bias_en_l tail2_en_l ready vddl vss sequencer
xls_bias vcca vss vddl bias_en_l bias_en bias_enb lshift
xls_tail vcca vss vddl tail2_en_l t2en t2enb lshift

* BIAS
xbias vcca vss vddl iref bias_en bias_enb vbn vbt vbq vcasc vl bias

* SIGNAL PATH
xlim vcca vss trig_p trig_n outp outn vbn vbt t2en t2enb limiter
xcr outp base vbq vss crdiff
xsh col base vcasc vbn vddl bias_enb vss shaper

* outn carries the same C-R and base load as outp
xcr_dummy outn base_dummy vbq vss crdiff

* OUTPUT NETWORK (off core)
* Coil: 0.85 nH with 3.4 ohm for Q = 10 at 6.4 GHz.
Lcoil vl coil_mid 0.85n
Rcoil coil_mid col 3.4
* cout 4 pF and cvl 60 pF keep the droop lobe under 10 % (see doc/design.rst)
xcout col out cap_cmim w=51.6u l=51.6u m=1
xcvl vl vss cap_cmim w=63.2u l=63.2u m=10
.ends
