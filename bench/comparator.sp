Carrier-OK comparator bench
.include ../cells/sablo_comparator.spice
.param vdd=3.3
.param vref={0.6*vdd-0.7}

* feed the supply and the clock
vsupply VDD 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
rclock clock_source CLK 1k

* Step PK from 10 mV above REF to 10 mV below and back. PK and REF are
* loaded as the detector loads them. PK has its hold capacitor, wiring and
* droop resistor, and its source is raised by the divider so that the level
* is right. REF has its capacitor and the 2.7 Mohm source resistance of
* the detector's reference (tt, 3.3 V). Each step comes 2 ns after a rising edge, so PK has settled to
* within 0.1 mV of its new level (10 kohm into 0.41 pF) by the next edge.
.param peak_divider={1 + 10k/200k}
vpeak peak_source 0 pwl(0 {(vref+0.01)*peak_divider} 172n {(vref+0.01)*peak_divider} 173n {(vref-0.01)*peak_divider} 292n {(vref-0.01)*peak_divider} 293n {(vref+0.01)*peak_divider})
rpeak peak_source PK 10k
cpeak PK 0 0.41p
rdroop PK 0 200k
vreplica replica_source 0 {vref}
rreplica replica_source REF 2.72meg
creplica REF 0 0.205p

* place the comparator and load OK with the next stage
xcomparator PK REF CLK OK VDD 0 sablo_comparator
cflag OK 0 50f

.control
save v(OK) v(CLK) v(VDD) v(PK) v(REF) i(vsupply) v(xcomparator.clkb) v(xcomparator.limit) v(xcomparator.tail) v(xcomparator.drain_pk) v(xcomparator.drain_ref) v(xcomparator.out_pk) v(xcomparator.out_ref) v(xcomparator.set_mid) v(xcomparator.set_n) v(xcomparator.reset_mid) v(xcomparator.reset_n) v(xcomparator.ok_hold) v(xcomparator.ok_n)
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

* Oxide stress of every device
* Each device is listed by its gate, drain, source and body node, and its
* figure is the largest abs(Vgs), abs(Vgd) or abs(Vgb) over the whole run,
* first clock edges included.
let n_vdd = v(VDD)
let n_vss = 0*v(VDD)
let n_clk = v(CLK)
let n_pk = v(PK)
let n_ref = v(REF)
let n_ok = v(OK)
foreach node clkb limit tail drain_pk drain_ref out_pk out_ref set_mid set_n reset_mid reset_n ok_hold ok_n
  let n_{$node} = v(xcomparator.$node)
end
set devices = ( clk_n clk_p limit tail in_pk in_ref up_pk up_ref down_pk down_ref clear_pk clear_ref set_up set_pre set_down reset_up reset_pre reset_down latch_set latch_reset hold_p hold_n keep_p keep_n ok_n ok_p )
set gates = ( clk clk vss clkb pk ref out_ref out_pk out_ref out_pk clkb clkb out_ref clk out_ref out_pk clk out_pk set_n reset_n ok_hold ok_hold ok_n ok_n ok_n ok_n )
set drains = ( clkb clkb limit tail drain_pk drain_ref out_pk out_ref out_pk out_ref out_pk out_ref set_mid set_n set_n reset_mid reset_n reset_n ok_hold ok_n ok_n ok_n ok_hold ok_hold ok ok )
set sources = ( vss vdd vdd limit tail tail drain_pk drain_ref vss vss vss vss vdd set_mid out_pk vdd reset_mid out_ref vdd vdd vdd vss vdd vss vss vdd )
set bodies = ( vss vdd vdd vdd vdd vdd vdd vdd vss vss vss vss vdd vdd vss vdd vdd vss vdd vdd vdd vss vdd vss vss vdd )
let gate_stress_v = 0
set worst_device = none
let index = 1
while index <= 26
  set gate = $gates[$&index]
  set drain = $drains[$&index]
  set source = $sources[$&index]
  set body = $bodies[$&index]
  let across_drain = vecmax(abs(n_{$gate} - n_{$drain}))
  let across_source = vecmax(abs(n_{$gate} - n_{$source}))
  let across_body = vecmax(abs(n_{$gate} - n_{$body}))
  let device_stress = across_drain
  if across_source > device_stress
    let device_stress = across_source
  end
  if across_body > device_stress
    let device_stress = across_body
  end
  if device_stress > gate_stress_v
    let gate_stress_v = device_stress
    set worst_device = $devices[$&index]
  end
  let index = index + 1
end
echo "worst oxide stress on x$worst_device"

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
