* drxor2p_1 A to Y on the flush edge, written apart from the characteriser to check one internal-energy
* table point. With A_N and B_N at 0 and B at 1, A rises at 1 ns (Y falls), and falls back at 10 ns with a
* {ramp} ns ramp (0 to VDD), which flushes Y high again into {load} pF; Y_N carries the same load. The
* window runs until {stop} ns, long after both rails have settled, and the supply current there stands
* for leakage.
.lib {models} {corner}
.include {netlist}
.temp {temp}
.option klu
xdut a a_n b b_n 0 0 vdd vdd y y_n drxor2p_1
vsupply vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 {rise_end}n {vdd} 10n {vdd} {fall_end}n 0)
van a_n 0 0
vb b 0 {vdd}
vbn b_n 0 0
cy y 0 {load}p
cyn y_n 0 {load}p
.control
tran 1p {stop}n 0 5p
meas tran charge integ i(vsupply) from=9.95n to={stop}n
meas tran quiet find i(vsupply) at={stop}n
meas tran y_start find v(y) at=9.95n
meas tran y_end find v(y) at={stop}n
meas tran yn_start find v(y_n) at=9.95n
meas tran yn_end find v(y_n) at={stop}n
meas tran yn_least min v(y_n) from=9.95n to={stop}n
print charge quiet y_start y_end yn_start yn_end yn_least
.endc
.end
