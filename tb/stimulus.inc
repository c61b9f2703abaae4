* Bench sources shared by the whole-circuit decks. Clock rising edges sit at
* 1.025 ns + 5 ns k; en rises en_phase_ns after edge 2 and bias_en follows at edge 4.
* Bias good is first sampled at edge 6 (edge 5 at the fast corners), and with
* wake_cycles = 2 ready follows at edge 9 (8), so a trigger crossing trig_lag_ns after
* edge 9 comes after ready.
.param tclk=5n t_edge0=1.025n t_en={t_edge0+2*tclk+en_phase_ns*1n}
.param trig_edge_ps=200
.param t_trig={t_edge0+9*tclk+trig_lag_ns*1n-trig_edge_ps*0.5p-40n}
.option method=gear reltol=1e-4

* SUPPLIES
Vcca vcca_s 0 {vdd}
Rcca vcca_s vcca 1
Vddl vddl_s 0 {vddl}
Rddl vddl_s vddl 1

* CLOCK AND WAKE COUNT
Vclk clk_s 0 PULSE(0 {vddl} 1n 50p 50p 2.45n 5n)
Rclk clk_s clk 50
Rwc0 wc0 0 1k
Rwc1 vddl wc1 1k
Rwc2 wc2 0 1k

* TRIGGER: 50 MHz, 300 mV pp differential, 50 ohm a side. Each edge is a linear ramp of trig_edge_ps
* from 0 to 100 % (200 ps, so 160 ps from 10 to 90 %).
Vtp tp_s 0 PULSE({vdd - 0.525} {vdd - 0.375} {t_trig} {trig_edge_ps*1p} {trig_edge_ps*1p} {10n - trig_edge_ps*1p} 20n)
Vtn tn_s 0 PULSE({vdd - 0.375} {vdd - 0.525} {t_trig} {trig_edge_ps*1p} {trig_edge_ps*1p} {10n - trig_edge_ps*1p} 20n)
Rtp tp_s trig_p 50
Rtn tn_s trig_n 50
