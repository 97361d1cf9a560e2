SABLO header drop and turn-on under the core current
.include ../cells/sablo_header.spice
.param vdd=2.7

* Supply and DATA from the chip side
vdd vdd 0 {vdd}
vss vss 0 0
vdata data_source 0 pwl(0 0 5n 0 6n {vdd})
rdata data_source data 1k

* Header and the oscillating core current
* The core draws at most 3.2 mA on average at 2.7 V (idd_ma of the whole-circuit start-up,
* 3.15 mA at fast and -40 C, rounded up). The tanh lets the load fall away with VCORE, so the
* keyed-off operating point holds VCORE at VSS and not below it.
xdut vdd vcore data vss sablo_header
bload vcore vss i = {3.2m*tanh(v(vcore, vss)/0.2)}

.control
save v(vdd) v(vcore) v(data)
tran 10p 100n

* Drop while oscillating
let header = v(vdd) - v(vcore)
meas tran header_drop_v avg header from=80n to=100n
meas tran vcore_final avg v(vcore) from=80n to=100n

* Turn-on from the start of the DATA edge
let vcore_settled = 0.9*vcore_final
meas tran header_on_s when v(vcore)=$&vcore_settled rise=1
let header_on_ns = (header_on_s - 5n)*1e9
echo "header_on_ns = $&header_on_ns"
.endc
.end
