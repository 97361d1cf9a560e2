* SABLO keying header

.subckt sablo_header VDD VCORE DATA VSS

* Gate driver
* Pull-down is the turn-on edge: 4 um settles VCORE in 1.95 ns at 2.7 V (header_on, header_drop bench, extracted, slow, 105 C)
xmdn GATE DATA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdp pullup DATA VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turn-off edge, a few kohm beside the slow pull-up

* Slow the turn-off edge
* The tank rings down with a 10 ns envelope. A header that opens in 1 ns drops VCORE under
* the ringing tank, and its nodes swing 0.55 V below VSS into the shared substrate. The pull-up
* of about 48 kohm (five pieces with their heads, tt) opens the header over about 40 ns whatever
* the supply, so VCORE and the carrier shrink together and the nodes stay above -0.13 V (rows
* tank_node_low and tank_node_low_keying, fast, -40 C, sign-off run of 88e8790).
xrslow1 pullup slow1 VSS sky130_fd_pr__res_high_po w=0.35 l=8.616
xrslow2 slow1 slow2 VSS sky130_fd_pr__res_high_po w=0.35 l=8.616
xrslow3 slow2 slow3 VSS sky130_fd_pr__res_high_po w=0.35 l=8.616
xrslow4 slow3 slow4 VSS sky130_fd_pr__res_high_po w=0.35 l=8.616
xrslow5 slow4 GATE VSS sky130_fd_pr__res_high_po w=0.35 l=8.616

* Header switch
* Triode at VSG 2.7 V, ss -40C (89 uA/um at 1.35 V in the L 0.5 table): 400 um drops 0.058 V cold
* and 0.086 V at 105 C under the 3.2 mA core current at 2.7 V (header_drop bench, extracted, slow),
* under the 0.1 V budget
xmsw VCORE GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

.ends sablo_header
