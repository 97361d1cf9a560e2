SABLO start-up from the enable edge
.include ../cells/sablo_top.spice
.include transformer.spice
.param vdd=3.3 code=2

* Supply, through the package model
* The package and the chip decoupling are zero here unless a run sets them
* (make supply), so the supply is then ideal.
.param package_nh=0 package_ohm=0 decoupling_pf=0 decoupling_ohm=0.2
vdd vdd_board 0 {vdd}
rpackage vdd_board vdd_package {max(package_ohm, 1e-6)}
lpackage vdd_package vdd {package_nh*1e-9}
cdecoupling vdd decoupling_esr {decoupling_pf*1e-12}
rdecoupling decoupling_esr vss {decoupling_ohm}

* Chip-side inputs
vss vss 0 0
vdata data_source 0 pwl(0 0 1n {vdd} 500n {vdd} 501n 0)
rdata data_source data 1k
vclk clock_source 0 pulse(0 {vdd} 5n 1n 1n 9n 20n)
rclk clock_source clk 1k
vth threshold_source 0 {0.6*vdd}
rth threshold_source vth 1k
vtrim1 trim1_source 0 {vdd*floor(code/2)}
rtrim1 trim1_source trim1 10k
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_source trim0 10k

* Circuit and loads
xdut vdd vss data clk vth trim0 trim1 outp outn ok sablo_top
cok ok vss 50f
xprimary outp outn seed vss transformer
vseed seed outn pwl(0 30u 1n 0 500n 0 501n 30u)

.control
save v(vdd) v(vdd_board) v(data) v(outp) v(outn) v(xdut.vcore) i(vdd) i(vth) i(vseed) v(trim0) v(trim1) v(xdut.xtank.u1p) v(xdut.xtank.u1n) v(xdut.xtank.u2p) v(xdut.xtank.u2n)
* 50 ps is the coarsest step that sablo.measure takes for the 300 MHz carrier
tran 50p 600n
let vdiff = v(outp) - v(outn)
let vdiff_abs = abs(vdiff)

* Amplitude, current and frequency
meas tran amplitude_v max vdiff_abs from=400n to=500n
let supply = -(i(vdd) + i(vth))
meas tran idd_avg avg supply from=400n to=500n
let idd_ma = idd_avg*1e3
echo "idd_ma = $&idd_ma"
meas tran period20 trig vdiff val=0 rise=1 td=400n targ vdiff val=0 rise=21 td=400n
let frequency_mhz = 20/period20/1e6
echo "frequency_mhz = $&frequency_mhz"

* Supply current at the enable edge and droop at the IP's pin
meas tran idd_peak max supply from=0 to=500n
let idd_peak_ma = idd_peak*1e3
echo "idd_peak_ma = $&idd_peak_ma"
meas tran idd_start avg supply from=1n to=21n
let idd_start_ma = idd_start*1e3
echo "idd_start_ma = $&idd_start_ma"
meas tran vdd_low min v(vdd) from=0 to=600n
meas tran vdd_board_level max v(vdd_board)
let vdd_droop_mv = (vdd_board_level - vdd_low)*1e3
echo "vdd_droop_mv = $&vdd_droop_mv"

* Header drop while oscillating
let header = v(vdd) - v(xdut.vcore)
meas tran header_drop_v avg header from=400n to=500n
meas tran vcore_final avg v(xdut.vcore) from=400n to=500n
let vcore_settled = 0.9*vcore_final
meas tran header_on_s when v(xdut.vcore)=$&vcore_settled rise=1
let header_on_ns = header_on_s*1e9
echo "header_on_ns = $&header_on_ns"

* Lowest tank node, both edges
meas tran low_p min v(outp)
meas tran low_n min v(outn)
let tank_low_v = low_p
if low_n < tank_low_v
  let tank_low_v = low_n
end
echo "tank_low_v = $&tank_low_v"

* Core gate stress
let vgs_n1 = abs(v(outn))
let vgs_n2 = abs(v(outp))
let vgs_p1 = abs(v(xdut.vcore) - v(outn))
let vgs_p2 = abs(v(xdut.vcore) - v(outp))
meas tran stress_n1 max vgs_n1
meas tran stress_n2 max vgs_n2
meas tran stress_p1 max vgs_p1
meas tran stress_p2 max vgs_p2
let vgs_peak_v = stress_n1
if stress_n2 > vgs_peak_v
  let vgs_peak_v = stress_n2
end
if stress_p1 > vgs_peak_v
  let vgs_peak_v = stress_p1
end
if stress_p2 > vgs_peak_v
  let vgs_peak_v = stress_p2
end
echo "vgs_peak_v = $&vgs_peak_v"

* Trim device gate stress, gate against each inner node and VSS
let trim_u1p = abs(v(trim0) - v(xdut.xtank.u1p))
let trim_u1n = abs(v(trim0) - v(xdut.xtank.u1n))
let trim_u2p = abs(v(trim1) - v(xdut.xtank.u2p))
let trim_u2n = abs(v(trim1) - v(xdut.xtank.u2n))
let trim_gates = abs(v(trim0))
let trim_gates2 = abs(v(trim1))
meas tran trim_s1 max trim_u1p
meas tran trim_s2 max trim_u1n
meas tran trim_s3 max trim_u2p
meas tran trim_s4 max trim_u2n
meas tran trim_s5 max trim_gates
meas tran trim_s6 max trim_gates2
let trim_vgs_peak_v = trim_s1
if trim_s2 > trim_vgs_peak_v
  let trim_vgs_peak_v = trim_s2
end
if trim_s3 > trim_vgs_peak_v
  let trim_vgs_peak_v = trim_s3
end
if trim_s4 > trim_vgs_peak_v
  let trim_vgs_peak_v = trim_s4
end
if trim_s5 > trim_vgs_peak_v
  let trim_vgs_peak_v = trim_s5
end
if trim_s6 > trim_vgs_peak_v
  let trim_vgs_peak_v = trim_s6
end
echo "trim_vgs_peak_v = $&trim_vgs_peak_v"

* Record for the edge measurements
linearize v(data) v(outp) v(outn) i(vseed)
let data = v(data)
let vdiff = v(outp) - v(outn)
let iprim = i(vseed)
set wr_singlescale
set wr_vecnames
wrdata startup.dat data vdiff iprim
.endc
.end
