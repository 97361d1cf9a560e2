Verification beyond sign-off
============================

The sign-off run holds every row at the tt, slow and fast corners. The runs below go further: the crossings that the specification's ranges allow, the supply through a package, longer mismatch runs, and the recorded sweeps of supply, temperature and trim code. They are make targets of their own, run through ``signoff sim`` on the configurations ``signoff/studies/sablo_studies.toml`` and ``signoff/studies/sablo_sweeps.toml``, which CI does not run. Every figure names its source. The schematic runs were made on 2026-12-25 at commit 6b8d92d (header with the slow pull-up, before the layout), and the extracted runs on the same day at commit 8e656bf on the drawn core, header and tank. The comparator and the detector changed after those runs, and the section *Comparator and detector changes* repeats the runs that the changes affect.

Crossings of the ranges
-----------------------

``make crossings`` runs the start-up and keying benches at sf, fs, ss with res and cap low, and ff with res and cap high, each at 2.7 and 5.25 V, then ff at 2.7 V and ss at 5.25 V, all at -40 and 105 C. It then runs the tank, detector and comparator benches at the first four crossings. The tables give the range over both temperatures.

Schematic, before the layout:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude (V)
     - Peak core abs(Vgs) (V)
     - t90 (ns)
     - Frequency (MHz)
     - Lowest tank node (V)
     - Flag rise, fall (ns)
     - Errors
   * - sf, 2.7 V
     - 2.32 to 2.48
     - 2.61
     - 32.2 to 45.2
     - 300.5 to 300.8
     - -0.065
     - 52.1 to 65.2, 86.2 to 90.5
     - 0
   * - sf, 5.25 V
     - 4.86 to 5.13
     - 5.21
     - 22.8 to 30.7
     - 299.2 to 300.2
     - -0.170
     - 39.7 to 48.6, 100.4 to 101.3
     - 0
   * - fs, 2.7 V
     - 2.33 to 2.50
     - 2.60
     - 32.2 to 45.3
     - 300.3 to 300.6
     - -0.022
     - 49.8 to 62.6, 101.8 to 109.7
     - 0
   * - fs, 5.25 V
     - 4.86 to 5.13
     - 5.20
     - 22.8 to 30.7
     - 299.1 to 300.1
     - -0.128
     - 39.4 to 47.2, 109.0 to 110.0
     - 0
   * - ss, res and cap low, 2.7 V
     - 2.34 to 2.50
     - 2.61
     - 31.9 to 42.7
     - 318.5 to 318.7
     - -0.044
     - 52.1 to 63.3, 78.8 to 83.5
     - 0
   * - ss, res and cap low, 5.25 V
     - 4.96 to 5.23
     - 5.26
     - 20.0 to 27.4
     - 316.2 to 317.7
     - -0.168
     - 37.4 to 45.6, 86.9 to 88.0
     - 0
   * - ff, res and cap high, 2.7 V
     - 2.32 to 2.48
     - 2.60
     - 34.0 to 46.2
     - 284.2 to 284.5
     - -0.039
     - 50.8 to 64.6, 110.1 to 116.6
     - 0
   * - ff, res and cap high, 5.25 V
     - 4.77 to 5.04
     - 5.16
     - 25.8 to 34.2
     - 283.6 to 284.4
     - -0.131
     - 40.6 to 49.7, 125.0 to 125.5
     - 0
   * - ff, 2.7 V, res and cap low
     - 2.41 to 2.56
     - 2.64
     - 25.8 to 36.5
     - 317.6 to 318.2
     - -0.053
     - 44.9 to 56.7, 81.7 to 84.7
     - 0
   * - ss, 5.25 V, res and cap high
     - 4.76 to 5.03
     - 5.15
     - 25.7 to 35.9
     - 283.7 to 284.4
     - -0.156
     - 42.4 to 51.8, 118.1 to 118.3
     - 0

Every crossing holds every row's limit. The trim gates peak at 5.34 V at 5.25 V.

The block benches at the same four crossings, schematic:

- ``tank``: code 2 is 5.86 to 5.87 pF at sf and fs, 5.18 pF with cap low and 6.58 pF with cap high, with a Q of 1009 to 1774. The capacitance moves by under 0.2% between the supply ends.
- ``detector``: the smallest differential amplitude that raises the flag is 0.71 to 1.20 V at 2.7 V and 1.21 to 1.74 V at 5.25 V. The sf process at 5.25 V and 105 C needs 1.74 V, the closest approach to the 1.8 V limit of any run. An idle PK sits 0.19 to 0.41 V below REF at 2.7 V.
- ``comparator``: every decision is right, the clock-to-flag delay is 2.2 to 8.3 ns, and the steady switched charge is 10.3 to 15.6 fF a cycle. The oxide stress at 5.25 V is 5.56 to 5.77 V (sf, 105 C), which stands open as ``comparator_gate_stress``.

Extracted core, header and tank, with the detector and comparator schematics, after the layout (commit 8e656bf):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude (V)
     - Peak core abs(Vgs) (V)
     - t90 (ns)
     - Frequency (MHz)
     - Lowest tank node (V)
     - Flag rise, fall (ns)
     - Errors
   * - sf, 2.7 V
     - 2.32 to 2.47
     - 2.61
     - 28.1 to 38.0
     - 300.6 to 300.9
     - -0.046
     - 48.2 to 59.6, 89.1 to 92.6
     - 0
   * - sf, 5.25 V
     - 4.86 to 5.12
     - 5.21
     - 18.2 to 26.1
     - 299.4 to 300.4
     - -0.140
     - 35.4 to 42.5, 105.3 to 106.8
     - 0
   * - fs, 2.7 V
     - 2.33 to 2.50
     - 2.60
     - 28.1 to 38.1
     - 300.4 to 300.7
     - -0.022
     - 47.1 to 57.0, 106.0 to 111.9
     - 0
   * - fs, 5.25 V
     - 4.86 to 5.13
     - 5.20
     - 18.2 to 26.1
     - 299.3 to 300.4
     - -0.100
     - 35.0 to 42.1, 114.2 to 116.2
     - 0
   * - ss, res and cap low, 2.7 V
     - 2.33 to 2.50
     - 2.61
     - 28.2 to 37.6
     - 317.5 to 317.7
     - -0.026
     - 48.5 to 58.1, 81.7 to 85.6
     - 0
   * - ss, res and cap low, 5.25 V
     - 4.95 to 5.23
     - 5.26
     - 17.2 to 23.2
     - 315.3 to 316.8
     - -0.142
     - 34.5 to 40.2, 90.6 to 92.5
     - 0
   * - ff, res and cap high, 2.7 V
     - 2.32 to 2.48
     - 2.60
     - 29.5 to 40.0
     - 285.2 to 285.5
     - -0.022
     - 47.9 to 59.6, 113.0 to 119.9
     - 0
   * - ff, res and cap high, 5.25 V
     - 4.77 to 5.03
     - 5.15
     - 20.8 to 29.2
     - 284.7 to 285.4
     - -0.100
     - 37.1 to 44.6, 130.4 to 131.7
     - 0
   * - ff, 2.7 V, res and cap low
     - 2.40 to 2.56
     - 2.64
     - 23.5 to 31.3
     - 316.6 to 317.2
     - -0.036
     - 42.4 to 51.6, 85.2 to 87.5
     - 0
   * - ss, 5.25 V, res and cap high
     - 4.76 to 5.03
     - 5.15
     - 22.5 to 29.3
     - 284.7 to 285.5
     - -0.118
     - 37.7 to 45.7, 123.3 to 124.0
     - 0

Every crossing holds every row's limit again. The extracted circuit starts faster (t90 up to 40.0 ns against 46.2 ns on the schematic), and its tank nodes dip less at the off edge. The trim gates peak at 5.34 V at 5.25 V. On the extracted tank, code 2 is 5.78 pF at sf and fs, 5.14 pF with cap low and 6.46 pF with cap high, with a Q of 867 to 1315. The detector and comparator are not drawn, so their block runs are the schematic runs above.

