v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -80 -90 80 -90 80 90 -80 90 -80 -90 {}
B 5 97.5 -72.5 102.5 -67.5 {name=col dir=inout}
B 5 -102.5 -72.5 -97.5 -67.5 {name=base dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vcasc dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=vbn dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=vddl dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=bias_enb dir=in}
B 5 97.5 7.5 102.5 12.5 {name=vss dir=inout}
L 4 100 -70 80 -70 {}
T {col} 48 -77 0 0 0.2 0.2 {}
L 4 -100 -70 -80 -70 {}
T {base} -75 -77 0 0 0.2 0.2 {}
L 4 -100 -30 -80 -30 {}
T {vcasc} -75 -37 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {vbn} -75 3 0 0 0.2 0.2 {}
L 4 100 -30 80 -30 {}
T {vddl} 39 -37 0 0 0.2 0.2 {}
L 4 -100 50 -80 50 {}
T {bias_enb} -75 43 0 0 0.2 0.2 {}
L 4 100 10 80 10 {}
T {vss} 48 3 0 0 0.2 0.2 {}
B 5 97.5 47.5 102.5 52.5 {name=nq dir=inout}
L 4 100 50 80 50 {}
T {nq} 48 43 0 0 0.2 0.2 {}
T {@symname} -30 50 0 0 0.2 0.2 {}
T {@name} -30 70 0 0 0.2 0.2 {}
