v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=inb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {MI1 lv 2u: inverse of in on vddl} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MI2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=inb}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=vddl}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vddl}
T {MI2 lv 4u: drives MN2 gate} 440 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=0.45u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.64e-12 ad=6.84e-12 ps=5.088e-05 pd=3.828e-05}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=qb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=in}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {MN1 36u: 1.2 mA at ss_cold, 21x MP2} 840 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=0.45u w=36u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=8.64e-12 ad=6.84e-12 ps=5.088e-05 pd=3.828e-05}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=q}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=inb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {MN2 36u: 34x MP1} 1240 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP1 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 1620 30 0 1 {name=l17 lab=q}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=qb}
C {lab_pin.sym} 1620 -30 0 1 {name=l19 lab=vcca}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=vcca}
T {MP1 0.3u: weak latch pull-up} 1640 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-13 ad=1.7e-13 ps=1.68e-06 pd=1.68e-06}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=qb}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=q}
C {lab_pin.sym} 2020 -30 0 1 {name=l23 lab=vcca}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=vcca}
T {MP2 0.5u: stronger, powers up with qb high} 2040 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MK l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.02e-13 ad=1.02e-13 ps=1.28e-06 pd=1.28e-06}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=q}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=qb}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=vss}
T {MK 0.3u: holds q low, disable wins} 40 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MO1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 420 270 0 1 {name=l29 lab=out}
C {lab_pin.sym} 380 300 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 420 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l32 lab=vss}
T {MO1 4u: out driver} 440 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MO2 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 820 330 0 1 {name=l33 lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 820 270 0 1 {name=l35 lab=vcca}
C {lab_pin.sym} 820 300 0 1 {name=l36 lab=vcca}
T {MO2 10u: out rises 0.25 ns after in} 840 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MM1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1220 270 0 1 {name=l37 lab=mid}
C {lab_pin.sym} 1180 300 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 1220 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l40 lab=vss}
T {MM1 2u: predriver for outb} 1240 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MM2 l=0.4u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7e-12 ad=1.7e-12 ps=1.068e-05 pd=1.068e-05}
C {lab_pin.sym} 1620 330 0 1 {name=l41 lab=mid}
C {lab_pin.sym} 1580 300 0 0 {name=l42 lab=qb}
C {lab_pin.sym} 1620 270 0 1 {name=l43 lab=vcca}
C {lab_pin.sym} 1620 300 0 1 {name=l44 lab=vcca}
T {MM2 5u} 1640 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 300 0 0 {name=MO3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 2020 270 0 1 {name=l45 lab=outb}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=mid}
C {lab_pin.sym} 2020 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2020 300 0 1 {name=l48 lab=vss}
T {MO3 4u: outb driver} 2040 340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MO4 l=0.4u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-12 ad=3.4e-12 ps=2.068e-05 pd=2.068e-05}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=outb}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=mid}
C {lab_pin.sym} 20 570 0 1 {name=l51 lab=vcca}
C {lab_pin.sym} 20 600 0 1 {name=l52 lab=vcca}
T {MO4 10u} 40 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=C1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l53 lab=in}
C {lab_pin.sym} 400 630 0 1 {name=l54 lab=vss}
T {wire in} 440 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 800 600 0 0 {name=C2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l55 lab=out}
C {lab_pin.sym} 800 630 0 1 {name=l56 lab=vss}
T {wire out} 840 640 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C3 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l57 lab=outb}
C {lab_pin.sym} 1200 630 0 1 {name=l58 lab=vss}
T {wire outb} 1240 640 0 0 0.15 0.15 {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vcca}
C {iopin.sym} -300 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -360 0 0 {name=p3 lab=vddl}
C {ipin.sym} -300 -340 0 0 {name=p4 lab=in}
C {opin.sym} -300 -320 0 0 {name=p5 lab=out}
C {opin.sym} -300 -300 0 0 {name=p6 lab=outb}
T {both outputs follow qb: in rising is the fast edge (0.25 ns out, 0.35 ns outb at 120 fF)} -300 1000 0 0 0.2 0.2 {}
T {in falling waits for MP2 to lift qb (about 2 ns), the slow release the bias and limiter want} -300 1030 0 0 0.2 0.2 {}
T {vddl off: MP2 > MP1 and MK keep q = 0, qb = vcca, so out = vss and outb = vcca} -300 1060 0 0 0.2 0.2 {}
T {q, qb swing vss..vcca; no static current in either state} -300 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 20 770 0 1 {name=lmd1t lab=doneb}
C {lab_pin.sym} -20 800 0 0 {name=lmd1g lab=fb}
C {lab_pin.sym} 20 830 0 1 {name=lmd1u lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=lmd1b lab=vss}
T {MD1 1u: senses fb (the limiter t2done, or out itself), takes its 2.5 V on the gate} 40 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=MD2 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36e-12 ad=1.36e-12 ps=8.68e-06 pd=8.68e-06}
C {lab_pin.sym} 420 770 0 1 {name=lmd2t lab=vddl}
C {lab_pin.sym} 380 800 0 0 {name=lmd2g lab=fb}
C {lab_pin.sym} 420 830 0 1 {name=lmd2u lab=doneb}
C {lab_pin.sym} 420 800 0 1 {name=lmd2b lab=vddl}
T {MD2 4u: only 1.14 V of drive at ss_cold} 440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 800 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=3.4e-13 ad=3.4e-13 ps=2.68e-06 pd=2.68e-06}
C {lab_pin.sym} 820 770 0 1 {name=lmd3t lab=done}
C {lab_pin.sym} 780 800 0 0 {name=lmd3g lab=doneb}
C {lab_pin.sym} 820 830 0 1 {name=lmd3u lab=vss}
C {lab_pin.sym} 820 800 0 1 {name=lmd3b lab=vss}
T {MD3 lv 1u: done, a copy of out on vddl} 840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MD4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.8e-13 ad=6.8e-13 ps=4.68e-06 pd=4.68e-06}
C {lab_pin.sym} 1220 770 0 1 {name=lmd4t lab=vddl}
C {lab_pin.sym} 1180 800 0 0 {name=lmd4g lab=doneb}
C {lab_pin.sym} 1220 830 0 1 {name=lmd4u lab=done}
C {lab_pin.sym} 1220 800 0 1 {name=lmd4b lab=vddl}
T {MD4 lv 2u} 1240 840 0 0 0.15 0.15 {}
C {opin.sym} -300 -280 0 0 {name=p7 lab=done}
T {done follows fb on vddl: the tail shifter gets the limiter t2done, so ready waits until the handover has finished; the bias shifter gets its own out} -300 1120 0 0 0.2 0.2 {}
C {ipin.sym} -300 -260 0 0 {name=p8 lab=fb}
