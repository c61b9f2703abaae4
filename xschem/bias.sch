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
C {sg13g2_pr/npn13G2.sym} 2000 300 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2020 270 0 1 {name=l1000 lab=bq}
C {lab_pin.sym} 1980 300 0 0 {name=l1001 lab=bq}
C {lab_pin.sym} 2020 330 0 1 {name=l1002 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l1003 lab=vss}
T {Q1A, Q1B Nx=1: 25 uA each, selft=0 (no self-heating at this current, and none to stall the op)} 2040 340 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2200 300 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 2220 270 0 1 {name=l1004 lab=bq}
C {lab_pin.sym} 2180 300 0 0 {name=l1005 lab=bq}
C {lab_pin.sym} 2220 330 0 1 {name=l1006 lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l1007 lab=vss}
C {sg13g2_pr/npn13G2.sym} -3200 600 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -3180 570 0 1 {name=l1008 lab=cq2}
C {lab_pin.sym} -3220 600 0 0 {name=l1009 lab=bq}
C {lab_pin.sym} -3180 630 0 1 {name=l1010 lab=ew}
C {lab_pin.sym} -3180 600 0 1 {name=l1011 lab=vss}
T {Q2A to Q2P Nx=1: 16 instances against Q1's 2 (1:8), each its own area draw} -3160 640 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} -3000 600 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2980 570 0 1 {name=l1012 lab=cq2}
C {lab_pin.sym} -3020 600 0 0 {name=l1013 lab=bq}
C {lab_pin.sym} -2980 630 0 1 {name=l1014 lab=ew}
C {lab_pin.sym} -2980 600 0 1 {name=l1015 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2800 600 0 0 {name=Q2C model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2780 570 0 1 {name=l1016 lab=cq2}
C {lab_pin.sym} -2820 600 0 0 {name=l1017 lab=bq}
C {lab_pin.sym} -2780 630 0 1 {name=l1018 lab=ew}
C {lab_pin.sym} -2780 600 0 1 {name=l1019 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2600 600 0 0 {name=Q2D model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2580 570 0 1 {name=l1020 lab=cq2}
C {lab_pin.sym} -2620 600 0 0 {name=l1021 lab=bq}
C {lab_pin.sym} -2580 630 0 1 {name=l1022 lab=ew}
C {lab_pin.sym} -2580 600 0 1 {name=l1023 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2400 600 0 0 {name=Q2E model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2380 570 0 1 {name=l1024 lab=cq2}
C {lab_pin.sym} -2420 600 0 0 {name=l1025 lab=bq}
C {lab_pin.sym} -2380 630 0 1 {name=l1026 lab=ew}
C {lab_pin.sym} -2380 600 0 1 {name=l1027 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2200 600 0 0 {name=Q2F model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2180 570 0 1 {name=l1028 lab=cq2}
C {lab_pin.sym} -2220 600 0 0 {name=l1029 lab=bq}
C {lab_pin.sym} -2180 630 0 1 {name=l1030 lab=ew}
C {lab_pin.sym} -2180 600 0 1 {name=l1031 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2000 600 0 0 {name=Q2G model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -1980 570 0 1 {name=l1032 lab=cq2}
C {lab_pin.sym} -2020 600 0 0 {name=l1033 lab=bq}
C {lab_pin.sym} -1980 630 0 1 {name=l1034 lab=ew}
C {lab_pin.sym} -1980 600 0 1 {name=l1035 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1800 600 0 0 {name=Q2H model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -1780 570 0 1 {name=l1036 lab=cq2}
C {lab_pin.sym} -1820 600 0 0 {name=l1037 lab=bq}
C {lab_pin.sym} -1780 630 0 1 {name=l1038 lab=ew}
C {lab_pin.sym} -1780 600 0 1 {name=l1039 lab=vss}
C {sg13g2_pr/npn13G2.sym} -3200 900 0 0 {name=Q2I model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -3180 870 0 1 {name=l1040 lab=cq2}
C {lab_pin.sym} -3220 900 0 0 {name=l1041 lab=bq}
C {lab_pin.sym} -3180 930 0 1 {name=l1042 lab=ew}
C {lab_pin.sym} -3180 900 0 1 {name=l1043 lab=vss}
C {sg13g2_pr/npn13G2.sym} -3000 900 0 0 {name=Q2J model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2980 870 0 1 {name=l1044 lab=cq2}
C {lab_pin.sym} -3020 900 0 0 {name=l1045 lab=bq}
C {lab_pin.sym} -2980 930 0 1 {name=l1046 lab=ew}
C {lab_pin.sym} -2980 900 0 1 {name=l1047 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2800 900 0 0 {name=Q2K model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2780 870 0 1 {name=l1048 lab=cq2}
C {lab_pin.sym} -2820 900 0 0 {name=l1049 lab=bq}
C {lab_pin.sym} -2780 930 0 1 {name=l1050 lab=ew}
C {lab_pin.sym} -2780 900 0 1 {name=l1051 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2600 900 0 0 {name=Q2L model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2580 870 0 1 {name=l1052 lab=cq2}
C {lab_pin.sym} -2620 900 0 0 {name=l1053 lab=bq}
C {lab_pin.sym} -2580 930 0 1 {name=l1054 lab=ew}
C {lab_pin.sym} -2580 900 0 1 {name=l1055 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2400 900 0 0 {name=Q2M model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2380 870 0 1 {name=l1056 lab=cq2}
C {lab_pin.sym} -2420 900 0 0 {name=l1057 lab=bq}
C {lab_pin.sym} -2380 930 0 1 {name=l1058 lab=ew}
C {lab_pin.sym} -2380 900 0 1 {name=l1059 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2200 900 0 0 {name=Q2N model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -2180 870 0 1 {name=l1060 lab=cq2}
C {lab_pin.sym} -2220 900 0 0 {name=l1061 lab=bq}
C {lab_pin.sym} -2180 930 0 1 {name=l1062 lab=ew}
C {lab_pin.sym} -2180 900 0 1 {name=l1063 lab=vss}
C {sg13g2_pr/npn13G2.sym} -2000 900 0 0 {name=Q2O model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -1980 870 0 1 {name=l1064 lab=cq2}
C {lab_pin.sym} -2020 900 0 0 {name=l1065 lab=bq}
C {lab_pin.sym} -1980 930 0 1 {name=l1066 lab=ew}
C {lab_pin.sym} -1980 900 0 1 {name=l1067 lab=vss}
C {sg13g2_pr/npn13G2.sym} -1800 900 0 0 {name=Q2P model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} -1780 870 0 1 {name=l1068 lab=cq2}
C {lab_pin.sym} -1820 900 0 0 {name=l1069 lab=bq}
C {lab_pin.sym} -1780 930 0 1 {name=l1070 lab=ew}
C {lab_pin.sym} -1780 900 0 1 {name=l1071 lab=vss}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RW w=2u l=9u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 570 0 1 {name=l49 lab=ew}
C {lab_pin.sym} 400 630 0 1 {name=l50 lab=vss}
T {RW 1.20k: dVbe 60 mV (Q1 55 uA from MPQ) gives 50 uA PTAT at 27 C} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=RCQ w=1u l=38u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 800 570 0 1 {name=l51 lab=vbtp}
C {lab_pin.sym} 800 630 0 1 {name=l52 lab=nrq}
T {RCQ 9.9k: Q2 collector near 1.0 V} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MCU l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1220 570 0 1 {name=l53 lab=nrq}
C {lab_pin.sym} 1180 600 0 0 {name=l54 lab=ku}
C {lab_pin.sym} 1220 630 0 1 {name=l55 lab=cq2}
C {lab_pin.sym} 1220 600 0 1 {name=l56 lab=vss}
T {MCU 10u on ku: Q2 collector switch, at most ku - Vth (1.3 V) at wake} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MCQ l=0.5u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-11 ad=7.6e-12 ps=8.136e-05 pd=4.076e-05}
C {lab_pin.sym} 1620 570 0 1 {name=l57 lab=nrq}
C {lab_pin.sym} 1580 600 0 0 {name=l58 lab=vq2}
C {lab_pin.sym} 1620 630 0 1 {name=l59 lab=cq2}
C {lab_pin.sym} 1620 600 0 1 {name=l60 lab=vss}
T {MCQ 40u on vq2: holds cq2 near 0.7 V until Q1/Q2 base is off at sleep} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MSQ l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 2020 570 0 1 {name=l61 lab=bq}
C {lab_pin.sym} 1980 600 0 0 {name=l62 lab=bias_enb}
C {lab_pin.sym} 2020 630 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l64 lab=vss}
T {MSQ 10u: Q1/Q2 base off in 0.2 ns at sleep, before MCQ closes} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 900 0 0 {name=MPD2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 20 930 0 1 {name=l65 lab=vbtp}
C {lab_pin.sym} -20 900 0 0 {name=l66 lab=vbtp}
C {lab_pin.sym} 20 870 0 1 {name=l67 lab=vcca}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=vcca}
T {MPD2 10u: PTAT diode} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MSP2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 420 930 0 1 {name=l69 lab=vbtp}
C {lab_pin.sym} 380 900 0 0 {name=l70 lab=bias_en}
C {lab_pin.sym} 420 870 0 1 {name=l71 lab=vcca}
C {lab_pin.sym} 420 900 0 1 {name=l72 lab=vcca}
T {MSP2: opens the PTAT branch in sleep} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 900 0 0 {name=CK2 w=8u l=8u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l73 lab=vbtp}
C {lab_pin.sym} 800 930 0 1 {name=l74 lab=bias_enb}
T {CK2 0.1 pF: kicks np2 down at bias_en, PTAT lines start early} 840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 900 0 0 {name=MPT l=0.5u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.2e-11 ad=1.9e-11 ps=0.0001244 pd=0.0001038}
C {lab_pin.sym} 1220 930 0 1 {name=l75 lab=vbt}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=vbtp}
C {lab_pin.sym} 1220 870 0 1 {name=l77 lab=vcca}
C {lab_pin.sym} 1220 900 0 1 {name=l78 lab=vcca}
T {MPT 100u: 10 x the 50 uA PTAT, so vbt settles ahead of vbq at wake; with MPVC the vbt diode gets 515 + 122 uA at tt} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MNT l=0.5u w=240u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.16e-11 ad=4.56e-11 ps=0.00028516 pd=0.00024456}
C {lab_pin.sym} 1620 870 0 1 {name=l79 lab=vbt}
C {lab_pin.sym} 1580 900 0 0 {name=l80 lab=vbt}
C {lab_pin.sym} 1620 930 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l82 lab=vss}
T {MNT 240u: 12 units at 53 uA, so tail 2 (80 units) gets 4.25 mA at tt} 1640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 900 0 0 {name=MST l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2020 870 0 1 {name=l83 lab=vbt}
C {lab_pin.sym} 1980 900 0 0 {name=l84 lab=bias_enb}
C {lab_pin.sym} 2020 930 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2020 900 0 1 {name=l86 lab=vss}
T {MST weak: holds vbt in sleep} 2040 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPR l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.04e-12 ad=2.04e-12 ps=1.268e-05 pd=1.268e-05}
C {lab_pin.sym} 20 1230 0 1 {name=l87 lab=vq2}
C {lab_pin.sym} -20 1200 0 0 {name=l88 lab=np1}
C {lab_pin.sym} 20 1170 0 1 {name=l89 lab=vcca}
C {lab_pin.sym} 20 1200 0 1 {name=l90 lab=vcca}
T {MPR 6u: 30 uA into the replica stack} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MA l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=5.44e-12 ad=3.04e-12 ps=3.336e-05 pd=1.676e-05}
C {lab_pin.sym} 420 1170 0 1 {name=l91 lab=vq2}
C {lab_pin.sym} 380 1200 0 0 {name=l92 lab=vq2}
C {lab_pin.sym} 420 1230 0 1 {name=l93 lab=nq}
C {lab_pin.sym} 420 1200 0 1 {name=l94 lab=vss}
T {MA 16u at 30 uA: 0.75 x the density of MF, offsets the Vds (CLM) of MF; nq feeds the replica cells QB1-QB6, drawn in the shaper beside the CE} 440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MF l=0.5u w=640u ng=64 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.246e-10 ad=1.216e-10 ps=0.00068492 pd=0.00066432}
C {lab_pin.sym} 1620 1170 0 1 {name=l101 lab=vcca}
C {lab_pin.sym} 1580 1200 0 0 {name=l102 lab=vq2}
C {lab_pin.sym} 1620 1230 0 1 {name=l103 lab=vbq}
C {lab_pin.sym} 1620 1200 0 1 {name=l104 lab=vss}
T {MF 640u: follower at 1.6 mA, vbq = vq2 - Vgs(MA) = Vbe(QB); 1.2 mA left vbq 25 mV low 2 ns after the tail 2 step at ss_hot} 1640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1200 0 0 {name=MNF l=0.5u w=640u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.276e-10 ad=1.216e-10 ps=0.00069276 pd=0.00065216}
C {lab_pin.sym} 2020 1170 0 1 {name=l105 lab=vbq}
C {lab_pin.sym} 1980 1200 0 0 {name=l106 lab=vbn}
C {lab_pin.sym} 2020 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l108 lab=vss}
T {MNF 640u: 32 units, 1.6 mA follower sink, absorbs charge pushed into vbq} 2040 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1500 0 0 {name=MSV l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 1470 0 1 {name=l109 lab=vq2}
C {lab_pin.sym} -20 1500 0 0 {name=l110 lab=bias_enb}
C {lab_pin.sym} 20 1530 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l112 lab=vss}
T {MSV: follower gate and cascode gates to vss in sleep} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MSR l=0.45u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05}
C {lab_pin.sym} 420 1470 0 1 {name=l113 lab=vbq}
C {lab_pin.sym} 380 1500 0 0 {name=l114 lab=bias_enb}
C {lab_pin.sym} 420 1530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l116 lab=vss}
T {MSR 40u: vbq (4 pF of crdiff caps) below 0.2 V in 1 ns} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1500 0 0 {name=CQ w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 800 1470 0 1 {name=l117 lab=vbq}
C {lab_pin.sym} 800 1530 0 1 {name=l118 lab=vss}
T {CQ 0.25 pF: local bypass at the follower} 840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CKU w=16u l=16u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 1 {name=l119 lab=ku}
C {lab_pin.sym} 1200 1530 0 1 {name=l120 lab=bias_en}
T {CKU 0.38 pF: bias_en rise lifts ku near 2.3 V} 1240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MUP l=0.5u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.06e-11 ad=7.6e-12 ps=6.212e-05 pd=4.152e-05}
C {lab_pin.sym} 1620 1470 0 1 {name=l121 lab=vcca}
C {lab_pin.sym} 1580 1500 0 0 {name=l122 lab=ku}
C {lab_pin.sym} 1620 1530 0 1 {name=l123 lab=vq2}
C {lab_pin.sym} 1620 1500 0 1 {name=l124 lab=vss}
T {MUP 40u: self-limited pull-up, vq2 to ku - Vth (1.3 V) in 0.5 ns at wake; off in steady state} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MRU l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 2020 1470 0 1 {name=l125 lab=ku}
C {lab_pin.sym} 1980 1500 0 0 {name=l126 lab=bias_enb}
C {lab_pin.sym} 2020 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l128 lab=vss}
T {MRU: ku to vss in sleep} 2040 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=MPC l=0.5u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.12e-12 ad=3.42e-12 ps=3.736e-05 pd=1.876e-05}
C {lab_pin.sym} 20 1830 0 1 {name=l129 lab=vcasc}
C {lab_pin.sym} -20 1800 0 0 {name=l130 lab=np1}
C {lab_pin.sym} 20 1770 0 1 {name=l131 lab=vcca}
C {lab_pin.sym} 20 1800 0 1 {name=l132 lab=vcca}
T {MPC 18u: 103 uA into the multiplier or the vl-tracking clamp} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1770 0 1 {name=l133 lab=vcasc}
C {lab_pin.sym} 380 1800 0 0 {name=l134 lab=vcasc}
C {lab_pin.sym} 420 1830 0 1 {name=l135 lab=nm1}
C {lab_pin.sym} 420 1800 0 1 {name=l136 lab=vss}
T {QD: first Vbe} 440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 800 1800 0 0 {name=QM model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1770 0 1 {name=l137 lab=nm1}
C {lab_pin.sym} 780 1800 0 0 {name=l138 lab=nb}
C {lab_pin.sym} 820 1830 0 1 {name=l139 lab=gsc}
C {lab_pin.sym} 820 1800 0 1 {name=l140 lab=vss}
T {QM: Vbe x 1.25, Vce near 1.0 V} 840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1800 0 0 {name=RM1 w=1u l=19u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1200 1770 0 1 {name=l141 lab=nm1}
C {lab_pin.sym} 1200 1830 0 1 {name=l142 lab=nb}
T {RM1 5k} 1240 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 1800 0 0 {name=RM2 w=0.5u l=38u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1600 1770 0 1 {name=l143 lab=nb}
C {lab_pin.sym} 1600 1830 0 1 {name=l144 lab=gsc}
T {RM2 19.6k: 40 uA} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1800 0 0 {name=MSC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 2020 1770 0 1 {name=l145 lab=gsc}
C {lab_pin.sym} 1980 1800 0 0 {name=l146 lab=bias_en}
C {lab_pin.sym} 2020 1830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2020 1800 0 1 {name=l148 lab=vss}
T {MSC: ground leg of the multiplier} 2040 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2100 0 0 {name=MCC l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 2070 0 1 {name=l149 lab=vcasc}
C {lab_pin.sym} -20 2100 0 0 {name=l150 lab=bias_enb}
C {lab_pin.sym} 20 2130 0 1 {name=l151 lab=vddl}
C {lab_pin.sym} 20 2100 0 1 {name=l152 lab=vss}
T {MCC: vcasc to vddl in sleep} 40 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 2100 0 0 {name=CC w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 2070 0 1 {name=l153 lab=vcasc}
C {lab_pin.sym} 400 2130 0 1 {name=l154 lab=vss}
T {CC 0.5 pF: cascode base bypass} 440 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=MPA l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 820 2130 0 1 {name=l155 lab=vlm}
C {lab_pin.sym} 780 2100 0 0 {name=l156 lab=vlm}
C {lab_pin.sym} 820 2070 0 1 {name=l157 lab=vl}
C {lab_pin.sym} 820 2100 0 1 {name=l158 lab=vl}
T {MPA 2u: vlm = vl - 1.05 V at 10 uA (5x lower density than MPK)} 840 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=MNA l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1220 2070 0 1 {name=l159 lab=vlm}
C {lab_pin.sym} 1180 2100 0 0 {name=l160 lab=iref}
C {lab_pin.sym} 1220 2130 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l162 lab=vss}
T {MNA 4u on iref (fast line): 10 uA for MPA} 1240 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 2100 0 0 {name=MPK l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1620 2130 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1580 2100 0 0 {name=l164 lab=vlm}
C {lab_pin.sym} 1620 2070 0 1 {name=l165 lab=vcasc}
C {lab_pin.sym} 1620 2100 0 1 {name=l166 lab=vcasc}
T {MPK 4u: at 60-100 uA clamps vcasc to vl + 0.2 V while vl ramps} 1640 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3300 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 3270 0 1 {name=l251 lab=vbn}
C {lab_pin.sym} 2000 3330 0 1 {name=l252 lab=vss}
T {wire} 2040 3340 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3600 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3570 0 1 {name=l253 lab=vbt}
C {lab_pin.sym} 0 3630 0 1 {name=l254 lab=vss}
T {wire} 40 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 3600 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 3570 0 1 {name=l255 lab=vbq}
C {lab_pin.sym} 400 3630 0 1 {name=l256 lab=vss}
T {wire} 440 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 3600 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 3570 0 1 {name=l257 lab=vcasc}
C {lab_pin.sym} 800 3630 0 1 {name=l258 lab=vss}
T {wire} 840 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3600 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 1 {name=l261 lab=bias_en}
C {lab_pin.sym} 1600 3630 0 1 {name=l262 lab=vss}
T {wire} 1640 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 3600 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 3570 0 1 {name=l263 lab=bias_enb}
C {lab_pin.sym} 2000 3630 0 1 {name=l264 lab=vss}
T {wire} 2040 3640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=CW8 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 0 3870 0 1 {name=l265 lab=iref}
C {lab_pin.sym} 0 3930 0 1 {name=l266 lab=vss}
T {wire} 40 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 3900 0 0 {name=CW10 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 3870 0 1 {name=l269 lab=vq2}
C {lab_pin.sym} 800 3930 0 1 {name=l270 lab=vss}
T {wire: follower and cascode gate line} 840 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3900 0 0 {name=CW11 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 3870 0 1 {name=l1072 lab=vbtp}
C {lab_pin.sym} 1200 3930 0 1 {name=l1073 lab=vss}
T {wire: PTAT gate line to vlreg} 1240 3940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 3900 0 0 {name=MSW l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1620 3870 0 1 {name=l1074 lab=cq2}
C {lab_pin.sym} 1580 3900 0 0 {name=l1075 lab=bias_enb}
C {lab_pin.sym} 1620 3930 0 1 {name=l1076 lab=vss}
C {lab_pin.sym} 1620 3900 0 1 {name=l1077 lab=vss}
T {MSW weak: Q2 collector to vss in sleep, after MSQ has the base down} 1640 3940 0 0 0.15 0.15 {}
T {CTAT share of tail 2: Vbe/R from QV and RV, mirrored into the vbt diode beside the PTAT of MPT. Tail 2 is 4.25 mA at tt and keeps its 85 C value, while at -40 C it is about 9 % above a purely PTAT tail, since the outp swing at -40 C with fast passives set the smallest monocycle} -300 4560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4700 0 0 {name=MPV1 l=0.5u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 20 4730 0 1 {name=l2001 lab=cv}
C {lab_pin.sym} -20 4700 0 0 {name=l2002 lab=np1}
C {lab_pin.sym} 20 4670 0 1 {name=l2003 lab=vcca}
C {lab_pin.sym} 20 4700 0 1 {name=l2004 lab=vcca}
T {MPV1 5u: 25 uA from the iref line into the QV collector} 40 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 400 4700 0 0 {name=QV model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_pin.sym} 420 4670 0 1 {name=l2005 lab=cqv}
C {lab_pin.sym} 380 4700 0 0 {name=l2006 lab=bv}
C {lab_pin.sym} 420 4730 0 1 {name=l2007 lab=vss}
C {lab_pin.sym} 420 4700 0 1 {name=l2008 lab=vss}
T {QV Nx=1: takes the 25 uA through MCV, so bv is one Vbe (0.75 V at tt, -1.1 mV/K); selft=0 as for Q1} 440 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 4700 0 0 {name=RV w=0.5u l=37u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 800 4670 0 1 {name=l2009 lab=bv}
C {lab_pin.sym} 800 4730 0 1 {name=l2010 lab=vss}
T {RV 19k rppd: Vbe/RV = 40 uA at tt, 44 uA at -40 C, 36 uA at 85 C; rppd as RW, so tail 2 times the rppd share of the pair 2 loads stays fixed over the passives corner} 840 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 4700 0 0 {name=MV l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1220 4670 0 1 {name=l2011 lab=pv}
C {lab_pin.sym} 1180 4700 0 0 {name=l2012 lab=cv}
C {lab_pin.sym} 1220 4730 0 1 {name=l2013 lab=bv}
C {lab_pin.sym} 1220 4700 0 1 {name=l2014 lab=vss}
T {MV 4u: follower that feeds RV and the QV base; QV holds its gate where QV takes all of MPV1} 1240 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 4700 0 0 {name=MPV l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1620 4730 0 1 {name=l2015 lab=pv}
C {lab_pin.sym} 1580 4700 0 0 {name=l2016 lab=pv}
C {lab_pin.sym} 1620 4670 0 1 {name=l2017 lab=vcca}
C {lab_pin.sym} 1620 4700 0 1 {name=l2018 lab=vcca}
T {MPV 10u: diode of the Vbe/R current} 1640 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 4700 0 0 {name=MPVC l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=7.2e-12 ad=7.2e-12 ps=4.144e-05 pd=4.144e-05}
C {lab_pin.sym} 2020 4730 0 1 {name=l2019 lab=vbt}
C {lab_pin.sym} 1980 4700 0 0 {name=l2020 lab=pv}
C {lab_pin.sym} 2020 4670 0 1 {name=l2021 lab=vcca}
C {lab_pin.sym} 2020 4700 0 1 {name=l2022 lab=vcca}
T {MPVC 30u: 3 x MPV, 122 uA into the vbt diode at tt} 2040 4740 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 5000 0 0 {name=MSPV l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 20 5030 0 1 {name=l2023 lab=pv}
C {lab_pin.sym} -20 5000 0 0 {name=l2024 lab=bias_en}
C {lab_pin.sym} 20 4970 0 1 {name=l2025 lab=vcca}
C {lab_pin.sym} 20 5000 0 1 {name=l2026 lab=vcca}
T {MSPV: MPV and MPVC off in sleep} 40 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 5000 0 0 {name=MCV l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 820 4970 0 1 {name=l2101 lab=cv}
C {lab_pin.sym} 780 5000 0 0 {name=l2102 lab=cv}
C {lab_pin.sym} 820 5030 0 1 {name=l2103 lab=cqv}
C {lab_pin.sym} 820 5000 0 1 {name=l2104 lab=vss}
T {MCV 20u, diode from cv: QV collector one MCV Vgs under cv, so QV sits near Vce = Vbe instead of Vgs(MV) + Vbe (1.8 V); eight times the width per uA of MV, so QV Vbc stays near -0.16 V} 840 5040 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 5000 0 0 {name=MSQV l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1220 4970 0 1 {name=l2111 lab=cqv}
C {lab_pin.sym} 1180 5000 0 0 {name=l2112 lab=bias_enb}
C {lab_pin.sym} 1220 5030 0 1 {name=l2113 lab=vss}
C {lab_pin.sym} 1220 5000 0 1 {name=l2114 lab=vss}
T {MSQV weak: QV collector to vss in sleep, where MCV and QV are both off; cv then sits a subthreshold MCV Vgs above it, so every node of the branch has a path to a rail in sleep} 1240 5040 0 0 0.15 0.15 {}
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
C {opin.sym} -300 -180 0 0 {name=p12 lab=vbtp}
C {ipin.sym} -300 -200 0 0 {name=p11 lab=vl}
C {iopin.sym} -300 -160 0 0 {name=p13 lab=nq}
T {vbn 0.767 V, vbt 0.78 V, vbq 0.70 V (CE 38 uA), vq2 1.60 V, vcasc 1.80 V, cq2 0.71 V at tt; PTAT 50 uA in Q2, tail 2 4.25 mA} -300 4300 0 0 0.2 0.2 {}
T {vbq: NMOS follower MF from the MA + replica stack (QB1-QB6 in the shaper, on nq); vcasc: multiplier, clamped by MPK to vl + 0.2 V while vl ramps} -300 4330 0 0 0.2 0.2 {}
T {npn collectors: Q2 behind sg13_hv cascodes gated by vq2/ku (low in sleep), then tied to vss by MSW; vl comes from vlreg} -300 4360 0 0 0.2 0.2 {}
