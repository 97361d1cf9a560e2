* SABLO peak detector testbench

.include ../cells/sablo_detector.spice
.include ../cells/sablo_header.spice
.include ../cells/sablo_core.spice

.param vdd=3.3
.param tidle=200n tramp=3u amplitude=3
.csparam tidle={tidle} tramp={tramp} amplitude={amplitude} tstop={tidle + tramp}

* supply the threshold through 1 Mohm
vvth vth_drive 0 {0.6*vdd}
rvth vth_drive vth 1meg

* find the tank common mode
* An enabled core that has not started sits at the trip point of its
* cross-coupled inverters, which the header and core set here with both
* tank nodes joined. The carrier is centred there, as on the chip.
vsupply vdd 0 {vdd}
vdata data 0 {vdd}
xheader vdd vcore data 0 sablo_header
xcore vcore trip trip 0 sablo_core

* ramp the carrier amplitude
* The differential peak amplitude grows linearly from zero at tidle to
* amplitude at tidle + tramp, around the trip-point common mode.
bcarrierp outp_drive 0 v = v(trip) + {0.5*amplitude/tramp}*max(time - {tidle}, 0)*sin({2*pi*300e6}*time)
bcarriern outn_drive 0 v = v(trip) - {0.5*amplitude/tramp}*max(time - {tidle}, 0)*sin({2*pi*300e6}*time)
rsourcep outp_drive outp 10
rsourcen outn_drive outn 10

* supply the detector on its own source
vdetector vdd_detector 0 {vdd}

* load the detector with the comparator inputs
xdetector outp outn vth pkp pkn ref vdd_detector 0 sablo_detector
ccomparatorpkp pkp 0 10f
ccomparatorpkn pkn 0 10f
ccomparatorref ref 0 20f

.control
echo "running the carrier ramp"
save v(pkp) v(pkn) v(ref) i(vvth) i(vdetector) v(trip)
tran 50p $&tstop 0 50p

* take the lower peak, which the comparator answers to
let pk = (v(pkp) + v(pkn) - abs(v(pkp) - v(pkn)))/2
let margin = v(ref) - pk

* measure the idle margin before the carrier starts
let thalf = tidle/2
let margin_idle = 1e9
meas tran margin_idle avg margin from=$&thalf to=$&tidle
if margin_idle > 1e8
  echo "error: idle margin was not measured"
  let margin_idle = -1
end

* measure the amplitude at which the flag would rise
let tflag = -1
meas tran tflag when margin=0 fall=1 from=$&tidle
if tflag > 0
  let flag_amplitude_v = amplitude*(tflag - tidle)/tramp
else
  echo "error: PK never rose through REF"
  let flag_amplitude_v = -1
end

* measure the current drawn from VTH, which must be a gate current only
let ivth = 1e9
meas tran ivth avg i(vvth) from=$&thalf to=$&tidle
if ivth > 1e8
  echo "error: VTH current was not measured"
  let ivth = 1
end
let vth_current_na = abs(ivth)*1e9

* measure the reference's supply current while the carrier is off
let idetector = 1e9
meas tran idetector avg i(vdetector) from=$&thalf to=$&tidle
if idetector > 1e8
  echo "error: reference current was not measured"
  let idetector = -1
end
let replica_ua = -idetector*1e6

* record the levels at the idle point
let ref_idle = 1e9
meas tran ref_idle avg v(ref) from=$&thalf to=$&tidle
let idle_margin_v = margin_idle
let ref_idle_v = ref_idle
meas tran common_mode_v avg v(trip) from=0 to=$&tidle
print idle_margin_v flag_amplitude_v replica_ua vth_current_na ref_idle_v
.endc

.end
