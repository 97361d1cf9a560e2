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
rth threshold_source vth 1meg
vtrim1 trim1_source 0 {vdd*floor(code/2)}
rtrim1 trim1_source trim1 10k
vtrim0 trim0_source 0 {vdd*(code-2*floor(code/2))}
rtrim0 trim0_source trim0 10k

* Circuit and loads
xdut vdd vss data clk vth trim0 trim1 outp outn ok sablo_top
cok ok vss 50f
xprimary outp outn seed vss transformer
vseed seed outn pwl(0 30u 1n 0 500n 0 501n 30u)

* Copies for the currents
* Extraction renumbers the devices inside the drawn cells, so the core, header and tank are
* copied beside the circuit, each fed through ammeters from copies of the voltages at its own
* ports. The copies draw nothing from the circuit. The core devices, their gates and the ballast
* are copied the same way from their own nets, and their sizes must follow cells/sablo_core.spice.
* One fixed MIM piece and both trim units are copied from cells/sablo_tank.spice.
bcopy_vcore copy_vcore 0 v=v(xdut.vcore)
bcopy_outp copy_outp 0 v=v(outp)
bcopy_outn copy_outn 0 v=v(outn)
bcopy_vdd copy_vdd 0 v=v(vdd)
bcopy_vss copy_vss 0 v=v(vss)
bcopy_data copy_data 0 v=v(data)
bcopy_trim0 copy_trim0 0 v=v(trim0)
bcopy_trim1 copy_trim1 0 v=v(trim1)
bcopy_drainp copy_drainp 0 v=v(xdut.xcore.drainp)
bcopy_drainn copy_drainn 0 v=v(xdut.xcore.drainn)
vcore_vcore copy_vcore core_vcore 0
vcore_outp copy_outp core_outp 0
vcore_outn copy_outn core_outn 0
vcore_vss copy_vss core_vss 0
xcore_copy core_vcore core_outp core_outn core_vss sablo_core
vheader_vdd copy_vdd header_vdd 0
vheader_vcore copy_vcore header_vcore 0
xheader_copy header_vdd header_vcore copy_data copy_vss sablo_header
vtank_outp copy_outp tank_outp 0
vtank_outn copy_outn tank_outn 0
vtank_vss copy_vss tank_vss 0
xtank_copy tank_outp tank_outn copy_trim0 copy_trim1 copy_vdd tank_vss sablo_tank

* Core devices with their gates
vmn1 copy_drainp mn1_drain 0
vmn2 copy_drainn mn2_drain 0
vmp1 copy_drainp mp1_drain 0
vmp2 copy_drainn mp2_drain 0
vgate_outn copy_outn gate_outn 0
vgate_outp copy_outp gate_outp 0
vgate_mn1 gate_outn mn1_gate 0
vgate_mp1 gate_outn mp1_gate 0
vgate_mn2 gate_outp mn2_gate 0
vgate_mp2 gate_outp mp2_gate 0
xmn1_copy mn1_drain mn1_gate copy_vss copy_vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=10.2 as=10.2 pd=64.08 ps=64.08
xmn2_copy mn2_drain mn2_gate copy_vss copy_vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=10.2 as=10.2 pd=64.08 ps=64.08
xmp1_copy mp1_drain mp1_gate copy_vcore copy_vcore sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=32 ad=27.2 as=27.2 pd=170.88 ps=170.88
xmp2_copy mp2_drain mp2_gate copy_vcore copy_vcore sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=32 ad=27.2 as=27.2 pd=170.88 ps=170.88

* Ballast, four resistors a side
vballastp copy_drainp ballastp 0
vballastn copy_drainn ballastn 0
xrbp1_copy ballastp copy_outp copy_vss sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbp2_copy ballastp copy_outp copy_vss sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbp3_copy ballastp copy_outp copy_vss sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbp4_copy ballastp copy_outp copy_vss sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbn1_copy ballastn copy_outn copy_vss sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbn2_copy ballastn copy_outn copy_vss sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbn3_copy ballastn copy_outn copy_vss sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbn4_copy ballastn copy_outn copy_vss sky130_fd_pr__res_high_po w=5.73 l=4.29

