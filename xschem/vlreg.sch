v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPL l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=g}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vcca}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vcca}
T {MPL 4u l=0.4u: feed mirror reference, MPF/MPL = 40} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MNI l=0.5u w=28u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=9.52e-12 ad=9.52e-12 ps=5.668e-05 pd=5.668e-05}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=g}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {MNI 28u on iref: 78 uA x 40 feed limit, ramp 0.048 V/ns at ff_cold} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MNI2 l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=g}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {MNI2 10u on vbn: half unit x 40 stands in for the bleed during the ramp} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPF l=0.4u w=160u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.64e-11 ad=3.04e-11 ps=0.0002036 pd=0.000163}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=nf}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=g}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vcca}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vcca}
T {MPF 160u l=0.4u: feed, 40 x MPL; short L keeps the g pole near 100 MHz} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RF w=20u l=1.2u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=nf}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=vl}
T {RF 20 ohm: feed ballast} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MSG l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=g}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=bias_en}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=vcca}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=vcca}
T {MSG: feed off in sleep} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CKG w=12u l=12u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l23 lab=g}
C {lab_pin.sym} 0 330 0 1 {name=l24 lab=bias_enb}
T {CKG 0.22 pF: bias_enb fall kicks g 0.9 V down, feed on at bias_en} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MPX l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 420 330 0 1 {name=l25 lab=x}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=x}
C {lab_pin.sym} 420 270 0 1 {name=l27 lab=vcca}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=vcca}
T {MPX 2u: sensor current 22 uA} 440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MSX l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 820 330 0 1 {name=l29 lab=x}
C {lab_pin.sym} 780 300 0 0 {name=l30 lab=bias_en}
C {lab_pin.sym} 820 270 0 1 {name=l31 lab=vcca}
C {lab_pin.sym} 820 300 0 1 {name=l32 lab=vcca}
T {MSX: x to vcca in sleep} 840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MPY l=0.5u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=1.52e-12 ps=1.736e-05 pd=8.76e-06}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=g}
C {lab_pin.sym} 1180 300 0 0 {name=l34 lab=x}
C {lab_pin.sym} 1220 270 0 1 {name=l35 lab=vcca}
C {lab_pin.sym} 1220 300 0 1 {name=l36 lab=vcca}
T {MPY 8u: 4 x sensor current (88 uA) steals from MPL} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 300 0 0 {name=MCS l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
C {lab_pin.sym} 1620 270 0 1 {name=l37 lab=x}
C {lab_pin.sym} 1580 300 0 0 {name=l38 lab=ra}
C {lab_pin.sym} 1620 330 0 1 {name=l39 lab=xs}
C {lab_pin.sym} 1620 300 0 1 {name=l40 lab=vss}
T {MCS 20u on ra: QS collector at vl - Vgs (1.0 V), so Vbc stays negative while vl ramps} 1640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MSXS l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2020 270 0 1 {name=l41 lab=xs}
C {lab_pin.sym} 1980 300 0 0 {name=l42 lab=bias_enb}
C {lab_pin.sym} 2020 330 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l44 lab=vss}
T {MSXS weak: QS collector to vss in sleep, slower than MSS on the base} 2040 340 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QS model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=xs}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=s}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=es}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=vss}
T {QS Nx=1: error transistor, 22 uA} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RES w=1u l=9.4u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 570 0 1 {name=l49 lab=es}
C {lab_pin.sym} 400 630 0 1 {name=l50 lab=eg}
T {RES 2.5k: with MNG sets the loop crossover near 28 MHz on cvl} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MNG l=0.5u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 820 570 0 1 {name=l51 lab=eg}
C {lab_pin.sym} 780 600 0 0 {name=l52 lab=vbp}
C {lab_pin.sym} 820 630 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l54 lab=vss}
T {MNG 20u on vbp: sensor off until the PTAT sink is up, 39 mV at 22 uA} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MSE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 1220 570 0 1 {name=l55 lab=eg}
C {lab_pin.sym} 1180 600 0 0 {name=l56 lab=bias_enb}
C {lab_pin.sym} 1220 630 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l58 lab=vss}
T {MSE: QS emitter leg to vss in sleep} 1240 640 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 600 0 0 {name=MSA l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 1620 630 0 1 {name=l59 lab=ra}
C {lab_pin.sym} 1580 600 0 0 {name=l60 lab=bias_enb}
C {lab_pin.sym} 1620 570 0 1 {name=l61 lab=sense}
C {lab_pin.sym} 1620 600 0 1 {name=l62 lab=sense}
T {MSA 8u: opens the sensor top in sleep, 0.3k on (in RA)} 1640 640 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=RA w=0.5u l=55.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2000 570 0 1 {name=l63 lab=ra}
C {lab_pin.sym} 2000 630 0 1 {name=l64 lab=s}
T {RA 28.7k + MSA: PTAT 29 uA x RA cancels the Vbe slope} 2040 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CFF w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l65 lab=sense}
C {lab_pin.sym} 0 930 0 1 {name=l66 lab=s}
T {CFF 0.16 pF across RA: lead zero near 35 MHz, 59 deg at ff_hot, landing overshoot under 15 mV} 40 940 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 400 900 0 0 {name=RB w=0.5u l=156u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 400 870 0 1 {name=l67 lab=s}
C {lab_pin.sym} 400 930 0 1 {name=l68 lab=gsl}
T {RB 81k: vl = 1.35 Vs + 29 uA x RA = 2.0 V} 440 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 900 0 0 {name=MSL l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 870 0 1 {name=l69 lab=gsl}
C {lab_pin.sym} 780 900 0 0 {name=l70 lab=bias_en}
C {lab_pin.sym} 820 930 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l72 lab=vss}
T {MSL 10u: ground leg of the sensor, opened in sleep} 840 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 900 0 0 {name=MSS l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1220 870 0 1 {name=l73 lab=s}
C {lab_pin.sym} 1180 900 0 0 {name=l74 lab=bias_enb}
C {lab_pin.sym} 1220 930 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l76 lab=vss}
T {MSS: QS base to vss in sleep} 1240 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 900 0 0 {name=MNP l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 1620 870 0 1 {name=l77 lab=s}
C {lab_pin.sym} 1580 900 0 0 {name=l78 lab=vbp}
C {lab_pin.sym} 1620 930 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l80 lab=vss}
T {MNP 10u: 29 uA PTAT from the sensor node} 1640 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MPP l=0.5u w=5.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.904e-12 ad=1.904e-12 ps=1.188e-05 pd=1.188e-05}
C {lab_pin.sym} 2020 930 0 1 {name=l81 lab=vbp}
C {lab_pin.sym} 1980 900 0 0 {name=l82 lab=vbtp}
C {lab_pin.sym} 2020 870 0 1 {name=l83 lab=vcca}
C {lab_pin.sym} 2020 900 0 1 {name=l84 lab=vcca}
T {MPP 5.6u on vbtp: 28 uA from the 50 uA PTAT line, fast line for MNP and MNG; sets vl to 2.0 V with RA} 2040 940 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MND l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 20 1170 0 1 {name=l85 lab=vbp}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=vbp}
C {lab_pin.sym} 20 1230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l88 lab=vss}
T {MND 10u: half-unit diode for vbp} 40 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MSD l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 420 1170 0 1 {name=l89 lab=vbp}
C {lab_pin.sym} 380 1200 0 0 {name=l90 lab=bias_enb}
C {lab_pin.sym} 420 1230 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 420 1200 0 1 {name=l92 lab=vss}
T {MSD: vbp to vss in sleep} 440 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1200 0 0 {name=MCL l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=6.8e-12 ps=4.068e-05 pd=4.068e-05}
C {lab_pin.sym} 820 1170 0 1 {name=l93 lab=vl}
C {lab_pin.sym} 780 1200 0 0 {name=l94 lab=xg}
C {lab_pin.sym} 820 1230 0 1 {name=l95 lab=vddl}
C {lab_pin.sym} 820 1200 0 1 {name=l96 lab=vss}
T {MCL 20u l=1u: holds vl at vddl once MD has taken it down} 840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l97 lab=vl}
C {lab_pin.sym} 1200 1230 0 1 {name=l98 lab=vss}
T {wire: vl} 1240 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 1200 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 1 {name=l99 lab=g}
C {lab_pin.sym} 1600 1230 0 1 {name=l100 lab=vss}
T {wire: feed gate line} 1640 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1200 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l101 lab=sense}
C {lab_pin.sym} 2000 1230 0 1 {name=l102 lab=vss}
T {wire: sense line from cvl} 2040 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MD l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 20 1470 0 1 {name=l2000 lab=vl}
C {lab_pin.sym} -20 1500 0 0 {name=l2001 lab=gd}
C {lab_pin.sym} 20 1530 0 1 {name=l2002 lab=msd}
C {lab_pin.sym} 20 1500 0 1 {name=l2003 lab=vl}
T {MD 10u: sleep discharge of vl into vss, at most 0.015 V/ns; a quarter of MREF's density, so its current at vl = vddl is a quarter of MREF's} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MSW l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 420 1470 0 1 {name=l2004 lab=msd}
C {lab_pin.sym} 380 1500 0 0 {name=l2005 lab=bias_enb}
C {lab_pin.sym} 420 1530 0 1 {name=l2006 lab=md}
C {lab_pin.sym} 420 1500 0 1 {name=l2007 lab=vss}
T {MSW: discharge leg open while awake} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MDD l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 1470 0 1 {name=l2008 lab=md}
C {lab_pin.sym} 780 1500 0 0 {name=l2009 lab=md}
C {lab_pin.sym} 820 1530 0 1 {name=l2010 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l2011 lab=vss}
T {MDD 10u: returns the discharge current} 840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1500 0 0 {name=MK l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.4e-12 ps=4.136e-05 pd=2.068e-05}
C {lab_pin.sym} 1220 1470 0 1 {name=l2012 lab=xg}
C {lab_pin.sym} 1180 1500 0 0 {name=l2013 lab=md}
C {lab_pin.sym} 1220 1530 0 1 {name=l2014 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l2015 lab=vss}
T {MK 20u: 2 x MDD, holds MCL off while MD still carries over MPU/2} 1240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MREF l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-11 ad=6.8e-12 ps=6.204e-05 pd=4.136e-05}
C {lab_pin.sym} 1620 1470 0 1 {name=l2016 lab=vddl}
C {lab_pin.sym} 1580 1500 0 0 {name=l2017 lab=gd}
C {lab_pin.sym} 1620 1530 0 1 {name=l2018 lab=gd}
C {lab_pin.sym} 1620 1500 0 1 {name=l2019 lab=vddl}
T {MREF 40u: gd one Vsg (0.23 to 0.58 V) under vddl at the MS1-MS5 current} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MS1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 2020 1470 0 1 {name=l2020 lab=gd}
C {lab_pin.sym} 1980 1500 0 0 {name=l2021 lab=vddl}
C {lab_pin.sym} 2020 1530 0 1 {name=l2022 lab=ms1}
C {lab_pin.sym} 2020 1500 0 1 {name=l2023 lab=vss}
T {MS1 to MS5 0.3u/100u in all: 30 to 70 nA reference sink} 2040 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MS2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 20 1770 0 1 {name=l2024 lab=ms1}
C {lab_pin.sym} -20 1800 0 0 {name=l2025 lab=vddl}
C {lab_pin.sym} 20 1830 0 1 {name=l2026 lab=ms2}
C {lab_pin.sym} 20 1800 0 1 {name=l2027 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1800 0 0 {name=MS3 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 420 1770 0 1 {name=l2028 lab=ms2}
C {lab_pin.sym} 380 1800 0 0 {name=l2029 lab=vddl}
C {lab_pin.sym} 420 1830 0 1 {name=l2030 lab=ms3}
C {lab_pin.sym} 420 1800 0 1 {name=l2031 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MS4 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 820 1770 0 1 {name=l2032 lab=ms3}
C {lab_pin.sym} 780 1800 0 0 {name=l2033 lab=vddl}
C {lab_pin.sym} 820 1830 0 1 {name=l2034 lab=ms4}
C {lab_pin.sym} 820 1800 0 1 {name=l2035 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1800 0 0 {name=MS5 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 1220 1770 0 1 {name=l2036 lab=ms4}
C {lab_pin.sym} 1180 1800 0 0 {name=l2037 lab=vddl}
C {lab_pin.sym} 1220 1830 0 1 {name=l2038 lab=vss}
C {lab_pin.sym} 1220 1800 0 1 {name=l2039 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1800 0 0 {name=MPU1 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 1620 1770 0 1 {name=l2040 lab=vcca}
C {lab_pin.sym} 1580 1800 0 0 {name=l2041 lab=bias_en}
C {lab_pin.sym} 1620 1830 0 1 {name=l2042 lab=pu1}
C {lab_pin.sym} 1620 1800 0 1 {name=l2043 lab=vcca}
T {MPU1 to MPU5 0.3u/100u in all: 100 to 230 nA pull-up of xg, the current at which MCL closes; MPU1 alone switches, so the chain nodes sit at xg while awake rather than float} 1640 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1800 0 0 {name=MPU2 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 2020 1770 0 1 {name=l2044 lab=pu1}
C {lab_pin.sym} 1980 1800 0 0 {name=l2045 lab=vss}
C {lab_pin.sym} 2020 1830 0 1 {name=l2046 lab=pu2}
C {lab_pin.sym} 2020 1800 0 1 {name=l2047 lab=vcca}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2100 0 0 {name=MPU3 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 20 2070 0 1 {name=l2048 lab=pu2}
C {lab_pin.sym} -20 2100 0 0 {name=l2049 lab=vss}
C {lab_pin.sym} 20 2130 0 1 {name=l2050 lab=pu3}
C {lab_pin.sym} 20 2100 0 1 {name=l2051 lab=vcca}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2100 0 0 {name=MPU4 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 420 2070 0 1 {name=l2052 lab=pu3}
C {lab_pin.sym} 380 2100 0 0 {name=l2053 lab=vss}
C {lab_pin.sym} 420 2130 0 1 {name=l2054 lab=pu4}
C {lab_pin.sym} 420 2100 0 1 {name=l2055 lab=vcca}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2100 0 0 {name=MPU5 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 820 2070 0 1 {name=l2056 lab=pu4}
C {lab_pin.sym} 780 2100 0 0 {name=l2057 lab=vss}
C {lab_pin.sym} 820 2130 0 1 {name=l2058 lab=xg}
C {lab_pin.sym} 820 2100 0 1 {name=l2059 lab=vcca}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2100 0 0 {name=MXD l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1220 2070 0 1 {name=l2060 lab=xg}
C {lab_pin.sym} 1180 2100 0 0 {name=l2061 lab=bias_en}
C {lab_pin.sym} 1220 2130 0 1 {name=l2062 lab=vss}
C {lab_pin.sym} 1220 2100 0 1 {name=l2063 lab=vss}
T {MXD: MCL off while awake} 1240 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2100 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1600 2070 0 1 {name=l2064 lab=xg}
C {lab_pin.sym} 1600 2130 0 1 {name=l2065 lab=vss}
T {wire: clamp gate} 1640 2140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2100 0 0 {name=CW5 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2000 2070 0 1 {name=l2066 lab=gd}
C {lab_pin.sym} 2000 2130 0 1 {name=l2067 lab=vss}
T {wire: discharge gate} 2040 2140 0 0 0.15 0.15 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vcca}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vddl}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=iref}
C {ipin.sym} -300 -320 0 0 {name=p5 lab=vbn}
C {ipin.sym} -300 -300 0 0 {name=p6 lab=vbtp}
C {ipin.sym} -300 -280 0 0 {name=p7 lab=bias_en}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=bias_enb}
C {iopin.sym} -300 -240 0 0 {name=p9 lab=vl}
C {ipin.sym} -300 -220 0 0 {name=p10 lab=sense}
T {vl 2.00 V, s 0.83 V, xs 0.97 V, x 1.34 V, g 1.48 V at tt; 22 uA in QS} -300 2700 0 0 0.2 0.2 {}
T {sense is the Kelvin tap of vl at cvl; the top ties it to vl, the loop bench breaks the loop there} -300 2730 0 0 0.2 0.2 {}
T {loop (cvl, coil, cout and the shaper bleed as load): 28 MHz, 65 deg and 22 dB at tt; worst 59 deg and 20 dB at ff_hot} -300 2760 0 0 0.2 0.2 {}
T {sleep: feed, sensor legs and PTAT sink off, every sensor node tied; MD takes vl down to vddl into vss, then MCL holds it there} -300 2790 0 0 0.2 0.2 {}
