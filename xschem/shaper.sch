v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -300 0 0 {name=p5 lab=col}
C {ipin.sym} -600 -270 0 0 {name=p6 lab=base}
C {ipin.sym} -600 -240 0 0 {name=p7 lab=vcasc}
C {ipin.sym} -600 -210 0 0 {name=p8 lab=vbn}
C {iopin.sym} -600 -180 0 0 {name=p9 lab=vddl}
C {ipin.sym} -600 -150 0 0 {name=p10 lab=bias_enb}
C {iopin.sym} -600 -120 0 0 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -100 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=col}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=vcasc}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=cen}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=vss}
T {Q2 Nx=8: cascode, 8.6 mA peak (bleed included), Vbc under 0.03 V} 40 -140 0 0 0.20 0.20 {}
C {sg13g2_pr/npn13G2.sym} 0 100 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 70 0 1 {name=l17 lab=cen}
C {lab_pin.sym} -20 100 0 0 {name=l18 lab=base}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=emit}
C {lab_pin.sym} 20 100 0 1 {name=l20 lab=vss}
T {Q1 Nx=10: 7.6 mA peak, 38 uA rest (10x the 3.75 uA Nx=1 replica); Nx 8 gave 185 mV pp} 40 60 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 20 230 0 0 {name=R1 w=96u l=0.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 20 200 0 1 {name=l21 lab=emit}
C {lab_pin.sym} 20 260 0 1 {name=l22 lab=vss}
T {R1 96u/0.4u 1.8 ohm: near-bare exponential sharpens the pulse; 7 ohm gave 167 mV and 5.4 GHz} 50 220 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} -400 300 0 0 {name=C7 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -400 270 0 1 {name=l23 lab=vcasc}
C {lab_pin.sym} -400 330 0 1 {name=l24 lab=vss}
T {C7 18x18u 0.49 pF: holds vcasc against the Q2 Cbc and base current pulse} -370 280 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=M1 l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=82p ad=76p ps=448.2u pd=407.6u}
C {lab_pin.sym} 320 70 0 1 {name=l25 lab=cen}
C {lab_pin.sym} 280 100 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 320 130 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l28 lab=vss}
T {M1 400u/0.5u ng=20: 20 units, 1 mA bleed keeps Q2 on} 340 80 0 0 0.20 0.20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=M2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -180 0 1 {name=l29 lab=cen}
C {lab_pin.sym} 280 -150 0 0 {name=l30 lab=bias_enb}
C {lab_pin.sym} 320 -120 0 1 {name=l31 lab=vddl}
C {lab_pin.sym} 320 -150 0 1 {name=l32 lab=vss}
T {M2 2u/0.45u: sleep clamp of cen to vddl, leakage only} 340 -170 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cpara.sym} -300 -100 0 0 {name=C1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -300 -130 0 1 {name=l33 lab=col}
C {lab_pin.sym} -300 -70 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 -100 0 0 {name=C2 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l35 lab=base}
C {lab_pin.sym} -200 -70 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 -100 0 0 {name=C3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -100 -130 0 1 {name=l37 lab=vcasc}
C {lab_pin.sym} -100 -70 0 1 {name=l38 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -300 100 0 0 {name=C4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -300 70 0 1 {name=l39 lab=vbn}
C {lab_pin.sym} -300 130 0 1 {name=l40 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -200 100 0 0 {name=C5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -200 70 0 1 {name=l41 lab=bias_enb}
C {lab_pin.sym} -200 130 0 1 {name=l42 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -100 100 0 0 {name=C6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} -100 70 0 1 {name=l43 lab=cen}
C {lab_pin.sym} -100 130 0 1 {name=l44 lab=vss}
T {col: vl 2.0 V, -0.25/+0.1 V lobes} 40 -200 0 0 0.20 0.20 {}
T {vcasc 1.86 V} -80 -170 0 0 0.20 0.20 {}
T {cen 1.05 V rest, 0.94 V at peak} 400 0 0 0 0.20 0.20 {}
T {base 0.70 V rest} -80 160 0 0 0.20 0.20 {}
T {sleep: bias_enb 2.5 V, cen at vddl} 340 -220 0 0 0.20 0.20 {}
