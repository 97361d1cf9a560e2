Design notes
============

Each entry is a design failure met while building SABLO, with its cause and the fix that was kept.

Set trim unit Q of 65
   A 100 kohm bias resistor across each unit MIM loaded the set unit, whose resistor then runs from the tank node to VSS. The bias resistors were raised to 200 kohm (unit 1) and 100 kohm (unit 2), which keeps a 100 ns settling time, and the switches were widened to 290 and 590 um. The set unit Q is now 126 at ss, 2.7 V, -40 C.

Tank bench common mode collapsed
   Large bias resistors from a vdd/2 source could not hold the tank nodes in the ``tank`` bench, because a set unit draws DC current through its bias resistors to VSS. The bench now feeds the common mode through 100 uH chokes.

Replica current above 1 uA at res low
   The first 2 Mohm replica resistor drew 1.24 uA from VTH at 5.25 V with res low. It is now 3.2 Mohm, 16 times the PK droop resistor.

PK charged too slowly
   With 10 um tank diodes PK took 7.7 ns to reach 95% of its step at the slow corner, 105 C, with 1.8 V of amplitude. The diodes are now 16 um.

Idle detector margin of 0.2 V
   With the replica at the tank diodes' current density, an idle PK (carrier absent, nodes at VCORE/2) sits only 0.2 V below REF at 2.7 V, because body effect lets PK follow about 0.75 of the tank common mode. A replica run at 1/29 of the density restored 0.3 V but raised the flag threshold to 1.7 V of differential amplitude at 5.25 V, 105 C, too close to the 1.8 V limit. The matched replica was kept, since 0.2 V is six times the comparator offset sigma (33 mV), and its flag threshold is 0.68 to 0.76 V at 2.7 V and 1.19 to 1.28 V at 5.25 V (``detector`` bench, schematic, tt, slow and fast corners).

Set trim gate kicked above VDD
   At 5.25 V, ff, -40 C, the tank common-mode step at the enable edge coupled through the 590 um switch into TRIM1, which is fed through 10 kohm, and lifted it to 5.45 V against the 5.5 V rating. A 1.8 pF MIM hold on TRIM1 and 0.9 pF on TRIM0 inside the tank cell brought the set gate to 5.33 V and kept a cleared gate under 0.3 V (start-up bench, schematic, when the holds were added). On the extracted cells the set gate peaks at 5.33 V against its terminals (row ``trim_vgs_peak_nominal``, slow, 105 C, sign-off run of 88e8790), and a cleared gate reached 0.335 V (fast, code 0, 105 C, start-up runs at a 50 ps step on commit a8709cd).

Comparator charge with reset switches on the input drains
   A first StrongARM with clocked resets on the input drain nodes and wide tail and clock devices switched 18.7 fF a cycle at tt. The resets were removed and the devices went to minimum size.

Wrong decisions at 5.25 V with REF at 0.4 V
   The tail drove the inputs far into strong inversion and kicked REF by 27 mV before the decision. An always-on long PMOS now limits the tail current, and the input pair is smaller. REF now moves 7 to 14 mV at 5.25 V and every decision is right.

Comparator output load that depended on the latch state
   An NMOS pull-down latch on the StrongARM outputs loaded them differently in each state, which gave 3 mV of hysteresis at tt and decisions that toggled every cycle at ff, 5.25 V. Each output now drives a buffer node that is precharged every cycle, so the core sees the same load whatever the latch holds.

Crowbar and half-level latch in the comparator buffers
   Static inverter buffers drew 5.6 to 12.7 fF a cycle of crowbar current. A dynamic buffer with its pull-down to VSS was discharged by the losing output's overshoot (about 1.1 V at ff, 105 C) and left the latch at a mid level, at up to 200 fF a cycle. Each buffer pull-down now returns to the other output, an equalizing switch joins the outputs during reset, and the clocked precharge device sits next to the buffer node. The equalizing switch has since given way to clears to VSS, which the entry on decisions with both inputs low explains.

