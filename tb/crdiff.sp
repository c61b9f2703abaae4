crdiff: C-R time constant on the CE base load, small step from a low source impedance

* BASE LOAD
* The five CE cells of the shaper, each Nx=2 with its own emitter rppd, collectors at the
* cen rest level. vb is set by six replica cells at the CE's quiescent 7.5 uA a cell and
* held stiff by the bench capacitor, as the vbq follower holds it in the circuit.
Vcen cen 0 1.05
Vcca vcca 0 {vdd}
Iq vcca vb 45u
Cvb vb 0 1n
XQB1 vb vb er1 0 npn13G2 Nx=2
XRR1 er1 0 0 rppd w=23u l=0.5u m=1 b=0
XQB2 vb vb er2 0 npn13G2 Nx=2
XRR2 er2 0 0 rppd w=23u l=0.5u m=1 b=0
XQB3 vb vb er3 0 npn13G2 Nx=2
XRR3 er3 0 0 rppd w=23u l=0.5u m=1 b=0
XQB4 vb vb er4 0 npn13G2 Nx=2
XRR4 er4 0 0 rppd w=23u l=0.5u m=1 b=0
XQB5 vb vb er5 0 npn13G2 Nx=2
XRR5 er5 0 0 rppd w=23u l=0.5u m=1 b=0
XQB6 vb vb er6 0 npn13G2 Nx=2
XRR6 er6 0 0 rppd w=23u l=0.5u m=1 b=0
XQ1A cen out ea 0 npn13G2 Nx=2
XR1A ea 0 0 rppd w=23u l=0.5u m=1 b=0
XQ1B cen out eb 0 npn13G2 Nx=2
XR1B eb 0 0 rppd w=23u l=0.5u m=1 b=0
XQ1C cen out ec 0 npn13G2 Nx=2
XR1C ec 0 0 rppd w=23u l=0.5u m=1 b=0
XQ1D cen out ed 0 npn13G2 Nx=2
XR1D ed 0 0 rppd w=23u l=0.5u m=1 b=0
XQ1E cen out ee 0 npn13G2 Nx=2
XR1E ee 0 0 rppd w=23u l=0.5u m=1 b=0

* DRIVE
* 10 mV keeps the base in its small-signal range, and 5 ohm stands for the limiter's
* emitter-follower output.
Vin in_s 0 PWL(0 0.58 20p 0.58 30p 0.59)
Rin in_s in 5

Xdut in out vb 0 crdiff

.control
set num_threads=1
save v(out) v(vb)
tran 0.1p 500p

* DECAY OF THE BASE STEP
* Between any two points of a pure exponential the time taken to fall by 1/e is tau, so the
* edge and the peak do not enter.
meas tran out_rest find v(out) at=15p
let step = v(out) - out_rest
meas tran step_pk max step from=20p to=200p
let level1 = step_pk/2
let level2 = level1/2.718282
meas tran tfall1 when step=level1 fall=1 from=30p
meas tran tfall2 when step=level2 fall=1 from=30p
let cr_tau_ps = (tfall2 - tfall1)*1e12
let cr_gain = step_pk/0.01
let vb_v = out_rest
print cr_tau_ps cr_gain vb_v
.endc
.end
