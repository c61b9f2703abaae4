.subckt crdiff in out vb vss
X0 in out cap_cmim l=28u w=28u
Cw0 in vss 3.2e-15
.ends
.subckt bias vcca vss
X1 vcca vss rppd w=1u l=1u b=0
.ends