Comparator input offset
   The minimum-size input pair (0.5/0.5 um) had 38 to 40 mV sigma of offset over 30 fixed-seed mismatch samples with the detector's loads (``offset`` bench, schematic, tt, slow and fast). Without mismatch the offset is under 0.5 mV, so it has no systematic part, and the -12 mV mean of the 30 samples lies within 1.7 standard errors of zero. With the outputs cleared to VSS the sigma is 36.9 to 38.4 mV and the mean -11.4 to -11.9 mV (``offset`` bench, commit 7357401). It was kept because the idle detector margin is at least 0.28 V at 2.7 V and the flag threshold sits well under the smallest allowed amplitude. About 12 times the gate area would be needed for 10 mV sigma, at a cost in kickback and switched charge. Since each side of the pair is two devices (one for each tank node's peak on the PK side, and two on REF to match), the sigma is 22.9 to 23.4 mV and the mean -5.6 to -8.2 mV over the same 30 samples (``offset`` bench with the former 0.41 pF loads, comparator of commit c81f82e).

Comparator decisions with both inputs low
   At 2.7 V, slow, -40 C, REF sat at 0.62 V and PK at 0 V while the carrier was off. With the outputs equalized during reset, 3 of 30 keying mismatch samples raised OK in that state, and 12 of 30 comparator-only samples decided high at least once with REF at 0.6 V and PK swept up from 0 V (``low_input`` bench). The equalized outputs settled at 0.83 V, near the NMOS threshold, and the inner drains, which are not reset, discharged through the xup pair until it reached its own threshold. Each evaluation therefore began with both cross pairs at threshold, and they regenerated on the mismatch of the xup pair before the input pair had built a drain differential. Both outputs are now cleared to VSS during reset by two minimum NMOS switches on clkb. The NMOS pair then starts off, and the xup pair turns on as the drains rise above the held outputs, so the input pair's current sets the output differential while the common mode climbs to the NMOS threshold. No low-input sample decides wrongly now (``signoff sim signoff/studies/sablo_studies.toml low_input --corner slow --samples 30``, schematic, commit 7357401). With the detector's two-replica reference, REF sits at 0.60 V there, and the ``low_input`` bench, now with REF behind the reference's 2.7 Mohm, again decides every one of 30 samples right (commit 59358c2). The 30-sample keying study at slow and fast then ran to its end on these cells, with no error in any of the 60 samples, including slow samples 12, 24 and 29, which failed before (*Verification beyond sign-off*, section *Comparator and detector changes*). The attempts:

   1. Input devices of 2/1 um made it worse (14 of 30).
   2. A tail limit of L 0.5 um eased it (8 of 30).
   3. The 12 failing samples were run again with the mismatch of one device group set to zero and every other draw unchanged. None failed without the mismatch of the xup pair, while removing it from the NMOS pair (11 still failing), the input pair (10), the buffers (12) or the equalizer (12) changed little. This rejected the first reading, in which the NMOS pair alone started the wrong decision.
   4. Clearing both outputs to VSS gave 0 of 30 and was kept. It costs switched charge, as the entry on the output clears records.
   5. The equalizer kept beside the clears also gave 0 of 30, but switched 18.36 fF a cycle at the fast corner against 17.04 fF without it.

   Attempts 1, 2 and 5 ran on copies of the comparator that were not kept.

Comparator charge of the output clears
   Clearing the outputs to VSS raised the steady switched charge at the fast corner from 15.55 to 17.04 fF a cycle (comparator bench, schematic, commit 7357401). With the clear gates driven from an ideal copy of clkb the same circuit switched 15.24 fF, so the second gate on clkb accounts for the whole rise, since two clears replace one equalizer. The keyed-off current at the fast corner rose from 4.47 to 4.93 uA, against the stretch limit of 5 uA (standby bench, commit 7357401), and the detector's reference now runs at half its current to keep a margin (entry on the flag threshold). With the comparator benches' REF source raised to the reference's 2.7 Mohm, the charge is 15.66 to 17.05 fF a cycle at 5.25 V over every corner and temperature (comparator bench, commit 59358c2). The row ``comparator_charge`` keeps the case, and it is open. The attempts, on copies that were not kept:

   1. A tail limit of L 8 um brought the charge to 16.33 fF and L 12 um to 15.51 fF, because the tail nodes no longer reach VDD before reset. Both still decided every low-input sample right. At 2.7 V, slow, -40 C, OK then switched 10.6 and 12.1 ns after the clock edge, against 8.3 ns with L 4 um and 6.3 ns with the equalizer, so the latch was still switching as the clock fell. At fast, -40 C, L 12 um switched 15.87 fF.
   2. Clock inverters of L 1.5, 3 and 4 um switched 17.16, 17.47 and 17.99 fF, and an inverter PMOS of L 0.5 or 1 um with its NMOS at 2 um gave 18.21 and 17.21 fF.
   3. Keeping the equalizer beside the clears switched 18.36 fF (attempt 5 of the entry above).

