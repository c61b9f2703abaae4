v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1a-c Nx=1 each: pair 1, 1 mA a side, units for a common-centroid layout} 40 -70 0 0 0.2 0.2 {}
T {Q2a-c: match Q1a-c} 40 230 0 0 0.2 0.2 {}
T {R1 rsil w=2u l=37.2u: 134 ohm x 2 mA; its +3100 ppm/K follows VT, so pair 1 gain stays flat and is not at its highest cold, where outp noise set the jitter} 740 -270 0 0 0.2 0.2 {}
T {R2: matches R1} 940 -270 0 0 0.2 0.2 {}
T {M1 w=800u ng=40: tail 1, 2.0 mA = 40 units} 440 530 0 0 0.2 0.2 {}
T {Q3 Nx=1: EF 1, 1 mA} 1340 -70 0 0 0.2 0.2 {}
T {Q4: matches Q3} 1640 -70 0 0 0.2 0.2 {}
T {R10 w=2u l=0.5u: 75 ohm keeps the sink drain C off f1p} 1340 180 0 0 0.2 0.2 {}
T {R11: matches R10} 1640 180 0 0 0.2 0.2 {}
T {M2 w=400u ng=20: EF 1 sink, 1.0 mA = 20 units; the f1 fall must keep up with c1} 1340 480 0 0 0.2 0.2 {}
T {M3: matches M2} 1640 480 0 0 0.2 0.2 {}
T {Q5a-b Nx=3 each: pair 2, tail 2 (4.25 mA at tt) switched} 2140 -70 0 0 0.2 0.2 {}
T {Q6a-b: match Q5a-b} 2140 230 0 0 0.2 0.2 {}
T {Q11 Nx=8: cascode, density below EF 1 so pair 2 Vbc stays under 0.3 V at ff_hot} 2740 -370 0 0 0.2 0.2 {}
T {Q12: matches Q11} 3040 -370 0 0 0.2 0.2 {}
T {R6 w=4u l=0.65u: 56 ohm rppd in series with R6S} 2740 -670 0 0 0.2 0.2 {}
T {R7: matches R6} 3040 -670 0 0 0.2 0.2 {}
T {R6S rsil w=2u l=17.4u: 65 ohm; 120 ohm x 4.25 mA at tt, and the rsil share raises the swing at 85 C, where the slow pulse lacks drive} 2740 -520 0 0 0.2 0.2 {}
T {R7S: matches R6S} 3040 -520 0 0 0.2 0.2 {}
T {RB w=0.5u l=8u: 50 uA sets vcb about 0.2 V under vcca} 3440 -670 0 0 0.2 0.2 {}
T {MB w=20u: one 50 uA unit} 3440 -370 0 0 0.2 0.2 {}
T {CB 20u x 20u: holds vcb against the cascode base current} 3740 -520 0 0 0.2 0.2 {}
T {Q9 Nx=2: dump pair, holds t2 at the e2 level} 3340 80 0 0 0.2 0.2 {}
T {Q10: matches Q9} 3640 80 0 0 0.2 0.2 {}
T {Q13 Nx=2: diode load, cd tracks f1 within a Vbe in every state} 3940 -70 0 0 0.2 0.2 {}
T {M4 w=100u ng=4: steers tail 2 into pair 2, 40 mV drop at 4 mA} 2340 580 0 0 0.2 0.2 {}
T {M5: dump switch, matches M4} 3340 580 0 0 0.2 0.2 {}
T {M6 w=1600u ng=80: tail 2, 4.25 mA at tt = 80 units of vbt (PTAT with a Vbe/R share, set in the bias cell)} 2840 880 0 0 0.2 0.2 {}
T {M7 w=40u ng=2: ga to vcca, pair 2 on 0.26 ns after t2en} 4340 230 0 0 0.2 0.2 {}
T {M8 w=20u: lower device of the gb pull-down, on at t2en} 4340 580 0 0 0.2 0.2 {}
T {R8 w=0.5u l=40u: 20 k with C2, tail 2 released over 5 ns} 4740 230 0 0 0.2 0.2 {}
T {R9: matches R8} 4740 580 0 0 0.2 0.2 {}
T {C2 14u x 14u: slow release of tail 2} 5040 230 0 0 0.2 0.2 {}
T {C3: matches C2} 5040 580 0 0 0.2 0.2 {}
T {RC w=8u l=1u: ce2 about 0.15 V under vcca, keeps EF 2 Vce under 1.45 V} 5540 -670 0 0 0.2 0.2 {}
T {CC 58u x 58u: 5 pF, supplies the C-R edge charge} 5840 -670 0 0 0.2 0.2 {}
T {Q7a-b Nx=5 each: EF 2, 2 mA plus the C-R edge current; Nx=10 a side sets the outp rise} 5540 -70 0 0 0.2 0.2 {}
T {Q8a-b: match Q7a-b} 5840 -70 0 0 0.2 0.2 {}
T {R12 w=4u l=2.5u: 185 ohm hides the sink drain C from outp} 5540 180 0 0 0.2 0.2 {}
T {R13: matches R12} 5840 180 0 0 0.2 0.2 {}
T {M9 w=800u ng=40: EF 2 sink, 2.0 mA = 40 units} 5540 480 0 0 0.2 0.2 {}
T {M10: matches M9} 5840 480 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=c1n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l5 sig_type=std_logic lab=c1p}
C {lab_pin.sym} -20 300 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 330 0 1 {name=l7 sig_type=std_logic lab=t1}
C {lab_pin.sym} 20 300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 270 0 1 {name=l13 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 180 300 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 330 0 1 {name=l15 sig_type=std_logic lab=t1}
C {lab_pin.sym} 220 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l17 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 30 0 1 {name=l19 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q2c model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 270 0 1 {name=l21 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 380 300 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 330 0 1 {name=l23 sig_type=std_logic lab=t1}
C {lab_pin.sym} 420 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 700 -200 0 0 {name=R1 w=2e-6 l=37.2e-6 m=1 b=0 model=rsil spiceprefix=X body=vss}
C {lab_pin.sym} 700 -230 0 1 {name=l25 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 700 -170 0 1 {name=l26 sig_type=std_logic lab=c1n}
C {sg13g2_pr/rsil.sym} 900 -200 0 0 {name=R2 w=2e-6 l=37.2e-6 m=1 b=0 model=rsil spiceprefix=X body=vss}
C {lab_pin.sym} 900 -230 0 1 {name=l27 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 900 -170 0 1 {name=l28 sig_type=std_logic lab=c1p}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=M1 l=0.5u w=800u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=142.8p ad=136p ps=854.3u pd=813.6u}
C {lab_pin.sym} 420 570 0 1 {name=l29 sig_type=std_logic lab=t1}
C {lab_pin.sym} 380 600 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 630 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l33 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1280 0 0 0 {name=l34 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1320 30 0 1 {name=l35 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1320 0 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l37 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1580 0 0 0 {name=l38 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1620 30 0 1 {name=l39 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1620 0 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 250 0 0 {name=R10 w=2e-6 l=0.5e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1300 220 0 1 {name=l41 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1300 280 0 1 {name=l42 sig_type=std_logic lab=s1p}
C {sg13g2_pr/rppd.sym} 1600 250 0 0 {name=R11 w=2e-6 l=0.5e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1600 220 0 1 {name=l43 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1600 280 0 1 {name=l44 sig_type=std_logic lab=s1n}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 550 0 0 {name=M2 l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=74.8p ad=68p ps=447.5u pd=406.8u}
C {lab_pin.sym} 1320 520 0 1 {name=l45 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1280 550 0 0 {name=l46 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1320 580 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 550 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 550 0 0 {name=M3 l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=74.8p ad=68p ps=447.5u pd=406.8u}
C {lab_pin.sym} 1620 520 0 1 {name=l49 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1580 550 0 0 {name=l50 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1620 580 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 550 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=Q5a model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2120 -30 0 1 {name=l53 sig_type=std_logic lab=k2n}
C {lab_pin.sym} 2080 0 0 0 {name=l54 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 2120 30 0 1 {name=l55 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2120 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 300 0 0 {name=Q6a model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2120 270 0 1 {name=l57 sig_type=std_logic lab=k2p}
C {lab_pin.sym} 2080 300 0 0 {name=l58 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 2120 330 0 1 {name=l59 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2120 300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 0 0 0 {name=Q5b model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2320 -30 0 1 {name=l61 sig_type=std_logic lab=k2n}
C {lab_pin.sym} 2280 0 0 0 {name=l62 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 2320 30 0 1 {name=l63 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2320 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2300 300 0 0 {name=Q6b model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2320 270 0 1 {name=l65 sig_type=std_logic lab=k2p}
C {lab_pin.sym} 2280 300 0 0 {name=l66 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 2320 330 0 1 {name=l67 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2320 300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2700 -300 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 2720 -330 0 1 {name=l69 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 2680 -300 0 0 {name=l70 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 2720 -270 0 1 {name=l71 sig_type=std_logic lab=k2n}
C {lab_pin.sym} 2720 -300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3000 -300 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 3020 -330 0 1 {name=l73 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 2980 -300 0 0 {name=l74 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 3020 -270 0 1 {name=l75 sig_type=std_logic lab=k2p}
C {lab_pin.sym} 3020 -300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2700 -600 0 0 {name=R6 w=4e-6 l=0.65e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2700 -630 0 1 {name=l77 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 2700 -570 0 1 {name=l78 sig_type=std_logic lab=r6m}
C {sg13g2_pr/rsil.sym} 2700 -450 0 0 {name=R6S w=2e-6 l=17.4e-6 m=1 b=0 model=rsil spiceprefix=X body=vss}
C {lab_pin.sym} 2700 -480 0 1 {name=l200 sig_type=std_logic lab=r6m}
C {lab_pin.sym} 2700 -420 0 1 {name=l201 sig_type=std_logic lab=c2n}
C {sg13g2_pr/rppd.sym} 3000 -600 0 0 {name=R7 w=4e-6 l=0.65e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 3000 -630 0 1 {name=l79 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 3000 -570 0 1 {name=l80 sig_type=std_logic lab=r7m}
C {sg13g2_pr/rsil.sym} 3000 -450 0 0 {name=R7S w=2e-6 l=17.4e-6 m=1 b=0 model=rsil spiceprefix=X body=vss}
C {lab_pin.sym} 3000 -480 0 1 {name=l202 sig_type=std_logic lab=r7m}
C {lab_pin.sym} 3000 -420 0 1 {name=l203 sig_type=std_logic lab=c2p}
C {sg13g2_pr/rppd.sym} 3400 -600 0 0 {name=RB w=0.5e-6 l=8e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 3400 -630 0 1 {name=l81 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 3400 -570 0 1 {name=l82 sig_type=std_logic lab=vcb}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -300 0 0 {name=MB l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 3420 -330 0 1 {name=l83 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 3380 -300 0 0 {name=l84 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3420 -270 0 1 {name=l85 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3420 -300 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 -450 0 0 {name=CB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -480 0 1 {name=l87 sig_type=std_logic lab=vcb}
C {lab_pin.sym} 3700 -420 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3300 150 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3320 120 0 1 {name=l89 sig_type=std_logic lab=cd}
C {lab_pin.sym} 3280 150 0 0 {name=l90 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 3320 180 0 1 {name=l91 sig_type=std_logic lab=e2d}
C {lab_pin.sym} 3320 150 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3600 150 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3620 120 0 1 {name=l93 sig_type=std_logic lab=cd}
C {lab_pin.sym} 3580 150 0 0 {name=l94 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 3620 180 0 1 {name=l95 sig_type=std_logic lab=e2d}
C {lab_pin.sym} 3620 150 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 3900 0 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 3920 -30 0 1 {name=l97 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 3880 0 0 0 {name=l98 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 3920 30 0 1 {name=l99 sig_type=std_logic lab=cd}
C {lab_pin.sym} 3920 0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 650 0 0 {name=M4 l=0.45u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=25.5p ad=17p ps=152u pd=101.4u}
C {lab_pin.sym} 2320 620 0 1 {name=l101 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2280 650 0 0 {name=l102 sig_type=std_logic lab=ga}
C {lab_pin.sym} 2320 680 0 1 {name=l103 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2320 650 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 650 0 0 {name=M5 l=0.45u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=25.5p ad=17p ps=152u pd=101.4u}
C {lab_pin.sym} 3320 620 0 1 {name=l105 sig_type=std_logic lab=e2d}
C {lab_pin.sym} 3280 650 0 0 {name=l106 sig_type=std_logic lab=gb}
C {lab_pin.sym} 3320 680 0 1 {name=l107 sig_type=std_logic lab=t2}
C {lab_pin.sym} 3320 650 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 950 0 0 {name=M6 l=0.5u w=1600u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=278.8p ad=272p ps=1668u pd=1627u}
C {lab_pin.sym} 2820 920 0 1 {name=l109 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2780 950 0 0 {name=l110 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2820 980 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 950 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 300 0 0 {name=M7 l=0.45u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=6.8p ps=81.36u pd=40.68u}
C {lab_pin.sym} 4320 330 0 1 {name=l113 sig_type=std_logic lab=ga}
C {lab_pin.sym} 4280 300 0 0 {name=l114 sig_type=std_logic lab=t2enb}
C {lab_pin.sym} 4320 270 0 1 {name=l115 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 4320 300 0 1 {name=l116 sig_type=std_logic lab=vcca}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 650 0 0 {name=M8 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 4320 620 0 1 {name=l117 sig_type=std_logic lab=m8s}
C {lab_pin.sym} 4280 650 0 0 {name=l118 sig_type=std_logic lab=t2en}
C {lab_pin.sym} 4320 680 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 650 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4700 300 0 0 {name=R8 w=0.5e-6 l=40e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 4700 270 0 1 {name=l121 sig_type=std_logic lab=ga}
C {lab_pin.sym} 4700 330 0 1 {name=l122 sig_type=std_logic lab=t2en}
C {sg13g2_pr/rppd.sym} 4700 650 0 0 {name=R9 w=0.5e-6 l=40e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 4700 620 0 1 {name=l123 sig_type=std_logic lab=gb}
C {lab_pin.sym} 4700 680 0 1 {name=l124 sig_type=std_logic lab=t2enb}
C {sg13g2_pr/cap_cmim.sym} 5000 300 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 270 0 1 {name=l125 sig_type=std_logic lab=ga}
C {lab_pin.sym} 5000 330 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 5000 650 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5000 620 0 1 {name=l127 sig_type=std_logic lab=gb}
C {lab_pin.sym} 5000 680 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 5500 -600 0 0 {name=RC w=8e-6 l=1e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 5500 -630 0 1 {name=l129 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 5500 -570 0 1 {name=l130 sig_type=std_logic lab=ce2}
C {sg13g2_pr/cap_cmim.sym} 5800 -600 0 0 {name=CC model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5800 -630 0 1 {name=l131 sig_type=std_logic lab=ce2}
C {lab_pin.sym} 5800 -570 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5500 0 0 0 {name=Q7a model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 5520 -30 0 1 {name=lq7ac sig_type=std_logic lab=ce2}
C {lab_pin.sym} 5480 0 0 0 {name=lq7ab sig_type=std_logic lab=c2p}
C {lab_pin.sym} 5520 30 0 1 {name=lq7ae sig_type=std_logic lab=outp}
C {lab_pin.sym} 5520 0 0 1 {name=lq7as sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5650 0 0 0 {name=Q7b model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 5670 -30 0 1 {name=lq7bc sig_type=std_logic lab=ce2}
C {lab_pin.sym} 5630 0 0 0 {name=lq7bb sig_type=std_logic lab=c2p}
C {lab_pin.sym} 5670 30 0 1 {name=lq7be sig_type=std_logic lab=outp}
C {lab_pin.sym} 5670 0 0 1 {name=lq7bs sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5800 0 0 0 {name=Q8a model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 5820 -30 0 1 {name=lq8ac sig_type=std_logic lab=ce2}
C {lab_pin.sym} 5780 0 0 0 {name=lq8ab sig_type=std_logic lab=c2n}
C {lab_pin.sym} 5820 30 0 1 {name=lq8ae sig_type=std_logic lab=outn}
C {lab_pin.sym} 5820 0 0 1 {name=lq8as sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5950 0 0 0 {name=Q8b model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 5970 -30 0 1 {name=lq8bc sig_type=std_logic lab=ce2}
C {lab_pin.sym} 5930 0 0 0 {name=lq8bb sig_type=std_logic lab=c2n}
C {lab_pin.sym} 5970 30 0 1 {name=lq8be sig_type=std_logic lab=outn}
C {lab_pin.sym} 5970 0 0 1 {name=lq8bs sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 5500 250 0 0 {name=R12 w=4e-6 l=2.5e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 5500 220 0 1 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 5500 280 0 1 {name=l142 sig_type=std_logic lab=s2p}
C {sg13g2_pr/rppd.sym} 5800 250 0 0 {name=R13 w=4e-6 l=2.5e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 5800 220 0 1 {name=l143 sig_type=std_logic lab=outn}
C {lab_pin.sym} 5800 280 0 1 {name=l144 sig_type=std_logic lab=s2n}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 550 0 0 {name=M9 l=0.5u w=800u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=142.8p ad=136p ps=854.3u pd=813.6u}
C {lab_pin.sym} 5520 520 0 1 {name=l145 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 5480 550 0 0 {name=l146 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5520 580 0 1 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5520 550 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 550 0 0 {name=M10 l=0.5u w=800u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=142.8p ad=136p ps=854.3u pd=813.6u}
C {lab_pin.sym} 5820 520 0 1 {name=l149 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 5780 550 0 0 {name=l150 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 5820 580 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5820 550 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 1400 0 0 {name=MTP l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4320 1430 0 1 {name=lmtpd sig_type=std_logic lab=outp}
C {lab_pin.sym} 4280 1400 0 0 {name=lmtpg sig_type=std_logic lab=t2en}
C {lab_pin.sym} 4320 1370 0 1 {name=lmtps sig_type=std_logic lab=vcca}
C {lab_pin.sym} 4320 1400 0 1 {name=lmtpb sig_type=std_logic lab=vcca}
T {MTP 1u/4u: ties outp to vcca while t2en is low, about 10 uA; EF 2 is off in sleep} 4340 1440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4700 1400 0 0 {name=MTN l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4720 1430 0 1 {name=lmtnd sig_type=std_logic lab=outn}
C {lab_pin.sym} 4680 1400 0 0 {name=lmtng sig_type=std_logic lab=t2en}
C {lab_pin.sym} 4720 1370 0 1 {name=lmtns sig_type=std_logic lab=vcca}
C {lab_pin.sym} 4720 1400 0 1 {name=lmtnb sig_type=std_logic lab=vcca}
T {MTN 1u/4u: same for outn} 4740 1440 0 0 0.15 0.15 {}
T {QD1-QD2 Nx=1: row-end dummies of pair 1, all terminals on vss} 560 -70 0 0 0.2 0.2 {}
T {QD3-QD4 Nx=3: row-end dummies of pair 2, all terminals on vss} 2460 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=lqd10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=lqd11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=lqd12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=lqd13 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 270 0 1 {name=lqd20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=lqd21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 330 0 1 {name=lqd22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=lqd23 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 0 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2520 -30 0 1 {name=lqd30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 0 0 0 {name=lqd31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 30 0 1 {name=lqd32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=lqd33 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2500 300 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 2520 270 0 1 {name=lqd40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2480 300 0 0 {name=lqd41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 330 0 1 {name=lqd42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2520 300 0 1 {name=lqd43 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vcca}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=vbt}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=t2en}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=t2enb}
T {TAIL 2 HANDOVER (make-before-break): gb falls only once ga is high, so M4 or M5 always conducts and t2 stays put} 6400 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 -600 0 0 {name=M8B l=0.45u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=6.8p ps=81.36u pd=40.68u}
C {lab_pin.sym} 6420 -630 0 1 {name=lm8bd sig_type=std_logic lab=gb}
C {lab_pin.sym} 6380 -600 0 0 {name=lm8bg sig_type=std_logic lab=gah}
C {lab_pin.sym} 6420 -570 0 1 {name=lm8bs sig_type=std_logic lab=m8s}
C {lab_pin.sym} 6420 -600 0 1 {name=lm8bb sig_type=std_logic lab=vss}
T {M8B 40u ng=2: upper device of the gb pull-down, on only once gah is high; twice M8 so the stack still pulls gb below 1 V within 0.3 ns} 6440 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 -300 0 0 {name=MNU l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 6420 -330 0 1 {name=lmnud sig_type=std_logic lab=vcca}
C {lab_pin.sym} 6380 -300 0 0 {name=lmnug sig_type=std_logic lab=t2en}
C {lab_pin.sym} 6420 -270 0 1 {name=lmnus sig_type=std_logic lab=ga}
C {lab_pin.sym} 6420 -300 0 1 {name=lmnub sig_type=std_logic lab=vss}
T {MNU 20u: source follower from t2en lifts ga toward 1.6 V before t2enb turns M7 on (about 0.1 ns sooner); off on release} 6440 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 0 0 0 {name=MGP1 l=0.45u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 6420 30 0 1 {name=lmgp1d sig_type=std_logic lab=gab}
C {lab_pin.sym} 6380 0 0 0 {name=lmgp1g sig_type=std_logic lab=ga}
C {lab_pin.sym} 6420 -30 0 1 {name=lmgp1s sig_type=std_logic lab=vcca}
C {lab_pin.sym} 6420 0 0 1 {name=lmgp1b sig_type=std_logic lab=vcca}
T {MGP1 8u: with MGN1 4u the ga inverter trips near 1.5 V, so M4 already carries tail 2 before gb may fall} 6440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 300 0 0 {name=MGN1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 6420 270 0 1 {name=lmgn1d sig_type=std_logic lab=gab}
C {lab_pin.sym} 6380 300 0 0 {name=lmgn1g sig_type=std_logic lab=ga}
C {lab_pin.sym} 6420 330 0 1 {name=lmgn1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 300 0 1 {name=lmgn1b sig_type=std_logic lab=vss}
T {MGN1 4u: see MGP1} 6440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 600 0 0 {name=MGP2 l=0.45u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.16p ad=4.08p ps=48.68u pd=24.68u}
C {lab_pin.sym} 6420 630 0 1 {name=lmgp2d sig_type=std_logic lab=gah}
C {lab_pin.sym} 6380 600 0 0 {name=lmgp2g sig_type=std_logic lab=gab}
C {lab_pin.sym} 6420 570 0 1 {name=lmgp2s sig_type=std_logic lab=vcca}
C {lab_pin.sym} 6420 600 0 1 {name=lmgp2b sig_type=std_logic lab=vcca}
T {MGP2 24u ng=2: drives the 40u M8B gate within about 60 ps} 6440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 900 0 0 {name=MGN2 l=0.45u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04p ad=2.04p ps=12.68u pd=12.68u}
C {lab_pin.sym} 6420 870 0 1 {name=lmgn2d sig_type=std_logic lab=gah}
C {lab_pin.sym} 6380 900 0 0 {name=lmgn2g sig_type=std_logic lab=gab}
C {lab_pin.sym} 6420 930 0 1 {name=lmgn2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 900 0 1 {name=lmgn2b sig_type=std_logic lab=vss}
T {MGN2 6u: gah low in sleep and before t2en} 6440 940 0 0 0.15 0.15 {}
T {t2done = NOR(gb, gab): high once gb is under about 0.8 V (M5 off, source near 0.5 V) with ga high; low in sleep, where ga is 0} 6400 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 1300 0 0 {name=MDP1 l=1.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 6420 1330 0 1 {name=lmdp1d sig_type=std_logic lab=dn1}
C {lab_pin.sym} 6380 1300 0 0 {name=lmdp1g sig_type=std_logic lab=gab}
C {lab_pin.sym} 6420 1270 0 1 {name=lmdp1s sig_type=std_logic lab=vcca}
C {lab_pin.sym} 6420 1300 0 1 {name=lmdp1b sig_type=std_logic lab=vcca}
T {MDP1 4u/1.5u: slow series pull-up, t2done rises about 0.5 ns after gb falls, so the first trigger after ready finds outp and the C-R settled} 6440 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6400 1600 0 0 {name=MDP2 l=1.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 6420 1630 0 1 {name=lmdp2d sig_type=std_logic lab=t2done}
C {lab_pin.sym} 6380 1600 0 0 {name=lmdp2g sig_type=std_logic lab=gb}
C {lab_pin.sym} 6420 1570 0 1 {name=lmdp2s sig_type=std_logic lab=dn1}
C {lab_pin.sym} 6420 1600 0 1 {name=lmdp2b sig_type=std_logic lab=vcca}
T {MDP2 4u/1.5u: matches MDP1} 6440 1640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 1900 0 0 {name=MDN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 6420 1870 0 1 {name=lmdn1d sig_type=std_logic lab=t2done}
C {lab_pin.sym} 6380 1900 0 0 {name=lmdn1g sig_type=std_logic lab=gb}
C {lab_pin.sym} 6420 1930 0 1 {name=lmdn1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 1900 0 1 {name=lmdn1b sig_type=std_logic lab=vss}
T {MDN1 2u: pulls t2done low while gb is high; with the 4u PMOS the trip is near 0.8 V} 6440 1940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6400 2200 0 0 {name=MDN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 6420 2170 0 1 {name=lmdn2d sig_type=std_logic lab=t2done}
C {lab_pin.sym} 6380 2200 0 0 {name=lmdn2g sig_type=std_logic lab=gab}
C {lab_pin.sym} 6420 2230 0 1 {name=lmdn2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 2200 0 1 {name=lmdn2b sig_type=std_logic lab=vss}
T {MDN2 2u: pulls t2done low while ga is low} 6440 2240 0 0 0.15 0.15 {}
T {BLEEDS AND VBT DECOUPLING} 7400 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 -600 0 0 {name=MBL1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 7420 -630 0 1 {name=lmbl1d sig_type=std_logic lab=e2}
C {lab_pin.sym} 7380 -600 0 0 {name=lmbl1g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 7420 -570 0 1 {name=lmbl1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 7420 -600 0 1 {name=lmbl1b sig_type=std_logic lab=vss}
T {MBL1 2u/4u: about 0.6 uA on vbn holds e2 one Vbe under f1 while tail 2 is in the dump; long, since a 0.5u bleed left the op unconverged at ff_hot; off in sleep} 7440 -560 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7400 -300 0 0 {name=MBL2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 7420 -330 0 1 {name=lmbl2d sig_type=std_logic lab=e2d}
C {lab_pin.sym} 7380 -300 0 0 {name=lmbl2g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 7420 -270 0 1 {name=lmbl2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 7420 -300 0 1 {name=lmbl2b sig_type=std_logic lab=vss}
T {MBL2: matches MBL1, holds e2d while tail 2 is in pair 2} 7440 -260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 7400 100 0 0 {name=CVBT model=cap_cmim w=64e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 7400 70 0 1 {name=lcvbtt sig_type=std_logic lab=vbt}
C {lab_pin.sym} 7400 130 0 1 {name=lcvbtb sig_type=std_logic lab=vss}
T {CVBT 64u x 18u (1.7 pF, drawn over M6): local vbt decoupling, cuts the kick of t2 through M6 Cgd from 11 to about 8 mV} 7440 140 0 0 0.15 0.15 {}
C {opin.sym} -400 -300 0 0 {name=p11 lab=t2done}
