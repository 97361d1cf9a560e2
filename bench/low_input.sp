Carrier-OK comparator at a low input common mode
.include ../cells/sablo_comparator.spice
.param vdd=2.7
.param vref=0.6 span=0.15

* feed the supply and the clock
vsupply VDD 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
rclock clock_source CLK 1k

* Hold REF at 0.6 V, its level at 2.7 V, slow, -40 C, and ramp PKP and
* PKN together from 0 V, where they sit while the carrier is off, to
* 150 mV below REF. Every decision of the run must be low. Each PK input is
* loaded as the detector loads it, with its droop resistor behind a raised
* source, and REF sees the reference's 2.8 Mohm source resistance.
.param peak_divider={1 + 10k/200k}
vpeak peak_source 0 pwl(0 0 100n 0 1.6u {(vref-span)*peak_divider})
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
tran 50p 1.6u

* count a wrong decision and where it came
let half = v(VDD)[0]/2
meas tran ok_max max v(OK) from=50n to=1.6u
let input = (v(PKP) + v(PKN))/2 - v(REF)
let wrong = 0
let wrong_input_v = 0
if ok_max > half
  let wrong = 1
  let t_wrong = 50e-9
  let t_rise = -1
  meas tran t_rise when v(OK)=$&half rise=1 from=50n
  if t_rise > 50e-9
    let t_wrong = t_rise
  end
  meas tran wrong_at find input at=$&t_wrong
  let wrong_input_v = wrong_at
end
print wrong wrong_input_v
.endc
.end
