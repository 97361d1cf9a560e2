SABLO keyed-off supply current
.include ../cells/sablo_top.spice
.include transformer.spice
.param vdd=5.25 code=2

* Supply and chip-side inputs
vdd vdd 0 {vdd}
vss vss 0 0
vdata data_source 0 0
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
vseed seed outn 30u

.control
save i(vdd) i(vth) v(outp) v(outn)
tran 50p 1.5u
let supply = -(i(vdd) + i(vth))
meas tran idd_avg avg supply from=0.5u to=1.5u
let idd_ua = idd_avg*1e6
echo "idd_ua = $&idd_ua"
let vdiff = v(outp) - v(outn)
meas tran carrier_v max vdiff from=0.5u to=1.5u
.endc
.end