Comparator nodes beyond the rails
   At 5.25 V the precharged comparator nodes overshoot VDD and the StrongARM outputs undershoot VSS on the clock edges, because the 1 ns clock edge couples through the gate overlap of the clocked devices into nodes that nothing holds at that moment. The row ``comparator_gate_stress`` keeps the case. The first four attempts left it open:

   1. Moving the clocked precharge device next to its node brought set_n from 5.67 to 5.66 V (before the comparator had estimated wiring).
   2. Adding the estimated wiring (0.5 fF on each inner node, 1 fF on OK) damped every node, and the worst excursion fell from 5.69 to 5.65 V (slow, 105 C). It raised the steady switched charge at the fast corner from 13.3 to 15.6 fF a cycle and the keyed-off current from 3.84 to 4.47 uA.
   3. A clock inverter of L 0.5 um in place of 2 um held clkb at the rail, but the worst node moved to out_pk and set_n at 5.61 V and the crowbar raised the steady charge to 18 to 22 fF a cycle. It was taken back.
   4. Clearing the outputs to VSS, which mended the low-input decisions, brought the worst figure from 5.75 to 5.61 V (slow, 105 C). The worst devices are now xlatch_set, xlatch_reset and xclear_pk (``signoff sim signoff/sablo.toml comparator --corner tt,slow,fast``, commit 7357401, and again at commit 59358c2 with REF through 2.7 Mohm, 5.56 to 5.61 V).

   The device rating outranks the plan's switched-charge budget and the stretch row ``idd_disabled``, so the later attempts were free to spend charge. Probes of copies of the sign-off decks showed three sources. clkb reached 5.61 V through the L 2 um clock PMOS. The precharged set_n and reset_n reached 5.60 V, about 0.2 V from the precharge device's channel charge at turn-off and 0.13 V from the outputs' common-mode rise, while the pull-down gates on the outputs sat 0.1 V under VSS. The latch nodes ok_hold and ok_n reached 5.58 V when the latch flipped, coupled from the node that rose. The attempts, at 5.25 V, worst of fast and slow at 105 C, on the split input pair with the former 0.41 pF loads:

   5. A clock PMOS of L 0.5 um alone held clkb at 5.33 V, and set_n still reached 5.596 V. The charge rose by 1.15 fF a cycle.
   6. The precharge gates on a second clock inverter switched 26.0 fF a cycle, and set_n still reached 5.59 V.
   7. NMOS shields with their gates on VDD between set_n or reset_n and the pull-downs, and PMOS guards with their gates on VSS between the latch pull-ups and the latch nodes, gave 5.425 V on the latch nodes. With 4.5 fF on each latch node the figure was 5.39 V, but at slow, 2.7 V, -40 C the latch never flipped (23 wrong decisions).
   8. The hold NMOS at L 8 um in place of the capacitors let ok_n rise to 5.64 V.
   9. Pull-ups and guards of W 0.84 um with 4.5 fF and the hold NMOS at L 3 um gave 5.45 V, with a clock-to-flag delay of 9.9 ns at slow, 2.7 V. With 12.5 fF it gave 5.39 V and 12.2 ns.
   10. The same with the hold and keep NMOS at L 2 um and 4.5 fF gave 5.357 to 5.390 V at tt, slow and fast, -40, 27 and 105 C, with every decision right and a delay of 10.2 ns at slow, 2.7 V. This was kept.

   The shields keep set_low and reset_low at least one threshold under VDD, so the overshoot of a precharged node never faces an output under VSS across one oxide. The guards keep the pull-ups' drains at least one threshold over VSS, so the same overshoot never faces a latch node at VSS. The capacitors on the latch nodes switch only when OK changes, so they add no charge while the decision holds. The short clock PMOS and the new devices raise the steady charge at the fast corner from 17.9 to 20.85 fF a cycle (comparator bench, schematic, with the former 0.41 pF loads), and the keyed-off current goes over the stretch limit (entry *Keyed-off current over the stretch limit*). Attempts 5 to 9 ran on copies of the comparator that were not kept. Side trials of a clock PMOS of L 1 um (clkb at 5.42 V), a clock NMOS of L 1 um (outputs at -0.15 V) and a tail limit of L 6 um (3 wrong decisions at slow, 2.7 V) were not kept either.

Measurement of a differential voltage inside ``.meas``
   ngspice does not accept ``v(outp,outn)`` as a ``.meas`` vector in a control block, and every measure on it failed. The benches form ``vdiff`` with ``let`` and measure that.

