* SABLO tank array AC testbench

.include ../cells/sablo_tank.spice
.include transformer.spice

.param vdd=3.3
.param bit0=0 bit1=0

* drive the supply and trim code
vvdd vdd 0 {vdd}
vtrim0 trim0_drive 0 {bit0*vdd}
vtrim1 trim1_drive 0 {bit1*vdd}
rtrim0 trim0_drive trim0 10k
rtrim1 trim1_drive trim1 10k

* bias the tank common mode
* The set units tie each tank node to ground through their bias resistors,
* so the common mode is fed through chokes to hold it at vdd/2 without
* loading the tank at 300 MHz.
vcm cm 0 {vdd/2}
rbiasp cm cmp 1k
rbiasn cm cmn 1k
lchokep cmp outp 100u
lchoken cmn outn 100u

* load the tank with the bench transformer
xprimary outp outn seed 0 transformer
vseed seed outn 0

* drive the tank differentially
itest outn outp dc 0 ac 1

* sense the array current on both pins
vsensep outp arrayp 0
vsensen outn arrayn 0
xtank arrayp arrayn trim0 trim1 vdd 0 sablo_tank

.control
* run every trim code
foreach code 0 1 2 3
  if $code = 0
    alterparam bit0=0
    alterparam bit1=0
  end
  if $code = 1
    alterparam bit0=1
    alterparam bit1=0
  end
  if $code = 2
    alterparam bit0=0
    alterparam bit1=1
  end
  if $code = 3
    alterparam bit0=1
    alterparam bit1=1
  end
  reset
  echo "running trim code $code"
  save v(outp) v(outn) i(vsensep) i(vsensen)
  ac lin 201 200e6 400e6

  * read the array admittance at 300 MHz
  * The capacitance comes from the imaginary part of the differential
  * admittance of the array alone, so the transformer does not enter it.
  let vdiff = v(outp) - v(outn)
  let yarray = (i(vsensep) - i(vsensen))/2/vdiff
  let point = 100
  if abs(frequency[point] - 300e6) > 1
    echo "error: 300 MHz is not on the frequency grid"
  end
  let omega = 2*pi*real(frequency[point])
  let capacitance = imag(yarray[point])/omega
  let quality = imag(yarray[point])/real(yarray[point])
  if capacitance <= 0
    echo "error: array capacitance is not positive at code $code"
  end
  if quality <= 0
    echo "error: array conductance is not positive at code $code"
  end
  let c_code{$code}_pf = capacitance*1e12
  let q_code{$code} = quality

  * find the bench resonance
  * The phase of the tank voltage under current drive falls through zero at
  * resonance, and the crossing is interpolated between grid points.
  let phase = cph(vdiff)
  let fres = -1
  let index = 1
  while index < length(phase)
    if phase[index - 1] >= 0 & phase[index] < 0
      let fraction = phase[index - 1]/(phase[index - 1] - phase[index])
      let fres = real(frequency[index - 1]) + fraction*(real(frequency[index]) - real(frequency[index - 1]))
      let index = length(phase)
    end
    let index = index + 1
  end
  if fres <= 0
    echo "error: no bench resonance between 200 and 400 MHz at code $code"
  end
  let f_code{$code}_mhz = fres/1e6
  print c_code{$code}_pf q_code{$code} f_code{$code}_mhz
end
.endc

.end
