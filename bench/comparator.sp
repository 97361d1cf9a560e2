Carrier-OK comparator bench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sablo_comparator.spice
.param vdd=3.3
.param vref={0.6*vdd-0.7}

* feed the supply and the clock
vsupply VDD 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
rclock clock_source CLK 1k

* Step PK from 10 mV above REF to 10 mV below and back. Each step comes
* 2 ns after a rising edge, so PK has settled to within 2.3 mV of its new
* level (10 kohm into 0.8 pF) by the next edge.
vpeak peak_source 0 pwl(0 {vref+0.01} 172n {vref+0.01} 173n {vref-0.01} 292n {vref-0.01} 293n {vref+0.01})
rpeak peak_source PK 10k
cpeak PK 0 0.8p
vreplica replica_source 0 {vref}
rreplica replica_source REF 10k
creplica REF 0 0.2p

* place the comparator and load OK with the next stage
xcomparator PK REF CLK OK VDD 0 sablo_comparator
cflag OK 0 50f

.control
save v(OK) v(CLK) v(VDD) i(vsupply) v(xcomparator.clkb) v(xcomparator.limit) v(xcomparator.tail) v(xcomparator.drain_pk) v(xcomparator.drain_ref) v(xcomparator.out_pk) v(xcomparator.out_ref) v(xcomparator.set_mid) v(xcomparator.set_n) v(xcomparator.reset_mid) v(xcomparator.reset_n) v(xcomparator.ok_hold) v(xcomparator.ok_n)
echo running the transient
tran 20p 380n
echo measuring

* mark every measure as failed before it runs
let failed = 0
let supply = -1
let q_high = 1
let q_low = 1
let q_toggle = 1
let t_fall = -1
let t_rise = -1
meas tran supply find v(VDD) at=1n
if supply < 0
  let failed = failed + 1
end

* integrate supply charge over whole cycles, boundaries in the quiet reset
meas tran q_high integ i(vsupply) from=48n to=168n
meas tran q_low integ i(vsupply) from=228n to=288n
meas tran q_toggle integ i(vsupply) from=168n to=368n
if q_high > 0
  let failed = failed + 1
end
if q_low > 0
  let failed = failed + 1
end
if q_toggle > 0
  let failed = failed + 1
end
let charge_high_ff = -q_high/6/supply*1e15
let charge_low_ff = -q_low/3/supply*1e15
let charge_toggle_ff = -q_toggle/10/supply*1e15
let charge_steady_ff = charge_high_ff
if charge_low_ff > charge_steady_ff
  let charge_steady_ff = charge_low_ff
end
let charge_per_cycle_ff = charge_steady_ff
if charge_toggle_ff > charge_per_cycle_ff
  let charge_per_cycle_ff = charge_toggle_ff
end
let idd_ua = charge_steady_ff*1e-15*supply*50e6*1e6

* time each OK edge from the rising CLK edge that caused it
let half = supply/2
meas tran t_fall when v(OK)=$&half fall=1 from=172n
meas tran t_rise when v(OK)=$&half rise=1 from=292n
if t_fall < 0
  let failed = failed + 1
end
if t_rise < 0
  let failed = failed + 1
end
let start_fall = 9e-9 + 20e-9*floor((t_fall - 10e-9)/20e-9)
let start_rise = 9e-9 + 20e-9*floor((t_rise - 10e-9)/20e-9)
let clock_fall = -1
let clock_rise = -1
meas tran clock_fall when v(CLK)=$&half rise=1 from=$&start_fall
meas tran clock_rise when v(CLK)=$&half rise=1 from=$&start_rise
if clock_fall < 0
  let failed = failed + 1
end
if clock_rise < 0
  let failed = failed + 1
end
let delay_fall_ns = (t_fall - clock_fall)*1e9
let delay_rise_ns = (t_rise - clock_rise)*1e9
let delay_ns = delay_fall_ns
if delay_rise_ns > delay_ns
  let delay_ns = delay_rise_ns
end

* Sample OK 9 ns after the edges whose decision is not in doubt; the edges
* at 190 ns and 310 ns see PK still settling and are skipped.
let errors = 0
foreach edge 50 70 90 110 130 150 170 330 350
  let sample = -1e3
  let at_time = $edge*1e-9 + 9e-9
  meas tran sample find v(OK) at=$&at_time
  if sample < -100
    let failed = failed + 1
  end
  if sample < half
    let errors = errors + 1
  end
end
foreach edge 210 230 250 270 290
  let sample = -1e3
  let at_time = $edge*1e-9 + 9e-9
  meas tran sample find v(OK) at=$&at_time
  if sample < -100
    let failed = failed + 1
  end
  if sample > half
    let errors = errors + 1
  end
end
let errors = errors + failed

* Peak node excursion against either rail, the gate stress of the devices on that node
let gate_stress_v = 0
foreach node clkb limit tail drain_pk drain_ref out_pk out_ref set_mid set_n reset_mid reset_n ok_hold ok_n
  let node_high = v(xcomparator.$node)
  let node_low = supply - v(xcomparator.$node)
  meas tran excursion_high max node_high
  meas tran excursion_low max node_low
  if excursion_high > gate_stress_v
    let gate_stress_v = excursion_high
  end
  if excursion_low > gate_stress_v
    let gate_stress_v = excursion_low
  end
end

echo figures
print charge_per_cycle_ff
print charge_steady_ff
print charge_toggle_ff
print idd_ua
print delay_ns
print errors
print gate_stress_v
.endc
.end
