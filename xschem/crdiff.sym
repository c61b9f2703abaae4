v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -70 80 -70 80 70 -80 70 -80 -70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=in dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=out dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vb dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 -50 -80 -50 {}
T {in} -75 -57 0 0 0.2 0.2 {}
L 4 100 -50 80 -50 {}
T {out} 48 -57 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {vb} -75 -17 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {vss} -75 23 0 0 0.2 0.2 {}
T {@symname} -30 30 0 0 0.2 0.2 {}
T {@name} -30 50 0 0 0.2 0.2 {}
