* drsdfp_1 CLK to Q rising, written apart from the characteriser to check one internal-energy table point
* A fast capture with D and D_N at 1 flushes both flip-flops, D_N falls at 4 ns, and the clock rises at
* 12 ns with a {ramp} ns ramp (0 to VDD), which makes Q rise into {load} pF; Q_N carries the same load.
* The clock then stays high until {stop} ns, and the supply current there, with every node settled,
* stands for leakage.
.lib {models} {corner}
.include {netlist}
.temp {temp}
.option klu method=gear
xdut clk d d_n 0 0 0 0 0 vdd vdd q q_n drsdfp_1
vsupply vdd 0 {vdd}
vclk clk 0 pwl(0 0 0.5n 0 0.53n {vdd} 3n {vdd} 3.03n 0 12n 0 {edge_end}n {vdd})
vd d 0 {vdd}
vdn d_n 0 pwl(0 {vdd} 4n {vdd} 4.03n 0)
cq q 0 {load}p
cqn q_n 0 {load}p
.control
tran 10p {stop}n 0 20p
meas tran charge integ i(vsupply) from=11.95n to={stop}n
meas tran quiet find i(vsupply) at={stop}n
meas tran q_start find v(q) at=11.95n
meas tran q_end find v(q) at={stop}n
meas tran qn_start find v(q_n) at=11.95n
meas tran qn_end find v(q_n) at={stop}n
print charge quiet q_start q_end qn_start qn_end
.endc
.end
