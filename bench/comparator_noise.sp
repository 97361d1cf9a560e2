Carrier-OK comparator input noise
.include ../cells/sablo_comparator.spice
.param vdd=3.3
.param vref={0.6*vdd-0.7}

* Use the sparse solver, since KLU breaks .noise
.option sparse

* feed the supply and the clock
* The clock starts high, so the operating point of .noise is the sampling
* phase. The transient resets once and evaluates from 19.5 ns.
vsupply VDD 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 9.5n 1n 1n 9n 20n)
rclock clock_source CLK 1k

* hold PKP, PKN and REF at the REF level with the detector's loads
.param peak_divider={1 + 10k/200k}
vpeak peak_source 0 {vref*peak_divider}
rpeakp peak_source PKP 10k
cpeakp PKP 0 0.61p
rdroopp PKP 0 200k
rpeakn peak_source PKN 10k
cpeakn PKN 0 0.61p
rdroopn PKN 0 200k
vreplica replica_source 0 {vref}
rreplica replica_source REF 2.8meg
creplica REF 0 0.205p

* Put the input in series with both PK pins, so that the noise is referred
* to the comparator's own input and the loads stay on PKP and PKN. The
* noiseless controlled sources copy one input source into both pins, since
* .noise takes a single input. It adds 1 mV from 1 ns, so that the
* transient decides the same way at every corner.
vinput input 0 dc 0 ac 1 pwl(0 0 1n 1m)
einputp PKP_pin PKP input 0 1
einputn PKN_pin PKN input 0 1

* Start the operating point at the balance point of the latch. With both
* inputs equal the circuit is symmetric, so the solution stays there
* instead of falling into one of the latched states.
.nodeset v(xcomparator.out_pk)=1 v(xcomparator.out_ref)=1 v(xcomparator.drain_pk)={0.7*vdd} v(xcomparator.drain_ref)={0.7*vdd}

* place the comparator and load OK with the next stage
xcomparator PKP_pin PKN_pin REF CLK OK VDD 0 sablo_comparator
cflag OK 0 50f

.control
* time the integration of one evaluation
* It runs from the tail turning on (clkb falling through VDD/2) to the peak
* of the output common mode, after which the latch regenerates.
echo "running one reset and evaluation"
tran 10p 30n 0 10p
let failed = 0
let half = v(VDD)[0]/2
let tail_on = -1
meas tran tail_on when v(xcomparator.clkb)=$&half fall=1 from=15n
if tail_on < 0
  echo "error: clkb never fell"
  let failed = failed + 1
end
let common = (v(xcomparator.out_pk) + v(xcomparator.out_ref))/2
let slope = deriv(common)
let kick_end = -1
meas tran kick_end when slope=0 rise=1 from=$&tail_on
let common_top = -1
meas tran common_top when slope=0 fall=1 from=$&kick_end
if common_top < 0
  echo "error: the output common mode has no peak"
  let failed = failed + 1
end
let integration_ns = (common_top - tail_on)*1e9
if integration_ns <= 0
  echo "error: no integration time"
  let failed = failed + 1
  let integration_ns = 1
end

* set the band to 1/(2 t_int)
* A boxcar integration over t_int passes white noise with an equivalent
* bandwidth of 1/(2 t_int), so the .noise band ends there. It starts at
* 1 kHz, so that flicker noise, which moves the threshold slowly, counts.
let noise_bandwidth_mhz = 1e3/(2*integration_ns)
set integration_ns = "$&integration_ns"
set noise_bandwidth_mhz = "$&noise_bandwidth_mhz"
set failed = "$&failed"

* check the balance point
op
let imbalance_mv = abs(v(xcomparator.out_pk) - v(xcomparator.out_ref))*1e3
let failed = $failed
if imbalance_mv > 1
  echo "error: the operating point is latched ($&imbalance_mv mV between the outputs)"
  let failed = failed + 1
end
set failed = "$&failed"

* integrate the input-referred noise power over the band
* The outputs are where the input pair's current integrates before the
* latch regenerates, so the noise is taken across them.
echo "running .noise at the balance point to $noise_bandwidth_mhz MHz"
set sqrnoise
noise v(xcomparator.out_pk, xcomparator.out_ref) vinput dec 20 1k {$noise_bandwidth_mhz}meg 1
setplot noise2
let failed = $failed

* Check the thermal share of every device. The kit gives a fully on
* nfet_g5v0d10v5 negative thermal noise, which makes .noise read low. At the
* balance point the NMOS of the signal path (xdown_pk, xdown_ref) are in
* saturation and the output clears are off. The fully on ones (xclk_n, and
* xok_n or a device of the SR latch) drive only clkb, the latch and OK, so
* their shares are a few 1e-18 V2. A negative share is left out of the sum,
* and one over 1% of the total voids the figure.
let negative_noise_devices = 0
let negative_power = 0
foreach device xclk_n xclear_pk xclear_ref xdown_pk xdown_ref xset_shield xset_down xreset_shield xreset_down xhold_n xkeep_n xok_n
  let share = inoise_total.m.xcomparator.{$device}.msky130_fd_pr__nfet_g5v0d10v5.id
  if share < 0
    echo "negative thermal noise power on $device: $&share V2"
    let negative_noise_devices = negative_noise_devices + 1
    let negative_power = negative_power - share
  end
end
foreach device xclk_p xlimit xtail xin_pkp xin_pkn xin_ref_a xin_ref_b xup_pk xup_ref xset_up xset_pre xreset_up xreset_pre xlatch_set xlatch_reset xset_guard xreset_guard xhold_p xkeep_p xok_p
  let share = inoise_total.m.xcomparator.{$device}.msky130_fd_pr__pfet_g5v0d10v5.id
  if share < 0
    echo "negative thermal noise power on $device: $&share V2"
    let negative_noise_devices = negative_noise_devices + 1
    let negative_power = negative_power - share
  end
end
let noise_power = inoise_total + negative_power
if noise_power <= 0
  echo "error: the input noise power is not positive"
  let failed = failed + 1
  let noise_power = 1
end
let negative_share_pct = 100*negative_power/noise_power
if negative_share_pct > 1
  echo "error: negative thermal noise is $&negative_share_pct % of the total"
  let failed = failed + 1
end

* split out the input pair and the NMOS latch pair
let input_pair_power = 0
foreach device xin_pkp xin_pkn xin_ref_a xin_ref_b
  let input_pair_power = input_pair_power + inoise_total.m.xcomparator.{$device}.msky130_fd_pr__pfet_g5v0d10v5
end
let latch_power = inoise_total.m.xcomparator.xdown_pk.msky130_fd_pr__nfet_g5v0d10v5 + inoise_total.m.xcomparator.xdown_ref.msky130_fd_pr__nfet_g5v0d10v5
let input_pair_noise_mv = sqrt(input_pair_power)*1e3
let latch_share_pct = 100*latch_power/noise_power

echo figures
echo "integration_ns = $integration_ns"
echo "noise_bandwidth_mhz = $noise_bandwidth_mhz"
print negative_noise_devices negative_share_pct input_pair_noise_mv latch_share_pct
if failed = 0
  let input_noise_mv = sqrt(noise_power)*1e3
  print input_noise_mv
else
  echo "error: $&failed checks failed, so input_noise_mv is not printed"
end
.endc
.end
