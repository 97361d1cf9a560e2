Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working by reading and hand calculation. A second review of the plan, also by reading only, added two cases (R1 and R2 below). Each case is listed with the test or run that covers it. Where that test is not built yet, the entry says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A node ``.ic`` of 30 uV across the primary at every start-up. The 45 nH primary shorts the two nodes at DC, so the operating point puts about 150 kA in the inductor.
     - high
     - A seed source in series with the primary holds 30 uV while DATA is low and steps to 0 V as DATA rises. No node ``.ic`` touches the tank.
     - ``startup`` post measurement, which fails unless the tank differential at the enable edge is 30 uV within 1 uV and the primary current at t = 0 is at most 1 uA. Unit tests of the measurement module.
   * - 2
     - Keying at the slow corner. After a 500 ns off bit the symmetric tank restarts from rounding noise, so the flag rise reads about 265 ns and schematic and extraction disagree.
     - high
     - The same seed source acts at every rising DATA edge of every bench.
     - ``keying`` post measurement, which checks the seed at every on edge (rows ``flag_latency_on`` and ``function`` at the slow corner). A unit test feeds a keying record with an unseeded on edge and expects a failure.
   * - 3
     - Gate stress at 5.25 V, ff, -40 C. A hard-switching pair drives the tank like a bridge, each node swings to about 5.7 V, and the header cannot hold it.
     - high
     - A kit poly ballast resistor between the joined drains and the tank node on each side (about 79 ohm).
     - Rows ``vgs_peak`` (every corner and temperature), ``amplitude_typical`` and ``model_agreement``. The model sweeps the pair past plus and minus 1.3 VDD.
   * - 4
     - A set trim unit whose switch terminals float on MIM capacitors loses overdrive at 2.7 V and adds loss.
     - medium
     - Each unit is a series switch with a pull-down on each inner node, all gated by its bit, so a set switch sees the full VDD. A cleared unit's inner nodes are biased from their own tank node (see R1).
     - ``tank`` bench at the slow corner at 2.7 and 5.25 V (``make tank``), row ``pushing``.
   * - 5
     - Standby current at 5.25 V, 105 C, ff. The replica branch draws from VTH, and VTH current was not counted.
     - low
     - The replica runs at the tank diodes' current density at one N-th of their current, and supply current is VDD plus VTH.
     - ``standby.idd_ua`` (stretch row ``idd_disabled``), which adds the VTH current.
   * - 6
     - The comparator's switched charge differed by a factor of 120 between the enabled and keyed-off budgets.
     - medium
     - One figure, at most 15 fF x VDD per cycle, in both budgets.
     - ``comparator`` bench, figures ``charge_steady_ff`` and ``charge_per_cycle_ff`` (``make comparator``). The steady figure was 15.6 fF at the fast corner and is 17.05 fF since the comparator's output clears (commit 59358c2), over the budget, and stands in ``signoff/pending``.
   * - 7
     - A threshold at 0.65 VDD needs 1.9 V of amplitude at 5.25 V, more than the 1.8 V limit.
     - low
     - VTH is 0.6 VDD.
     - ``detector`` bench, figure ``flag_amplitude_v`` at 2.7 and 5.25 V (``make detector``).
   * - 8
     - Start-up at the slow corner with cap high had only 1.4 times gm margin.
     - medium
     - The pair gm budget is at least 7.5 mS at the slow trip point.
     - Row ``startup_time`` at the slow corner, both temperatures.
   * - 9
     - PK reaches about 3.4 V at the fast corner, outside the stated input range of the comparator.
     - low
     - Input range 0.2 to 3.5 V. The PMOS-input StrongARM keeps source-gate drive on the REF side.
     - Row ``function`` at the fast corner. ``comparator`` bench.
   * - 10
     - CPU time of the sign-off run, counted as 58 runs.
     - low
     - Runs with the same corner, conditions and sample are shared.
     - The CI log prints each configuration's wall time.
   * - R1
     - A cleared trim unit biased from a fixed divider is kicked up by the tank's common-mode step at the enable edge and recovers in about 1 us, so at 5.25 V the carrier would peak near 7.9 V against its grounded switch gate. No figure measured the trim devices.
     - high
     - Each inner node is tied to its own tank node through a poly resistor across its MIM capacitor, so it follows the node and the switch gate stays within the device rating.
     - Own row ``trim_vgs_peak`` (``startup.trim_vgs_peak_v``) at 5.25 V, at -40, 27 and 105 C, at trim codes 0 and 2, every corner.
   * - R2
     - Data edges fall every 500 ns, exactly 25 clock periods, so every edge of a run meets the same clock phase and the flag latency can read up to one period short.
     - medium
     - Each edge's latency is the larger of the measured one and the detector crossing time plus one full clock period plus the measured clock-to-flag delay, which is the latency at the worst clock phase.
     - Rows ``flag_latency_on`` and ``flag_latency_off``. Unit tests of the measurement module.

