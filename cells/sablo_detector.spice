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
xmr VTH VTH REPN VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.2 ps=2.2 $ 1/32 of one tank diode at 1/32 of its half of the PK droop current, so the same density
xrn1 REPN TAPN VSS sky130_fd_pr__res_xhigh_po w=0.35 l=169.6 $ 1.25 Mohm, a tenth of the branch, so REF falls by 10 %, most at 5.25 V
xrn2 TAPN VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1524.5 $ 12.5 Mohm in all, so the keyed-off current keeps 0.36 uA of margin at the fast corner

* build the PMOS half of the reference
xmrp REPP REPP VTH VTH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide, so its low drop makes up for the 10 % tap at 2.7 V
xrp1 REPP TAPP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=169.6 $ as xrn1
xrp2 TAPP VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1524.5 $ as xrn2

* average the two halves
xrava TAPN REF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=529.7 $ 3.9 Mohm against 1.2 Mohm at each tap, so REF sits at the mean of the taps
xravb REF TAPP VSS sky130_fd_pr__res_xhigh_po w=0.35 l=529.7 $ as xrava, equal weights
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, absorbs comparator kickback and filters REF behind its 2.7 Mohm source

* add estimated wiring
cwire_pk PK VSS 5f $ estimated wiring
cwire_ref REF VSS 5f $ estimated wiring

.ends sablo_detector