The same runs again after the comparator's output clears, the two-replica reference and the change to a 50 ps step on KLU (section *Simulation step and solver*), extracted core, header and tank with the detector and comparator schematics, ``make crossings`` on 2026-12-25 at commit 92cb54b (the target stamps no folder; the three runs took 20 minutes on eight cores). The table was printed by ``python3 -m sablo.sweep_tables --crossings`` from the run folders ``build/studies/crossings_skewed`` and ``build/studies/crossings_supply``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude (V)
     - Peak core abs(Vgs) (V)
     - t90 (ns)
     - Frequency (MHz)
     - Lowest tank node (V)
     - Flag rise, fall (ns)
     - Errors
   * - sf, 2.7 V
     - 2.31 to 2.47
     - 2.61
     - 28.1 to 38.1
     - 300.4 to 300.7
     - -0.047
     - 48.5 to 59.8, 94.1 to 106.1
     - 0
   * - sf, 5.25 V
     - 4.86 to 5.12
     - 5.21
     - 18.2 to 26.1
     - 299.2 to 300.2
     - -0.140
     - 35.2 to 42.3, 110.3 to 111.6
     - 0
   * - fs, 2.7 V
     - 2.33 to 2.50
     - 2.60
     - 28.2 to 39.7
     - 300.2 to 300.5
     - -0.021
     - 47.9 to 59.5, 93.1 to 104.5
     - 0
   * - fs, 5.25 V
     - 4.86 to 5.13
     - 5.20
     - 18.2 to 26.1
     - 299.2 to 300.2
     - -0.101
     - 35.2 to 42.4, 113.0 to 113.8
     - 0
   * - ss, res and cap low, 2.7 V
     - 2.33 to 2.50
     - 2.61
     - 28.2 to 37.6
     - 317.3 to 317.5
     - -0.025
     - 49.2 to 59.2, 79.7 to 88.9
     - 0
   * - ss, res and cap low, 5.25 V
     - 4.95 to 5.23
     - 5.25
     - 17.2 to 23.2
     - 315.1 to 316.6
     - -0.143
     - 34.6 to 40.4, 92.8 to 92.9
     - 0
   * - ff, res and cap high, 2.7 V
     - 2.32 to 2.47
     - 2.60
     - 29.5 to 40.0
     - 285.0 to 285.3
     - -0.021
     - 48.3 to 60.2, 112.0 to 125.0
     - 0
   * - ff, res and cap high, 5.25 V
     - 4.77 to 5.03
     - 5.15
     - 20.8 to 29.2
     - 284.6 to 285.3
     - -0.100
     - 37.1 to 44.7, 132.7 to 134.9
     - 0
   * - ff, 2.7 V
     - 2.40 to 2.56
     - 2.64
     - 23.5 to 31.3
     - 316.4 to 317.0
     - -0.036
     - 42.8 to 52.1, 83.8 to 89.8
     - 0
   * - ss, 5.25 V
     - 4.75 to 5.03
     - 5.15
     - 22.5 to 29.3
     - 284.6 to 285.3
     - -0.118
     - 37.8 to 45.8, 124.3 to 127.2
     - 0

Every crossing holds every row's limit, and no keying bit is in error. The flag falls within 134.9 ns at most (ff with res and cap high, 5.25 V), against 250 ns. The trim gates peak at 5.34 V (fs, 5.25 V, 105 C). The block benches at the first four crossings (``build/studies/crossings_blocks``):

- ``tank``: code 2 is 5.14 pF with cap low and 6.46 pF with cap high, with a Q of 867 to 1315, as before.
- ``detector``: the smallest differential amplitude that raises the flag is 0.88 to 1.06 V at 2.7 V and 1.24 to 1.51 V at 5.25 V (sf, 105 C), against the single NMOS replica's 1.74 V there before. An idle PK sits 0.28 to 0.32 V below REF at 2.7 V, and the reference draws at most 0.43 uA from VTH.
- ``comparator``: every decision is right, the clock-to-flag delay is 2.3 to 9.9 ns (ss with res low, 2.7 V, 105 C), and the steady switched charge is 12.7 to 17.05 fF a cycle, over the 15 fF budget at 5.25 V as at the fast sign-off corner. The oxide stress at 5.25 V is 5.55 to 5.61 V, which stands open as ``comparator_gate_stress``.

