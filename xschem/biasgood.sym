v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -80.0 80 -80.0 80 80.0 -80 80.0 -80 -80.0 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vcca dir=inout}
T {vcca} -70 -64.0 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
T {vss} -70 -44.0 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vddl dir=inout}
T {vddl} -70 -24.0 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vl dir=in}
T {vl} -70 -4.0 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vbn dir=in}
T {vbn} -70 16.0 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=bias_en dir=in}
T {bias_en} -70 36.0 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=bias_enb dir=in}
T {bias_enb} -70 56.0 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=bias_good dir=out}
T {bias_good} 10 -4.0 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 85.0 0 0 0.2 0.2 {}