Model clipped at the crowbar current
   The model read VCORE from an operating point at the trip point, where both pairs conduct and the header carries up to 30.5 mA (fast, -40 C). Its describing-function solution exceeded that VCORE, so it printed the clip, 4.93 V against 5.24 V on the transistors. The core sweep now also records the supply current, and VCORE is read on the header's load line at the supply current averaged over the solved cycle (5.12 V there, 2.2% from the transistors).

Tank nodes below VSS at the off edge
   The header's gate driver opened the 400 um switch in about 1 ns, so VCORE collapsed while the tank still rang with a 10 ns envelope, and OUTP and OUTN fell to -0.55 V at 5.25 V. The driver's pull-up now reaches GATE through about 48 kohm of poly, which opens the header over about 40 ns at every supply. The carrier then shrinks with VCORE and the worst node is -0.16 V (slow, 5.25 V, -40 C). A 10 kohm pull-up left -0.39 V and 20 kohm -0.29 V at that point. The flag fall grew by about 15 ns.

Flag threshold read low on a VDD/2 bench
   The detector bench centred its carrier on VDD/2, while the core's trip point is 1.21 to 1.26 V at 2.7 V and 2.48 to 2.54 V at 5.25 V. Centred on the trip point, the smallest amplitude that raises the flag is 0.94 to 0.98 V at 2.7 V and 1.42 to 1.50 V at 5.25 V, against 0.68 to 1.28 V before. The sf process at 5.25 V and 105 C needs 1.74 V, which still lies under the 1.8 V limit.

Tank array 5% high after extraction
   Extraction added 0.31 pF across the array at code 2, mostly metal4 over the metal3 plates of the fixed capacitors, and the drawn core added about 40 fF more. The fixed pieces went from 25.61 to 24.69 um a side, which brings code 2 back to 300.1 MHz at tt on the extracted core, header and tank (299.9 MHz since the start-up bench steps at 50 ps).

Header pull-up drawn in pieces
   The 43 um pull-up resistor was drawn as five 8.6 um pieces, and each extra pair of heads adds resistance in the kit's model, so five pieces give about 48 kohm at tt where one piece gives 44 kohm. The schematic now lists the five pieces as drawn.

Layout slips caught by LVS and DRC
   A resistor marker drawn 0.16 um longer than the body extracted as l = 1.66 um against 1.5 um, so every marker is now drawn from contact edge to contact edge. Implant boxes built before the corners of a mirrored row were sorted shrank into slivers (nsdm.2 and psdm.2) and turned two bias pieces into plain poly. Overlapping via stacks where a source bus met a supply trunk broke via.1a and via.2. A TRIM1 hold plate whose VSS strap stopped 0.2 um short floated in LVS.

