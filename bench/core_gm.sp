SABLO core pair gm at the trip point
.include ../cells/sablo_core.spice
.param vdd=3.3

* Supply and core
vcore vcore 0 {vdd}
xdut vcore outp outn 0 sablo_core

* Primary as a DC short between the tank nodes
* The test source sits in series with the primary, so the operating point is the trip point
* and its AC current is the differential current of the pair.
lprimary outp drive 45n
vtest drive outn dc 0 ac 1

.control
op
let trip_v = v(outp)
print trip_v
ac lin 1 1k 1k

* Report the differential conductance as gm_n + gm_p
let gm_sum_ms = 2*real(i(vtest))*1e3
print gm_sum_ms
.endc

.end
