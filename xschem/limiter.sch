v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q1 Nx=3: 1 mA, ikf/7, re 9.5 ohm for gain} 60 -60 0 0 0.2 0.2 {}
T {Q2 Nx=3: matches Q1} 460 -60 0 0 0.2 0.2 {}
T {R1 w=4u l=2.5u: 180 ohm x 1 mA, 0.4 V swing} 40 -260 0 0 0.2 0.2 {}
T {R2 w=4u l=2.5u: matches R1} 440 -260 0 0 0.2 0.2 {}
T {R3 w=8u l=0.15u: 13 ohm: gain at threshold 27.6 dB (limit 28), faster outp edge} 40 140 0 0 0.2 0.2 {}
T {R4 w=8u l=0.15u: matches R3} 440 140 0 0 0.2 0.2 {}
T {M1 w=800u l=0.5u ng=40: tail 1, 2.0 mA = 40 units} 260 340 0 0 0.2 0.2 {}
T {c1p, c1n 2.28 V mean, 0.4 V swing} -150 -300 0 0 0.2 0.2 {}
T {t1 1.30 V} -150 320 0 0 0.2 0.2 {}
T {Q3 Nx=1: EF 1, 1 mA, fT 310 GHz} 1060 -60 0 0 0.2 0.2 {}
T {Q4 Nx=1: matches Q3} 1460 -60 0 0 0.2 0.2 {}
T {M2 w=400u l=0.5u ng=20: EF 1 sink, 1.0 mA = 20 units} 1060 440 0 0 0.2 0.2 {}
T {M3 w=400u l=0.5u ng=20: matches M2} 1460 440 0 0 0.2 0.2 {}
T {f1p, f1n 1.41 V mean, s1p, s1n 0.76 V mean} 850 -150 0 0 0.2 0.2 {}
T {R10 w=0.5u l=1u: 650 ohm hides the sink drain C, 0.65 V drop} 1040 190 0 0 0.2 0.2 {}
T {R11 w=0.5u l=1u: matches R10} 1440 190 0 0 0.2 0.2 {}
T {R5 w=30u l=6.2u: 56 ohm x 9 mA, rail 0.5 V below vcca} 2040 -560 0 0 0.2 0.2 {}
T {C1 58u x 58u: 5 pF, rail bypass} 2340 -560 0 0 0.2 0.2 {}
T {rail 1.99 V, carries tail 2 and EF 2 (9 mA) in every steering state} 1850 -620 0 0 0.2 0.2 {}
T {Q5 Nx=6: 4 mA switched, ikf/3, re 4.8 ohm} 2060 -60 0 0 0.2 0.2 {}
T {Q6 Nx=6: matches Q5} 2460 -60 0 0 0.2 0.2 {}
T {R6 w=4u l=1.82u: 134 ohm x 4 mA, 540 mV swing; keeps EF 2 Vce under 1.5 V as tail 2 steers in} 2040 -260 0 0 0.2 0.2 {}
T {R7 w=4u l=1.82u: matches R6} 2440 -260 0 0 0.2 0.2 {}
T {c2p, c2n 1.71 V mean, 0.57 V swing} 1850 -300 0 0 0.2 0.2 {}
T {e2 0.75 V} 1850 100 0 0 0.2 0.2 {}
T {Q9 Nx=2: dump pair, holds t2 at the e2 level} 2860 -260 0 0 0.2 0.2 {}
T {Q10 Nx=2: matches Q9} 2860 40 0 0 0.2 0.2 {}
T {R14 w=4u l=0.9u: 75 ohm: dump collectors 0.3 V below rail, Vce under 1.5 V while tail 2 ramps} 2840 -510 0 0 0.2 0.2 {}
T {cd 1.7 V dumped, rail when steered} 2700 -350 0 0 0.2 0.2 {}
T {M4 w=100u l=0.45u ng=4: steers tail 2 into pair 2, 40 mV drop at 4 mA} 2260 240 0 0 0.2 0.2 {}
T {M5 w=100u l=0.45u ng=4: dump into the rail, matches M4} 2660 240 0 0 0.2 0.2 {}
T {M6 w=1600u l=0.5u ng=80: tail 2, 4.0 mA PTAT = 80 units} 2260 540 0 0 0.2 0.2 {}
T {M7 w=40u l=0.45u ng=2: ga to vcca, pair 2 on 0.26 ns after t2en} 3060 -60 0 0 0.2 0.2 {}
T {M8 w=20u l=0.45u ng=1: gb to vss at t2en} 3060 240 0 0 0.2 0.2 {}
T {R8 w=0.5u l=40u: 20 k with C2, tail 2 released over 5 ns} 3440 -60 0 0 0.2 0.2 {}
T {R9 w=0.5u l=40u: matches R8} 3440 240 0 0 0.2 0.2 {}
T {C2 14u x 14u: slow release of tail 2} 3740 -60 0 0 0.2 0.2 {}
T {C3 14u x 14u: matches C2} 3740 240 0 0 0.2 0.2 {}
T {t2 0.65 V steered in, 0.60 V dumped} 1850 520 0 0 0.2 0.2 {}
T {ga 2.49 V, gb 0 V with t2en high. Their slow crossing releases tail 2 over 5 ns} 2900 -150 0 0 0.2 0.2 {}
T {Q7 Nx=3: EF 2, 2.5 mA, ikf/3, drives the crdiff edge} 4260 -60 0 0 0.2 0.2 {}
T {Q8 Nx=3: matches Q7} 4660 -60 0 0 0.2 0.2 {}
T {M9 w=1000u l=0.5u ng=50: EF 2 sink, 2.5 mA = 50 units} 4260 440 0 0 0.2 0.2 {}
T {M10 w=1000u l=0.5u ng=50: matches M9} 4660 440 0 0 0.2 0.2 {}
T {outp, outn 0.87 V mean, 0.57 V swing, s2p, s2n 0.66 V mean} 4050 -150 0 0 0.2 0.2 {}
T {R12 w=4u l=1u: 82 ohm hides the sink drain C, 0.2 V drop} 4240 190 0 0 0.2 0.2 {}
T {R13 w=4u l=1u: matches R12} 4640 190 0 0 0.2 0.2 {}
T {Estimated wire loads, removed once drawn} 0 900 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=c1n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=e1p}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 420 -30 0 1 {name=l5 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 30 0 1 {name=l7 sig_type=std_logic lab=e1n}
C {lab_pin.sym} 420 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R1 w=4e-6 l=2.5e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 -230 0 1 {name=l9 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 0 -170 0 1 {name=l10 sig_type=std_logic lab=c1n}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=R2 w=4e-6 l=2.5e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 -230 0 1 {name=l11 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 400 -170 0 1 {name=l12 sig_type=std_logic lab=c1p}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R3 w=8e-6 l=0.15e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 170 0 1 {name=l13 sig_type=std_logic lab=e1p}
C {lab_pin.sym} 0 230 0 1 {name=l14 sig_type=std_logic lab=t1}
C {sg13g2_pr/rppd.sym} 400 200 0 0 {name=R4 w=8e-6 l=0.15e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 170 0 1 {name=l15 sig_type=std_logic lab=e1n}
C {lab_pin.sym} 400 230 0 1 {name=l16 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 400 0 0 {name=M1 l=0.5u w=800u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=158p ad=152p ps=855.8u pd=815.2u}
C {lab_pin.sym} 220 370 0 1 {name=l17 sig_type=std_logic lab=t1}
C {lab_pin.sym} 220 430 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 400 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=c1p}
C {lab_pin.sym} 1020 30 0 1 {name=l23 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1020 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 -30 0 1 {name=l25 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 1380 0 0 0 {name=l26 sig_type=std_logic lab=c1n}
C {lab_pin.sym} 1420 30 0 1 {name=l27 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1420 0 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=M2 l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=82p ad=76p ps=448.2u pd=407.6u}
C {lab_pin.sym} 1020 470 0 1 {name=l29 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 1020 530 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 500 0 0 {name=l31 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 500 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=M3 l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=82p ad=76p ps=448.2u pd=407.6u}
C {lab_pin.sym} 1420 470 0 1 {name=l33 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 1420 530 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 500 0 0 {name=l35 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 500 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1000 250 0 0 {name=R10 w=0.5e-6 l=1e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1000 220 0 1 {name=l37 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1000 280 0 1 {name=l38 sig_type=std_logic lab=s1p}
C {sg13g2_pr/rppd.sym} 1400 250 0 0 {name=R11 w=0.5e-6 l=1e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1400 220 0 1 {name=l39 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1400 280 0 1 {name=l40 sig_type=std_logic lab=s1n}
C {sg13g2_pr/rppd.sym} 2000 -500 0 0 {name=R5 w=30e-6 l=6.2e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2000 -530 0 1 {name=l41 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 2000 -470 0 1 {name=l42 sig_type=std_logic lab=rail}
C {sg13g2_pr/cap_cmim.sym} 2300 -500 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -530 0 1 {name=l43 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2300 -470 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q5 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2020 -30 0 1 {name=l45 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1980 0 0 0 {name=l46 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 2020 30 0 1 {name=l47 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2020 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q6 model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 2380 0 0 0 {name=l50 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 2420 30 0 1 {name=l51 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2420 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2000 -200 0 0 {name=R6 w=4e-6 l=1.82e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2000 -230 0 1 {name=l53 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2000 -170 0 1 {name=l54 sig_type=std_logic lab=c2n}
C {sg13g2_pr/rppd.sym} 2400 -200 0 0 {name=R7 w=4e-6 l=1.82e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2400 -230 0 1 {name=l55 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2400 -170 0 1 {name=l56 sig_type=std_logic lab=c2p}
C {sg13g2_pr/npn13G2.sym} 2800 -200 0 0 {name=Q9 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2820 -230 0 1 {name=l57 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2780 -200 0 0 {name=l58 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 2820 -170 0 1 {name=l59 sig_type=std_logic lab=e2d}
C {lab_pin.sym} 2820 -200 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2800 100 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2820 70 0 1 {name=l61 sig_type=std_logic lab=cd}
C {lab_pin.sym} 2780 100 0 0 {name=l62 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 2820 130 0 1 {name=l63 sig_type=std_logic lab=e2d}
C {lab_pin.sym} 2820 100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2800 -450 0 0 {name=R14 w=4e-6 l=0.9e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2800 -480 0 1 {name=l65 sig_type=std_logic lab=rail}
C {lab_pin.sym} 2800 -420 0 1 {name=l66 sig_type=std_logic lab=cd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 300 0 0 {name=M4 l=0.45u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=26.5p ad=19p ps=152.1u pd=101.5u}
C {lab_pin.sym} 2220 270 0 1 {name=l67 sig_type=std_logic lab=e2}
C {lab_pin.sym} 2220 330 0 1 {name=l68 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2180 300 0 0 {name=l69 sig_type=std_logic lab=ga}
C {lab_pin.sym} 2220 300 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=M5 l=0.45u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=26.5p ad=19p ps=152.1u pd=101.5u}
C {lab_pin.sym} 2620 270 0 1 {name=l71 sig_type=std_logic lab=e2d}
C {lab_pin.sym} 2620 330 0 1 {name=l72 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2580 300 0 0 {name=l73 sig_type=std_logic lab=gb}
C {lab_pin.sym} 2620 300 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=M6 l=0.5u w=1600u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=310p ad=304p ps=1671u pd=1630u}
C {lab_pin.sym} 2220 570 0 1 {name=l75 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2220 630 0 1 {name=l76 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 600 0 0 {name=l77 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2220 600 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=M7 l=0.45u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=13.6p ad=7.6p ps=81.36u pd=40.76u}
C {lab_pin.sym} 3020 30 0 1 {name=l79 sig_type=std_logic lab=ga}
C {lab_pin.sym} 3020 -30 0 1 {name=l80 sig_type=std_logic lab=vcca}
C {lab_pin.sym} 2980 0 0 0 {name=l81 sig_type=std_logic lab=t2enb}
C {lab_pin.sym} 3020 0 0 1 {name=l82 sig_type=std_logic lab=vcca}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 300 0 0 {name=M8 l=0.45u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8p ad=6.8p ps=40.68u pd=40.68u}
C {lab_pin.sym} 3020 270 0 1 {name=l83 sig_type=std_logic lab=gb}
C {lab_pin.sym} 3020 330 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 300 0 0 {name=l85 sig_type=std_logic lab=t2en}
C {lab_pin.sym} 3020 300 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=R8 w=0.5e-6 l=40e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 3400 -30 0 1 {name=l87 sig_type=std_logic lab=ga}
C {lab_pin.sym} 3400 30 0 1 {name=l88 sig_type=std_logic lab=t2en}
C {sg13g2_pr/rppd.sym} 3400 300 0 0 {name=R9 w=0.5e-6 l=40e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 3400 270 0 1 {name=l89 sig_type=std_logic lab=gb}
C {lab_pin.sym} 3400 330 0 1 {name=l90 sig_type=std_logic lab=t2enb}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l91 sig_type=std_logic lab=ga}
C {lab_pin.sym} 3700 30 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3700 300 0 0 {name=C3 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 270 0 1 {name=l93 sig_type=std_logic lab=gb}
C {lab_pin.sym} 3700 330 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4200 0 0 0 {name=Q7 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 4220 -30 0 1 {name=l95 sig_type=std_logic lab=rail}
C {lab_pin.sym} 4180 0 0 0 {name=l96 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 4220 30 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4220 0 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 4600 0 0 0 {name=Q8 model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 4620 -30 0 1 {name=l99 sig_type=std_logic lab=rail}
C {lab_pin.sym} 4580 0 0 0 {name=l100 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 4620 30 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4620 0 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 500 0 0 {name=M9 l=0.5u w=1000u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=196p ad=190p ps=1060u pd=1019u}
C {lab_pin.sym} 4220 470 0 1 {name=l103 sig_type=std_logic lab=s2p}
C {lab_pin.sym} 4220 530 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 500 0 0 {name=l105 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4220 500 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 500 0 0 {name=M10 l=0.5u w=1000u ng=50 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=196p ad=190p ps=1060u pd=1019u}
C {lab_pin.sym} 4620 470 0 1 {name=l107 sig_type=std_logic lab=s2n}
C {lab_pin.sym} 4620 530 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4580 500 0 0 {name=l109 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 4620 500 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 4200 250 0 0 {name=R12 w=4e-6 l=1e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 4200 220 0 1 {name=l111 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4200 280 0 1 {name=l112 sig_type=std_logic lab=s2p}
C {sg13g2_pr/rppd.sym} 4600 250 0 0 {name=R13 w=4e-6 l=1e-6 m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 4600 220 0 1 {name=l113 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4600 280 0 1 {name=l114 sig_type=std_logic lab=s2n}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C10 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l115 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1030 0 1 {name=l116 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1000 0 0 {name=C11 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 150 970 0 1 {name=l117 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 1030 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=C12 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 300 970 0 1 {name=l119 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 1030 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 1000 0 0 {name=C13 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 450 970 0 1 {name=l121 sig_type=std_logic lab=outn}
C {lab_pin.sym} 450 1030 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C14 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l123 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 600 1030 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1000 0 0 {name=C15 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 750 970 0 1 {name=l125 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 750 1030 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=C16 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l127 sig_type=std_logic lab=t2en}
C {lab_pin.sym} 900 1030 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1000 0 0 {name=C17 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1050 970 0 1 {name=l129 sig_type=std_logic lab=t2enb}
C {lab_pin.sym} 1050 1030 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C18 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l131 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1200 1030 0 1 {name=l132 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 1000 0 0 {name=C19 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1350 970 0 1 {name=l133 sig_type=std_logic lab=cd}
C {lab_pin.sym} 1350 1030 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1000 0 0 {name=C20 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1500 970 0 1 {name=l135 sig_type=std_logic lab=c2p}
C {lab_pin.sym} 1500 1030 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1650 1000 0 0 {name=C21 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1650 970 0 1 {name=l137 sig_type=std_logic lab=c2n}
C {lab_pin.sym} 1650 1030 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=C22 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1800 970 0 1 {name=l139 sig_type=std_logic lab=f1p}
C {lab_pin.sym} 1800 1030 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1950 1000 0 0 {name=C23 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1950 970 0 1 {name=l141 sig_type=std_logic lab=f1n}
C {lab_pin.sym} 1950 1030 0 1 {name=l142 sig_type=std_logic lab=vss}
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