Flag threshold against the comparator offset
   A carrier of 1.8 V, the smallest that the specification allows, must raise the flag whatever the comparator's offset. With 40 mV sigma on PK, three sigma costs 0.24 V of differential amplitude, so the project's row ``flag_threshold`` holds the smallest amplitude that raises the flag to 1.56 V. With REF taken from one NMOS replica, the sign-off corners needed at most 1.50 V (slow, 5.25 V, 105 C), but the sf crossing at 5.25 V needed 1.72 V at -40 C and 1.75 V at 105 C.

   A copy of the detector bench with sense sources on the diodes shows the cause at 5.25 V and 105 C (commit 699830a). The core's trip point, on which the carrier is centred, is 2.41 V at sf against 2.53 V at tt, because sf pairs a fast NMOS with a slow PMOS. The replica and the tank diodes are all NMOS and lose the same 0.10 V of drop at sf, so an idle PK stays at 1.57 V (1.59 V at tt) while REF rises from 2.11 to 2.21 V. VTH stays at 3.15 V, so the node peak must climb 0.74 V above the trip point at sf against 0.62 V at tt. At the flag the diodes conduct in pulses of 45 uA peak against 5.3 uA on average (40 and 5.1 uA at tt), which adds 0.12 to 0.13 V of drop at both corners. The skew therefore reaches the threshold only through the trip point. A denser replica would trade the flag threshold against the idle margin about one for one, as the note "Idle detector margin of 0.2 V" found.

   REF is now the mean of two replicas fed from VTH, an NMOS diode and a wide PMOS diode, each into 12.5 Mohm of xhigh poly tapped at nine tenths. At sf the NMOS drop falls and the PMOS drop rises by about 0.1 V each, so REF falls with the trip point. The PMOS has no body effect, and at tt its drop lies 0.05 to 0.22 V under the NMOS drop at 2.7 V and 0.25 to 0.42 V under it at 5.25 V (operating points of the replica devices alone, -40 to 105 C). The tenth lost at the taps makes up for that at 2.7 V, where the idle margin is tight, and lowers REF at 5.25 V, where the flag threshold is tight. The NMOS replica is 1/32 of a tank diode at the same density, and the two branches draw at most 0.45 uA from VTH (fast, 5.25 V, 105 C). The reference needs 4,450 um of 0.35 um xhigh poly, where the single replica used 3,200 um of high poly.

   The attempts:

   1. A tap at 96% of the single replica resistor lowered REF in proportion to VDD. The sf crossing at 5.25 V came to 1.52 and 1.54 V, but every process at 5.25 V moved alike (slow 1.30 V) and the idle margin at 2.7 V fell to 0.24 V at slow, 105 C, and to 0.15 V at fs, 105 C (detector bench at sf, fs and slow, on an uncommitted change to commit 699830a). It was not kept, because it does not follow the skew.
   2. The mixed reference above was kept. The smallest amplitude that raises the flag is now 0.87 to 1.48 V at the sign-off corners (worst slow, 5.25 V, 105 C), 1.30 and 1.48 V at sf, 5.25 V, and 1.23 and 1.39 V at fs, 5.25 V. An idle PK sits at least 0.27 V below REF at 2.7 V at every corner and crossing, where fs at 105 C gave 0.18 V before (detector bench, schematic detector with extracted core and header, commit adf4251).

      In the keying bench no bit is in error at tt, slow and fast at -40 and 105 C, nor in 10 mismatch samples at tt. The flag rises within 68.3 ns (slow, 105 C, against 67.0 ns before) and falls within 123.3 ns (slow, -40 C, against 117.3 ns), and the keyed-off current is 4.54 uA at fast (against 4.47 uA). While the carrier is off at 2.7 V, slow, -40 C, REF now sits at 0.58 V against 0.62 V. With the planted replica fault the flag needs 1.65 V at slow and 1.60 V at tt, both at 5.25 V and 105 C, so ``flag_threshold`` still catches it (keying and standby benches at commit adf4251, the fault on a patched copy of the commit that records this entry).

   3. The comparator's output clears (entry "Comparator decisions with both inputs low") then raised the keyed-off current to 4.998 uA at fast, against the 5 uA limit. Each reference branch now runs at half its current, with the replicas at half width and the resistors at twice their value on xhigh poly (about 2 kohm a square). Every node keeps its voltage except the narrow NMOS replica, whose drop sits about 20 mV higher, so REF rises by about 13 mV. The flag now needs 0.90 to 1.49 V at the sign-off corners (worst slow, 5.25 V, 105 C), 1.35 and 1.51 V at sf, 5.25 V, and 1.24 and 1.39 V at fs, 5.25 V. An idle PK sits at least 0.28 V below REF at 2.7 V, the branches draw at most 0.45 uA from VTH, and the keyed-off current is 4.64 uA at fast. REF sits at 0.60 V at 2.7 V, slow, -40 C, and its source resistance is 2.7 Mohm at tt. This was kept (detector bench at tt, slow and fast and at sf and fs, 2.7 and 5.25 V, -40 and 105 C, standby bench at fast, schematic detector and comparator with extracted core and header, on the cells of commit 59358c2).

Flag pulse during power-up
   While VDD ramps from 0 V with DATA low, OK pulses high once at tt (18 ns at VDD 1.17 V with a 10 us ramp, 84 ns at 1.43 V with a 1 us ramp) and at fast (159 ns at 0.80 V with a 10 us ramp, 86 ns at 1.11 V with a 1 us ramp), and stays low at slow (``make datasheet-runs``, power-up bench, extracted core, header and tank, commit b098c97 with the output clears and the two-replica reference). Before those changes the pulses were 49 and 103 ns at tt and 158 ns and two of 80 ns in all at fast (commit d2ea0ad). The SR latch has no power-up reset, and the comparator clears it only once the clock and supply are large enough to run the StrongARM. After the ramp OK follows DATA. It is not mended, and the datasheet tells you to ignore OK until VDD has been within its range for 1 us.

Trim range under the capacitor spread
   Codes 0 to 3 span 13.1 to 13.2 MHz (4.4% at tt) at every corner, while code 2 lies at 285.5 MHz at slow (cap high) and 316.4 MHz at fast (cap low), so no code brings the slow or fast corner to 300 MHz (``make sweeps`` of 2026-12-25 at bcec441 and 7e23d5c, extracted core, header and tank). The specification bounds no frequency, so the range is recorded and was not changed.