After the flag-path repairs (per-node peaks, a reference fed from VDD, the comparator's shields and guards, the spread ballast and the widened straps), ``make crossings`` was run again on 2026-12-26 on the cells of commit 2b37851, with the core, header and tank extracted and the detector and comparator schematics. It found the comparator's latch failing at sf, -40 C, 2.7 V (last item below), which was mended in commit 1ca20ae, and ``make crossings`` was then run once more on the cells of commit dccd18e. The table and the items below are from that last run, except where an item names the first. It now also runs the ``link_fault`` bench, with the primary open and shorted, at the first four crossings at 2.7 and 5.25 V (``build/studies/crossings_link_fault``). The table is printed by ``python3 -m sablo.sweep_tables --crossings``:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude (V)
     - Peak core abs(Vgs) (V)
     - t90 (ns)
     - Frequency (MHz)
     - Lowest tank node (V)
     - Flag rise, fall (ns)
     - Errors
   * - sf, 2.7 V
     - 2.31 to 2.47
     - 2.61
     - 28.2 to 38.1
     - 299.7 to 300.0
     - -0.047
     - 48.7 to 60.3, 112.2 to 136.8
     - 0
   * - sf, 5.25 V
     - 4.84 to 5.12
     - 5.21
     - 18.2 to 24.6
     - 298.6 to 299.6
     - -0.143
     - 36.7 to 42.6, 133.1 to 141.7
     - 0
   * - fs, 2.7 V
     - 2.32 to 2.49
     - 2.60
     - 28.2 to 38.2
     - 299.5 to 299.8
     - -0.020
     - 48.1 to 61.3, 109.4 to 130.4
     - 0
   * - fs, 5.25 V
     - 4.85 to 5.13
     - 5.20
     - 18.2 to 26.2
     - 298.5 to 299.6
     - -0.104
     - 36.6 to 44.0, 132.8 to 140.6
     - 0
   * - ss, res and cap low, 2.7 V
     - 2.33 to 2.50
     - 2.62
     - 26.8 to 36.2
     - 316.4 to 316.7
     - -0.027
     - 49.4 to 60.7, 91.9 to 109.2
     - 0
   * - ss, res and cap low, 5.25 V
     - 4.94 to 5.23
     - 5.26
     - 15.7 to 21.8
     - 314.4 to 315.9
     - -0.146
     - 34.6 to 41.7, 108.7 to 112.7
     - 0
   * - ff, res and cap high, 2.7 V
     - 2.31 to 2.47
     - 2.60
     - 29.6 to 40.1
     - 284.4 to 284.7
     - -0.021
     - 48.9 to 60.9, 132.2 to 162.9
     - 0
   * - ff, res and cap high, 5.25 V
     - 4.75 to 5.03
     - 5.16
     - 20.8 to 29.3
     - 284.0 to 284.8
     - -0.102
     - 37.3 to 45.0, 162.0 to 171.1
     - 0
   * - ff, 2.7 V
     - 2.40 to 2.56
     - 2.65
     - 22.1 to 31.4
     - 315.6 to 316.2
     - -0.038
     - 43.0 to 53.5, 96.3 to 112.5
     - 0
   * - ss, 5.25 V
     - 4.74 to 5.02
     - 5.16
     - 20.9 to 29.4
     - 284.0 to 284.8
     - -0.121
     - 39.4 to 47.5, 150.2 to 161.4
     - 0

No keying bit is in error at any crossing, and every start-up and keying figure holds its row. The flag falls within 171.1 ns at most (ff with res and cap high, 5.25 V), against 250 ns, where the larger per-node holds droop for 120 ns. The lowest tank node is -0.146 V (ss with res and cap low, 5.25 V). The block benches at the first four crossings:

- ``tank``: code 2 is 5.14 pF with cap low and 6.46 pF with cap high, with a Q of 868 to 1318.
- ``detector``: the smallest differential amplitude that raises the flag is 0.91 to 1.14 V at 2.7 V and 1.13 to 1.53 V at 5.25 V (ss with res and cap low, 105 C), against the row's 1.56 V. An idle lower PK sits 0.27 to 0.33 V below REF at 2.7 V (fs, -40 C, the lowest), and the reference draws 0.11 to 0.45 uA from VDD.
- ``link_fault``: OK stays at or under 0.37 mV over the DATA-high bit with the primary open or shorted at all 32 points.
- ``comparator``: every decision is right at all 16 points (studies row ``comparator_decisions_crossings``), the oxide stress at 5.25 V is 5.37 to 5.40 V (ss with res and cap low, 105 C), the clock-to-flag delay is 2.6 to 10.2 ns, and the steady charge is 15.0 to 17.1 fF a cycle at 2.7 V and 19.8 to 21.6 fF at 5.25 V. In the first run, at sf, -40 C, 2.7 V, 12 decisions of 40 were wrong and the steady charge was 169.6 fF a cycle: after a 10 mV step the SR latch fell back, because its slow PMOS pull-ups could not overpower the fast NMOS keepers. The keying bench at the same crossing made no error, since its carrier drives PK far past REF. Wider pull-ups and guards mended it (design notes, *Comparator latch at sf, -40 C, 2.7 V*).

Supply through a package
------------------------

``make supply`` runs the start-up and keying benches at slow and fast, at -40 and 105 C, with VDD fed through 1 nH and 0.5 ohm and no decoupling capacitor. Schematic, before the layout:

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak current (mA)
     - Current, first 20 ns (mA)
     - VDD droop (mV)
     - Amplitude (V)
     - Flag rise, fall (ns)
     - Errors
   * - slow, 2.7 V
     - 5.7 to 7.3
     - 2.6 to 3.3
     - 14 to 26
     - 2.26 to 2.42
     - 58.9 to 74.1, 105.4 to 114.9
     - 0
   * - fast, 5.25 V
     - 26.1 to 33.4
     - 24.3 to 26.4
     - 64 to 110
     - 4.98 to 5.24
     - 36.9 to 43.7, 91.4 to 93.4
     - 0

Every row holds with the package, so the IP contains no decoupling and needs none of its own. The chip's usual decoupling on VDD only lowers the droop.

The run was repeated on 2026-12-26 with the core, header and tank extracted and the detector and comparator schematics of the repaired flag path (``make supply``, stamped run ``build/studies/supply`` of commit dccd18e, with the comparator's latch pull-ups at W 1.26 um). Besides each corner's own supply, it covers the points of the 5.25 V rows at slow as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Peak current (mA)
     - Current, first 20 ns (mA)
     - VDD droop (mV)
     - Amplitude (V)
     - Flag rise, fall (ns)
     - Errors
   * - slow, 2.7 V
     - 5.8 to 7.5
     - 2.6 to 3.3
     - 13 to 24
     - 2.24 to 2.41
     - 55.7 to 70.4, 123.4 to 155.0
     - 0
   * - slow, 5.25 V
     - 22.3 to 32.1
     - 20.8 to 23.7
     - 52 to 97
     - 4.74 to 5.03
     - not run
     - not run
   * - fast, 5.25 V
     - 25.7 to 34.7
     - 21.9 to 23.5
     - 62 to 107
     - 4.96 to 5.25
     - 34.1 to 39.6, 116.2 to 121.4
     - 0

Every row that applies at these corners holds with the package, and the lowest tank node is -0.128 V, so the IP still needs no decoupling of its own. ``signoff sim`` also judges the rows that the specification sets at tt alone (``amplitude_typical``, ``idd_enabled``) at slow and fast, and reports them missed there, so the target stamps the run whatever its status and the datasheet reads only the rows that apply.

Mismatch
--------

``make mismatch`` runs 30 fixed-seed mismatch samples of the keying bench at slow and at fast, 30 of the comparator offset at tt, slow and fast, and 30 of the comparator with both inputs low at slow. The table gives the runs before the comparator's output clears, schematic runs at commit 6b8d92d.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``keying``, fast, 30 samples
     - 0 errors. Flag rise 35.0 to 44.8 ns, fall 92.4 to 93.8 ns.
   * - ``keying``, slow, 30 samples
     - 3 errors, all in sample 12, which holds OK high through every off bit. Sample 24 raises OK 10.7 ns after the on edge, before the carrier, and drops it 229.6 ns after the off edge. Sample 29 drops it after 189.8 ns. The other 27 samples rise within 46.5 to 54.0 ns and fall within 112.6 to 149.9 ns.
   * - ``offset``, 30 samples each
     - Mean -11.9 mV (tt), -13.3 mV (slow) and -10.8 mV (fast), sigma 37.7 to 40.4 mV, extremes -92.5 and +47.6 mV.
   * - ``offset``, no mismatch
     - -0.27 mV (tt), -0.06 mV (slow), -0.40 mV (fast), with 2.2 to 2.4 mV of hysteresis, which is the ramp's 2 mV step.
   * - ``low_input``, slow, 30 samples
     - 12 of 30 samples decide high at least once with REF at 0.6 V and PK between 0 and 0.45 V, at 0.15 to 0.60 V below REF.

The offset has no systematic part. Without mismatch it is under 0.5 mV at every corner, and the 30-sample mean lies within 1.7 standard errors (7 mV) of zero. The -18.6 mV mean of the earlier 10 samples was the draw. The same seeds serve every corner, so the three means are not independent.

The slow keying samples and the ``low_input`` run show a fault of the comparator. With both inputs near VSS, which is where PK and REF sit while the carrier is off at 2.7 V, some mismatch samples decide high. In one failing sample (``low_input``, slow, sample 12) the outputs, equalized at 0.83 V, start each evaluation with out_ref ahead of out_pk although drain_pk is the higher drain. Rerunning the 12 failing ``low_input`` samples with the mismatch of one device group removed at a time traced the wrong decisions to the mismatch of the xup pair, which starts each evaluation at its threshold (design notes, *Comparator decisions with both inputs low*). The comparator's outputs are now cleared to VSS during reset, and the section *Comparator and detector changes* gives the same runs on the mended comparator.

Recorded sweeps
---------------

``make sweeps`` runs three sweeps on the configuration ``signoff/studies/sablo_sweeps.toml``, which holds the same three corners as sign-off (tt at 3.3 V and 27 C, slow at ss, 2.7 V and -40 C with res and cap high, fast at ff, 5.25 V and 105 C with res and cap low). Each sweep writes its own folder under ``build/studies/`` with its log beside it, and stamps the folder with its command, date and commit in ``run.txt``. ``SWEEP_JOBS`` (4 by default) sets the number of simulations at once. The start-up deck and the model appear a second time as ``startup_trim`` and ``model_trim``, and the start-up deck a third time as ``startup_mismatch``, because ``signoff sim`` runs every row of each bench that it is given. Each sweep therefore runs only its own rows.

Every transistor figure below comes from the extracted core, header and tank (Magic, capacitance only) with the detector and comparator schematics, and ``values.csv`` labels such a mixed run "schematic". The model figures come from the describing-function model (``python3 -m sablo.model``), and their error is taken against the whole circuit that the model simulates in the same run on the same netlists. Rows for the frequency, the currents, the model amplitude and frequency and the frequency error are recorded with no limit, because the specification bounds none of these figures over the sweep.

.. list-table::
   :header-rows: 1

   * - Sweep
     - Command
     - Runs
     - Date
     - Commit
   * - Supply and temperature
     - ``signoff sim signoff/studies/sablo_sweeps.toml startup model --samples 0 -j 4 --out build/studies/sweeps_supply``
     - 36 start-up, 36 model
     - 2026-12-25
     - bcec441 with uncommitted changes
   * - Trim code
     - ``signoff sim signoff/studies/sablo_sweeps.toml startup_trim model_trim --samples 0 -j 4 --out build/studies/sweeps_trim``
     - 12 start-up, 12 model
     - 2026-12-25
     - 7e23d5c
   * - Mismatch
     - ``signoff sim signoff/studies/sablo_sweeps.toml startup_mismatch --samples 30 -j 4 --out build/studies/sweeps_mismatch``
     - 60 start-up
     - 2026-12-25
     - a9c936e

Each folder is stamped when its sweep ends, with the commit checked out then. The uncommitted changes under the supply sweep were to ``doc/design_notes.rst`` and ``sablo/datasheet.py`` and were committed as 7e23d5c while the trim sweep ran, and a9c936e added ``sablo/sweep_tables.py``, its test and a Makefile target while the mismatch sweep ran. The cells, layout, benches, measurement, model and configuration that the three sweeps read are the same at all three commits. These sweeps postdate the comparator's output clears, the two-replica reference (section *Comparator and detector changes*), the model's mended AC run (design notes, *Model frequency from a singular operating point*), and the 50 ps step and KLU solver of the start-up bench and the model. ``make sweeps SWEEP_JOBS=4`` took 56 minutes of wall time, with the keying mismatch study and later ``make test`` running beside it, and exited 0. No run failed, and no point misses a limit. The tables below were printed by ``make sweep-tables`` from each folder's ``spec/values.csv``.

Against the sweeps recorded before (commits a8d088f and a885e15, 20 ps step, sparse solver, before the comparator and detector changes), the amplitudes are the same to the digits shown, the currents within 0.2 mA, the start-up times within 0.2 ns and the carrier frequencies up to 0.2 MHz lower. Their model frequencies, which came from the singular operating point, lay up to 7.5 MHz away from these.

Supply and temperature
~~~~~~~~~~~~~~~~~~~~~~

The start-up bench runs at 2.7, 3.3, 4.2 and 5.25 V and at -40, 27 and 105 C, at each corner's process and passives. The amplitude and the current while oscillating are given at each temperature, and the other figures as their range over temperature.

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Amplitude (V), -40, 27, 105 C
     - Frequency (MHz)
     - Current oscillating (mA), -40, 27, 105 C
     - Current, first 20 ns (mA)
     - Peak current (mA)
     - t90 (ns)
   * - tt, 2.7 V
     - 2.49, 2.41, 2.33
     - 300.3 to 300.5
     - 2.88, 2.83, 2.81
     - 3.4 to 3.9
     - 6.0 to 7.6
     - 28.1 to 38.1
   * - tt, 3.3 V
     - 3.15, 3.06, 2.95
     - 299.5 to 300.2
     - 4.47, 4.33, 4.23
     - 7.5 to 7.8
     - 9.5 to 11.8
     - 23.1 to 31.3
   * - tt, 4.2 V
     - 4.08, 3.97, 3.85
     - 299.1 to 300.1
     - 7.39, 7.03, 6.77
     - 14.0 to 14.8
     - 16.0 to 20.3
     - 19.8 to 27.9
   * - tt, 5.25 V
     - 5.13, 5.01, 4.86
     - 299.2 to 300.2
     - 11.51, 10.82, 10.28
     - 22.4 to 23.8
     - 24.9 to 32.2
     - 18.2 to 26.1
   * - slow, 2.7 V
     - 2.41, 2.34, 2.25
     - 285.5 to 285.6
     - 2.64, 2.60, 2.58
     - 2.6 to 3.3
     - 5.8 to 7.3
     - 36.5 to 47.0
   * - slow, 3.3 V
     - 3.07, 2.98, 2.87
     - 284.9 to 285.4
     - 4.12, 4.00, 3.91
     - 6.6 to 7.0
     - 9.0 to 11.5
     - 26.1 to 38.1
   * - slow, 4.2 V
     - 3.99, 3.89, 3.76
     - 284.6 to 285.3
     - 6.84, 6.55, 6.29
     - 12.7 to 14.5
     - 15.1 to 19.3
     - 22.6 to 32.8
   * - slow, 5.25 V
     - 5.03, 4.91, 4.75
     - 284.6 to 285.3
     - 10.72, 10.15, 9.64
     - 21.1 to 24.1
     - 23.9 to 30.9
     - 22.5 to 29.3
   * - fast, 2.7 V
     - 2.56, 2.49, 2.40
     - 316.4 to 317.0
     - 3.15, 3.10, 3.09
     - 4.4 to 4.7
     - 6.3 to 8.0
     - 23.5 to 31.3
   * - fast, 3.3 V
     - 3.22, 3.14, 3.03
     - 315.5 to 316.6
     - 4.86, 4.71, 4.59
     - 8.5 to 8.6
     - 10.0 to 12.3
     - 18.8 to 26.5
   * - fast, 4.2 V
     - 4.17, 4.07, 3.94
     - 315.0 to 316.4
     - 7.96, 7.61, 7.27
     - 14.9 to 15.2
     - 16.9 to 21.2
     - 17.2 to 23.3
   * - fast, 5.25 V
     - 5.24, 5.12, 4.97
     - 315.0 to 316.4
     - 12.28, 11.62, 10.96
     - 22.8 to 23.9
     - 26.2 to 33.7
     - 15.7 to 21.7

The smallest amplitude is 2.25 V (slow, 2.7 V, 105 C) against the specification's minimum of 1.8 V, and the longest start-up is 47.0 ns at the same point against its 150 ns. Over supply and temperature the carrier moves by at most 2.0 MHz (0.6%) at any corner. The specification's 10 mA bounds the oscillating current at 3.3 V, 27 C and tt alone, where it is 4.33 mA. At 5.25 V the oscillating current is 9.6 to 12.3 mA, and the enable edge draws up to 24.1 mA over its first 20 ns and 33.7 mA at its peak.

The model at the same points:

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Model amplitude (V), -40, 27, 105 C
     - Amplitude error, worst (%)
     - Model frequency (MHz)
     - Frequency error, worst (%)
   * - tt, 2.7 V
     - 2.49, 2.42, 2.33
     - 0.29
     - 299.8 to 300.3
     - 0.14
   * - tt, 3.3 V
     - 3.15, 3.06, 2.96
     - 0.18
     - 299.0 to 299.9
     - 0.16
   * - tt, 4.2 V
     - 4.08, 3.98, 3.85
     - 0.11
     - 298.6 to 299.7
     - 0.18
   * - tt, 5.25 V
     - 5.12, 5.01, 4.86
     - 0.10
     - 298.5 to 299.5
     - 0.23
   * - slow, 2.7 V
     - 2.42, 2.35, 2.26
     - 0.34
     - 284.9 to 285.2
     - 0.22
   * - slow, 3.3 V
     - 3.07, 2.98, 2.88
     - 0.23
     - 284.0 to 284.8
     - 0.31
   * - slow, 4.2 V
     - 3.99, 3.89, 3.76
     - 0.15
     - 283.6 to 284.5
     - 0.37
   * - slow, 5.25 V
     - 5.02, 4.91, 4.76
     - 0.10
     - 283.4 to 284.4
     - 0.43
   * - fast, 2.7 V
     - 2.57, 2.49, 2.41
     - 0.23
     - 316.5 to 317.2
     - 0.06
   * - fast, 3.3 V
     - 3.22, 3.14, 3.04
     - 0.14
     - 315.8 to 316.8
     - 0.09
   * - fast, 4.2 V
     - 4.11, 4.07, 3.94
     - 1.45
     - 315.4 to 316.5
     - 0.12
   * - fast, 5.25 V
     - 5.12, 5.11, 4.98
     - 2.20
     - 315.2 to 316.4
     - 0.08

The worst amplitude error is 2.20% (fast, 5.25 V, -40 C) against the specification's 10%. There the model clips at the cycle's VCORE (5.12 V) while the transistors reach 5.24 V. The error is 1.45% at fast, 4.2 V and -40 C, and under 0.35% at every other point. The model frequency lies below the transistors at 25 of the 36 points, by at most 0.43% (slow, 5.25 V, -40 C), and above them by at most 0.12% at the other eleven. Before its AC run with the biased core had a DC operating point (design notes, *Model frequency from a singular operating point*), the model frequency lay up to 2.68% above the transistors.

Trim code
~~~~~~~~~

The start-up bench and the model run at codes 0 to 3, each corner at its own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Amplitude (V)
     - Frequency (MHz)
     - Model amplitude (V)
     - Amplitude error (%)
     - Model frequency (MHz)
     - Frequency error (%)
   * - tt, code 0
     - 3.06
     - 308.9
     - 3.07
     - 0.05
     - 308.4
     - 0.15
   * - tt, code 1
     - 3.06
     - 304.3
     - 3.06
     - 0.08
     - 303.9
     - 0.14
   * - tt, code 2
     - 3.06
     - 299.9
     - 3.06
     - 0.11
     - 299.5
     - 0.13
   * - tt, code 3
     - 3.05
     - 295.8
     - 3.06
     - 0.14
     - 295.4
     - 0.13
   * - slow, code 0
     - 2.42
     - 294.5
     - 2.42
     - 0.14
     - 293.8
     - 0.25
   * - slow, code 1
     - 2.42
     - 289.9
     - 2.42
     - 0.19
     - 289.2
     - 0.23
   * - slow, code 2
     - 2.41
     - 285.5
     - 2.42
     - 0.22
     - 284.9
     - 0.22
   * - slow, code 3
     - 2.41
     - 281.4
     - 2.42
     - 0.26
     - 280.8
     - 0.22
   * - fast, code 0
     - 4.98
     - 325.5
     - 4.98
     - 0.01
     - 325.3
     - 0.04
   * - fast, code 1
     - 4.98
     - 320.9
     - 4.98
     - 0.02
     - 320.8
     - 0.03
   * - fast, code 2
     - 4.97
     - 316.4
     - 4.98
     - 0.03
     - 316.4
     - 0.03
   * - fast, code 3
     - 4.97
     - 312.3
     - 4.97
     - 0.04
     - 312.2
     - 0.03

Each code step lowers the carrier by 4.1 to 4.6 MHz, and codes 0 to 3 span 13.1 to 13.2 MHz at every corner (4.4% at tt). That is less than the 30.9 MHz between the slow and fast corners at code 2, so no code brings the slow or the fast corner to 300 MHz. The amplitude moves by under 0.4% with the code. The model's amplitude error is at most 0.26% (slow, code 3) and its frequency error at most 0.25% (slow, code 0), and the model frequency now steps with the code as the transistors do (4.1 to 4.6 MHz a step).

Start-up over mismatch
~~~~~~~~~~~~~~~~~~~~~~

The start-up bench runs 30 fixed-seed mismatch samples at slow and at fast, each at the corner's own supply and temperature. These are the process extremes of amplitude and start-up time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Mean
     - Sigma
     - Worst
   * - slow, 30 samples
     - Amplitude (V)
     - 2.415
     - 0.0021
     - 2.410 (sample 7)
   * - slow, 30 samples
     - t90 (ns)
     - 31.9
     - 2.30
     - 36.4 (sample 16)
   * - slow, 30 samples
     - Frequency (MHz)
     - 285.52
     - 0.010
     - 285.49 to 285.54
   * - fast, 30 samples
     - Amplitude (V)
     - 4.975
     - 0.0040
     - 4.967 (sample 7)
   * - fast, 30 samples
     - t90 (ns)
     - 20.5
     - 1.28
     - 23.0 (sample 17)
   * - fast, 30 samples
     - Frequency (MHz)
     - 316.44
     - 0.018
     - 316.39 to 316.47

Every sample meets the amplitude and start-up limits. Over the samples the amplitude spreads by under 0.4% and the frequency by under 0.03%. On average the samples start sooner than the same corner without mismatch, with a mean t90 of 31.9 ns against 36.5 ns at slow and 20.5 ns against 21.7 ns at fast. The pair's mismatch adds an imbalance of its own to the 30 uV seed, which probably explains it, but this was not checked further.


Sweeps after the repairs
~~~~~~~~~~~~~~~~~~~~~~~~

``make sweeps SWEEP_JOBS=3`` was run again on 2026-12-26, beside the sign-off runs, on the per-node detector, the VTH copy, the comparator with its shields and guards (latch pull-ups still at W 0.84 um), the spread ballast and the widened straps. The supply sweep is stamped 33bc2ee, the trim sweep 88e8790 and the mismatch sweep d0bd970, with documents, the datasheet script and the Makefile uncommitted beside the first two. The cells, layout, benches, model and configuration that the sweeps read are the same at the three commits apart from comments, and differ from the sign-off run of dccd18e only in the comparator's latch pull-ups, which none of these figures depends on. It exited 0, and no point misses a limit. These tables supersede the ones above, and ``make sweep-tables`` printed them.

The smallest amplitude is 2.24 V (slow, 2.7 V, 105 C), the longest start-up 45.5 ns at the same point, and the worst model amplitude error 2.22% (fast, 5.25 V, -40 C). The ballast kept its 79 ohm, so the amplitude moved by 0.01 V at the two points compared (2.25 to 2.24 V at slow, 2.7 V, 105 C, and 3.06 to 3.05 V at tt, 3.3 V, 27 C), and the wider straps lower the carrier at tt, 3.3 V, 27 C from 299.9 to 299.2 MHz.

Supply and temperature, start-up bench:

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Amplitude (V), -40, 27, 105 C
     - Frequency (MHz)
     - Current oscillating (mA), -40, 27, 105 C
     - Current, first 20 ns (mA)
     - Peak current (mA)
     - t90 (ns)
   * - tt, 2.7 V
     - 2.49, 2.41, 2.32
     - 299.6 to 299.8
     - 2.89, 2.84, 2.82
     - 3.4 to 4.0
     - 6.1 to 7.7
     - 28.2 to 38.1
   * - tt, 3.3 V
     - 3.14, 3.05, 2.94
     - 298.8 to 299.6
     - 4.48, 4.35, 4.24
     - 7.5 to 7.8
     - 9.6 to 12.0
     - 21.6 to 31.4
   * - tt, 4.2 V
     - 4.08, 3.97, 3.84
     - 298.5 to 299.5
     - 7.38, 7.08, 6.78
     - 13.9 to 14.6
     - 16.3 to 20.7
     - 19.9 to 27.9
   * - tt, 5.25 V
     - 5.13, 5.00, 4.85
     - 298.5 to 299.5
     - 11.46, 10.91, 10.29
     - 22.2 to 23.5
     - 25.6 to 33.3
     - 18.2 to 24.6
   * - slow, 2.7 V
     - 2.41, 2.33, 2.24
     - 284.9 to 285.0
     - 2.65, 2.60, 2.58
     - 2.6 to 3.3
     - 5.8 to 7.4
     - 34.9 to 45.5
   * - slow, 3.3 V
     - 3.07, 2.97, 2.86
     - 284.3 to 284.8
     - 4.14, 4.00, 3.91
     - 6.6 to 7.0
     - 9.1 to 11.7
     - 26.2 to 36.6
   * - slow, 4.2 V
     - 3.99, 3.88, 3.75
     - 284.0 to 284.7
     - 6.89, 6.57, 6.30
     - 12.8 to 14.4
     - 15.5 to 19.8
     - 22.6 to 31.2
   * - slow, 5.25 V
     - 5.02, 4.90, 4.74
     - 284.0 to 284.8
     - 10.81, 10.18, 9.66
     - 21.1 to 23.8
     - 24.4 to 31.9
     - 20.9 to 29.4
   * - fast, 2.7 V
     - 2.56, 2.49, 2.40
     - 315.6 to 316.2
     - 3.17, 3.12, 3.09
     - 4.4 to 4.7
     - 6.4 to 8.1
     - 22.1 to 31.4
   * - fast, 3.3 V
     - 3.22, 3.13, 3.03
     - 314.7 to 315.9
     - 4.89, 4.72, 4.62
     - 8.4 to 8.5
     - 10.3 to 12.5
     - 18.9 to 26.6
   * - fast, 4.2 V
     - 4.17, 4.07, 3.94
     - 314.2 to 315.7
     - 8.02, 7.62, 7.33
     - 14.7 to 15.0
     - 17.3 to 21.8
     - 15.8 to 23.4
   * - fast, 5.25 V
     - 5.24, 5.12, 4.97
     - 314.3 to 315.8
     - 12.35, 11.63, 11.05
     - 22.5 to 23.6
     - 26.9 to 34.6
     - 15.7 to 21.7

.. list-table::
   :header-rows: 1

   * - Corner, supply
     - Model amplitude (V), -40, 27, 105 C
     - Amplitude error, worst (%)
     - Model frequency (MHz)
     - Frequency error, worst (%)
   * - tt, 2.7 V
     - 2.49, 2.42, 2.33
     - 0.42
     - 299.0 to 299.5
     - 0.20
   * - tt, 3.3 V
     - 3.15, 3.06, 2.95
     - 0.31
     - 298.1 to 299.1
     - 0.25
   * - tt, 4.2 V
     - 4.08, 3.97, 3.85
     - 0.22
     - 297.6 to 298.8
     - 0.29
   * - tt, 5.25 V
     - 5.13, 5.01, 4.86
     - 0.18
     - 297.4 to 298.6
     - 0.36
   * - slow, 2.7 V
     - 2.42, 2.34, 2.25
     - 0.48
     - 284.1 to 284.5
     - 0.28
   * - slow, 3.3 V
     - 3.07, 2.98, 2.87
     - 0.36
     - 283.1 to 284.0
     - 0.41
   * - slow, 4.2 V
     - 3.99, 3.89, 3.75
     - 0.26
     - 282.6 to 283.7
     - 0.49
   * - slow, 5.25 V
     - 5.02, 4.90, 4.75
     - 0.21
     - 282.4 to 283.5
     - 0.57
   * - fast, 2.7 V
     - 2.57, 2.49, 2.41
     - 0.36
     - 315.5 to 316.2
     - 0.02
   * - fast, 3.3 V
     - 3.23, 3.14, 3.03
     - 0.25
     - 314.8 to 315.8
     - 0.02
   * - fast, 4.2 V
     - 4.11, 4.07, 3.94
     - 1.48
     - 314.3 to 315.5
     - 0.06
   * - fast, 5.25 V
     - 5.12, 5.11, 4.97
     - 2.22
     - 314.2 to 315.4
     - 0.12

Trim code:

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Amplitude (V)
     - Frequency (MHz)
     - Model amplitude (V)
     - Amplitude error (%)
     - Model frequency (MHz)
     - Frequency error (%)
   * - tt, code 0
     - 3.06
     - 308.1
     - 3.06
     - 0.16
     - 307.4
     - 0.23
   * - tt, code 1
     - 3.06
     - 303.6
     - 3.06
     - 0.19
     - 302.9
     - 0.22
   * - tt, code 2
     - 3.05
     - 299.2
     - 3.06
     - 0.21
     - 298.6
     - 0.21
   * - tt, code 3
     - 3.05
     - 295.1
     - 3.06
     - 0.24
     - 294.5
     - 0.21
   * - slow, code 0
     - 2.42
     - 293.8
     - 2.43
     - 0.25
     - 292.9
     - 0.31
   * - slow, code 1
     - 2.42
     - 289.2
     - 2.42
     - 0.29
     - 288.4
     - 0.29
   * - slow, code 2
     - 2.41
     - 284.9
     - 2.42
     - 0.33
     - 284.1
     - 0.28
   * - slow, code 3
     - 2.41
     - 280.8
     - 2.42
     - 0.36
     - 280.0
     - 0.27
   * - fast, code 0
     - 4.97
     - 324.7
     - 4.98
     - 0.12
     - 324.3
     - 0.13
   * - fast, code 1
     - 4.97
     - 320.1
     - 4.98
     - 0.13
     - 319.7
     - 0.13
   * - fast, code 2
     - 4.97
     - 315.8
     - 4.97
     - 0.14
     - 315.4
     - 0.12
   * - fast, code 3
     - 4.96
     - 311.6
     - 4.97
     - 0.15
     - 311.2
     - 0.12

Start-up over mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - Mean
     - Sigma
     - Worst
   * - slow, 30 samples
     - Amplitude (V)
     - 2.413
     - 0.0009
     - 2.410 (sample 25)
   * - slow, 30 samples
     - t90 (ns)
     - 32.1
     - 1.62
     - 35.3 (sample 3)
   * - slow, 30 samples
     - Frequency (MHz)
     - 284.89
     - 0.013
     - 284.87 to 284.92
   * - fast, 30 samples
     - Amplitude (V)
     - 4.966
     - 0.0014
     - 4.962 (sample 25)
   * - fast, 30 samples
     - t90 (ns)
     - 20.2
     - 0.91
     - 21.7 (sample 13)
   * - fast, 30 samples
     - Frequency (MHz)
     - 315.75
     - 0.015
     - 315.73 to 315.78

Comparator and detector changes
-------------------------------

Two changes came after the mismatch runs (section *Mismatch*) and the first two tables of the crossings. The comparator's outputs are now cleared to VSS during reset in place of being equalized, which mends its wrong decisions with both inputs low, and REF is now the mean of an NMOS and a PMOS replica at half the earlier current, which keeps the flag threshold under its limit at the sf crossing (design notes, *Comparator decisions with both inputs low* and *Flag threshold against the comparator offset*). The comparator block benches now drive REF through the reference's 2.7 Mohm source resistance in place of 10 kohm. The runs below were made on 2026-12-25 on the cells of commit 59358c2 (the keying study on the same cells at a later commit, as its row says), with the detector and comparator schematics and, where the bench has them, the extracted core, header and tank.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
   * - ``low_input``, slow, 30 samples
     - ``signoff sim signoff/studies/sablo_studies.toml low_input --corner slow --samples 30``
     - No sample decides high, against 12 of 30 with the equalized outputs.
   * - ``offset``, 30 samples each
     - ``signoff sim signoff/studies/sablo_studies.toml offset --corner tt,slow,fast --samples 30``
     - Mean -12.5 mV (tt), -12.2 mV (slow) and -13.0 mV (fast), sigma 37.1, 37.0 and 38.5 mV, extremes -94.5 and +45.0 mV.
   * - ``keying``, slow and fast, 30 samples each
     - ``signoff sim signoff/studies/sablo_studies.toml keying --corner slow,fast --samples 30 -j 4 --out build/studies/mismatch_keying``
     - No error in any of the 60 samples (studies row ``keying_mismatch`` met), including slow samples 12, 24 and 29, which failed with the equalized outputs. At slow the flag rises within 47.2 to 56.6 ns and falls within 119.9 to 129.6 ns, and at fast within 35.3 to 40.6 ns and 98.7 to 100.5 ns (worst clock phase). This run started at commit bcec441 (keying bench at 50 ps on KLU, the same cells) and took 87 minutes (19:52 to 21:19) beside ``make sweeps`` and ``make test``; its folder was stamped when it ended, naming eb14d05, whose cells and benches are the same. An earlier attempt at the 25 ps step met the bench's time-out of 10 minutes with eight runs at once and was stopped.
   * - ``comparator``, every corner at 5.25 V, -40, 27 and 105 C
     - ``signoff sim signoff/sablo.toml comparator --corner tt,slow,fast``
     - Every decision is right. The steady switched charge is 15.66 to 17.05 fF a cycle (fast, 105 C), over the 15 fF budget, and the clock-to-flag delay 2.3 to 4.3 ns. The oxide stress is 5.56 to 5.61 V (slow, 105 C).
   * - ``standby``, fast
     - ``signoff sim signoff/sablo.toml standby --corner fast``
     - 4.64 uA keyed off, against 4.998 uA with the reference at its earlier current.

The detector bench at the sign-off corners and at the sf and fs crossings, each at 2.7 and 5.25 V, -40 and 105 C (``signoff sim signoff/sablo.toml detector --corner tt,slow,fast`` and ``signoff sim signoff/studies/sablo_studies.toml detector --corner sf,fs --at vdd=2.7,5.25 --at temp=-40,105 --samples 0``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Flag threshold, 2.7 V (V)
     - Flag threshold, 5.25 V (V)
     - Idle margin, 2.7 V (V)
     - Current from VTH, 5.25 V (uA)
   * - tt
     - 0.91 to 1.03
     - 1.29 to 1.45
     - 0.29 to 0.31
     - 0.34 to 0.37
   * - slow
     - 0.90 to 1.02
     - 1.34 to 1.49
     - 0.28 to 0.30
     - 0.28 to 0.32
   * - fast
     - 0.91 to 1.03
     - 1.23 to 1.40
     - 0.30 to 0.31
     - 0.41 to 0.45
   * - sf
     - 0.94 to 1.06
     - 1.35 to 1.51
     - 0.30 to 0.32
     - 0.34 to 0.38
   * - fs
     - 0.88 to 1.01
     - 1.24 to 1.39
     - 0.28 to 0.30
     - 0.33 to 0.37

Every point holds the project's row ``flag_threshold`` (at most 1.56 V), the closest being sf at 5.25 V and 105 C with 1.51 V, where the single NMOS replica needed 1.75 V. ``make crossings`` was repeated on these cells (section *Crossings of the ranges*).

The recorded sweeps above were rerun after both changes (section *Recorded sweeps*).

Simulation step and solver
--------------------------

To bring ``signoff run signoff/sablo.toml`` within 30 minutes on eight cores, the start-up, keying and pushing benches and the model's transistor run now step at 50 ps (from 20 or 25 ps), the coarsest step that ``sablo/measure.py`` takes for the 300 MHz carrier, and every configuration asks ngspice for its KLU solver. The nominal-code points of the trim gate row became the row ``trim_vgs_peak_nominal`` on the start-up bench's own code, so they share the runs of ``vgs_peak``, and the model's AC run with the biased core lost its 4-minute transient operating point (design notes, *Model frequency from a singular operating point*). No limit, row, corner or sample changed.

Both benches were run by hand on decks copied from one sign-off run (commit a8709cd), extracted core, header and tank with the detector and comparator schematics, several at once on this machine:

.. list-table::
   :header-rows: 1

   * - Deck
     - Step, solver
     - Run time
     - Figures
   * - keying, tt, -40 C, six at once
     - 25 ps, sparse
     - 489 s
     - flag rise 40.42 ns, fall 107.22 ns, amplitude 3.1443 V, lowest tank node -0.0589 V, 0 errors
   * - same deck
     - 25 ps, KLU
     - 437 s
     - the same, value for value
   * - same deck
     - 50 ps, sparse
     - 293 s
     - flag rise 40.47 ns, fall 107.34 ns, amplitude 3.1415 V, lowest tank node -0.0587 V, 0 errors
   * - same deck
     - 50 ps, KLU
     - 261 s
     - the same as 50 ps, sparse
   * - start-up, fast, 5.25 V, -40 C, four at once
     - 20 ps, sparse
     - 126 s
     - amplitude 5.2397 V, t90 15.66 ns, 315.19 MHz, core abs(Vgs) 5.2597 V, trim gate 5.3223 V, lowest tank node -0.1247 V
   * - same deck
     - 20 ps, KLU
     - 107 s
     - the same, value for value
   * - same deck
     - 50 ps, KLU
     - 63 s
     - amplitude 5.2401 V, t90 15.67 ns, 315.00 MHz, core abs(Vgs) 5.2595 V, trim gate 5.3223 V, lowest tank node -0.1249 V

KLU gives the sparse solver's figures to every printed digit. The 50 ps step moves the amplitude by under 0.1%, the flag latencies by under 0.2 ns and the frequency by 0.06%. A 100 ps step was rejected by ``sablo/measure.py`` as too coarse for the carrier and is not used.

Flag path within ratings and under link faults
----------------------------------------------

The comparator now keeps every gate oxide within 5.5 V, the detector answers to the lower of two per-node peaks, and its reference draws from VDD so that VTH drives gates only (design notes, *Comparator nodes beyond the rails*, *Flag high with an open primary* and *Reference loading VTH*). Every bench feeds VTH through 1 Mohm, and the comparator block benches load PKP and PKN with the detector's 0.61 pF and REF with its 2.8 Mohm. The sign-off run of 2026-12-26 at commit dccd18e (``make test``), with the comparator's latch pull-ups at W 1.26 um (design notes, *Comparator latch at sf, -40 C, 2.7 V*), holds the new rows, and the runs below add to it. All simulate the detector and comparator from their schematics, with the core, header and tank extracted where the bench has them.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
   * - ``comparator``, every corner at 5.25 V, -40, 27 and 105 C, and at 2.7 V, -40 and 105 C
     - sign-off rows ``comparator_gate_stress`` and ``comparator_decisions``
     - The largest oxide voltage is 5.375 to 5.399 V (fast, 105 C), against 5.56 to 5.61 V before, and no decision of 40 is wrong at any of the 15 points, including one input at VSS with the other at 0.7 VDD.
   * - ``comparator``, every corner at 2.7 and 5.25 V, -40 and 105 C
     - ``make datasheet-runs`` (run ``build/studies/datasheet_comparator``, commit dccd18e, with the latch pull-ups at W 1.26 um)
     - Steady switched charge 15.2 to 17.0 fF a cycle at 2.7 V and 19.8 to 21.5 fF at 5.25 V (fast, 105 C), over the plan's 15 fF everywhere (``comparator_charge`` in ``signoff/pending``). Charge drawn from CLK 4.07 to 4.64 fF x VDD a cycle. Clock-to-flag delay 2.5 to 10.6 ns (slow, 2.7 V, 105 C).
   * - ``offset``, 30 samples each
     - ``make comparator-mismatch`` (run ``build/studies/mismatch_offset``)
     - Mean -6.5 mV (tt), -6.1 mV (slow) and -7.5 mV (fast), sigma 23.0, 22.8 and 23.5 mV, extremes -55.6 and +38.7 mV, against a sigma of 37 to 38.5 mV with one device a side (commit 1ca20ae).
   * - ``low_input``, slow, 30 samples
     - ``make comparator-mismatch``
     - No sample decides high with both PK inputs from 0 V to 150 mV below REF at 0.6 V.
   * - ``link_fault``, primary open and shorted, every corner, -40 and 105 C
     - sign-off row ``flag_link_fault``
     - OK stays at or under 0.39 mV over the whole DATA-high bit at all 12 points. With the primary open the core latches with one node at 2.7 to 5.2 V and the other near VSS, and its PK hold stays under 0.03 V.
   * - ``link_fault``, secondary shorted, each corner's own supply
     - ``make datasheet-runs`` (run ``build/studies/datasheet_secondary``)
     - The core runs at 399 (slow), 420 (tt) and 443 MHz (fast) on the leakage inductance, with 2.32 to 4.83 V of differential amplitude, and OK stays high. OK cannot see this fault, and the datasheet says so.
   * - ``standby``, fast
     - sign-off row ``idd_disabled`` (stretch)
     - 6.05 uA keyed off, against 4.64 uA before, over the stretch limit of 5 uA (``idd_disabled_stretch`` in ``signoff/pending``).
   * - ``keying``, every corner, -40 and 105 C, and 10 mismatch samples at tt
     - sign-off rows ``function``, ``function_typical``, ``flag_latency_on`` and ``flag_latency_off``
     - No bit in error. The flag rises within 70.3 ns (slow, 105 C) and falls within 155.0 ns (slow, -40 C), against 69.4 and 122.0 ns before, because each 0.6 pF hold droops for 120 ns.

The detector bench at the sign-off corners (sign-off run) and at the sf and fs crossings (``make crossings``), each at -40 and 105 C:

.. list-table::
   :header-rows: 1

   * - Corner
     - Flag threshold, 2.7 V (V)
     - Flag threshold, 5.25 V (V)
     - Idle margin, 2.7 V (V)
     - Reference current from VDD, 5.25 V (uA)
   * - tt
     - 0.94 to 1.12
     - 1.21 to 1.45
     - 0.28 to 0.32
     - 0.35 to 0.39
   * - slow
     - 0.94 to 1.12
     - 1.27 to 1.50
     - 0.28 to 0.32
     - 0.30 to 0.34
   * - fast
     - 0.93 to 1.11
     - 1.16 to 1.41
     - 0.28 to 0.32
     - 0.42 to 0.47
   * - sf
     - 0.95 to 1.14
     - 1.24 to 1.49
     - 0.29 to 0.33
     - 0.35 to 0.39
   * - fs
     - 0.91 to 1.07
     - 1.19 to 1.41
     - 0.27 to 0.30
     - 0.35 to 0.39

Every point holds ``flag_threshold`` (at most 1.56 V) and ``detector_idle_margin`` (at least 0.25 V). VTH draws at most 4.8 fA (fs, 5.25 V), a gate leakage. The 30-sample keying study (``make mismatch``) was not repeated on these cells.

The sign-off run's stamp reads "dccd18e with uncommitted changes". The changes not yet committed when it ended were documents and the reasons in ``signoff/pending``. No cell, bench or configuration differed from commit dccd18e. The same holds for the runs of ``make datasheet-runs`` and ``make supply``, stamped dccd18e, and for the offset run of ``make comparator-mismatch``, stamped 1ca20ae, whose uncommitted changes were documents only. The recorded sweeps (section *Recorded sweeps*) ran before the comparator's latch pull-ups were widened and are not repeated, since they measure the start-up amplitude, frequency and current, which the comparator does not touch.

All five cells drawn
--------------------

The detector and comparator are now drawn (design notes, *Comparator slow once its wiring was drawn*, *Comparator halves loaded unequally* and *Detector capacitor landings too close to the plates*), and every row of the sign-off run and every study below simulates all five cells from their extracted layout (Magic, capacitance only), with the wiring capacitors of ``sablo_top`` taken from the floorplan's routes. ``make test`` at commit c73cbe8 (its sign-off run stamped "c73cbe8 with uncommitted changes", the changes being documents, ``signoff/pending`` and the pin currents of the LEF writer) ended SIGNOFF PASS on both configurations, with 44 of 44 rows met and both planted faults caught. The figures that moved against the schematic runs above:

.. list-table::
   :header-rows: 1

   * - Figure
     - All five cells extracted
     - Detector and comparator from their schematics
   * - Largest comparator gate-oxide voltage (``comparator_gate_stress``)
     - 5.454 V (fast, 5.25 V, 105 C)
     - 5.399 V
   * - Comparator switched charge a cycle, decision held
     - 37.3 fF (slow, 2.7 V, -40 C) to 47.6 fF (fast, 5.25 V, 105 C)
     - 15.2 to 21.5 fF
   * - Charge drawn from CLK a cycle
     - 11.9 to 12.2 fF x VDD
     - 4.1 to 4.6 fF x VDD
   * - Clock edge to OK
     - 3.5 to 13.2 ns (slow, 2.7 V, 105 C)
     - 2.5 to 10.6 ns
   * - Keyed-off supply current (``idd_disabled``, stretch)
     - 11.7 uA (fast, 5.25 V, 105 C)
     - 6.05 uA
   * - Flag rise and fall after the keying edges, worst clock phase
     - 73.1 and 158.7 ns
     - 70.3 and 155.0 ns
   * - Flag threshold at slow, 5.25 V, 105 C (detector bench)
     - 1.507 V
     - 1.499 V

Whole-circuit runs are slower with the drawn detector. Its reference and droop resistors are drawn as 74 pieces of the kit's poly resistors, each a subcircuit with voltage-dependent resistances, and a start-up run at tt took 125 s of CPU against 70 s with the same pieces as plain resistors (ngspice run by hand on a copy of the sign-off deck). ``.ci/run`` in a fresh clone took longer than before for that reason (section *Continuous integration time* below).

The 30-sample studies, each on the configuration ``signoff/studies/sablo_studies.toml`` with all five cells extracted:

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Result
   * - ``keying``, slow and fast, 30 samples each
     - ``make keying-mismatch MISMATCH_JOBS=4`` (run ``build/studies/mismatch_keying``, started at commit c73cbe8 and stamped "64141f3 with uncommitted changes", a datasheet paragraph; no cell, bench or configuration that it reads changed between the two)
     - No bit in error in any of the 60 samples (studies row ``keying_mismatch``). At slow the flag rises within 52.8 to 61.5 ns and falls within 154.1 to 172.0 ns, and at fast within 38.0 to 41.9 ns and 116.3 to 120.4 ns (worst clock phase), against the limit of 250 ns. The amplitude spreads over 2.408 to 2.413 V at slow and 4.956 to 4.963 V at fast, and no tank node falls under -0.045 V. It ran for 106 minutes beside ``make test``, the fresh-clone CI and the crossings.
   * - ``offset``, tt, slow and fast, 30 samples each
     - ``make comparator-mismatch MISMATCH_JOBS=3`` (run ``build/studies/mismatch_offset``)
     - Mean -10.6 mV (tt), -5.7 mV (slow) and -16.0 mV (fast), sigma 27.6, 26.6 and 29.6 mV, extremes -77.2 and +41.2 mV (studies row ``offset_mismatch``, within 100 mV either way), against a sigma of 22.8 to 23.5 mV on the schematic. The drawn comparator's wiring, trimmed to within 1.5 mV of systematic offset, adds its own mismatch to the input pair's.
   * - ``low_input``, slow, 30 samples
     - ``make comparator-mismatch``
     - No sample decides high with both PK inputs below REF (studies row ``low_input_mismatch``).

Continuous integration time
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` was run in a fresh clone of commit 64141f3 with ``../shared`` beside it, an empty HOME and the system PATH. It exited 0 after 4190 s: ``signoff/sablo.toml`` ended SIGNOFF PASS after 4036 s (spec 2996 s, faults 1040 s) and ``signoff/sablo_drawn.toml`` SIGNOFF PASS after 62 s. The machine was not idle: the keying, offset and crossings studies ran beside it, with a load average of 12 to 16 on its 8 cores. The same sign-off run inside ``make test``, with only the 4-job keying study beside it, took 3153 s. A later fresh clone of commit c9c3af8, run the same way with no other run of this session beside it (load average about 8, 528 min of user CPU), exited 0 after 4780 s: ``signoff/sablo.toml`` SIGNOFF PASS after 4523 s (spec 3423 s, faults 1099 s) and ``signoff/sablo_drawn.toml`` SIGNOFF PASS after 57 s. That is more than twice the target of 30 minutes. The idle run took longer than the loaded one; the two are of different commits, and the difference was not looked into. The cause is the drawn detector's 74 resistor pieces, which nearly double every whole-circuit run, and the droop fault, which simulates ``flag_threshold`` at all 12 of its points. Longer pieces would halve their count: a branch of 13 pieces of 135.7 um in place of 25 of 67.85 um moves the tap from 16% to 15.4% of the branch. That change is left with the row ``ci_time`` in ``signoff/pending``.


Crossings on the five drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` was run again on the five extracted cells, its four parts side by side with the other studies. The start-up and keying benches at sf, fs, ss with res and cap low and ff with res and cap high, at 2.7 and 5.25 V, then ff at 2.7 V and ss at 5.25 V, all at -40 and 105 C (runs ``build/studies/crossings_skewed``, ``signoff sim`` started by ``make crossings CROSSINGS_JOBS=3`` at commit 64141f3 and stamped by hand, because its make was stopped so that the other three parts could run beside it, and ``build/studies/crossings_supply``, run by the same command with ``-j 2`` from 64141f3 and also stamped by hand), printed by ``sablo.sweep_tables``, range over both temperatures:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude (V)
     - Peak core abs(Vgs) (V)
     - t90 (ns)
     - Frequency (MHz)
     - Lowest tank node (V)
     - Flag rise, fall (ns)
     - Errors
   * - sf, 2.7 V
     - 2.31 to 2.47
     - 2.61
     - 28.1 to 38.1
     - 299.9 to 300.1
     - -0.047
     - 50.8 to 63.8, 115.9 to 141.6
     - 0
   * - sf, 5.25 V
     - 4.84 to 5.12
     - 5.21
     - 18.2 to 24.6
     - 298.8 to 299.8
     - -0.141
     - 37.7 to 45.2, 135.5 to 144.3
     - 0
   * - fs, 2.7 V
     - 2.32 to 2.49
     - 2.60
     - 28.2 to 38.1
     - 299.7 to 300.0
     - -0.022
     - 51.4 to 63.7, 110.6 to 132.0
     - 0
   * - fs, 5.25 V
     - 4.85 to 5.13
     - 5.20
     - 18.2 to 26.2
     - 298.7 to 299.7
     - -0.101
     - 37.6 to 45.3, 133.7 to 141.7
     - 0
   * - ss, res and cap low, 2.7 V
     - 2.33 to 2.50
     - 2.62
     - 26.8 to 36.2
     - 316.6 to 316.9
     - -0.026
     - 51.6 to 63.4, 95.2 to 112.0
     - 0
   * - ss, res and cap low, 5.25 V
     - 4.94 to 5.23
     - 5.26
     - 15.7 to 21.8
     - 314.6 to 316.0
     - -0.142
     - 35.7 to 43.1, 110.5 to 114.4
     - 0
   * - ff, res and cap high, 2.7 V
     - 2.31 to 2.47
     - 2.60
     - 29.6 to 40.0
     - 284.6 to 284.9
     - -0.022
     - 50.5 to 64.1, 134.2 to 166.4
     - 0
   * - ff, res and cap high, 5.25 V
     - 4.75 to 5.03
     - 5.16
     - 20.8 to 29.3
     - 284.2 to 284.9
     - -0.100
     - 38.2 to 46.2, 163.9 to 172.3
     - 0
   * - ff, 2.7 V
     - 2.40 to 2.56
     - 2.65
     - 22.1 to 31.4
     - 315.8 to 316.4
     - -0.036
     - 44.6 to 55.7, 98.2 to 115.0
     - 0
   * - ss, 5.25 V
     - 4.74 to 5.02
     - 5.16
     - 20.9 to 29.4
     - 284.2 to 284.9
     - -0.118
     - 40.5 to 49.0, 151.8 to 163.2
     - 0

Every crossing holds every row's limit: the amplitude is at least 2.31 V, the peak core abs(Vgs) at most 5.26 V, t90 at most 40.0 ns, no tank node falls under -0.142 V, the flag rises within 64.1 ns and falls within 172.3 ns (ff with res and cap high, 5.25 V), and no keying bit is in error. The worst flag fall was 171.1 ns at the same crossing with the detector and comparator from their schematics. The other figures were not compared point by point with the earlier crossings.

The tank, detector and comparator benches at the first four crossings, at 2.7 and 5.25 V, -40 and 105 C (run ``build/studies/crossings_blocks``, the same ``signoff sim`` command as ``make crossings`` with ``-j 3``, from 64141f3), printed by ``python3 -m sablo.sweep_tables --crossings``:

- The array capacitance at code 2 spans 5.14 to 6.46 pF and its Q 868 to 1318.
- The flag threshold spans 0.93 to 1.14 V at 2.7 V and 1.14 to 1.54 V at 5.25 V (ss with res and cap low, 105 C), within the 1.56 V of ``flag_threshold``, and the idle margin at 2.7 V is at least 0.278 V (fs, -40 C).
- The comparator makes no wrong decision at any of the 16 points, its largest oxide voltage is 5.463 V (ss with res and cap low, 5.25 V, 105 C), its clock-to-OK delay at most 12.7 ns and its switched charge 37.0 to 47.6 fF a cycle.

The link faults at the crossings (``link_fault``, primary open and shorted) were started with ``-j 3`` and stopped after 9 of their 32 runs, so that the datasheet's runs could finish in this session. In those 9 (sf with the primary open and shorted at both supplies and temperatures, and fs with it open at 2.7 V, -40 C) OK stays at or under 0.23 mV over the DATA-high bit. The other 23 points were not run.

Datasheet runs on the five drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The runs that the datasheet's tables read were made again on the five extracted cells, each by the command of its make target with its own ``-j`` so that they could run side by side: the detector against supply, the comparator, its noise, power-up and the shorted secondary of ``make datasheet-runs``, the offset of ``make comparator-mismatch`` and ``make supply``. The datasheet's run table gives each command and commit, and the detector run, whose make was stopped, is stamped by hand. The comparator's noise bench names each device's noise, which only the schematic keeps, so it runs with ``--schematic`` (``make datasheet-runs`` does the same now). The first power-up run met the bench's 10-minute time-out at tt with a 10 us ramp beside the other studies, and the first run through the package met the keying bench's 20-minute time-out in all four keying runs. Both were repeated with less beside them, the power-up bench with 20 minutes in the studies configuration. Through the package every row of the start-up and keying benches holds at slow and fast, -40 and 105 C, apart from ``amplitude_typical`` and ``idd_enabled``, which the specification sets at tt alone.

The supply, trim and mismatch sweeps (``make sweeps SWEEP_JOBS=2``, stamped fa94921) ran before the detector and comparator were drawn, with both cells from their schematics with estimated wiring and the former estimated wiring capacitors in ``sablo_top``. The datasheet's supply, trim and mismatch tables and its amplitude and frequency curves come from them and say so. They were not repeated on the five drawn cells in this session.
