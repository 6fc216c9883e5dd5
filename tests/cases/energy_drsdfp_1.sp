* drsdfp_1 CLK to Q rising and falling, written apart from the characteriser to check two internal-energy
* table points. A fast capture with D and D_N at 1 flushes both flip-flops and D_N falls at 4 ns. The
* clock rises at 12 ns with a {ramp} ns ramp (0 to VDD), which makes Q rise into {load} pF (Q_N carries
* the same load), and stays high until {t1} ns. D_N rises again at {dn} ns, and the clock rises at {t2} ns
* with the same ramp, which makes Q fall. The run ends at {stop} ns. At the end of each window, with
* every node settled, the supply current stands for leakage.
.lib {models} {corner}
.include {netlist}
.temp {temp}
.option klu method=gear
xdut clk d d_n 0 0 0 0 0 vdd vdd q q_n drsdfp_1
vsupply vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 0.53n {vdd} 3n {vdd} 3.03n 0 12n 0 {edge_end}n {vdd} {t1}n {vdd} {t1_end}n 0 {t2}n 0 {t2_end}n {vdd})
vd d 0 {vdd}
vdn d_n 0 pwl(0 {vdd} 4n {vdd} 4.03n 0 {dn}n 0 {dn_end}n {vdd})
cq q 0 {load}p
cqn q_n 0 {load}p
.control
tran 10p {stop}n 0 50p
meas tran charge integ i(vsupply) from=11.95n to={t1}n
meas tran quiet find i(vsupply) at={t1}n
meas tran q_start find v(q) at=11.95n
meas tran q_end find v(q) at={t1}n
meas tran qn_start find v(q_n) at=11.95n
meas tran qn_end find v(q_n) at={t1}n
meas tran fall_charge integ i(vsupply) from={t2_begin}n to={stop}n
meas tran fall_quiet find i(vsupply) at={stop}n
meas tran fall_q_start find v(q) at={t2_begin}n
meas tran fall_q_end find v(q) at={stop}n
meas tran fall_qn_start find v(q_n) at={t2_begin}n
meas tran fall_qn_end find v(q_n) at={stop}n
print charge quiet q_start q_end qn_start qn_end fall_charge fall_quiet fall_q_start fall_q_end fall_qn_start fall_qn_end
.endc
.end
