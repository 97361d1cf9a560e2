* SABLO peak detector idle testbench

.include ../cells/sablo_detector.spice
.include ../cells/sablo_header.spice
.include ../cells/sablo_core.spice

.param vdd=3.3
.param tidle=200n
.csparam tidle={tidle}

* supply the threshold through 1 Mohm
vvth vth_drive 0 {0.6*vdd}
rvth vth_drive vth 1meg

* hold both tank nodes at the trip point
* An enabled core that has not started sits at the trip point of its
* cross-coupled inverters, which the header and core set here with both
* tank nodes joined.
vsupply vdd 0 {vdd}
vdata data 0 {vdd}
xheader vdd vcore data 0 sablo_header
xcore vcore trip trip 0 sablo_core
rsourcep trip outp 10
rsourcen trip outn 10

* supply the detector on its own source
vdetector vdd_detector 0 {vdd}

* load the detector with the comparator inputs
xdetector outp outn vth pkp pkn ref vdd_detector 0 sablo_detector
ccomparatorpkp pkp 0 10f
ccomparatorpkn pkn 0 10f
ccomparatorref ref 0 20f

.control
echo "running the idle detector"
save v(pkp) v(pkn) v(ref)
tran 50p $&tidle 0 50p

* take the lower peak, which the comparator answers to
let pk = (v(pkp) + v(pkn) - abs(v(pkp) - v(pkn)))/2
let margin = v(ref) - pk

* measure the idle margin over the second half of the run
let thalf = tidle/2
let margin_idle = 1e9
meas tran margin_idle avg margin from=$&thalf to=$&tidle
if margin_idle > 1e8
  echo "error: idle margin was not measured"
  let margin_idle = -1
end
let ref_idle = 1e9
meas tran ref_idle avg v(ref) from=$&thalf to=$&tidle
let idle_margin_v = margin_idle
let ref_idle_v = ref_idle
print idle_margin_v ref_idle_v
.endc

.end