Model frequency from a singular operating point
   The model's AC run of the tank with the biased core fed the common mode through two 100 uH chokes, which with the transformer primary close a loop of inductors at DC. Its operating point was singular, so ngspice fell back to a transient operating point, which took about 4 minutes a run and left the core off its balanced point: at tt, 27 C the model gave 304.85 MHz against 299.92 MHz on the transistors, and the model frequency stepped unevenly with the trim code (from +0.3 to -8.7 MHz a step). Each choke now has 1 ohm in series, which opens the loop at DC and leaves the tank alone with the same resonance and loss. The model now gives 299.52 MHz at tt, 27 C (error 0.13%), with the same amplitude, and a model run takes under a minute (``signoff sim signoff/sablo.toml model --corner tt``, extracted core, header and tank, on the changes committed as bcec441).

Flag high with an open primary
   With the transformer primary open (1 Gohm in its place), tt, 3.3 V, the core latched with OUTP at 2.86 V and OUTN at 0.36 V. PK, charged by both tank diodes, followed the high node to 1.76 V against REF at 1.03 V, so OK stayed high over the whole DATA-high bit while nothing crossed the barrier. The ``link_fault`` bench gives ``ok_high_max_v`` of 3.30 V on the cells of commit 6f6c44f. Each node now charges its own hold (PKP, PKN), and the comparator's PK side is two input devices in parallel, one on each hold, so the lower peak sets the branch current. A latched core leaves one hold at VSS, and OK stays low. Coupling capacitors in front of the diodes were not used, because they pass the 1.2 to 2.5 V common-mode step of every keying edge as if it were carrier.

   Each diode now carries the pulse current that two shared before, so the split alone raised the smallest amplitude that raises the flag from 1.45 to 1.65 V at tt, 5.25 V, 105 C (detector bench, the first cut with VTH through 1 kohm). The attempts, with the reference of the next entry:

   1. 0.4 pF holds, taps at 10%, the VTH follower of W 0.5 um and a mirror of 3: 1.655 V at tt, 5.25 V, 105 C.
   2. Holds of 0.6 pF: 1.624 to 1.657 V at 5.25 V, 105 C, 15 mV better.
   3. The follower at W 2 um and taps at 16%: 1.364 to 1.457 V at 5.25 V, but the idle margin at fs, -40 C, 2.7 V fell to 0.258 V, because the copy diode starved.
   4. A mirror of 4 with 0.4 pF holds: the fs margin came back to 0.271 V, but slow, 5.25 V, 105 C rose to 1.524 V.
   5. A mirror of 4 with 0.6 pF holds and diodes of W 32 um, which keep the density of the shared pair: 0.930 to 1.499 V at the sign-off corners, 1.236 and 1.487 V at sf and 1.189 and 1.414 V at fs, 5.25 V, and an idle margin of at least 0.271 V at 2.7 V (detector bench, schematic detector and comparator with extracted core and header, on the cells of commit 620cd9a). This was kept.

   With the primary open or shorted, OK stays under 0.4 mV at tt, slow and fast, -40 and 105 C (``link_fault`` bench, same cells). The 120 ns droop of the larger holds lengthens the flag fall from 122 to 157 ns at slow, -40 C (keying bench, same cells).

Reference loading VTH
   The replica diodes drew 0.09 to 0.45 uA from VTH. Fed through 1.26 Mohm (a 0.6 VDD divider of a few microamperes) at ff, 105 C, the idle margin fell from 0.50 to 0.12 V and the flag fired at 0.45 V of amplitude, while a divider stiff enough for the benches' 1 kohm would draw 1.26 mA that no figure counted. An NMOS follower with its gate on VTH now makes the NMOS half from VDD. Its drain current is mirrored four times into VCOPY and returned through an NMOS diode that shares the follower's source, so VCOPY copies VTH within about 0.1 V and feeds the PMOS replica from VDD. A native NMOS follower feeding the PMOS diode was tried first, on operating points only. It lost about half of the PMOS half's tracking of the N to P skew, and its own drop added 0.3 to 0.5 V, so it was not kept. A PMOS follower on VTH gives VTH plus its drop, the wrong sign for that tracking. VTH now draws under 1 pA, every bench feeds it through 1 Mohm, and the reference draws 0.10 to 0.47 uA from VDD.

