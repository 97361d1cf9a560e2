* SABLO peak detector testbench

.include ../cells/sablo_detector.spice
.include ../cells/sablo_header.spice
.include ../cells/sablo_core.spice

.param vdd=3.3
.param tidle=200n tramp=3u amplitude=3
.csparam tidle={tidle} tramp={tramp} amplitude={amplitude} tstop={tidle + tramp}

* supply the threshold
vvth vth_drive 0 {0.6*vdd}
rvth vth_drive vth 1k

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

* load the detector with the comparator inputs
xdetector outp outn vth pk ref 0 sablo_detector
ccomparatorpk pk 0 10f
ccomparatorref ref 0 10f

.control
echo "running the carrier ramp"
save v(pk) v(ref) i(vvth) v(trip)
tran 50p $&tstop 0 50p

* measure the idle margin before the carrier starts
let margin = v(ref) - v(pk)
let thalf = tidle/2
let margin_idle = 1e9
meas tran margin_idle avg margin from=$&thalf to=$&tidle
if margin_idle > 1e8
  echo "error: idle margin was not measured"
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

* measure the replica current
let ivth = 1e9
meas tran ivth avg i(vvth) from=0 to=$&tstop
if ivth > 1e8
  echo "error: replica current was not measured"
end
let replica_ua = -ivth*1e6
let idle_margin_v = margin_idle
meas tran common_mode_v avg v(trip) from=0 to=$&tidle
print idle_margin_v flag_amplitude_v replica_ua
.endc

.end
