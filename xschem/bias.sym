v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -120.0 80 -120.0 80 120.0 -80 120.0 -80 -120.0 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vcca dir=inout}
T {vcca} -70 -106.0 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
T {vss} -70 -86.0 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vddl dir=inout}
T {vddl} -70 -66.0 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iref dir=in}
T {iref} -70 -46.0 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=bias_en dir=in}
T {bias_en} -70 -26.0 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=bias_enb dir=in}
T {bias_enb} -70 -6.0 0 0 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vbn dir=out}
T {vbn} 10 14.0 0 0 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vbt dir=out}
T {vbt} 10 34.0 0 0 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vbtp dir=out}
T {vbtp} 10 54.0 0 0 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=vbq dir=out}
T {vbq} 10 74.0 0 0 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=vcasc dir=out}
T {vcasc} 10 94.0 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vl dir=in}
T {vl} -70 14.0 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=nq dir=inout}
T {nq} -70 34.0 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 125.0 0 0 0.2 0.2 {}
