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
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MSW l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
C {lab_pin.sym} 820 1230 0 1 {name=l201 lab=cl}
C {lab_pin.sym} 780 1200 0 0 {name=l202 lab=bias_en}
C {lab_pin.sym} 820 1170 0 1 {name=l203 lab=vl}
C {lab_pin.sym} 820 1200 0 1 {name=l204 lab=vl}
T {MSW 20u: vl onto the clamp in sleep, under 3 kohm so vl follows cl within 0.2 us; well on vl} 840 1240 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1500 0 0 {name=MREF l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 20 1530 0 1 {name=l205 lab=gd}
C {lab_pin.sym} -20 1500 0 0 {name=l206 lab=gd}
C {lab_pin.sym} 20 1470 0 1 {name=l207 lab=vddl}
C {lab_pin.sym} 20 1500 0 1 {name=l208 lab=vddl}
T {MREF 10u l=0.5u: gd one Vsg under vddl, 10x MD's W/L} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1500 0 0 {name=MS l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 420 1470 0 1 {name=l209 lab=gd}
C {lab_pin.sym} 380 1500 0 0 {name=l210 lab=nr}
C {lab_pin.sym} 420 1530 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l212 lab=vss}
T {MS 2u l=2u: MREF current from MPR, 1:1} 440 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1500 0 0 {name=MMN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 820 1470 0 1 {name=l213 lab=nr}
C {lab_pin.sym} 780 1500 0 0 {name=l214 lab=nr}
C {lab_pin.sym} 820 1530 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l216 lab=vss}
T {MMN: mirror input} 840 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MPR l=300u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 1220 1530 0 1 {name=l217 lab=nr}
C {lab_pin.sym} 1180 1500 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 1220 1470 0 1 {name=l219 lab=vcca}
C {lab_pin.sym} 1220 1500 0 1 {name=l220 lab=vcca}
T {MPR 0.3u l=300u: 25 to 60 nA reference} 1240 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1500 0 0 {name=MD l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 1620 1530 0 1 {name=l221 lab=md}
C {lab_pin.sym} 1580 1500 0 0 {name=l222 lab=gd}
C {lab_pin.sym} 1620 1470 0 1 {name=l223 lab=cl}
C {lab_pin.sym} 1620 1500 0 1 {name=l224 lab=cl}
T {MD 4u l=1u: sinks vl into vss; a tenth of MREF's W/L puts vl about 0.1 V over vddl} 1640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1500 0 0 {name=MMD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 2020 1470 0 1 {name=l225 lab=md}
C {lab_pin.sym} 1980 1500 0 0 {name=l226 lab=md}
C {lab_pin.sym} 2020 1530 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l228 lab=vss}
T {MMD 1u l=1u: senses the MD current} 2040 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MMO l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72e-12 ad=2.72e-12 ps=1.668e-05 pd=1.668e-05}
C {lab_pin.sym} 20 1770 0 1 {name=l229 lab=pg}
C {lab_pin.sym} -20 1800 0 0 {name=l230 lab=md}
C {lab_pin.sym} 20 1830 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l232 lab=vss}
T {MMO 8u l=1u: 8x MMD, turns MPC off once MD carries an eighth of MPG} 40 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=MPG l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 420 1830 0 1 {name=l233 lab=pg}
C {lab_pin.sym} 380 1800 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 420 1770 0 1 {name=l235 lab=vcca}
C {lab_pin.sym} 420 1800 0 1 {name=l236 lab=vcca}
T {MPG 0.3u l=60u: pg pull-up, 0.15 to 0.3 uA; short enough that pg rises within 0.5 us of vddl} 440 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=MPC l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-12 ad=3.8e-12 ps=4.136e-05 pd=2.076e-05}
C {lab_pin.sym} 820 1770 0 1 {name=l237 lab=vcca}
C {lab_pin.sym} 780 1800 0 0 {name=l238 lab=pg}
C {lab_pin.sym} 820 1830 0 1 {name=l239 lab=cl}
C {lab_pin.sym} 820 1800 0 1 {name=l240 lab=vss}
T {MPC 20u: charges vl from vcca while MD is off, 60 pF to the sleep level in about 0.7 us} 840 1840 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l241 lab=pg}
C {lab_pin.sym} 1200 1830 0 1 {name=l242 lab=vss}
T {wire: clamp gate} 1240 1840 0 0 0.15 0.15 {}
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
T {sleep: feed, sensor legs and PTAT sink off, every sensor node tied; MSW puts vl on the clamp, which sinks it into vss through MD and holds it about 0.1 V over vddl from vcca through MPC} -300 2790 0 0 0.2 0.2 {}
T {the clamp stays biased while awake, so none of its nodes floats; only MSW switches} -300 2820 0 0 0.2 0.2 {}
