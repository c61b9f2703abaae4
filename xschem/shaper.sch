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
C {iopin.sym} -600 -90 0 0 {name=p8 lab=nq}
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
C {sg13g2_pr/rppd.sym} 20 330 0 0 {name=R1A w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 20 300 0 1 {name=l11 lab=ea}
C {lab_pin.sym} 20 360 0 1 {name=l12 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 170 0 1 {name=l13 lab=cen}
C {lab_pin.sym} 380 200 0 0 {name=l14 lab=base}
C {lab_pin.sym} 420 230 0 1 {name=l15 lab=eb}
C {lab_pin.sym} 420 200 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 420 330 0 0 {name=R1B w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 420 300 0 1 {name=l17 lab=eb}
C {lab_pin.sym} 420 360 0 1 {name=l18 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q1C model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=cen}
C {lab_pin.sym} 780 200 0 0 {name=l20 lab=base}
C {lab_pin.sym} 820 230 0 1 {name=l21 lab=ec}
C {lab_pin.sym} 820 200 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 820 330 0 0 {name=R1C w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 820 300 0 1 {name=l23 lab=ec}
C {lab_pin.sym} 820 360 0 1 {name=l24 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q1D model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 170 0 1 {name=l25 lab=cen}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=base}
C {lab_pin.sym} 1220 230 0 1 {name=l27 lab=ed}
C {lab_pin.sym} 1220 200 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 330 0 0 {name=R1D w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l29 lab=ed}
C {lab_pin.sym} 1220 360 0 1 {name=l30 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Q1E model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 170 0 1 {name=l31 lab=cen}
C {lab_pin.sym} 1580 200 0 0 {name=l32 lab=base}
C {lab_pin.sym} 1620 230 0 1 {name=l33 lab=ee}
C {lab_pin.sym} 1620 200 0 1 {name=l34 lab=vss}
C {sg13g2_pr/rppd.sym} 1620 330 0 0 {name=R1E w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1620 300 0 1 {name=l35 lab=ee}
C {lab_pin.sym} 1620 360 0 1 {name=l36 lab=vss}
T {Q1A-Q1E Nx=2: the CE as five cells, each with its own area draw, so the CE and its six-cell replica (QB1-QB6) differ by 1.5 mV, not 3.7 mV} 0 400 0 0 0.2 0.2 {}
T {R1A-R1E 40u/0.5u: 5.0 ohm a cell, 1.0 ohm in all, which centres the peak current; 3 to 5 ohm in all stretched the fall and did not narrow the corner spread} 0 425 0 0 0.2 0.2 {}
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
T {col: vl 2.0 V, -0.25/+0.1 V lobes} 40 -220 0 0 0.2 0.2 {}
T {vcasc 1.80 V} -80 -190 0 0 0.2 0.2 {}
T {cen 1.05 V rest, 0.94 V at peak} 400 30 0 0 0.2 0.2 {}
T {base 0.70 V rest, 0.89 V at peak} -80 160 0 0 0.2 0.2 {}
T {sleep: bias_enb 2.5 V, cen at vddl} 2240 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 670 0 1 {name=l2000 lab=nq}
C {lab_pin.sym} -20 700 0 0 {name=l2001 lab=nq}
C {lab_pin.sym} 20 730 0 1 {name=l2002 lab=er1}
C {lab_pin.sym} 20 700 0 1 {name=l2003 lab=vss}
C {sg13g2_pr/rppd.sym} 20 830 0 0 {name=RR1 w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 20 800 0 1 {name=l2004 lab=er1}
C {lab_pin.sym} 20 860 0 1 {name=l2005 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 700 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 420 670 0 1 {name=l2006 lab=nq}
C {lab_pin.sym} 380 700 0 0 {name=l2007 lab=nq}
C {lab_pin.sym} 420 730 0 1 {name=l2008 lab=er2}
C {lab_pin.sym} 420 700 0 1 {name=l2009 lab=vss}
C {sg13g2_pr/rppd.sym} 420 830 0 0 {name=RR2 w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 420 800 0 1 {name=l2010 lab=er2}
C {lab_pin.sym} 420 860 0 1 {name=l2011 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 700 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 820 670 0 1 {name=l2012 lab=nq}
C {lab_pin.sym} 780 700 0 0 {name=l2013 lab=nq}
C {lab_pin.sym} 820 730 0 1 {name=l2014 lab=er3}
C {lab_pin.sym} 820 700 0 1 {name=l2015 lab=vss}
C {sg13g2_pr/rppd.sym} 820 830 0 0 {name=RR3 w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 820 800 0 1 {name=l2016 lab=er3}
C {lab_pin.sym} 820 860 0 1 {name=l2017 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 700 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 670 0 1 {name=l2018 lab=nq}
C {lab_pin.sym} 1180 700 0 0 {name=l2019 lab=nq}
C {lab_pin.sym} 1220 730 0 1 {name=l2020 lab=er4}
C {lab_pin.sym} 1220 700 0 1 {name=l2021 lab=vss}
C {sg13g2_pr/rppd.sym} 1220 830 0 0 {name=RR4 w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l2022 lab=er4}
C {lab_pin.sym} 1220 860 0 1 {name=l2023 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 700 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 670 0 1 {name=l2024 lab=nq}
C {lab_pin.sym} 1580 700 0 0 {name=l2025 lab=nq}
C {lab_pin.sym} 1620 730 0 1 {name=l2026 lab=er5}
C {lab_pin.sym} 1620 700 0 1 {name=l2027 lab=vss}
C {sg13g2_pr/rppd.sym} 1620 830 0 0 {name=RR5 w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1620 800 0 1 {name=l2028 lab=er5}
C {lab_pin.sym} 1620 860 0 1 {name=l2029 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 700 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 2020 670 0 1 {name=l2030 lab=nq}
C {lab_pin.sym} 1980 700 0 0 {name=l2031 lab=nq}
C {lab_pin.sym} 2020 730 0 1 {name=l2032 lab=er6}
C {lab_pin.sym} 2020 700 0 1 {name=l2033 lab=vss}
C {sg13g2_pr/rppd.sym} 2020 830 0 0 {name=RR6 w=40u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l2034 lab=er6}
C {lab_pin.sym} 2020 860 0 1 {name=l2035 lab=vss}
T {QB1-QB6 Nx=2: replica of the CE cell at 5 uA each, fed on nq by MPR and MA of the bias cell; drawn in the CE row, QB1-QB3 left and QB4-QB6 right of Q1A-Q1E} 0 900 0 0 0.2 0.2 {}
T {RR1-RR6 40u/0.5u: the CE cell degeneration, drawn alike} 0 925 0 0 0.2 0.2 {}
