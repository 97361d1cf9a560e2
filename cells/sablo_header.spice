* SABLO keying header

.subckt sablo_header VDD VCORE DATA VSS

* Gate driver
* Pull-down is the turn-on edge: 4 um discharges the header gate in about 2 ns
xmdn GATE DATA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=2.4 as=2.4 pd=9.2 ps=9.2
xmdp pullup DATA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=1.2 as=1.2 pd=5.2 ps=5.2 $ turn-off edge, a few kohm beside xrslow

* Slow the turn-off edge
* The tank rings down with a 10 ns envelope. A header that opens in 1 ns drops VCORE under
* the ringing tank, and its nodes swing 0.55 V below VSS into the shared substrate. The 40 kohm
* pull-up opens the header over about 40 ns whatever the supply, so VCORE and the carrier
* shrink together and the nodes stay above -0.2 V.
xrslow pullup GATE VSS sky130_fd_pr__res_high_po w=0.35 l=43.08 $ 40 kohm at tt

* Header switch
* Triode at VSG 2.7 V, ss -40C (89 uA/um at 1.35 V in the L 0.5 table): 400 um drops 0.05 V cold
* and 0.07 V at 105 C while oscillating at 2.7 V, under the 0.1 V budget
xmsw VCORE GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=120 as=126 pd=424 ps=445.2

* Estimated wiring
cwire_gate GATE VSS 10f

.ends sablo_header
