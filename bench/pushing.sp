SABLO frequency pushing from 2.7 to 5.25 V
.include ../cells/sablo_top.spice
.include transformer.spice
.param vlow=2.7 vhigh=5.25 code=2

* Stepped supply, which every chip-side source follows
vdd vdd 0 pwl(0 {vlow} 700n {vlow} 800n {vhigh})
vss vss 0 0
vdata_unit data_unit 0 pwl(0 0 1n 1 500n 1 501n 0 1000n 0 1001n 1)
bdata data_source 0 v=v(vdd)*v(data_unit)
rdata data_source data 1k
vclk_unit clock_unit 0 pulse(0 1 5n 1n 1n 9n 20n)
bclk clock_source 0 v=v(vdd)*v(clock_unit)
rclk clock_source clk 1k
eth threshold_source 0 vdd 0 0.6
rth threshold_source vth 1meg
etrim1 trim1_source 0 vdd 0 {floor(code/2)}
rtrim1 trim1_source trim1 10k
etrim0 trim0_source 0 vdd 0 {code-2*floor(code/2)}
rtrim0 trim0_source trim0 10k

* Circuit and loads
xdut vdd vss data clk vth trim0 trim1 outp outn ok sablo_top
cok ok vss 50f
xprimary outp outn seed vss transformer
vseed seed outn pwl(0 30u 1n 0 500n 0 501n 30u 1000n 30u 1001n 0)

.control
save v(outp) v(outn)
* 50 ps, as in the start-up bench
tran 50p 1500n
let vdiff = v(outp) - v(outn)

* Frequency at each supply
meas tran period_low trig vdiff val=0 rise=1 td=400n targ vdiff val=0 rise=21 td=400n
meas tran period_high trig vdiff val=0 rise=1 td=1400n targ vdiff val=0 rise=21 td=1400n
let frequency_low_mhz = 20/period_low/1e6
let frequency_high_mhz = 20/period_high/1e6
echo "frequency_low_mhz = $&frequency_low_mhz"
echo "frequency_high_mhz = $&frequency_high_mhz"
let pushing_pct = 100*abs(frequency_high_mhz - frequency_low_mhz)/frequency_low_mhz
echo "pushing_pct = $&pushing_pct"
meas tran amplitude_low_v max vdiff from=400n to=500n
meas tran amplitude_high_v max vdiff from=1400n to=1500n
.endc
.end
