v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNM l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MNM 20u: master, iref 50 uA, unit density} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSI l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=bias_enb}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {MSI: master gate to vss in sleep} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=CKI w=7u l=7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=iref}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=bias_en}
T {CKI 75 fF: bias_en rise lifts iref near 0.7 V, mirrors on in 0.5 ns} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNC l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=np1}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=iref}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=vss}
T {MNC 20u: 50 uA copy to the PMOS line} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPD1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1620 30 0 1 {name=l15 lab=np1}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=np1}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=vcca}
C {lab_pin.sym} 1620 0 0 1 {name=l18 lab=vcca}
T {MPD1 10u: PMOS reference diode, 50 uA} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MSP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=np1}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=bias_en}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vcca}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=vcca}
T {MSP1: PMOS line to vcca in sleep} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CK1 w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l23 lab=np1}
C {lab_pin.sym} 0 330 0 1 {name=l24 lab=bias_enb}
T {CK1 0.25 pF: bias_enb fall kicks np1 0.9 V down, mirrors start at bias_en} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPN l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=np1}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=vcca}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vcca}
T {MPN 100u: 10 x MPD1 = 595 uA, vbn slews 10 pF of sinks} 440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=MNB l=0.5u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16e-11 ad=4.56e-11 ps=0.0002852 pd=0.0002446}
C {lab_pin.sym} 820 270 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 820 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=vss}
T {MNB 240u: 12 units at 50 uA each, vbn = master Vgs 0.767 V} 840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MSN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1220 270 0 1 {name=l33 lab=vbn}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=bias_enb}
C {lab_pin.sym} 1220 330 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=vss}
T {MSN weak: holds vbn in sleep, release set by MNB} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MPQ l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1620 330 0 1 {name=l37 lab=bq}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=np1}
C {lab_pin.sym} 1620 270 0 1 {name=l39 lab=vcca}
C {lab_pin.sym} 1620 300 0 1 {name=l40 lab=vcca}
T {MPQ 10u: 50 uA into Q1} 1640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=bq}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=bq}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=vss}
T {Q1 Nx=1: 50 uA} 2040 340 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=cq2}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=bq}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=ew}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
T {Q2 Nx=8: dVbe = VT ln 8 over RW} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RW w=2u l=8u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 570 0 1 {name=l49 lab=ew}
C {lab_pin.sym} 400 630 0 1 {name=l50 lab=vss}
T {RW 1.07k: 50 uA PTAT at 27 C} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RCQ w=1u l=38u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 800 570 0 1 {name=l51 lab=np2}
C {lab_pin.sym} 800 630 0 1 {name=l52 lab=cq2}
T {RCQ 9.9k: keeps Q2 Vce near 0.9 V} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MSQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=bq}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=bias_enb}
C {lab_pin.sym} 1220 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l56 lab=vss}
T {MSQ: Widlar base to vss in sleep} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MPD2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1620 630 0 1 {name=l57 lab=np2}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=np2}
C {lab_pin.sym} 1620 570 0 1 {name=l59 lab=vcca}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=vcca}
T {MPD2 10u: PTAT diode} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 600 0 0 {name=MSP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 2020 630 0 1 {name=l61 lab=np2}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=bias_en}
C {lab_pin.sym} 2020 570 0 1 {name=l63 lab=vcca}
C {lab_pin.sym} 2020 600 0 1 {name=l64 lab=vcca}
T {MSP2: opens the PTAT branch in sleep} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CK2 w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l65 lab=np2}
C {lab_pin.sym} 0 930 0 1 {name=l66 lab=bias_enb}
T {CK2 0.1 pF: kicks np2 down at bias_en, PTAT lines start early} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPT l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05}
C {lab_pin.sym} 420 930 0 1 {name=l67 lab=vbt}
C {lab_pin.sym} 380 900 0 0 {name=l68 lab=np2}
C {lab_pin.sym} 420 870 0 1 {name=l69 lab=vcca}
C {lab_pin.sym} 420 900 0 1 {name=l70 lab=vcca}
T {MPT 40u: 200 uA PTAT} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MNT l=0.5u w=90u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.385e-11 ad=1.71e-11 ps=0.0001371 pd=9.152e-05}
C {lab_pin.sym} 820 870 0 1 {name=l71 lab=vbt}
C {lab_pin.sym} 780 900 0 0 {name=l72 lab=vbt}
C {lab_pin.sym} 820 930 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l74 lab=vss}
T {MNT 90u: 224 uA at 50 uA per 20u, vbt 0.767 V} 840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MST l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1220 870 0 1 {name=l75 lab=vbt}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=bias_enb}
C {lab_pin.sym} 1220 930 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l78 lab=vss}
T {MST weak: holds vbt in sleep} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 900 0 0 {name=MPR l=0.5u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.38e-12 ad=2.38e-12 ps=1.468e-05 pd=1.468e-05}
C {lab_pin.sym} 1620 930 0 1 {name=l79 lab=vbq}
C {lab_pin.sym} 1580 900 0 0 {name=l80 lab=np1}
C {lab_pin.sym} 1620 870 0 1 {name=l81 lab=vcca}
C {lab_pin.sym} 1620 900 0 1 {name=l82 lab=vcca}
T {MPR 7u: 35 uA, CE quiescent 1:1} 1640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 900 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 2020 870 0 1 {name=l83 lab=vbq}
C {lab_pin.sym} 1980 900 0 0 {name=l84 lab=vbq}
C {lab_pin.sym} 2020 930 0 1 {name=l85 lab=er}
C {lab_pin.sym} 2020 900 0 1 {name=l86 lab=vss}
T {QR Nx=6: replica of the CE} 2040 940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=RR w=20u l=0.7u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 1170 0 1 {name=l87 lab=er}
C {lab_pin.sym} 0 1230 0 1 {name=l88 lab=vss}
T {RR 12.6 ohm: matches CE degeneration} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MSR l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 420 1170 0 1 {name=l89 lab=vbq}
C {lab_pin.sym} 380 1200 0 0 {name=l90 lab=bias_enb}
C {lab_pin.sym} 420 1230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l92 lab=vss}
T {MSR 10u: vbq to vss first and fast} 440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1200 0 0 {name=CQ w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 1170 0 1 {name=l93 lab=vbq}
C {lab_pin.sym} 800 1230 0 1 {name=l94 lab=vss}
T {CQ 0.25 pF: holds vbq against the pulse} 840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MPC l=0.5u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.12e-12 ad=3.42e-12 ps=3.736e-05 pd=1.876e-05}
C {lab_pin.sym} 1220 1230 0 1 {name=l95 lab=vcasc}
C {lab_pin.sym} 1180 1200 0 0 {name=l96 lab=np1}
C {lab_pin.sym} 1220 1170 0 1 {name=l97 lab=vcca}
C {lab_pin.sym} 1220 1200 0 1 {name=l98 lab=vcca}
T {MPC 18u: 103 uA, vcasc 90 % before vl passes 1.5 V} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1170 0 1 {name=l99 lab=vcasc}
C {lab_pin.sym} 1580 1200 0 0 {name=l100 lab=vcasc}
C {lab_pin.sym} 1620 1230 0 1 {name=l101 lab=nm1}
C {lab_pin.sym} 1620 1200 0 1 {name=l102 lab=vss}
T {QD: first Vbe} 1640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1170 0 1 {name=l103 lab=nm1}
C {lab_pin.sym} 1980 1200 0 0 {name=l104 lab=nb}
C {lab_pin.sym} 2020 1230 0 1 {name=l105 lab=gsc}
C {lab_pin.sym} 2020 1200 0 1 {name=l106 lab=vss}
T {QM: Vbe x 1.25, Vce near 1.0 V} 2040 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RM1 w=1u l=19u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 1470 0 1 {name=l107 lab=nm1}
C {lab_pin.sym} 0 1530 0 1 {name=l108 lab=nb}
T {RM1 5k} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1500 0 0 {name=RM2 w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 1470 0 1 {name=l109 lab=nb}
C {lab_pin.sym} 400 1530 0 1 {name=l110 lab=gsc}
T {RM2 19.6k: 40 uA} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MSC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 820 1470 0 1 {name=l111 lab=gsc}
C {lab_pin.sym} 780 1500 0 0 {name=l112 lab=bias_en}
C {lab_pin.sym} 820 1530 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l114 lab=vss}
T {MSC: ground leg of the multiplier} 840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MCC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1220 1470 0 1 {name=l115 lab=vcasc}
C {lab_pin.sym} 1180 1500 0 0 {name=l116 lab=bias_enb}
C {lab_pin.sym} 1220 1530 0 1 {name=l117 lab=vddl}
C {lab_pin.sym} 1220 1500 0 1 {name=l118 lab=vss}
T {MCC: vcasc to vddl in sleep} 1240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1500 0 0 {name=CC w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 1470 0 1 {name=l119 lab=vcasc}
C {lab_pin.sym} 1600 1530 0 1 {name=l120 lab=vss}
T {CC 0.5 pF: cascode base bypass} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1500 0 0 {name=MPL l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 2020 1530 0 1 {name=l121 lab=g}
C {lab_pin.sym} 1980 1500 0 0 {name=l122 lab=g}
C {lab_pin.sym} 2020 1470 0 1 {name=l123 lab=vcca}
C {lab_pin.sym} 2020 1500 0 1 {name=l124 lab=vcca}
T {MPL 4u l=0.4u: feed mirror reference, MPF/MPL = 40} 2040 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MNI l=0.5u w=31u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.054e-11 ad=1.054e-11 ps=6.268e-05 pd=6.268e-05}
C {lab_pin.sym} 20 1770 0 1 {name=l125 lab=g}
C {lab_pin.sym} -20 1800 0 0 {name=l126 lab=iref}
C {lab_pin.sym} 20 1830 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l128 lab=vss}
T {MNI 31u on iref: 86 uA x 40 feed limit, vl ramp 0.045 V/ns on 60 pF from bias_en} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MNI2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 420 1770 0 1 {name=l129 lab=g}
C {lab_pin.sym} 380 1800 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 420 1830 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 420 1800 0 1 {name=l132 lab=vss}
T {MNI2 10u on vbn: half unit x 40 = bleed replica, ramp rate held as the bleed comes} 440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MPF l=0.4u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64e-11 ad=3.04e-11 ps=0.0002036 pd=0.000163}
C {lab_pin.sym} 820 1830 0 1 {name=l133 lab=nf}
C {lab_pin.sym} 780 1800 0 0 {name=l134 lab=g}
C {lab_pin.sym} 820 1770 0 1 {name=l135 lab=vcca}
C {lab_pin.sym} 820 1800 0 1 {name=l136 lab=vcca}
T {MPF 160u l=0.4u: feed, 40 x MPL; short L keeps the g pole near 100 MHz} 840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RF w=20u l=1.2u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1200 1770 0 1 {name=l137 lab=nf}
C {lab_pin.sym} 1200 1830 0 1 {name=l138 lab=vl}
T {RF 20 ohm: feed ballast} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MSG l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1620 1830 0 1 {name=l139 lab=g}
C {lab_pin.sym} 1580 1800 0 0 {name=l140 lab=bias_en}
C {lab_pin.sym} 1620 1770 0 1 {name=l141 lab=vcca}
C {lab_pin.sym} 1620 1800 0 1 {name=l142 lab=vcca}
T {MSG: feed off in sleep} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=CKG w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 1770 0 1 {name=l143 lab=g}
C {lab_pin.sym} 2000 1830 0 1 {name=l144 lab=bias_enb}
T {CKG 0.22 pF: bias_enb fall kicks g 0.9 V down, feed on at bias_en} 2040 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MPX l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 20 2130 0 1 {name=l145 lab=x}
C {lab_pin.sym} -20 2100 0 0 {name=l146 lab=x}
C {lab_pin.sym} 20 2070 0 1 {name=l147 lab=vcca}
C {lab_pin.sym} 20 2100 0 1 {name=l148 lab=vcca}
T {MPX 2u: sensor current 22 uA} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2100 0 0 {name=MPY l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06}
C {lab_pin.sym} 420 2130 0 1 {name=l149 lab=g}
C {lab_pin.sym} 380 2100 0 0 {name=l150 lab=x}
C {lab_pin.sym} 420 2070 0 1 {name=l151 lab=vcca}
C {lab_pin.sym} 420 2100 0 1 {name=l152 lab=vcca}
T {MPY 8u: 4 x sensor current (85 uA) steals from MPL} 440 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RXS w=1u l=38u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 800 2070 0 1 {name=l153 lab=x}
C {lab_pin.sym} 800 2130 0 1 {name=l154 lab=xs}
T {RXS 9.9k: QS Vce under 1.5 V} 840 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 2100 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2070 0 1 {name=l155 lab=xs}
C {lab_pin.sym} 1180 2100 0 0 {name=l156 lab=s}
C {lab_pin.sym} 1220 2130 0 1 {name=l157 lab=es}
C {lab_pin.sym} 1220 2100 0 1 {name=l158 lab=vss}
T {QS Nx=1: error transistor, 22 uA} 1240 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 2100 0 0 {name=RES w=1u l=9.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1600 2070 0 1 {name=l159 lab=es}
C {lab_pin.sym} 1600 2130 0 1 {name=l160 lab=eg}
T {RES 2.5k: with MNG sets the loop crossover near 30 MHz on cvl} 1640 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 2100 0 0 {name=MNG l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 2020 2070 0 1 {name=l161 lab=eg}
C {lab_pin.sym} 1980 2100 0 0 {name=l162 lab=vbp}
C {lab_pin.sym} 2020 2130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2020 2100 0 1 {name=l164 lab=vss}
T {MNG 20u on vbp: sensor off until the PTAT sink is up, 39 mV at 22 uA} 2040 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RA w=0.5u l=57.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 2370 0 1 {name=l165 lab=vl}
C {lab_pin.sym} 0 2430 0 1 {name=l166 lab=s}
T {RA 29.7k: PTAT 29 uA x RA cancels the Vbe slope} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=CFF w=5.5u l=5.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 2370 0 1 {name=l167 lab=vl}
C {lab_pin.sym} 400 2430 0 1 {name=l168 lab=s}
T {CFF 50 fF across RA: lead zero near 100 MHz, PM 54 to 60 deg, landing overshoot 20 mV} 440 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=RB w=0.5u l=156u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 800 2370 0 1 {name=l169 lab=s}
C {lab_pin.sym} 800 2430 0 1 {name=l170 lab=gsl}
T {RB 81k: vl = 1.37 Vs + 29 uA x RA = 2.0 V} 840 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MSL l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1220 2370 0 1 {name=l171 lab=gsl}
C {lab_pin.sym} 1180 2400 0 0 {name=l172 lab=bias_en}
C {lab_pin.sym} 1220 2430 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l174 lab=vss}
T {MSL 10u: ground leg of the sensor, opened in sleep} 1240 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2400 0 0 {name=MNP l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1620 2370 0 1 {name=l175 lab=s}
C {lab_pin.sym} 1580 2400 0 0 {name=l176 lab=vbp}
C {lab_pin.sym} 1620 2430 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 1620 2400 0 1 {name=l178 lab=vss}
T {MNP 10u: 29 uA PTAT from the sensor node} 1640 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2400 0 0 {name=MPP l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 2020 2430 0 1 {name=l179 lab=vbp}
C {lab_pin.sym} 1980 2400 0 0 {name=l180 lab=np2}
C {lab_pin.sym} 2020 2370 0 1 {name=l181 lab=vcca}
C {lab_pin.sym} 2020 2400 0 1 {name=l182 lab=vcca}
T {MPP 5u: 28 uA PTAT, fast line for MNP and MNG} 2040 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MND l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 20 2670 0 1 {name=l183 lab=vbp}
C {lab_pin.sym} -20 2700 0 0 {name=l184 lab=vbp}
C {lab_pin.sym} 20 2730 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l186 lab=vss}
T {MND 10u: half-unit diode for vbp} 40 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2700 0 0 {name=MSD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 420 2670 0 1 {name=l187 lab=vbp}
C {lab_pin.sym} 380 2700 0 0 {name=l188 lab=bias_enb}
C {lab_pin.sym} 420 2730 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 420 2700 0 1 {name=l190 lab=vss}
T {MSD: vbp to vss in sleep} 440 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2700 0 0 {name=MCL l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 820 2670 0 1 {name=l191 lab=vl}
C {lab_pin.sym} 780 2700 0 0 {name=l192 lab=bias_enb}
C {lab_pin.sym} 820 2730 0 1 {name=l193 lab=vddl}
C {lab_pin.sym} 820 2700 0 1 {name=l194 lab=vss}
T {MCL 20u l=1u: vl to vddl, ramp-down limited} 840 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2700 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 1 {name=l195 lab=vbn}
C {lab_pin.sym} 1200 2730 0 1 {name=l196 lab=vss}
T {wire} 1240 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2700 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 2670 0 1 {name=l197 lab=vbt}
C {lab_pin.sym} 1600 2730 0 1 {name=l198 lab=vss}
T {wire} 1640 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2700 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 2670 0 1 {name=l199 lab=vbq}
C {lab_pin.sym} 2000 2730 0 1 {name=l200 lab=vss}
T {wire} 2040 2740 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l201 lab=vcasc}
C {lab_pin.sym} 0 3030 0 1 {name=l202 lab=vss}
T {wire} 40 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 3000 0 0 {name=CW5 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 2970 0 1 {name=l203 lab=vl}
C {lab_pin.sym} 400 3030 0 1 {name=l204 lab=vss}
T {wire} 440 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 3000 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 2970 0 1 {name=l205 lab=bias_en}
C {lab_pin.sym} 800 3030 0 1 {name=l206 lab=vss}
T {wire} 840 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 1 {name=l207 lab=bias_enb}
C {lab_pin.sym} 1200 3030 0 1 {name=l208 lab=vss}
T {wire} 1240 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3000 0 0 {name=CW8 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 2970 0 1 {name=l209 lab=iref}
C {lab_pin.sym} 1600 3030 0 1 {name=l210 lab=vss}
T {wire} 1640 3040 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3000 0 0 {name=CW9 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 2970 0 1 {name=l211 lab=g}
C {lab_pin.sym} 2000 3030 0 1 {name=l212 lab=vss}
T {wire: feed gate line} 2040 3040 0 0 0.15 0.15 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vcca}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vddl}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=iref}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=bias_en}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=bias_enb}
C {opin.sym} -300 -280 0 0 {name=p7 lab=vbn}
C {opin.sym} -300 -260 0 0 {name=p8 lab=vbt}
C {opin.sym} -300 -240 0 0 {name=p9 lab=vbq}
C {opin.sym} -300 -220 0 0 {name=p10 lab=vcasc}
C {opin.sym} -300 -200 0 0 {name=p11 lab=vl}
T {vbn 0.767 V, vbt 0.768 V, vbq 0.717 V, vcasc 1.81 V, vl 2.00 V, g 1.48 V, s 0.84 V, vbp 0.775 V at tt; cell 2.48 mA with the 1.05 mA bleed} -300 3400 0 0 0.2 0.2 {}
T {vl loop: 26 MHz crossover, 59 deg phase margin, 34 dB at DC; ramp from bias_en, at most 0.048 V/ns (ff_cold)} -300 3430 0 0 0.2 0.2 {}
