v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RG w=1u l=39u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 -30 0 1 {name=l2000 lab=vcca}
C {lab_pin.sym} 0 30 0 1 {name=l2001 lab=nr}
T {RG 10k: 25 uA puts nr 0.25 V under vcca, above the feed's dropout (0.13 to 0.17 V)} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MD l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44e-12 ad=2.72e-12 ps=3.336e-05 pd=1.668e-05}
C {lab_pin.sym} 420 -30 0 1 {name=l2002 lab=nr}
C {lab_pin.sym} 380 0 0 0 {name=l2003 lab=nd}
C {lab_pin.sym} 420 30 0 1 {name=l2004 lab=nd}
C {lab_pin.sym} 420 0 0 1 {name=l2005 lab=vcca}
T {MD 16u: level shift at 25 uA; wide, so nd clears MG's threshold at ss_cold} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MND l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 -30 0 1 {name=l2006 lab=nd}
C {lab_pin.sym} 780 0 0 0 {name=l2007 lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l2008 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l2009 lab=vss}
T {MND 10u on vbn: half unit, 25 uA} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MS l=1u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16e-12 ad=5.44e-12 ps=5.004e-05 pd=3.336e-05}
C {lab_pin.sym} 1220 -30 0 1 {name=l2010 lab=vl}
C {lab_pin.sym} 1180 0 0 0 {name=l2011 lab=nd}
C {lab_pin.sym} 1220 30 0 1 {name=l2012 lab=nb}
C {lab_pin.sym} 1220 0 0 1 {name=l2013 lab=vcca}
T {MS 32u: twice MD against twice the sink, so nb trips at vl = nr} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MNB l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 1620 -30 0 1 {name=l2014 lab=nb}
C {lab_pin.sym} 1580 0 0 0 {name=l2015 lab=vbn}
C {lab_pin.sym} 1620 30 0 1 {name=l2016 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l2017 lab=vss}
T {MNB 20u on vbn: 50 uA; taken from iref instead, the extra load slowed the vl ramp by 0.9 ns} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPS l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2020 -30 0 1 {name=l2018 lab=vcca}
C {lab_pin.sym} 1980 0 0 0 {name=l2019 lab=bias_en}
C {lab_pin.sym} 2020 30 0 1 {name=l2020 lab=nb}
C {lab_pin.sym} 2020 0 0 1 {name=l2021 lab=vcca}
T {MPS: nb to vcca in sleep, so bias good starts low} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MG l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 270 0 1 {name=l2022 lab=ng}
C {lab_pin.sym} -20 300 0 0 {name=l2023 lab=nd}
C {lab_pin.sym} 20 330 0 1 {name=l2024 lab=ngs}
C {lab_pin.sym} 20 300 0 1 {name=l2025 lab=vss}
T {MG 4u on nd: the level shift collapses when vcca is too low for it} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MSG l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 420 270 0 1 {name=l2026 lab=ngs}
C {lab_pin.sym} 380 300 0 0 {name=l2027 lab=bias_en}
C {lab_pin.sym} 420 330 0 1 {name=l2028 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l2029 lab=vss}
T {MSG: guard leg open in sleep} 440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=RPG w=0.5u l=74u m=1 b=0 model=rhigh spiceprefix=X body=vss}
C {lab_pin.sym} 800 270 0 1 {name=l2030 lab=vcca}
C {lab_pin.sym} 800 330 0 1 {name=l2031 lab=ng}
T {RPG 200k: pulls ng up at any vcca; 12 uA while awake} 840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MI1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1220 270 0 1 {name=l2032 lab=good}
C {lab_pin.sym} 1180 300 0 0 {name=l2033 lab=nb}
C {lab_pin.sym} 1220 330 0 1 {name=l2034 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l2035 lab=vss}
T {MI1 to MI4: NOR of nb and ng; weak MI1 puts the nb trip near 1.5 V} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MI2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1620 270 0 1 {name=l2036 lab=good}
C {lab_pin.sym} 1580 300 0 0 {name=l2037 lab=ng}
C {lab_pin.sym} 1620 330 0 1 {name=l2038 lab=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l2039 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 300 0 0 {name=MI3 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 2020 270 0 1 {name=l2040 lab=ni}
C {lab_pin.sym} 1980 300 0 0 {name=l2041 lab=nb}
C {lab_pin.sym} 2020 330 0 1 {name=l2042 lab=good}
C {lab_pin.sym} 2020 300 0 1 {name=l2043 lab=vcca}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MI4 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 20 570 0 1 {name=l2044 lab=vcca}
C {lab_pin.sym} -20 600 0 0 {name=l2045 lab=ng}
C {lab_pin.sym} 20 630 0 1 {name=l2046 lab=ni}
C {lab_pin.sym} 20 600 0 1 {name=l2047 lab=vcca}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CKN w=3.1u l=3.1u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l2048 lab=nb}
C {lab_pin.sym} 2000 630 0 1 {name=l2049 lab=bias_enb}
T {CKN 15 fF: bias_enb fall kicks nb about 0.4 V down, still over the trip} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=ML1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 420 570 0 1 {name=l2050 lab=goodb}
C {lab_pin.sym} 380 600 0 0 {name=l2051 lab=good}
C {lab_pin.sym} 420 630 0 1 {name=l2052 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l2053 lab=vss}
T {ML1, ML2: sg13_hv inverter on vddl takes the vcca level} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=ML2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 820 570 0 1 {name=l2054 lab=vddl}
C {lab_pin.sym} 780 600 0 0 {name=l2055 lab=good}
C {lab_pin.sym} 820 630 0 1 {name=l2056 lab=goodb}
C {lab_pin.sym} 820 600 0 1 {name=l2057 lab=vddl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=ML3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1220 570 0 1 {name=l2058 lab=bias_good}
C {lab_pin.sym} 1180 600 0 0 {name=l2059 lab=goodb}
C {lab_pin.sym} 1220 630 0 1 {name=l2060 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l2061 lab=vss}
T {ML3, ML4: core inverter drives the sequencer} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=ML4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1620 570 0 1 {name=l2062 lab=vddl}
C {lab_pin.sym} 1580 600 0 0 {name=l2063 lab=goodb}
C {lab_pin.sym} 1620 630 0 1 {name=l2064 lab=bias_good}
C {lab_pin.sym} 1620 600 0 1 {name=l2065 lab=vddl}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l2066 lab=nb}
C {lab_pin.sym} 0 930 0 1 {name=l2067 lab=vss}
T {wire: nb} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 900 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 870 0 1 {name=l2068 lab=nd}
C {lab_pin.sym} 400 930 0 1 {name=l2069 lab=vss}
T {wire: nd} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 900 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l2070 lab=good}
C {lab_pin.sym} 800 930 0 1 {name=l2071 lab=vss}
T {wire: good} 840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l2072 lab=bias_good}
C {lab_pin.sym} 1200 930 0 1 {name=l2073 lab=vss}
T {wire: bias_good to the sequencer} 1240 940 0 0 0.15 0.15 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vcca}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vddl}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=vl}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=bias_en}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=bias_enb}
C {opin.sym} -300 -260 0 0 {name=p8 lab=bias_good}
T {good when the bias runs and vl sits over 0.25 V under vcca; nd 1.0 V, nb 0 V, ng 0 V at tt} -300 1300 0 0 0.2 0.2 {}
T {sleep: vbn off, nb at vcca, guard leg open, no current from either supply} -300 1330 0 0 0.2 0.2 {}
