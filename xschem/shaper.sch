v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=col}
C {ipin.sym} -600 -270 0 0 {name=p2 lab=base}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=vcasc}
C {ipin.sym} -600 -210 0 0 {name=p4 lab=vbn}
C {iopin.sym} -600 -180 0 0 {name=p5 lab=vddl}
C {ipin.sym} -600 -150 0 0 {name=p6 lab=bias_enb}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=col}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=vcasc}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=cen}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {Q2 Nx=8: cascode, 12.5 mA peak with the bleed, Vbc at most 0.25 V (ff_cold)} 40 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -100 0 0 {name=C7 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -400 -130 0 1 {name=l5 lab=vcasc}
C {lab_pin.sym} -400 -70 0 1 {name=l6 lab=vss}
T {C7 0.49 pF: holds vcasc against the Q2 Cbc and base current pulse} -370 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=cen}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=base}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=ea}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=vss}
C {sg13g2_pr/rppd.sym} 20 330 0 0 {name=R1A w=20u l=0.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=ea}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=cen}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=base}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=eb}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 420 330 0 0 {name=R1B w=20u l=0.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 420 300 0 1 {name=l17 lab=eb}
C {lab_pin.sym} 420 360 0 1 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=cen}
C {lab_pin.sym} 780 200 0 0 {name=l20 lab=base}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=ec}
C {lab_pin.sym} 820 200 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 820 330 0 0 {name=R1C w=20u l=0.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 820 300 0 1 {name=l23 lab=ec}
C {lab_pin.sym} 820 360 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=cen}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=base}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=ed}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 330 0 0 {name=R1D w=20u l=0.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l29 lab=ed}
C {lab_pin.sym} 1220 360 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 170 0 1 {name=l31 lab=cen}
C {lab_pin.sym} 1580 200 0 0 {name=l32 lab=base}
C {lab_pin.sym} 1620 230 0 1 {name=l33 lab=ee}
C {lab_pin.sym} 1620 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1620 330 0 0 {name=R1E w=20u l=0.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l35 lab=ee}
C {lab_pin.sym} 1620 360 0 1 {name=l36 lab=vss}
T {Q1A-Q1E Nx=2: the CE as five cells, each with its own area draw, so the CE and its six-cell replica (bias QB1-QB6) differ by 1.5 mV, not 3.7 mV} 0 400 0 0 0.2 0.2 {}
T {R1A-R1E 20u/0.4u: 8.7 ohm a cell, 1.74 ohm in all; the cells share the peak current without a bare exponential split} 0 425 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 200 0 0 {name=M1 l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=82p ad=76p ps=448.2u pd=407.6u}
C {lab_pin.sym} 2220 170 0 1 {name=l37 lab=cen}
C {lab_pin.sym} 2180 200 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 2220 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2220 200 0 1 {name=l40 lab=vss}
T {M1 400u/0.5u ng=20: 20 units, 1 mA bleed keeps Q2 on} 2240 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -150 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 -180 0 1 {name=l41 lab=cen}
C {lab_pin.sym} 2180 -150 0 0 {name=l42 lab=bias_enb}
C {lab_pin.sym} 2220 -120 0 1 {name=l43 lab=vddl}
C {lab_pin.sym} 2220 -150 0 1 {name=l44 lab=vss}
T {M2 2u/0.45u: sleep clamp of cen to vddl, leakage only} 2240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2600 -150 0 0 {name=C8 w=5u l=5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 -180 0 1 {name=l900 lab=cen}
C {lab_pin.sym} 2600 -120 0 1 {name=l901 lab=bias_enb}
T {C8 5x5u 37 fF: bias_enb falls as M2 lets go of cen and kicks it 0.3 V down. Without it cen follows vcasc up to 1.57 V (ff_cold) before the bleed starts} 2640 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=C1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -300 -130 0 1 {name=l45 lab=col}
C {lab_pin.sym} -300 -70 0 1 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -100 0 0 {name=C2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l47 lab=base}
C {lab_pin.sym} -200 -70 0 1 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 -100 0 0 {name=C3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -100 -130 0 1 {name=l49 lab=vcasc}
C {lab_pin.sym} -100 -70 0 1 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 100 0 0 {name=C4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -300 70 0 1 {name=l51 lab=vbn}
C {lab_pin.sym} -300 130 0 1 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 100 0 0 {name=C5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -200 70 0 1 {name=l53 lab=bias_enb}
C {lab_pin.sym} -200 130 0 1 {name=l54 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 100 0 0 {name=C6 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -100 70 0 1 {name=l55 lab=cen}
C {lab_pin.sym} -100 130 0 1 {name=l56 lab=vss}
T {Estimated wire loads, removed once drawn} -330 160 0 0 0.2 0.2 {}
T {col: vl 2.0 V, -0.25/+0.1 V lobes} 40 -220 0 0 0.2 0.2 {}
T {vcasc 1.80 V} -80 -190 0 0 0.2 0.2 {}
T {cen 1.05 V rest, 0.94 V at peak} 400 30 0 0 0.2 0.2 {}
T {base 0.70 V rest, 0.89 V at peak} -80 160 0 0 0.2 0.2 {}
T {sleep: bias_enb 2.5 V, cen at vddl} 2240 -200 0 0 0.2 0.2 {}
