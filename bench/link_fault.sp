SABLO flag with the transformer primary open or shorted, or its secondary shorted
.include ../cells/sablo_top.spice
.include transformer.spice
.param vdd=3.3 code=2 primary=0
.csparam primary={primary}

* Supply and chip-side inputs
vdd vdd 0 {vdd}
vss vss 0 0
vdata data_source 0 pwl(0 0 300n 0 301n {vdd} 800n {vdd} 801n 0)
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

* Replace the transformer
* primary=0 opens the primary, which removes the inductor and its loss
* together, and leaves 1 Gohm across the tank. primary=1 keeps the bench
* transformer, with the seed of the keying bench, and shorts its primary
* through 1 ohm. primary=2 shorts the secondary through 1 ohm instead, so
* the tank sees the leakage inductance. The unused paths are cut with
* 1e15 ohm.
.param cut=1e15
.param is_open={primary < 0.5} is_short={abs(primary - 1) < 0.5} is_secondary={primary > 1.5}
ropen outp outn {is_open ? 1e9 : cut}
rshort outp outn {is_short ? 1 : cut}
rprimary outp primary_p {is_short ? 1e-3 : cut}
xprimary primary_p outn seed vss transformer
vseed seed outn pwl(0 30u 300n 30u 301n 0)
rleaky outp leaky_p {is_secondary ? 1e-3 : cut}
lleaky_primary leaky_p leaky_seed 45n
rleaky_loss leaky_p outn 850
vleaky_seed leaky_seed outn pwl(0 30u 300n 30u 301n 0)
lleaky_secondary leaky_s vss 45n
rleaky_short leaky_s vss 1
kleaky lleaky_primary lleaky_secondary 0.7

.control
save v(data) v(outp) v(outn) v(ok) v(xdut.pkp) v(xdut.pkn) v(xdut.ref)
echo "running the keyed bit"
tran 50p 1.1u

* Highest OK over the DATA-high bit
let ok_high_max_v = 99
let ok_max = -99
meas tran ok_max max v(ok) from=301n to=800n
if ok_max > -1
  let ok_high_max_v = ok_max
else
  echo "error: OK was not measured over the DATA-high bit"
end

* Tank and detector levels
meas tran outp_mid_v avg v(outp) from=500n to=600n
meas tran outn_mid_v avg v(outn) from=500n to=600n
meas tran pkp_v avg v(xdut.pkp) from=700n to=800n
meas tran pkn_v avg v(xdut.pkn) from=700n to=800n
meas tran ref_v avg v(xdut.ref) from=700n to=800n

* Carrier on the leakage inductance
if primary > 1.5
  let vdiff = v(outp) - v(outn)
  let first_rise = -1
  let last_rise = -1
  meas tran first_rise when vdiff=0 rise=1 from=600n
  meas tran last_rise when vdiff=0 rise=41 from=600n
  if first_rise > 0 & last_rise > first_rise
    let frequency_mhz = 40/(last_rise - first_rise)/1e6
  else
    echo "error: the carrier was not found with the secondary shorted"
    let frequency_mhz = -1
  end
  meas tran amplitude_v max vdiff from=600n to=800n
  print frequency_mhz amplitude_v
end
print ok_high_max_v
.endc
.end