* One fixed MIM piece and the OUTP half of each trim unit
vfixed copy_outp fixed_top 0
xcfix_copy fixed_top copy_outn sky130_fd_pr__cap_mim_m3_1 w=24.69 l=24.69
vunit1 copy_outp unit1_outp 0
xca1_copy unit1_outp unit1_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb1_copy copy_outn unit1_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xms1_copy unit1_p copy_trim0 unit1_n copy_vss sky130_fd_pr__nfet_g5v0d10v5 w=290 l=0.5 nf=29 ad=43.5 as=43.5 pd=308.7 ps=308.7
xmp1_unit_copy unit1_p copy_trim0 copy_vss copy_vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmn1_unit_copy unit1_n copy_trim0 copy_vss copy_vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xra1_copy unit1_p unit1_outp copy_vss sky130_fd_pr__res_high_po w=0.35 l=200.04
xrb1_copy unit1_n copy_outn copy_vss sky130_fd_pr__res_high_po w=0.35 l=200.04
vunit2 copy_outp unit2_outp 0
xca2a_copy unit2_outp unit2_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xca2b_copy unit2_outp unit2_p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb2a_copy copy_outn unit2_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcb2b_copy copy_outn unit2_n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xms2_copy unit2_p copy_trim1 unit2_n copy_vss sky130_fd_pr__nfet_g5v0d10v5 w=590 l=0.5 nf=59 ad=87 as=87 pd=617.4 ps=617.4
xmp2_unit_copy unit2_p copy_trim1 copy_vss copy_vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmn2_unit_copy unit2_n copy_trim1 copy_vss copy_vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xra2_copy unit2_p unit2_outp copy_vss sky130_fd_pr__res_high_po w=0.35 l=99.53
xrb2_copy unit2_n copy_outn copy_vss sky130_fd_pr__res_high_po w=0.35 l=99.53

.control
save i(vcore_vcore) i(vcore_outp) i(vcore_outn) i(vcore_vss) i(vheader_vdd) i(vheader_vcore) i(vtank_outp) i(vtank_outn) i(vtank_vss) i(vmn1) i(vmn2) i(vmp1) i(vmp2) i(vballastp) i(vballastn)
save i(vgate_outp) i(vgate_outn) i(vgate_mn1) i(vgate_mn2) i(vgate_mp1) i(vgate_mp2) i(vfixed) i(vunit1) i(vunit2)
save v(copy_drainp) v(copy_drainn) v(copy_outp) v(copy_outn)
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

* Average and rms currents while oscillating, peak over the whole run
* Each current is printed as a magnitude, the primary's being that of the seed source. A
* measure that fails leaves its preset and prints a figure that cannot pass.
let current_failed = 0
foreach name core_vcore core_outp core_outn core_vss header_vdd header_vcore tank_outp tank_outn tank_vss mn1 mn2 mp1 mp2 gate_outp gate_outn gate_mn1 gate_mn2 gate_mp1 gate_mp2 ballastp ballastn fixed unit1 unit2 seed
  let current = i(v$name)
  let current_abs = abs(current)
  let current_avg = 1e6
  let current_rms = 1e6
  let current_peak = 1e6
  meas tran current_avg avg current from=400n to=500n
  meas tran current_rms rms current from=400n to=500n
  meas tran current_peak max current_abs from=0 to=600n
  if current_avg = 1e6 | current_rms = 1e6 | current_peak = 1e6
    echo "error: current of $name not measured"
    let current_failed = 1
    let current_avg = 1e3
    let current_rms = 1e3
    let current_peak = 1e3
  end
  let current_avg_ma = abs(current_avg)*1e3
  let current_rms_ma = current_rms*1e3
  let current_peak_ma = current_peak*1e3
  echo "i_{$name}_avg_ma = $&current_avg_ma"
  echo "i_{$name}_rms_ma = $&current_rms_ma"
  echo "i_{$name}_peak_ma = $&current_peak_ma"
end

* Ballast dissipation while oscillating, each side
foreach side p n
  let power = i(vballast$side)*(v(copy_drain$side) - v(copy_out$side))
  let power_avg = 1e6
  meas tran power_avg avg power from=400n to=500n
  if power_avg = 1e6
    echo "error: ballast power of side $side not measured"
    let power_avg = 1
  end
  let power_mw = power_avg*1e3
  echo "p_ballast{$side}_mw = $&power_mw"
end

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
