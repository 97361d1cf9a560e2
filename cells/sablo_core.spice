* SABLO cross-coupled core

.subckt sablo_core VCORE OUTP OUTN VSS

* NMOS cross pair
* gm/ID 5.9 at L 0.5, ss -40C, VGS 1.2 V (108 uS/um), the trip point at 2.7 V: 60 um gives 6.5 mS
xmn1 drainp OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=10.2 as=10.2 pd=64.08 ps=64.08
xmn2 drainn OUTP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=12 ad=10.2 as=10.2 pd=64.08 ps=64.08

* PMOS cross pair
* gm/ID 5 at L 0.5, ss -40C, VSG 1.45 V (40 uS/um): 160 um carries the NMOS current at that trip point,
* so gm_n + gm_p is 12.5 mS cold and 9.7 mS hot at the slow corner (core_gm bench, extracted) against
* the 7.5 mS budget
xmp1 drainp OUTN VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=32 ad=27.2 as=27.2 pd=170.88 ps=170.88
xmp2 drainn OUTP VCORE VCORE sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=32 ad=27.2 as=27.2 pd=170.88 ps=170.88

* Drain ballast
* Four 5.73 um wide resistors in parallel make 79 ohm a side (tt, operating point). In triode at high supply this adds to the
* bridge resistance and holds the node peak, while in saturation it costs no gm. Each side dissipates about 4 mW at
* 5.25 V, so the body is spread over four resistors (98 um2 a side) to keep its estimated rise near 12 K
* (current-density document, from the start-up bench at 5.25 V).
* Each piece is 4.29 um long, so that four heads in parallel leave the 79 ohm of the former two 1.5 um pieces.
xrbp1 drainp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbp2 drainp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbp3 drainp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbp4 drainp OUTP VSS sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbn1 drainn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbn2 drainn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbn3 drainn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.29
xrbn4 drainn OUTN VSS sky130_fd_pr__res_high_po w=5.73 l=4.29

.ends sablo_core
