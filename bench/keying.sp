SABLO keying with data 0 1 1 0 1 0 at 2 Mb/s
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
vdata data_source 0 pwl(0 0 500n 0 501n {vdd} 1500n {vdd} 1501n 0 2000n 0 2001n {vdd} 2500n {vdd} 2501n 0)
rdata data_source data 1k
vclk clock_source 0 pulse(0 {vdd} 5n 1n 1n 9n 20n)
rclk clock_source clk 1k
vth threshold_source 0 {0.6*vdd}
rth threshold_source vth 1meg
vtrim1 trim1_source 0 {vdd*floor(code/2)}
rtrim1 trim1_source trim1 10k
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_source trim0 10k

* Circuit and loads
xdut vdd vss data clk vth trim0 trim1 outp outn ok sablo_top
cok ok vss 50f
xprimary outp outn seed vss transformer
vseed seed outn pwl(0 30u 500n 30u 501n 0 1500n 0 1501n 30u 2000n 30u 2001n 0 2500n 0 2501n 30u)

.control
save v(data) v(outp) v(outn) i(vseed) v(xdut.pkp) v(xdut.pkn) v(xdut.ref) v(clk) v(ok) v(vdd) v(vdd_board)
* 50 ps is the coarsest step that sablo.measure takes for the 300 MHz carrier
tran 50p 3u

* Lowest tank node and supply droop over every edge
meas tran low_p min v(outp)
meas tran low_n min v(outn)
let tank_low_v = low_p
if low_n < tank_low_v
  let tank_low_v = low_n
end
echo "tank_low_v = $&tank_low_v"
meas tran vdd_low min v(vdd)
meas tran vdd_board_level max v(vdd_board)
let vdd_droop_mv = (vdd_board_level - vdd_low)*1e3
echo "vdd_droop_mv = $&vdd_droop_mv"

* Record for the edge measurements
linearize v(data) v(outp) v(outn) i(vseed) v(xdut.pkp) v(xdut.pkn) v(xdut.ref) v(clk) v(ok)
let data = v(data)
let vdiff = v(outp) - v(outn)
let iprim = i(vseed)
* PK is the lower of the two node peaks, which the comparator answers to
let pk = (v(xdut.pkp) + v(xdut.pkn) - abs(v(xdut.pkp) - v(xdut.pkn)))/2
let ref = v(xdut.ref)
let clk = v(clk)
let ok = v(ok)
set wr_singlescale
set wr_vecnames
wrdata keying.dat data vdiff iprim pk ref clk ok
.endc
.end
