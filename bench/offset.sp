Carrier-OK comparator offset
.include ../cells/sablo_comparator.spice
.param vdd=3.3
.param vref={0.6*vdd-0.7} span=0.15

* feed the supply and the clock
vsupply VDD 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
rclock clock_source CLK 1k

* Ramp PKP and PKN together through REF and back, 2 mV a clock period.
* Each is loaded as the detector loads it, with its droop resistor behind a
* raised source, and REF sees the reference's 2.8 Mohm source resistance.
.param peak_divider={1 + 10k/200k}
vpeak peak_source 0 pwl(0 {(vref-span)*peak_divider} 100n {(vref-span)*peak_divider} 3.1u {(vref+span)*peak_divider} 6.1u {(vref-span)*peak_divider})
rpeakp peak_source PKP 10k
cpeakp PKP 0 0.61p
rdroopp PKP 0 200k
rpeakn peak_source PKN 10k
cpeakn PKN 0 0.61p
rdroopn PKN 0 200k
vreplica replica_source 0 {vref}
rreplica replica_source REF 2.8meg
creplica REF 0 0.205p

* place the comparator and load OK with the next stage
xcomparator PKP PKN REF CLK OK VDD 0 sablo_comparator
cflag OK 0 50f

.control
save v(OK) v(PKP) v(PKN) v(REF) v(VDD)
echo running the ramp
tran 50p 6.1u

* find the input at which each decision flips
let half = v(VDD)[0]/2
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(OK)=$&half rise=1 from=100n
meas tran t_fall when v(OK)=$&half fall=1 from=3.1u
if t_rise < 0
  echo "error: OK never rose on the rising ramp"
end
if t_fall < 0
  echo "error: OK never fell on the falling ramp"
end
let input = (v(PKP) + v(PKN))/2 - v(REF)
meas tran flip_up find input at=$&t_rise
meas tran flip_down find input at=$&t_fall
let offset_mv = (flip_up + flip_down)/2*1e3
let hysteresis_mv = (flip_up - flip_down)*1e3
print offset_mv hysteresis_mv
.endc
.end