Keyed-off current over the stretch limit
   The comparator changes that keep every oxide within 5.5 V raise its switched charge, and the reference now draws from VDD. The keyed-off current at fast, 5.25 V, 105 C is 5.88 uA against the stretch limit of 5 uA (standby bench, on the cells of commit 620cd9a), and 6.05 uA once the latch pull-ups were widened for the sf crossing (sign-off run of commit dccd18e). The rating and a VTH that drives gates only come first, so the stretch row is printed as it stands and listed in ``signoff/pending``.

Core and header without the HV N-tip implant
   Read with gdstk, the GDS of ``sablo_core`` had 70 um2 and ``sablo_header`` 2 um2 of 5 V NMOS gate outside hvntm (125/20), while the tank's trim rows had it. Magic generates hvntm when it writes a GDS and ignores it when it reads one, so DRC and LVS passed a layout that could not be made as drawn. hvntm is now drawn 0.185 um around every 5 V NMOS diffusion, kept off p+ diffusion, as Magic draws it. ``layout/check_implants.py`` (``make implants``, run by ``make test``) reads each drawn GDS and fails on a gate outside hvi or an NMOS gate outside hvntm.

Straps under their currents
   At ff, 5.25 V, -40 C the core draws 12.3 mA and each NMOS of the pair 6.1 mA on average. Its drain strips were 0.32 um of metal1 with five via1 cuts, against 1.60 mA/um, the PDK's 2.8 mA/um derated to 105 C. The 3 um metal4 tank lanes carried 41 mA rms at ss, -40 C against 8.49 mA/um. The strips, drain bands, drain track, header strips and lanes were widened from the currents that the start-up bench now prints (*Current density of the drawn cells*). The first sizing estimated the gate and trim-unit currents at 2.5 and 6.6 mA rms and drew 2 via2 cuts on each gate landing, and 4 cuts and 1.0 um of metal2 on the 2x trim run. The printed currents, 1.56 and 3.61 mA rms, still exceed those, so each gate bus is 1.0 um wide under a landing of 6 cuts, and the 2x riser lands on 60 cuts beside it, 1.34 um from the TRIM1 hold's capacitor plate, since a first pad failed that spacing rule in DRC. The 2x and 1x runs are 2.5 and 1.5 um wide.

Ballast estimated 60 K above the die
   Each ballast side dissipates about 4 mW at 5.25 V, fast (7.7 mA rms), which two 5.73 by 1.5 um pieces took in 17 um2 of poly, an estimated 60 K over the die through the field oxide. Each side is now four pieces of 5.73 by 4.29 um in parallel, 98 um2 in all, at the same 79 ohm, because one piece of 5.73 um width is 72.8 ohm of heads and 56.6 ohm a micron of body at tt. The estimated rise is 12 K. The amplitude is 3.053 V at tt and 2.244 V at slow, 105 C, and the peak abs(Vgs) 5.265 V at fast, -40 C (start-up bench on the extracted cells of commit 0d76931), against 3.06, 2.25 and 5.26 V before.

Comparator latch at sf, -40 C, 2.7 V
   At the sf crossing, at -40 C and 2.7 V, the comparator bench made 12 wrong decisions of 40 and drew 169.6 fF a cycle, against about 15 fF at the other crossings (``make crossings``, on the cells of commit 2b37851). The StrongARM decided right, and set_n and reset_n never overlapped. The slow PMOS pull-up of the SR latch, W 0.84 um in series with its guard, lifted its latch node against the fast NMOS keeper only to about 1.2 V before the clock fell, so the latch fell back every cycle and the OK inverter drew crowbar current on the way. The pull-ups and guards are now W 1.26 um. The attempts, on copies of the sign-off decks:

   1. NMOS sinks gated from the StrongARM outputs, pulling the other latch node down, mended sf but made 3 wrong decisions at slow, 2.7 V, 105 C, because their gate load slowed the decision, and switched 22.69 fF a cycle at fast.
   2. The same sinks with their sources on the other output made 5 wrong decisions over three points.
   3. Pull-ups and guards of W 1.68 um decided right at sf, slow and fast, with an oxide stress of 5.410 V and 22.08 fF a cycle.
   4. W 1.26 um decided right at all 12 sign-off points and all 16 crossing points, with an oxide stress of at most 5.403 V (ss with res and cap low, 105 C) and 21.47 fF a cycle at fast, 5.25 V, 105 C. This was kept.
   5. W 1.05 um also passed sf and slow, 2.7 V, 105 C, so W 0.84 um was at the edge and W 1.26 um leaves one step of margin.

   The comparator bench judges some decisions whose input steps 2.5 ns into the evaluation. At slow, 2.7 V, 105 C the StrongARM resolves 5 to 6 ns after the clock edge, so attempts 1 and 2, which loaded its outputs, failed there first. The bench was left as it is, since it asks the comparator to decide before its input moves. The case is kept as the studies row ``comparator_decisions_crossings``.

