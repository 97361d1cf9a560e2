* SABLO peak detector

.subckt sablo_detector OUTP OUTN VTH PKP PKN REF VDD VSS

* detect the OUTP peak
* Each diode charges its own hold once a carrier period, so it carries twice
* the pulse current of a diode that shared one hold with its partner. Its
* width is doubled to keep the current density, and with it the drop, that
* the NMOS replica copies. Each hold droops for a whole period between
* pulses, and the comparator sees the lower node, so the hold is 0.6 pF
* where 0.4 pF raised the flag threshold by 15 mV at 5.25 V, 105 C (detector bench).
* The droop resistor is four pieces of 49.285 um, which give the 200 kohm of one
* 200.04 um resistor at tt with their extra heads.
xmdp OUTP OUTP PKP VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ drain fingers inside, to keep the tank node's junction small
xrpkp1 PKP droopp1 VSS sky130_fd_pr__res_high_po w=0.35 l=49.285 $ 200 kohm in all, the pair loads the tank by under 0.6 % of its loss
xrpkp2 droopp1 droopp2 VSS sky130_fd_pr__res_high_po w=0.35 l=49.285
xrpkp3 droopp2 droopp3 VSS sky130_fd_pr__res_high_po w=0.35 l=49.285
xrpkp4 droopp3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49.285
xcpkp PKP VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ 0.6 pF, 120 ns droop with xrpkp, top plate on PKP

* detect the OUTN peak
xmdn OUTN OUTN PKN VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as xmdp
xrpkn1 PKN droopn1 VSS sky130_fd_pr__res_high_po w=0.35 l=49.285 $ as xrpkp
xrpkn2 droopn1 droopn2 VSS sky130_fd_pr__res_high_po w=0.35 l=49.285
xrpkn3 droopn2 droopn3 VSS sky130_fd_pr__res_high_po w=0.35 l=49.285
xrpkn4 droopn3 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49.285
xcpkn PKN VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3 $ as xcpkp

* follow VTH for the NMOS half
* VTH drives gates only, so any source up to 1 Mohm can feed it. The drain
* current of xmr is mirrored four times into VCOPY and returned to REPN
* through xmc, which shares the body bias of xmr. VCOPY then sits within
* about 0.1 V of VTH and feeds the PMOS half from VDD. xmr runs at a
* quarter to a fifth of the tank diodes' idle current density, which
* lifts both halves by about 50 mV, and the taps at 16 % take that back
* at 2.7 V and lower REF at 5.25 V, where the flag threshold is tight.
* Each branch is cut into equal pieces of 67.85 um, so the tap is set by
* the count of pieces, four of 25, and every piece is listed for its heads.
xmr MIRROR VTH REPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc VCOPY VCOPY REPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmm MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.145 pd=2.58 ps=1.29
xmmc VCOPY MIRROR VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 nf=4 ad=0.58 as=0.725 pd=5.16 ps=6.45 $ four times xmm, so xmc keeps current when fs makes the PMOS half draw most
xrn1_1 REPN tapn1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85 $ 2.0 Mohm in all, 16 % of the branch
xrn1_2 tapn1 tapn2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn1_3 tapn2 tapn3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn1_4 tapn3 TAPN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_1 TAPN lown1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85 $ 12.5 Mohm in all, for the keyed-off current
xrn2_2 lown1 lown2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_3 lown2 lown3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_4 lown3 lown4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_5 lown4 lown5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_6 lown5 lown6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_7 lown6 lown7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_8 lown7 lown8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_9 lown8 lown9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_10 lown9 lown10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_11 lown10 lown11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_12 lown11 lown12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_13 lown12 lown13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_14 lown13 lown14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_15 lown14 lown15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_16 lown15 lown16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_17 lown16 lown17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_18 lown17 lown18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_19 lown18 lown19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_20 lown19 lown20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrn2_21 lown20 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85

* build the PMOS half on the copy of VTH
* REF is the mean of an NMOS and a PMOS replica, so that it falls with the
* core's trip point when the NMOS is fast against the PMOS.
xmrp REPP REPP VCOPY VCOPY sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide, so its low drop makes up for the tap at 2.7 V
xrp1_1 REPP tapp1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85 $ as xrn1
xrp1_2 tapp1 tapp2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp1_3 tapp2 tapp3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp1_4 tapp3 TAPP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_1 TAPP lowp1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85 $ as xrn2
xrp2_2 lowp1 lowp2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_3 lowp2 lowp3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_4 lowp3 lowp4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_5 lowp4 lowp5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_6 lowp5 lowp6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_7 lowp6 lowp7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_8 lowp7 lowp8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_9 lowp8 lowp9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_10 lowp9 lowp10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_11 lowp10 lowp11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_12 lowp11 lowp12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_13 lowp12 lowp13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_14 lowp13 lowp14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_15 lowp14 lowp15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_16 lowp15 lowp16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_17 lowp16 lowp17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_18 lowp17 lowp18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_19 lowp18 lowp19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_20 lowp19 lowp20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85
xrp2_21 lowp20 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=67.85

* average the two halves
xrava1 TAPN avera1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21 $ 3.9 Mohm in all, equal on both sides, so REF sits at the mean of the taps
xrava2 avera1 avera2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xrava3 avera2 avera3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xrava4 avera3 avera4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xrava5 avera4 avera5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xrava6 avera5 avera6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xrava7 avera6 avera7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xrava8 avera7 REF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xravb1 REF averb1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21 $ as xrava, equal weights
xravb2 averb1 averb2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xravb3 averb2 averb3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xravb4 averb3 averb4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xravb5 averb4 averb5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xravb6 averb5 averb6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xravb7 averb6 averb7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xravb8 averb7 TAPP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=66.21
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, absorbs comparator kickback and filters REF behind its 2.8 Mohm source

.ends sablo_detector