Review of the first circuit
---------------------------

The first circuit was reviewed after it met every row on the schematic, by reading its cells, benches and model and by short schematic runs. Each case below was mended without easing a limit, and each is kept as a row, a test or a recorded run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - ``model`` at fast, -40 C. The model read VCORE at the trip point, where the header carries the 30.5 mA crowbar current, so its figure was the clip (4.93 V against 5.24 V on the transistors, 5.9%).
     - medium
     - The core sweep also records the supply current, which gives the header's load line. VCORE is read on that line at the supply current averaged over the solved cycle, and the unclipped figure is printed beside the clipped one (``unclipped_amplitude_v``, ``cycle_vcore_v``).
     - Row ``model_agreement`` at -40, 27 and 105 C at every corner. Unit tests ``test_clip_reads_header_at_cycle_current`` (10 mA cycle and 30 mA crowbar behind 10 ohm must clip at 3.2 V, not 2.9 V), ``test_cycle_current_is_the_mean_over_the_cycle`` and ``test_bad_core_supply_in_sweep_fails``.
   * - C2
     - ``comparator`` at slow, 5.25 V, 105 C. The stress figure took each node against the rails (5.65 V), while gate to drain of ``xreset_down`` and ``xset_down`` reaches 5.75 V at the first decision.
     - medium
     - The bench lists every comparator device by its gate, drain, source and body, and takes the largest abs(Vgs), abs(Vgd) or abs(Vgb) over the whole run. It read 5.75 V on ``xreset_down``, and reads 5.61 V since the output clears (commit 59358c2).
     - Own row ``comparator_gate_stress``, still open in ``signoff/pending`` with its four recorded attempts.
   * - C3
     - Every off edge at 5.25 V. The header opened in 1 ns, VCORE fell under the ringing tank, and OUTP and OUTN fell to -0.55 V (tt, -40 C), forward-biasing the n+ junctions on the tank nodes.
     - high
     - The header's pull-up drives GATE through about 48 kohm of poly, so the header opens over about 40 ns at every supply and VCORE and the carrier shrink together. The worst node is -0.16 V (slow, 5.25 V, -40 C).
     - Own rows ``tank_node_low`` (start-up bench, 5.25 V, -40, 27 and 105 C) and ``tank_node_low_keying`` (every keying edge at the corner's supply, -40 and 105 C), at least -0.3 V, every corner.
   * - C4
     - Every on edge draws 25 to 33 mA for 20 ns from an ideal VDD, and no bench had a supply impedance.
     - medium
     - The start-up and keying benches take a package model (``package_nh``, ``package_ohm``) and an optional chip decoupling capacitor (``decoupling_pf``), all zero unless a run sets them, and print ``idd_peak_ma``, ``idd_start_ma`` and ``vdd_droop_mv``. With 1 nH and 0.5 ohm and no decoupling every row holds, so the IP contains none and needs none of its own.
     - ``make supply`` (slow and fast, -40 and 105 C), recorded in ``doc/verification.rst``.
   * - C5
     - The detector bench centred its carrier on VDD/2, where the core's trip point is 1.21 V at 2.7 V and 2.51 V at 5.25 V, and the comparator bench loaded PK with 0.8 pF where the detector has 0.41 pF. Three block benches named the kit by an absolute path.
     - low
     - The detector bench finds the trip point with the header and core in the same deck and centres the carrier there. The comparator bench loads PK and REF with the detector's hold capacitors and droop resistors. No bench names the kit, since the sign-off command supplies the models.
     - ``make detector`` and ``make comparator``, recorded in ``doc/verification.rst``.

Review of the drawn core
------------------------

The circuit with its core, header and tank drawn and extracted was reviewed after it met every row of the specification, by reading its cells, layout script, benches, model and documents, by short runs of copies of its decks at one corner, and by reading the GDS. Each case below was mended without easing a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``comparator`` at every corner, 5.25 V. ``xlatch_set``, ``xlatch_reset`` and ``xclear_pk`` saw 5.56 to 5.61 V across their gate oxide, because the clock edge and the latch flips couple the precharged and latch nodes over VDD and the outputs under VSS.
     - high
     - A short clock PMOS holds clkb at the rail. NMOS shields with their gates on VDD keep the precharged nodes' overshoot off the pull-downs, PMOS guards with their gates on VSS keep it off the latch nodes, and 4.5 fF loads each latch node. The switched charge and the stretch row ``idd_disabled`` give way, and are printed as they stand.
     - Own row ``comparator_gate_stress`` at tt, slow and fast, -40, 27 and 105 C, 5.25 V. ``comparator_charge`` and ``idd_disabled_stretch`` in ``signoff/pending``.
   * - D2
     - Open transformer primary, tt, 3.3 V. The core latched with OUTP at 2.86 V and OUTN at 0.36 V, PK followed the high node, and OK stayed high over the whole DATA-high bit with no carrier.
     - high
     - Each tank node charges its own hold through its own diode, sized for the pulse current it then carries alone, and the comparator's PK side is one input device on each hold, so the lower peak decides. No coupling capacitor feeds the diodes, because it would pass the common-mode step of every keying edge.
     - Own row ``flag_link_fault`` (``link_fault`` bench, primary open and shorted, -40 and 105 C, every corner). Own row ``comparator_decisions``, with one input at VSS and the other high. The shorted secondary, which OK cannot see, is a datasheet run (``make datasheet-runs``).
   * - D3
     - VTH through 1.26 Mohm at ff, 105 C. The replicas drew 0.09 to 0.45 uA from VTH, so the idle margin fell from 0.50 to 0.12 V and the flag fired at 0.45 V of amplitude.
     - high
     - An NMOS follower on VTH, fed from VDD, makes the NMOS half of REF, and a mirror copies VTH onto a node that feeds the PMOS half from VDD, so VTH drives gates only. Every bench feeds VTH through 1 Mohm, and the pin tables give that source resistance.
     - Own rows ``vth_current``, ``detector_idle_margin`` and ``flag_threshold`` at every corner. ``make crossings`` runs the detector at sf and fs.
   * - D4
     - GDS of ``sablo_core`` and ``sablo_header``. No HV N-tip implant over 70 um2 and 2 um2 of 5 V NMOS gate, which DRC and LVS cannot see, because Magic makes hvntm when it writes a GDS and ignores it when it reads one.
     - high
     - hvntm is drawn around every 5 V NMOS as Magic draws it.
     - ``make implants`` (``layout/check_implants.py``, run by ``make test``) on every drawn cell, with unit tests on cells drawn with and without the markers. ``implant_check`` in ``signoff/pending``, whose reason starts with 'tool:'.
   * - D5
     - Currents at ff, 5.25 V. The NMOS drain strips ran about 1.75 mA/um of metal1 against 2.8 mA/um at 90 C before derating, the tank lanes 12.6 to 13.7 mA/um against 14.9 mA/um rms, and each ballast burned 4 mW in 17 um2 of poly. Nothing stated or checked it.
     - medium
     - The start-up bench prints the average, rms and peak current of each core, header, ballast and tank path. Every strap, via array and lane is sized from them against the PDK's figures derated to 105 C by Black's equation, each via array held to its average figure on the rms current. The ballast is spread over four pieces a side.
     - *Current density of the drawn cells*, from the start-up runs at 5.25 V, -40 and 105 C at fast and slow. Own rows ``current_*`` and ``ballast_power_*`` at 5.25 V, -40, 27 and 105 C, every corner.
   * - D6
     - Fast VDD ramp, DATA keyed soon after: OK high without carrier, first fall over 250 ns.
     - low
     - Documents: ignore OK, hold DATA low, until VDD has been in range 1 us.
     - No bench ramps faster than 1 us.

The lesser points of the same review were taken as well. ``make supply`` was run again on the extracted core, header and tank and the repaired flag path, and every row that applies still holds with 1 nH and 0.5 ohm and no decoupling (*Verification beyond sign-off*, section *Supply through a package*). The datasheet says which points its minimum and maximum span and gives the crossings' extremes beside them. The CLK pin's charge a cycle and VTH's largest source resistance and input current are in the pin tables of the README and the datasheet. The datasheet states that a shorted secondary leaves the core running near 420 MHz with OK high. The cell comments give each figure with its bench and run, and the trim gate figure now agrees across the documents. CI installs its Python packages into a virtual environment under ``build/``, since a system Python may be externally managed.
