v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -70.0 80 -70.0 80 70.0 -80 70.0 -80 -70.0 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vcca dir=inout}
T {vcca} -70 -56.0 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
T {vss} -70 -36.0 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vddl dir=inout}
T {vddl} -70 -16.0 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=in dir=in}
T {in} -70 4.0 0 0 0.15 0.15 {}
B 5 77.5 27.5 82.5 32.5 {name=out dir=out}
T {out} 10 24.0 0 0 0.15 0.15 {}
B 5 77.5 47.5 82.5 52.5 {name=outb dir=out}
T {outb} 10 44.0 0 0 0.15 0.15 {}
B 5 77.5 7.5 82.5 12.5 {name=done dir=out}
T {done} 10 4.0 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=fb dir=in}
T {fb} -70 24.0 0 0 0.15 0.15 {}
T {@symname} -30 -10 0 0 0.2 0.2 {}
T {@name} -30 75.0 0 0 0.2 0.2 {}
