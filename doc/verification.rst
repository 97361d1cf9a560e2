Verification beyond sign-off
============================

The sign-off run holds every row at the tt, slow and fast corners. Before those corners count as closed, the shortest bench of each block was also run once at the crossings that the specification's ranges allow. Every figure below comes from the schematic (no layout is drawn yet). The runs were made on 2026-12-25, before the comparator got its estimated wiring (0.5 fF on each inner node), which moved the sign-off flag latencies by less than 0.6 ns. They were not repeated after that change.

Whole circuit
-------------

``signoff sim signoff/sablo.toml startup --corner fast --at vdd=2.7 --at temp=-40,105`` and ``--corner slow --at vdd=5.25 --at temp=-40,105`` ran the start-up bench at fast and hot at the low supply and at slow at the high supply. ``signoff sim signoff/sablo.toml keying --corner fast,slow --at vdd=2.7,5.25 --samples 0`` ran the keying bench at both supply ends of both extreme corners, at -40 and 105 C.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude (V)
     - Peak core abs(Vgs) (V)
     - t90 (ns)
     - Flag rise, fall (ns)
     - Errors
   * - ff, 2.7 V, -40 and 105 C
     - 2.41 to 2.56
     - 2.64
     - 25.8 to 36.5
     - 44.6 to 56.2, 61.1 to 69.0
     - 0
   * - ss, 5.25 V, -40 and 105 C, res and cap high
     - 4.76 to 5.03
     - 5.16
     - 25.7 to 35.8
     - 42.2 to 51.5, 81.7 to 86.3
     - 0

The skewed processes and the passives against the transistors were run by hand in ngspice with the start-up deck and the kit's sections (sf and fs as they are, ss with res and cap low, ff with res and cap high), outside the sign-off command.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude (V)
     - Peak core abs(Vgs) (V)
     - Peak trim gate (V)
     - Frequency (MHz)
   * - sf and fs, 2.7 V, -40 and 105 C
     - 2.32 to 2.50
     - 2.61
     - 2.76
     - 300.3 to 300.8
   * - sf and fs, 5.25 V, -40 and 105 C
     - 4.86 to 5.13
     - 5.22
     - 5.35
     - 299.1 to 300.2
   * - ss with res and cap low, 2.7 V, -40 and 105 C
     - 2.34 to 2.50
     - 2.61
     - 2.75
     - 318.5 to 318.7
   * - ff with res and cap high, 2.7 and 5.25 V
     - 2.32 to 5.04
     - 5.16
     - 5.35
     - 283.6 to 284.5

The t90 of the passive crossings was 25.7 to 46.2 ns. The sf and fs runs printed no t90 because they shared one record file.

Blocks
------

The ``tank`` bench ran at tt, slow and fast at 2.7 and 5.25 V (``signoff sim signoff/sablo.toml tank --corner tt,slow,fast --at vdd=2.7,5.25``). Each code step adds 0.17 to 0.23 pF, the capacitance moves by less than 0.2% between the supply ends, and the array alone is 5.87 pF at code 2 at tt.

The ``detector`` bench ran at tt, slow and fast at 2.7 and 5.25 V. The smallest differential amplitude that lifts PK through REF is 0.68 to 0.76 V at 2.7 V and 1.19 to 1.28 V at 5.25 V, and an idle PK sits 0.20 to 0.22 V below REF at 2.7 V and 0.44 to 0.45 V at 5.25 V.

The ``comparator`` bench ran at tt, slow and fast (``make comparator``), and by hand at tt, ss, ff, sf and fs, at -40, 27 and 105 C and at 2.7, 3.3 and 5.25 V. It decided correctly at every one of those 45 points, and its worst clock-to-flag delay was 7.7 ns (ss, 2.7 V, 105 C). A further 540 hand runs started each decision from the wrong latch state with REF at 0.4 V, at the bench level and at VDD - 1.6 V, and PK 10 mV either side, at 0 V and at VDD - 0.5 V. Only the first decision after the operating point at ss, 105 C, 2.7 V came late (9.6 ns). Ten mismatch samples of the ``tt_mm`` section at 3.3 V gave an input offset of -18.6 mV mean and 33 mV sigma (-65 to +29 mV), and the ``function_typical`` row passes over its own ten samples.

The comparator's nodes overshoot the rails on the clock edges at 5.25 V (row ``comparator_gate_stress``, 5.56 to 5.65 V against 5.5 V). That row is open and stands in ``signoff/pending``.