Comparator slow once its wiring was drawn
   The schematic carried 0.5 fF of estimated wiring on each node. Drawn, the StrongARM outputs carry about 6 fF, its drains 4.7 fF, clkb and CLK 6.5 fF and ok_n 10 fF (Magic, capacitance only). With the tail limiter at L 4 um and the clock inverter's NMOS at L 2 um the drawn comparator could not decide at slow, 2.7 V before the comparator bench moves its input 2.5 ns into the evaluation. The schematic with 1 fF on every node already made 3 wrong decisions at slow, -40 C, 2.7 V. The attempts, each on the drawn cell:

   1. Limiter at L 2 um: 13 and 12 wrong decisions at slow, 2.7 V, -40 and 105 C.
   2. Limiter at L 1 um: one wrong decision at each temperature.
   3. Limiter at L 0.5 um with the clock NMOS at L 2 um: one wrong decision at 105 C, because clkb fell 1.2 ns late.
   4. Latch-node capacitors shrunk to 0.8 um: no help.
   5. Limiter at L 0.5 um and clock NMOS at L 1.5 um: no wrong decision at the three sign-off corners or the 16 crossing points, with an oxide stress of at most 5.454 V. This was kept.

   The limiter now barely caps the tail current, and the switched charge rose to 37 to 48 fF a cycle (``comparator_charge``, pending).

Comparator halves loaded unequally
   The first drawing had one PMOS row, one NMOS row and a nine-track gate channel with metal3 risers, 30 by 21 um. Its outputs carried 7.8 fF and clkb 11.1 fF, and at tt, -40 C, 2.7 V the outputs reached only 0.7 V in 9 ns and never regenerated. A compact second drawing made 5 wrong decisions at every corner: out_pk carried 6.48 fF against 6.09 fF on out_ref, and clkb coupled 0.80 fF into one half and 0.34 fF into the other. Adding 0.4 fF to one output of the schematic reproduced the 5 errors. Every strip and finger now sits on a 0.395 um lattice, the PK and REF halves are mirror images about x = 0, the clock inverter is kept away from the output stubs and CLK is fed up the axis. VDD shield tracks then left the drains 0.22 fF apart, an offset of -14 to -17 mV at 5.25 V, about 7 mV for each 0.2 fF, so metal on the drain_ref and out_ref tracks is trimmed (``BALANCED`` in the layout script) to an offset within 1.5 mV. Any route near the StrongARM must have this trim checked again on the extracted cell.

Detector capacitor landings too close to the plates
   The metal3 landings under the metal4 tabs of the peak holds and of the REF capacitor sat within 1.2 to 1.34 um of the capacitors' bottom plates, which Magic (capm.11, met3.3d) and the KLayout deck (capm.2b_a, m3.3cd) refused. The PK risers moved out one pitch and the REF landing 0.8 um up. The copy transistor ``xmc``, 0.5 um wide, has no room for a contacted strip in the common row, so it is drawn on its own.

Replica slip no longer reaches the flag
   The planted fault that entered the reference follower at the tank diodes' size was a schematic edit caught by ``flag_threshold``. Once the detector is drawn, every whole-circuit bench simulates its extracted netlist, so a schematic edit alone never reaches the flag and LVS finds it instead. The fault stays as an LVS case of the drawn cells, and the sign-off run plants a droop resistor piece typed as 4.9285 um in place of 49.285 um in both the layout script and the schematic, which raised the flag threshold to 2.10 V at slow, 5.25 V, 105 C against at most 1.56 V (detector bench on a patched copy). A tap moved from four pieces to two in both views was tried first and drew a reference that LVS refused, because the drawing joins its pieces by their index.

Primary pads on the floorplan's edge
   The first floorplan ran the OUTP and OUTN trunks to pads on the top edge, about 75 um of 6 um metal4. At 44 mA rms that is about 0.6 ohm a side in the circulating path, roughly a tenth of the tank loss at slow, 5.25 V. The pads sit on the tops of the tank's lanes instead, and the long routes are the detector's taps, which carry only the diode pulses.
