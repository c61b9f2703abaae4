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
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNC l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=np1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=iref}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {MNC 20u: 50 uA copy to the PMOS line} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPD1 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=np1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=np1}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vcca}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vcca}
T {MPD1 10u: PMOS reference diode, 50 uA} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MSP1 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=np1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=bias_en}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vcca}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vcca}
T {MSP1: PMOS line to vcca in sleep} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MPN l=0.5u w=110u ng=11 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.24e-11 ad=2.24e-11 ps=0.0001245 pd=0.0001245}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=np1}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vcca}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vcca}
T {MPN 110u: 600 uA, 11x trims its Vds excess, vbn slews 10 pF of sinks} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MNB l=0.5u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16e-11 ad=4.56e-11 ps=0.0002852 pd=0.0002446}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=vbn}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {MNB 240u: 12 units at unit density, vbn 0.78 V} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MSN l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=vbn}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=bias_enb}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {MSN weak: holds vbn in sleep, release set by MNB} 440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MPQ l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=bq}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=np1}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=vcca}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vcca}
T {MPQ 10u: 50 uA into Q1} 840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=bq}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=bq}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {Q1 Nx=1: 50 uA} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1600 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
C {lab_pin.sym} 1620 270 0 1 {name=l41 lab=cq2}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=bq}
C {lab_pin.sym} 1620 330 0 1 {name=l43 lab=ew}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vss}
T {Q2 Nx=8: dVbe = VT ln 8 over RW} 1640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RW w=2u l=8u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2000 270 0 1 {name=l45 lab=ew}
C {lab_pin.sym} 2000 330 0 1 {name=l46 lab=vss}
T {RW 1.07k: 50 uA PTAT at 27 C} 2040 340 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RCQ w=1u l=38u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 570 0 1 {name=l47 lab=np2}
C {lab_pin.sym} 0 630 0 1 {name=l48 lab=cq2}
T {RCQ 9.9k: keeps Q2 Vce near 0.9 V} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MSQ l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 420 570 0 1 {name=l49 lab=bq}
C {lab_pin.sym} 380 600 0 0 {name=l50 lab=bias_enb}
C {lab_pin.sym} 420 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l52 lab=vss}
T {MSQ: Widlar base to vss in sleep} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MPD2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 630 0 1 {name=l53 lab=np2}
C {lab_pin.sym} 780 600 0 0 {name=l54 lab=np2}
C {lab_pin.sym} 820 570 0 1 {name=l55 lab=vcca}
C {lab_pin.sym} 820 600 0 1 {name=l56 lab=vcca}
T {MPD2 10u: PTAT diode} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=MSP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1220 630 0 1 {name=l57 lab=np2}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=bias_en}
C {lab_pin.sym} 1220 570 0 1 {name=l59 lab=vcca}
C {lab_pin.sym} 1220 600 0 1 {name=l60 lab=vcca}
T {MSP2: opens the PTAT branch in sleep} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MPT l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05}
C {lab_pin.sym} 1620 630 0 1 {name=l61 lab=vbt}
C {lab_pin.sym} 1580 600 0 0 {name=l62 lab=np2}
C {lab_pin.sym} 1620 570 0 1 {name=l63 lab=vcca}
C {lab_pin.sym} 1620 600 0 1 {name=l64 lab=vcca}
T {MPT 40u: 200 uA PTAT} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MNT l=0.5u w=80u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.12e-11 ad=1.52e-11 ps=0.0001221 pd=8.152e-05}
C {lab_pin.sym} 2020 570 0 1 {name=l65 lab=vbt}
C {lab_pin.sym} 1980 600 0 0 {name=l66 lab=vbt}
C {lab_pin.sym} 2020 630 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l68 lab=vss}
T {MNT 80u: 4 units, vbt 0.75 V} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MST l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 870 0 1 {name=l69 lab=vbt}
C {lab_pin.sym} -20 900 0 0 {name=l70 lab=bias_enb}
C {lab_pin.sym} 20 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l72 lab=vss}
T {MST weak: holds vbt in sleep} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MPR l=0.5u w=7u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.38e-12 ad=2.38e-12 ps=1.468e-05 pd=1.468e-05}
C {lab_pin.sym} 420 930 0 1 {name=l73 lab=vbq}
C {lab_pin.sym} 380 900 0 0 {name=l74 lab=np1}
C {lab_pin.sym} 420 870 0 1 {name=l75 lab=vcca}
C {lab_pin.sym} 420 900 0 1 {name=l76 lab=vcca}
T {MPR 7u: 35 uA, CE quiescent 1:1} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 820 870 0 1 {name=l77 lab=vbq}
C {lab_pin.sym} 780 900 0 0 {name=l78 lab=vbq}
C {lab_pin.sym} 820 930 0 1 {name=l79 lab=er}
C {lab_pin.sym} 820 900 0 1 {name=l80 lab=vss}
T {QR Nx=6: replica of the CE} 840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=RR w=20u l=0.7u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1200 870 0 1 {name=l81 lab=er}
C {lab_pin.sym} 1200 930 0 1 {name=l82 lab=vss}
T {RR 12.6 ohm: matches CE degeneration} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MSR l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1620 870 0 1 {name=l83 lab=vbq}
C {lab_pin.sym} 1580 900 0 0 {name=l84 lab=bias_enb}
C {lab_pin.sym} 1620 930 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l86 lab=vss}
T {MSR 10u: vbq to vss first and fast} 1640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 900 0 0 {name=CQ w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l87 lab=vbq}
C {lab_pin.sym} 2000 930 0 1 {name=l88 lab=vss}
T {CQ 0.25 pF: holds vbq against the pulse} 2040 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPC l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
C {lab_pin.sym} 20 1230 0 1 {name=l89 lab=vcasc}
C {lab_pin.sym} -20 1200 0 0 {name=l90 lab=np1}
C {lab_pin.sym} 20 1170 0 1 {name=l91 lab=vcca}
C {lab_pin.sym} 20 1200 0 1 {name=l92 lab=vcca}
T {MPC 20u: 100 uA, vcasc up in 5 ns} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 1 {name=l93 lab=vcasc}
C {lab_pin.sym} 380 1200 0 0 {name=l94 lab=vcasc}
C {lab_pin.sym} 420 1230 0 1 {name=l95 lab=nm1}
C {lab_pin.sym} 420 1200 0 1 {name=l96 lab=vss}
T {QD: first Vbe} 440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1170 0 1 {name=l97 lab=nm1}
C {lab_pin.sym} 780 1200 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 820 1230 0 1 {name=l99 lab=gsc}
C {lab_pin.sym} 820 1200 0 1 {name=l100 lab=vss}
T {QM: Vbe x 1.25, Vce near 1.0 V} 840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RM1 w=1u l=19u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1200 1170 0 1 {name=l101 lab=nm1}
C {lab_pin.sym} 1200 1230 0 1 {name=l102 lab=nb}
T {RM1 5k} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RM2 w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1600 1170 0 1 {name=l103 lab=nb}
C {lab_pin.sym} 1600 1230 0 1 {name=l104 lab=gsc}
T {RM2 19.6k: 40 uA} 1640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MSC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 2020 1170 0 1 {name=l105 lab=gsc}
C {lab_pin.sym} 1980 1200 0 0 {name=l106 lab=bias_en}
C {lab_pin.sym} 2020 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l108 lab=vss}
T {MSC: ground leg of the multiplier} 2040 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MCC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 1470 0 1 {name=l109 lab=vcasc}
C {lab_pin.sym} -20 1500 0 0 {name=l110 lab=bias_enb}
C {lab_pin.sym} 20 1530 0 1 {name=l111 lab=vddl}
C {lab_pin.sym} 20 1500 0 1 {name=l112 lab=vss}
T {MCC: vcasc to vddl in sleep} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CC w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l113 lab=vcasc}
C {lab_pin.sym} 400 1530 0 1 {name=l114 lab=vss}
T {CC 0.5 pF: cascode base bypass} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 1500 0 0 {name=RA w=0.5u l=34.8u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 800 1470 0 1 {name=l115 lab=vl}
C {lab_pin.sym} 800 1530 0 1 {name=l116 lab=s}
T {RA 18k: carries PTAT + Vbe/RB, sets vl 2.0 V} 840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1500 0 0 {name=RB w=0.5u l=61.6u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1200 1470 0 1 {name=l117 lab=s}
C {lab_pin.sym} 1200 1530 0 1 {name=l118 lab=gsl}
T {RB 31.8k: vl = 1.52 Vbe + 50 uA RA} 1240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MNP l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 1620 1470 0 1 {name=l119 lab=s}
C {lab_pin.sym} 1580 1500 0 0 {name=l120 lab=vbt}
C {lab_pin.sym} 1620 1530 0 1 {name=l121 lab=gsl}
C {lab_pin.sym} 1620 1500 0 1 {name=l122 lab=vss}
T {MNP 20u: 50 uA PTAT cancels the Vbe slope} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2000 1500 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1470 0 1 {name=l123 lab=xs}
C {lab_pin.sym} 1980 1500 0 0 {name=l124 lab=s}
C {lab_pin.sym} 2020 1530 0 1 {name=l125 lab=es}
C {lab_pin.sym} 2020 1500 0 1 {name=l126 lab=vss}
T {QS: error transistor} 2040 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RES w=1u l=7.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 1770 0 1 {name=l127 lab=es}
C {lab_pin.sym} 0 1830 0 1 {name=l128 lab=gsl}
T {RES 2k: loop gain down, 30 MHz crossover on cvl} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 1800 0 0 {name=RXS w=1u l=38u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 1770 0 1 {name=l129 lab=x}
C {lab_pin.sym} 400 1830 0 1 {name=l130 lab=xs}
T {RXS 9.9k: QS Vce under 1.5 V} 440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1800 0 0 {name=MPX l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 820 1830 0 1 {name=l131 lab=x}
C {lab_pin.sym} 780 1800 0 0 {name=l132 lab=x}
C {lab_pin.sym} 820 1770 0 1 {name=l133 lab=vcca}
C {lab_pin.sym} 820 1800 0 1 {name=l134 lab=vcca}
T {MPX} 840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=MPY l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1220 1830 0 1 {name=l135 lab=g}
C {lab_pin.sym} 1180 1800 0 0 {name=l136 lab=x}
C {lab_pin.sym} 1220 1770 0 1 {name=l137 lab=vcca}
C {lab_pin.sym} 1220 1800 0 1 {name=l138 lab=vcca}
T {MPY: QS current steals from MPL} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MPL l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 1620 1830 0 1 {name=l139 lab=g}
C {lab_pin.sym} 1580 1800 0 0 {name=l140 lab=g}
C {lab_pin.sym} 1620 1770 0 1 {name=l141 lab=vcca}
C {lab_pin.sym} 1620 1800 0 1 {name=l142 lab=vcca}
T {MPL 5u: limit reference} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MNI l=0.5u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-11 ad=1.36e-11 ps=8.068e-05 pd=8.068e-05}
C {lab_pin.sym} 2020 1770 0 1 {name=l143 lab=g}
C {lab_pin.sym} 1980 1800 0 0 {name=l144 lab=vbn}
C {lab_pin.sym} 2020 1830 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l146 lab=vss}
T {MNI 40u: 100 uA, feed limit 3 mA} 2040 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MPF l=0.5u w=150u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.3e-11 ad=2.85e-11 ps=0.0001844 pd=0.0001538}
C {lab_pin.sym} 20 2130 0 1 {name=l147 lab=nf}
C {lab_pin.sym} -20 2100 0 0 {name=l148 lab=g}
C {lab_pin.sym} 20 2070 0 1 {name=l149 lab=vcca}
C {lab_pin.sym} 20 2100 0 1 {name=l150 lab=vcca}
T {MPF 150u: feed switch, 30 x MPL, 3 mA max} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 2100 0 0 {name=RF w=10u l=1.9u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 2070 0 1 {name=l151 lab=nf}
C {lab_pin.sym} 400 2130 0 1 {name=l152 lab=vl}
T {RF 56 ohm: feed ballast} 440 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=MSG l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 820 2130 0 1 {name=l153 lab=g}
C {lab_pin.sym} 780 2100 0 0 {name=l154 lab=bias_en}
C {lab_pin.sym} 820 2070 0 1 {name=l155 lab=vcca}
C {lab_pin.sym} 820 2100 0 1 {name=l156 lab=vcca}
T {MSG: feed off in sleep} 840 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=MSL l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1220 2070 0 1 {name=l157 lab=gsl}
C {lab_pin.sym} 1180 2100 0 0 {name=l158 lab=bias_en}
C {lab_pin.sym} 1220 2130 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l160 lab=vss}
T {MSL: ground leg of the sensor} 1240 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2100 0 0 {name=MCL l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 1620 2070 0 1 {name=l161 lab=vl}
C {lab_pin.sym} 1580 2100 0 0 {name=l162 lab=bias_enb}
C {lab_pin.sym} 1620 2130 0 1 {name=l163 lab=vddl}
C {lab_pin.sym} 1620 2100 0 1 {name=l164 lab=vss}
T {MCL 20u l=1u: vl to vddl, ramp-down limited} 1640 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 1 {name=l165 lab=vbn}
C {lab_pin.sym} 2000 2130 0 1 {name=l166 lab=vss}
T {wire} 2040 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2370 0 1 {name=l167 lab=vbt}
C {lab_pin.sym} 0 2430 0 1 {name=l168 lab=vss}
T {wire} 40 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 2400 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 2370 0 1 {name=l169 lab=vbq}
C {lab_pin.sym} 400 2430 0 1 {name=l170 lab=vss}
T {wire} 440 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 2400 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 2370 0 1 {name=l171 lab=vcasc}
C {lab_pin.sym} 800 2430 0 1 {name=l172 lab=vss}
T {wire} 840 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 2400 0 0 {name=CW5 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 2370 0 1 {name=l173 lab=vl}
C {lab_pin.sym} 1200 2430 0 1 {name=l174 lab=vss}
T {wire} 1240 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2400 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 1 {name=l175 lab=bias_en}
C {lab_pin.sym} 1600 2430 0 1 {name=l176 lab=vss}
T {wire} 1640 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2400 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 1 {name=l177 lab=bias_enb}
C {lab_pin.sym} 2000 2430 0 1 {name=l178 lab=vss}
T {wire} 2040 2440 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=CW8 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 2670 0 1 {name=l179 lab=iref}
C {lab_pin.sym} 0 2730 0 1 {name=l180 lab=vss}
T {wire} 40 2740 0 0 0.15 0.15 {}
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
T {vbn 0.75 V, vbt 0.75 V, vbq 0.85 V, vcasc 1.8 V, vl 2.0 V at tt} -300 3100 0 0 0.2 0.2 {}
