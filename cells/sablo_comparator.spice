* Carrier-OK comparator
.subckt sablo_comparator PKP PKN REF CLK OK VDD VSS

* clock inverter
xclk_n clkb CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1.5 um pulls the drawn clkb down soon enough at slow, 105 C, 2.7 V, where L 2 um left one wrong decision, and its long channel still keeps the crowbar low on the 1 ns clock edge
xclk_p clkb CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ short, so its channel charge is small and it holds clkb at VDD as CLK rises; at L 2 um clkb reached 5.61 V

* tail
xlimit limit VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, in series with xtail it still caps the tail current at 5.25 V so the inputs kick less; L 0.5 um, since the drawn outputs and drains carry about 6 and 5 fF of wiring, and at L 1 and 2 um the extracted cell made wrong decisions at slow, 2.7 V
xtail tail clkb limit VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only switches

* Split the PK side of the input pair, one device for each tank node's
* peak. The branch carries the sum of both currents, so the lower peak
* decides and a latched or stopped core keeps OK low.
xin_pkp drain_pk PKP tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ small gate keeps kickback and drain charge low
xin_pkn drain_pk PKN tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ in parallel with xin_pkp, so the lower peak wins the branch
xin_ref_a drain_ref REF tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ matches xin_pkp
xin_ref_b drain_ref REF tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.0725 as=0.0725 pd=0.79 ps=0.79 $ matches xin_pkn

* regenerative pairs
xup_pk out_pk out_ref drain_pk VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, output load sets the power
xup_ref out_ref out_pk drain_ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum
xdown_pk out_pk out_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ minimum
xdown_ref out_ref out_pk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ minimum

* Clear both outputs to VSS during reset. Outputs left near the NMOS
* threshold let the xup pair, itself at threshold, decide on its own
* mismatch before the input pair has built a drain differential.
xclear_pk out_pk clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, clears within a few ns
xclear_ref out_ref clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ matches xclear_pk

* Buffer each output into a node that is precharged every cycle, so the
* core sees the same load whatever the latch holds. Each pull-down returns
* to the other output, so it stays off while both outputs rise together.
* The precharged nodes rise about 0.3 V over VDD when the precharge turns
* off on the clock edge and the outputs climb together. The shields, with
* their gates on VDD, keep that rise off the pull-downs' gate oxide, whose
* gates can sit 0.1 V under VSS at the same moment.
xset_up set_mid out_ref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ minimum, blocks precharge until the output is reset
xset_pre set_n CLK set_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, next to set_n so the output swing cannot couple in
xset_shield set_n VDD set_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ minimum, holds set_low at least one threshold under VDD
xset_down set_low out_ref out_pk VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ minimum, one gate of load on the core
xreset_up reset_mid out_pk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 $ matches xset_up
xreset_pre reset_n CLK reset_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ matches xset_pre
xreset_shield reset_n VDD reset_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 $ matches xset_shield
xreset_down reset_low out_pk out_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ matches xset_down

* Set-reset latch
* Each pull-up reaches its latch node through a guard with its gate on
* VSS, which keeps the pull-up's drain at least one threshold over VSS, so
* a precharged node over VDD never faces a latch node at VSS.
xlatch_set set_high set_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ three times minimum, so the stack with xset_guard overpowers xkeep_n at sf, 2.7 V, -40 C, where W 0.84 um never flipped the latch
xlatch_reset reset_high reset_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.1827 as=0.3654 pd=1.55 ps=3.1 $ matches xlatch_set
xset_guard ok_hold VSS set_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ matches xlatch_set
xreset_guard ok_n VSS reset_high VDD sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=0.5 ad=0.3654 as=0.1827 pd=3.1 ps=1.55 $ matches xlatch_set
xhold_p ok_n ok_hold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_n ok_n ok_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak enough for xlatch_reset and its guard to overpower at sf and slow, 2.7 V; at L 3 um OK fell late and the latch nodes rose higher
xkeep_p ok_hold ok_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkeep_n ok_hold ok_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xhold_n

* Load both latch nodes. When the latch flips, the rising node couples
* into the one still high and lifts it over VDD. The latch flips only with
* OK, so this charge is not drawn in a steady state.
xcap_hold ok_hold VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ 4.5 fF holds the flip's overshoot within the rating (5.454 V worst at 5.25 V, comparator bench on the extracted cell, sign-off run stamped c73cbe8, with 7 to 10 fF of wiring on the latch nodes), and 12.5 fF made OK 2 ns later at slow, 2.7 V
xcap_n ok_n VSS sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 $ matches xcap_hold

* output inverter
xok_n OK ok_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 50 fF OK load well within the clock-to-flag delay at the slow corner
xok_p OK ok_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

.ends
