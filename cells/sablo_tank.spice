* SABLO tank capacitor array

.subckt sablo_tank OUTP OUTN TRIM0 TRIM1 VDD VSS
* VDD is a port only and reaches no device in this cell.

* set the fixed capacitance
* The fixed part is tuned on the whole circuit with the core, header and tank extracted, so
* that code 2 resonates near 300 MHz at tt (299.2 MHz, start-up bench, sign-off run of 88e8790).
* Extraction adds about 0.3 pF across the tank, mostly metal4 over the metal3 plates, and the
* drawn core adds more, which grew when its straps were widened for their currents (299.9 MHz before).
xcfix1 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=24.69 l=24.69 $ 1.22 pF, four pieces to stay under 30 um a side
xcfix2 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=24.69 l=24.69 $ top plate alternates so both nodes see one bottom plate in two
xcfix3 OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=24.69 l=24.69 $ as xcfix1
xcfix4 OUTN OUTP sky130_fd_pr__cap_mim_m3_1 w=24.69 l=24.69 $ as xcfix2

* switch the 1x unit
* Each inner node is tied to its own tank node, never to a fixed bias. Keying
* steps the tank common mode by about 2.6 V, and a node held by a divider would
* be kicked up through its MIM and take about 1 us to recover, so the carrier
* would peak near 7.9 V against a grounded gate. Tied to the tank node, the
* inner node follows it and a cleared switch stays within 5.5 V of its gate.
xca1 OUTP u1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF, 0.25 pF in series with xcb1
xcb1 OUTN u1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as xca1
xms1 u1p TRIM0 u1n VSS sky130_fd_pr__nfet_g5v0d10v5 w=290 l=0.5 nf=29 ad=43.5 as=43.5 pd=308.7 ps=308.7 $ unit Q 126 at ss, 2.7 V, -40 C, odd nf loads u1p and u1n alike
xmp1 u1p TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ holds u1p at VSS through the keying step, drain in the middle
xmn1 u1n TRIM0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as xmp1
xra1 u1p OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=200.04 $ 200 kohm, 100 ns with xca1, 0.2 % of the tank loss when set
xrb1 u1n OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=200.04 $ as xra1

* switch the 2x unit
xca2a OUTP u2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ two 1x pieces for a matched binary step
xca2b OUTP u2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as xca2a
xcb2a OUTN u2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as xca2a
xcb2b OUTN u2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ as xca2a
xms2 u2p TRIM1 u2n VSS sky130_fd_pr__nfet_g5v0d10v5 w=590 l=0.5 nf=59 ad=87 as=87 pd=617.4 ps=617.4 $ about twice xms1 for the same unit Q
xmp2 u2p TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ twice xmp1 for twice the keying current
xmn2 u2n TRIM1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ as xmp2
xra2 u2p OUTP VSS sky130_fd_pr__res_high_po w=0.35 l=99.53 $ 100 kohm, the same 100 ns as unit 1, 0.4 % of the tank loss when set
xrb2 u2n OUTN VSS sky130_fd_pr__res_high_po w=0.35 l=99.53 $ as xra2

* hold the trim gates
* The tank common mode steps by about VCORE/2 as the carrier keys on, and the switch channels
* couple that step into gates fed through 10 kohm. The holds keep a set gate's peak against
* any terminal at 5.33 V at 5.25 V (slow, 105 C, row trim_vgs_peak_nominal, start-up bench on
* the extracted cells, sign-off run of 88e8790).
xchold0 TRIM0 VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pF
xchold1 TRIM1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, twice for the 2x unit

.ends sablo_tank
