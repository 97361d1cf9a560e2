Verification beyond sign-off
============================

The sign-off run holds every row at the tt, slow and fast corners. The runs below go further: the crossings that the specification's ranges allow, the supply through a package, and longer mismatch runs. They are make targets of their own, run through ``signoff sim`` on the configuration ``signoff/studies/sablo_studies.toml``, which CI does not run. Every figure names its source. The schematic runs were made on 2026-12-25 at commit 6b8d92d (header with the slow pull-up, before the layout), and the extracted runs on the same day at commit 8e656bf on the drawn core, header and tank.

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

Mismatch
--------

``make mismatch`` runs 30 fixed-seed mismatch samples of the keying bench at slow and at fast, 30 of the comparator offset at tt, slow and fast, and 30 of the comparator with both inputs low at slow. The keying and offset runs are schematic runs at commit 6b8d92d.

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

The slow keying samples and the ``low_input`` run show a fault of the comparator. With both inputs near VSS, which is where PK and REF sit while the carrier is off at 2.7 V, some mismatch samples decide high. In one failing sample (``low_input``, slow, sample 12) the outputs, equalized at 0.83 V, start each evaluation with out_ref ahead of out_pk although drain_pk is the higher drain, so the mismatch of the minimum-size latch and buffer devices outweighs the input pair's differential current at this common mode. No fix has been tried yet. It stands open in ``signoff/pending`` as ``comparator_low_input``, and the studies rows ``keying_mismatch`` and ``low_input_mismatch`` keep failing until the comparator is mended.
