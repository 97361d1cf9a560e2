* Carrier-OK comparator
.subckt sablo_comparator PK REF CLK OK VDD VSS

* clock inverter
xclk_n clkb CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel keeps the crowbar low on the 1 ns clock edge
xclk_p clkb CLK VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same, and small load on the CLK pin

* tail
xlimit limit VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, caps the tail current at 5.25 V so the inputs kick less
xtail tail clkb limit VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it only switches

* input pair
xin_pk drain_pk PK tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gate keeps kickback and drain charge low
xin_ref drain_ref REF tail VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ matches xin_pk

* regenerative pairs
xup_pk out_pk out_ref drain_pk VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, output load sets the power
xup_ref out_ref out_pk drain_ref VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdown_pk out_pk out_ref VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xdown_ref out_ref out_pk VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Clear both outputs to VSS during reset. Outputs left near the NMOS
* threshold let the xup pair, itself at threshold, decide on its own
* mismatch before the input pair has built a drain differential.
xclear_pk out_pk clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears within a few ns
xclear_ref out_ref clkb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xclear_pk

* Buffer each output into a node that is precharged every cycle, so the
* core sees the same load whatever the latch holds. Each pull-down returns
* to the other output, so it stays off while both outputs rise together.
xset_up set_mid out_ref VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, blocks precharge until the output is reset
xset_pre set_n CLK set_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, next to set_n so the output swing cannot couple in
xset_down set_n out_ref out_pk VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one gate of load on the core
xreset_up reset_mid out_pk VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_up
xreset_pre reset_n CLK reset_mid VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_pre
xreset_down reset_n out_pk out_ref VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xset_down

* set-reset latch
xlatch_set ok_hold set_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls up only, so set_n drives one PMOS gate
xlatch_reset ok_n reset_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches xlatch_set
xhold_p ok_n ok_hold VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_n ok_n ok_hold VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak enough for xlatch_reset to overpower at fs
xkeep_p ok_hold ok_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkeep_n ok_hold ok_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak enough for xlatch_set to overpower at fs

* output inverter
xok_n OK ok_n VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 50 fF in under 2 ns at the slow corner
xok_p OK ok_n VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same

* Estimated wiring
cwire_clkb clkb VSS 0.5f
cwire_tail tail VSS 0.5f
cwire_drain_pk drain_pk VSS 0.5f
cwire_drain_ref drain_ref VSS 0.5f
cwire_out_pk out_pk VSS 0.5f
cwire_out_ref out_ref VSS 0.5f
cwire_set_n set_n VSS 0.5f
cwire_reset_n reset_n VSS 0.5f
cwire_ok_hold ok_hold VSS 0.5f
cwire_ok_n ok_n VSS 0.5f
cwire_ok OK VSS 1f
.ends
