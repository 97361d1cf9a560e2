* SABLO peak detector

.subckt sablo_detector OUTP OUTN VTH PK REF VSS

* detect the tank peak
xmdp OUTP OUTP PK VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ PK within 95 % in 4.2 ns at 2.7 V and 1.8 V amplitude
xmdn OUTN OUTN PK VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as xmdp
xrpk PK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200.04 $ 200 kohm, loads the tank by under 0.3 % of its loss
xcpk PK VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 80 ns droop with xrpk, top plate on PK

* build the reference
xmr VTH VTH REF VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ 1/8 of one tank diode at 1/8 of its half of the PK droop current, so the same density
xrref REF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=3215.3 $ 3.2 Mohm, 16 times xrpk, keeps VTH current at 0.73 uA at 5.25 V at the fast corner, res low
xcref REF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, absorbs comparator kickback only

* add estimated wiring
cwire_pk PK VSS 5f $ estimated wiring
cwire_ref REF VSS 5f $ estimated wiring

.ends sablo_detector
