Carrier-OK comparator bench
.include ../cells/sablo_comparator.spice
.param vdd=3.3
.param vref={0.6*vdd-0.7}

* feed the supply and the clock
vsupply VDD 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 9.5n 1n 1n 9n 20n)
rclock clock_source CLK 1k

* Drive PKP and PKN through the detector's loads. Each has its hold
* capacitor, wiring and droop resistor, and its source is raised by the
* divider so that the level is right. REF has its capacitor and the
* 2.8 Mohm source resistance of the detector's reference (tt, 3.3 V).
* Every step comes 2 ns after a rising clock edge. A 10 mV step settles
* to within 0.6 mV by the next edge (10 kohm into 0.61 pF), and a step up
* from VSS does not, so the edge after it is not judged.
.param peak_divider={1 + 10k/200k}
.param up={(vref+0.01)*peak_divider} down={(vref-0.01)*peak_divider}
.param high={0.7*vdd*peak_divider} idle={(vref-0.25)*peak_divider}

* Both inputs step down by 20 mV and back, then one input sits at VSS while
* the other is high (a latched core), first PKP and then PKN, then both sit
* below REF (a core that has not started, then a core keyed off).
vpeakp peakp_source 0 pwl(0 {up} 172n {up} 173n {down} 292n {down} 293n {up}
+ 412n {up} 413n 0 492n 0 493n {up} 552n {up} 553n {high} 632n {high} 633n {up}
+ 692n {up} 693n {idle} 772n {idle} 773n 0 852n 0 853n {up})
vpeakn peakn_source 0 pwl(0 {up} 172n {up} 173n {down} 292n {down} 293n {up}
+ 412n {up} 413n {high} 492n {high} 493n {up} 552n {up} 553n 0 632n 0 633n {up}
+ 692n {up} 693n {idle} 772n {idle} 773n 0 852n 0 853n {up})
rpeakp peakp_source PKP 10k
cpeakp PKP 0 0.61p
rdroopp PKP 0 200k
rpeakn peakn_source PKN 10k
cpeakn PKN 0 0.61p
rdroopn PKN 0 200k
vreplica replica_source 0 {vref}
rreplica replica_source REF 2.8meg
creplica REF 0 0.205p

* place the comparator and load OK with the next stage
xcomparator PKP PKN REF CLK OK VDD 0 sablo_comparator
cflag OK 0 50f

.control
echo running the transient
tran 20p 960n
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

* Integrate only the current that the clock source delivers, since the
* pin returns its charge on the falling edge and the net sum is near zero.
let clock_drawn = (abs(i(vclock)) - i(vclock))/2
let q_clock_high = -1
let q_clock_low = -1
meas tran q_clock_high integ clock_drawn from=48n to=168n
meas tran q_clock_low integ clock_drawn from=228n to=288n
if q_clock_high <= 0
  let failed = failed + 1
end
if q_clock_low <= 0
  let failed = failed + 1
end
let clk_charge_ff = q_clock_high/6/supply*1e15
if q_clock_low/3/supply*1e15 > clk_charge_ff
  let clk_charge_ff = q_clock_low/3/supply*1e15
end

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

* Sample OK 18 ns after each judged edge, just before the next one, so a
* slow decision is still counted. The edges at 190, 310, 510, 650 and
* 870 ns see an input still settling and are not judged.
let errors = 0
foreach edge 50 70 90 110 130 150 170 330 350 370 390 410 530 550 670 690 890 910 930
  let sample = -1e3
  let at_time = $edge*1e-9 + 18e-9
  meas tran sample find v(OK) at=$&at_time
  if sample < -100
    let failed = failed + 1
  end
  if sample < half
    echo "wrong decision: OK low after the edge at $edge ns"
    let errors = errors + 1
  end
end
foreach edge 210 230 250 270 290 430 450 470 490 570 590 610 630 710 730 750 770 790 810 830 850
  let sample = -1e3
  let at_time = $edge*1e-9 + 18e-9
  meas tran sample find v(OK) at=$&at_time
  if sample < -100
    let failed = failed + 1
  end
  if sample > half
    echo "wrong decision: OK high after the edge at $edge ns"
    let errors = errors + 1
  end
end
let errors = errors + failed

* Oxide stress of every device
* Each device is listed as its name, gate, drain, source and body node,
* and its figure is the largest abs(Vgs), abs(Vgd) or abs(Vgb) over the
* whole run, first clock edges included.
let n_vdd = v(VDD)
let n_vss = 0*v(VDD)
let n_clk = v(CLK)
let n_pkp = v(PKP)
let n_pkn = v(PKN)
let n_ref = v(REF)
let n_ok = v(OK)
foreach node clkb limit tail drain_pk drain_ref out_pk out_ref set_mid set_n set_low reset_mid reset_n reset_low set_high reset_high ok_hold ok_n
  let n_{$node} = v(xcomparator.$node)
end
set stress = ( clk_n clk clkb vss vss clk_p clk clkb vdd vdd )
set stress = ( $stress limit vss limit vdd vdd tail clkb tail limit vdd )
set stress = ( $stress in_pkp pkp drain_pk tail vdd in_pkn pkn drain_pk tail vdd )
set stress = ( $stress in_ref_a ref drain_ref tail vdd in_ref_b ref drain_ref tail vdd )
set stress = ( $stress up_pk out_ref out_pk drain_pk vdd up_ref out_pk out_ref drain_ref vdd )
set stress = ( $stress down_pk out_ref out_pk vss vss down_ref out_pk out_ref vss vss )
set stress = ( $stress clear_pk clkb out_pk vss vss clear_ref clkb out_ref vss vss )
set stress = ( $stress set_up out_ref set_mid vdd vdd set_pre clk set_n set_mid vdd )
set stress = ( $stress set_shield vdd set_n set_low vss set_down out_ref set_low out_pk vss )
set stress = ( $stress reset_up out_pk reset_mid vdd vdd reset_pre clk reset_n reset_mid vdd )
set stress = ( $stress reset_shield vdd reset_n reset_low vss reset_down out_pk reset_low out_ref vss )
set stress = ( $stress latch_set set_n set_high vdd vdd latch_reset reset_n reset_high vdd vdd )
set stress = ( $stress set_guard vss ok_hold set_high vdd reset_guard vss ok_n reset_high vdd )
set stress = ( $stress hold_p ok_hold ok_n vdd vdd hold_n ok_hold ok_n vss vss )
set stress = ( $stress keep_p ok_n ok_hold vdd vdd keep_n ok_n ok_hold vss vss )
set stress = ( $stress ok_n ok_n ok vss vss ok_p ok_n ok vdd vdd )
let entries = $#stress
let devices = floor(entries/5)
if entries <> 5*devices
  echo "error: the stress list has $&entries entries, not five a device"
  let failed = failed + 1
  let errors = errors + 1
end
echo "checking the oxide of $&devices devices"
let gate_stress_v = 0
set worst_device = none
let index = 0
while index < devices
  let slot = index*5 + 1
  set device = $stress[$&slot]
  let slot = slot + 1
  set gate = $stress[$&slot]
  let slot = slot + 1
  set drain = $stress[$&slot]
  let slot = slot + 1
  set source = $stress[$&slot]
  let slot = slot + 1
  set body = $stress[$&slot]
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
    set worst_device = $device
  end
  let index = index + 1
end
echo "worst oxide stress on x$worst_device"

echo figures
print charge_per_cycle_ff
print charge_steady_ff
print charge_toggle_ff
print clk_charge_ff
print idd_ua
print delay_ns
print errors
print gate_stress_v
.endc
.end
