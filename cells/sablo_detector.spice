* SABLO peak detector

.subckt sablo_detector OUTP OUTN VTH PK REF VSS

* detect the tank peak
xmdp OUTP OUTP PK VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ PK within 95 % in 4.2 ns at 2.7 V and 1.8 V amplitude
xmdn OUTN OUTN PK VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as xmdp
xrpk PK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200.04 $ 200 kohm, loads the tank by under 0.3 % of its loss
xcpk PK VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 80 ns droop with xrpk, top plate on PK

* build the NMOS half of the reference
* REF is the mean of an NMOS and a PMOS replica, so that it falls with the
* core's trip point when the NMOS is fast against the PMOS.
xmr VTH VTH REPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.6 as=0.6 pd=3.2 ps=3.2 $ 1/16 of one tank diode at 1/16 of its half of the PK droop current, so the same density
xrn1 REPN TAPN VSS sky130_fd_pr__res_high_po w=0.35 l=643 $ 0.64 Mohm, a tenth of the branch, so REF falls by 10 %, most at 5.25 V
xrn2 TAPN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5787 $ 6.4 Mohm in all, 32 times xrpk

* build the PMOS half of the reference
xmrp REPP REPP VTH VTH sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ wide, so its low drop makes up for the 10 % tap at 2.7 V
xrp1 REPP TAPP VSS sky130_fd_pr__res_high_po w=0.35 l=643 $ as xrn1
xrp2 TAPP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=5787 $ as xrn2, both branches draw 0.80 uA at most from VTH

* average the two halves
xrava TAPN REF VSS sky130_fd_pr__res_high_po w=0.35 l=2010 $ 2 Mohm against 0.58 Mohm at each tap, so REF sits at the mean of the taps
xravb REF TAPP VSS sky130_fd_pr__res_high_po w=0.35 l=2010 $ as xrava, equal weights
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, absorbs comparator kickback only

* add estimated wiring
cwire_pk PK VSS 5f $ estimated wiring
cwire_ref REF VSS 5f $ estimated wiring

.ends sablo_detector
