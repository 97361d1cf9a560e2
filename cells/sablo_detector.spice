* SABLO peak detector

.subckt sablo_detector OUTP OUTN VTH PKP PKN REF VDD VSS

* detect the OUTP peak
* Each diode charges its own hold once a carrier period, so it carries twice
* the pulse current of a diode that shared one hold with its partner. Its
* width is doubled to keep the current density, and with it the drop, that
* the NMOS replica copies. Each hold droops for a whole period between
* pulses, and the comparator sees the lower node, so the hold is 0.6 pF
* where 0.4 pF raised the flag threshold by 15 mV at 5.25 V, 105 C (detector bench).
xmdp OUTP OUTP PKP VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ drain fingers inside, to keep the tank node's junction small
xrpkp PKP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200.04 $ 200 kohm, the pair loads the tank by under 0.6 % of its loss
xcpkp PKP VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ 0.6 pF, 120 ns droop with xrpkp, top plate on PKP

* detect the OUTN peak
xmdn OUTN OUTN PKN VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as xmdp
xrpkn PKN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200.04 $ as xrpkp
xcpkn PKN VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ as xcpkp

* follow VTH for the NMOS half
* VTH drives gates only, so any source up to 1 Mohm can feed it. The drain
* current of xmr is mirrored four times into VCOPY and returned to REPN
* through xmc, which shares the body bias of xmr. VCOPY then sits within
* about 0.1 V of VTH and feeds the PMOS half from VDD. xmr runs at a
* quarter to a fifth of the tank diodes' idle current density, which
* lifts both halves by about 50 mV, and the taps at 16 % take that back
* at 2.7 V and lower REF at 5.25 V, where the flag threshold is tight.
xmr MIRROR VTH REPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
xmc VCOPY VCOPY REPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.2 ps=2.2
xmm MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2
xmmc VCOPY MIRROR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=4 ad=0.58 as=1.49 pd=5.16 ps=8.98 $ four times xmm, so xmc keeps current when fs makes the PMOS half draw most
xrn1 REPN TAPN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.4 $ 2.0 Mohm, 16 % of the branch
xrn2 TAPN VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1424.4 $ 12.5 Mohm in all, for the keyed-off current

* build the PMOS half on the copy of VTH
* REF is the mean of an NMOS and a PMOS replica, so that it falls with the
* core's trip point when the NMOS is fast against the PMOS.
xmrp REPP REPP VCOPY VCOPY sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide, so its low drop makes up for the tap at 2.7 V
xrp1 REPP TAPP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.4 $ as xrn1
xrp2 TAPP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1424.4 $ as xrn2

* average the two halves
xrava TAPN REF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=529.7 $ 3.9 Mohm, equal on both sides, so REF sits at the mean of the taps
xravb REF TAPP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=529.7 $ as xrava, equal weights
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, absorbs comparator kickback and filters REF behind its 2.8 Mohm source

* add estimated wiring
cwire_pkp PKP VSS 5f $ estimated wiring
cwire_pkn PKN VSS 5f $ estimated wiring
cwire_ref REF VSS 5f $ estimated wiring
cwire_vcopy VCOPY VSS 2f $ estimated wiring

.ends sablo_detector
