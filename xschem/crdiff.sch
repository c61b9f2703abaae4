v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} -400 -170 0 0 {name=p2 lab=out}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=vb}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=28u l=28u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=out}
T {C1 28x28u 1.18 pF: with R1 and the CE input tau near 55 ps; 7.6 mA from the 570 mV outp edge} 30 -20 0 0 0.20 0.20 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R1 w=4.44u l=0.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=out}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=vb}
T {R1 4.44u/0.5u 45 ohm (l at least 0.5u to draw): short tau, so the base and the current fall nearly as fast as they rise; 95 ohm gave a 4 GHz PSD peak} 30 180 0 0 0.20 0.20 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C2 w=60u l=60u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l5 lab=vb}
C {lab_pin.sym} 300 230 0 1 {name=l6 lab=vss}
T {C2 60x60u 5.4 pF: local return of the C1 charge into vb, since outn falls 100 to 250 ps after outp rises and the dummy takes its charge back late; KLayout cmim PCell} 330 180 0 0 0.20 0.20 {}
T {in: outp 0.58 to 1.15 V} -330 -60 0 0 0.20 0.20 {}
T {out: CE base 0.70 V rest, 0.88 V peak} -330 -40 0 0 0.20 0.20 {}
T {vb: vbq 0.70 V} -330 260 0 0 0.20 0.20 {}
