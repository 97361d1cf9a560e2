SABLO carrier-OK flag from power-up
.include ../cells/sablo_top.spice
.include transformer.spice
.param vdd=3.3 code=2
.param ramp_us=10 data_us={ramp_us + 1} off_us={data_us + 0.5} stop_us={off_us + 0.3}
.csparam ramp_us={ramp_us} data_us={data_us} off_us={off_us} stop_us={stop_us}

* Supply, ramping from 0 V
vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vss vss 0 0

* Chip-side inputs, each following the ramping supply
* The chip's drivers and threshold divider sit on the same VDD, so each
* input is its unit waveform times v(vdd), through the usual source resistor.
vdata_unit data_unit 0 pwl(0 0 {data_us*1u} 0 {data_us*1u + 1n} 1 {off_us*1u} 1 {off_us*1u + 1n} 0)
bdata data_source 0 v = v(vdd)*v(data_unit)
rdata data_source data 1k
vclock_unit clock_unit 0 pulse(0 1 5n 1n 1n 9n 20n)
bclock clock_source 0 v = v(vdd)*v(clock_unit)
rclk clock_source clk 1k
bth threshold_source 0 v = 0.6*v(vdd)
rth threshold_source vth 1meg
btrim1 trim1_source 0 v = v(vdd)*floor(code/2)
rtrim1 trim1_source trim1 10k
btrim0 trim0_source 0 v = v(vdd)*(code-2*floor(code/2))
rtrim0 trim0_source trim0 10k

* Circuit and loads
xdut vdd vss data clk vth trim0 trim1 outp outn ok sablo_top
cok ok vss 50f
xprimary outp outn seed vss transformer
vseed seed outn pwl(0 30u {data_us*1u} 30u {data_us*1u + 1n} 0)

.control
save v(vdd) v(data) v(ok) v(outp) v(outn) v(xdut.pkp) v(xdut.pkn) v(xdut.ref) i(vdd) i(bth)
echo "running the supply ramp"
let stop = stop_us*1e-6
tran 0.5n $&stop 0 0.5n
let failed = 0
let vdd_final = v(vdd)[length(v(vdd)) - 1]
let half = vdd_final/2
let data_time = data_us*1e-6
let off_time = off_us*1e-6
let vdd90_time = 0.9*ramp_us*1e-6

* Supply current during the ramp
let supply = -(i(vdd) + i(bth))
meas tran ramp_current max supply from=0 to=$&data_time
let idd_ramp_peak_ma = ramp_current*1e3

* Flag during the ramp, from VDD at 10% to the DATA edge
let glitch_from = -1
let floor = 0.1*vdd_final
meas tran glitch_from when v(vdd)=$&floor rise=1
if glitch_from < 0
  echo "error: VDD never reached 10%"
  let failed = failed + 1
  let glitch_from = 0
end
meas tran ok_peak_v max v(ok) from=0 to=$&data_time

* Count each excursion of OK above VDD/2 and its length
let ok_over = v(ok) - v(vdd)/2
let ok_glitches = 0
let ok_high_ns = 0
let ok_glitch_vdd_v = 0
let start_over = 0
meas tran start_over find ok_over at=$&glitch_from
let more = 1
while more > 0
  let rise_time = -1
  let count = ok_glitches + 1
  if ok_glitches = 0
    if start_over > 0
      let rise_time = glitch_from
    end
  end
  if rise_time < 0
    if start_over > 0
      let count = ok_glitches
    end
    meas tran rise_time when ok_over=0 rise=$&count from=$&glitch_from to=$&data_time
  end
  if rise_time < 0
    let more = 0
  else
    let fall_time = -1
    meas tran fall_time when ok_over=0 fall=1 from=$&rise_time to=$&data_time
    if fall_time < 0
      let fall_time = data_time
      let more = 0
    end
    if ok_glitches = 0
      meas tran ok_glitch_vdd_v find v(vdd) at=$&rise_time
    end
    let ok_glitches = ok_glitches + 1
    let ok_high_ns = ok_high_ns + (fall_time - rise_time)*1e9
  end
end

* Time at which OK is low for good, below 10% of VDD
let ok_level = v(ok) - 0.1*v(vdd)
let settle_time = -1
meas tran settle_time when ok_level=0 fall=last from=$&glitch_from to=$&data_time
if settle_time < 0
  let settle_time = glitch_from
end
let ok_at_data = 1e3
meas tran ok_at_data find ok_level at=$&data_time
if ok_at_data > 0
  echo "error: OK is not low when DATA rises"
  let failed = failed + 1
end
meas tran ok_settled_vdd_v find v(vdd) at=$&settle_time
let ok_settled_ns = (settle_time - vdd90_time)*1e9
if ok_settled_ns < 0
  let ok_settled_ns = 0
end

* Flag after the first DATA edges
let data_rise = -1
let data_fall = -1
let flag_rise = -1
let flag_fall = -1
meas tran data_rise when v(data)=$&half rise=1 from=$&data_time
meas tran data_fall when v(data)=$&half fall=1 from=$&off_time
meas tran flag_rise when v(ok)=$&half rise=1 from=$&data_time
meas tran flag_fall when v(ok)=$&half fall=1 from=$&off_time
if data_rise < 0
  let failed = failed + 1
end
if data_fall < 0
  let failed = failed + 1
end
if flag_rise < 0
  echo "error: OK never rose after DATA"
  let failed = failed + 1
end
if flag_fall < 0
  echo "error: OK never fell after DATA"
  let failed = failed + 1
end
let ok_rise_ns = (flag_rise - data_rise)*1e9
let ok_fall_ns = (flag_fall - data_fall)*1e9
let vdiff = v(outp) - v(outn)
let carrier = abs(vdiff)
let carrier_from = off_time - 100e-9
meas tran amplitude_v max carrier from=$&carrier_from to=$&off_time

echo figures
print idd_ramp_peak_ma ok_peak_v ok_glitches ok_high_ns ok_glitch_vdd_v ok_settled_vdd_v ok_settled_ns ok_rise_ns ok_fall_ns amplitude_v failed

* Record for the datasheet picture
linearize v(vdd) v(data) v(ok) v(xdut.pkp) v(xdut.pkn) v(xdut.ref)
let vdd = v(vdd)
let data = v(data)
let ok = v(ok)
* PK is the lower of the two node peaks, which the comparator answers to
let pk = (v(xdut.pkp) + v(xdut.pkn) - abs(v(xdut.pkp) - v(xdut.pkn)))/2
let ref = v(xdut.ref)
set wr_singlescale
set wr_vecnames
wrdata powerup.dat vdd data ok pk ref
.endc
.end
