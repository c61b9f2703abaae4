v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -100 -100 100 -100 100 100 -100 100 -100 -100 {}
L 4 -120 -80 -100 -80 {}
T {vcca} -95 -85 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=vcca dir=inout}
L 4 -120 -60 -100 -60 {}
T {vss} -95 -65 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=vss dir=inout}
L 4 -120 -40 -100 -40 {}
T {inp} -95 -45 0 0 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=inp dir=in}
L 4 -120 -20 -100 -20 {}
T {inn} -95 -25 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inn dir=in}
L 4 100 -20 120 -20 {}
T {outp} 95 -25 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
L 4 100 20 120 20 {}
T {outn} 95 15 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 -120 0 -100 0 {}
T {vbn} -95 -5 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbn dir=in}
L 4 -120 20 -100 20 {}
T {vbt} -95 15 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=vbt dir=in}
L 4 -120 40 -100 40 {}
T {t2en} -95 35 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=t2en dir=in}
L 4 -120 60 -100 60 {}
T {t2enb} -95 55 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=t2enb dir=in}
L 4 100 60 120 60 {}
T {t2done} 95 55 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=t2done dir=out}
T {@symname} -40 -95 0 0 0.2 0.2 {}
T {@name} -40 75 0 0 0.2 0.2 {}
