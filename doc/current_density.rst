Current density of the drawn cells
==================================

Every strap, via array and lane on a current path of ``sablo_core``, ``sablo_header`` and ``sablo_tank`` is sized from the currents of the start-up bench at 5.25 V, and the poly ballast is rated for its dissipation. The diode path of ``sablo_detector`` and the comparator have sections of their own at the end.

Currents
--------

The ``startup`` bench prints the average and rms current of each core, header and ballast device, of the core gates, of the tank nodes and of one fixed MIM piece and each trim unit over the oscillating window (400 to 500 ns), and the peak over the whole run, as ``i_NAME_avg_ma``, ``i_NAME_rms_ma`` and ``i_NAME_peak_ma``. Every figure is a magnitude in mA. It also prints the average dissipation of each ballast side as ``p_ballastp_mw`` and ``p_ballastn_mw``.

Extraction renumbers the devices inside a drawn cell, so the bench copies the core, header and tank beside the circuit and feeds each copy through ammeters from the voltages at the cell's own ports. These copies are the extracted cells, and they draw nothing from the circuit. The four core devices and the two ballast sides are copied the same way from the nets ``drainp`` and ``drainn``, with the sizes of ``cells/sablo_core.spice``, which the bench must follow. Each gate of a device copy has its own ammeter, and ``gate_outp`` and ``gate_outn`` carry the gates of both devices on one tank node. One fixed MIM piece and both trim units (the half on OUTP, with its switch and pull-downs) are copied from ``cells/sablo_tank.spice``. The gate, MIM piece and trim unit copies are schematic devices, so their figures leave out the wiring of the drawn cells. The NMOS copies add up to the core's VSS current within 1%.

The figures below are the start-up runs at fast and slow, 5.25 V, -40 and 105 C, at trim codes 2 and 0, with the core, header and tank extracted and the detector and comparator from their schematics. They come from the sign-off run of 2026-12-26 at commit 88e8790 (``make test``, folder ``build/signoff/sablo/spec/startup``), which holds them as the rows ``current_*`` and ``ballast_power_*``, and they agree to the third digit with the first run that sized the layout on the same cells:

``signoff sim signoff/sablo.toml startup --corner fast,slow --at vdd=5.25 --at temp=-40,105 -j 2``

.. list-table:: Worst currents at 5.25 V (mA)
   :header-rows: 1

   * - Current
     - Average
     - Rms
     - Peak
     - Run of the worst
   * - Core from VCORE (``core_vcore``)
     - 12.34
     - 16.57
     - 31.6
     - fast, -40 C
   * - One NMOS of the pair (``mn1``, ``mn2``)
     - 6.15
     - 9.05
     - 20.1
     - fast, -40 C
   * - One PMOS of the pair (``mp1``, ``mp2``)
     - 6.17
     - 9.24
     - 21.4
     - fast, -40 C
   * - Gates on one tank node (``gate_outp``, ``gate_outn``)
     - 0.02
     - 1.56
     - 3.79
     - fast, -40 C, code 0
   * - Gate of one NMOS (``gate_mn1``, ``gate_mn2``)
     - 0.01
     - 0.48
     - 1.23
     - fast, -40 C
   * - Gate of one PMOS (``gate_mp1``, ``gate_mp2``)
     - 0.01
     - 1.11
     - 3.02
     - fast, -40 C, code 0
   * - One ballast side, four resistors (``ballastp``, ``ballastn``)
     - 0.12
     - 7.78
     - 13.8
     - fast, -40 C
   * - Header switch at VCORE (``header_vcore``)
     - 12.34
     - 16.57
     - 31.7
     - fast, -40 C
   * - Tank array at OUTP or OUTN (``tank_outp``, ``tank_outn``)
     - 0.63
     - 41.14
     - 64.4
     - slow, -40 C
   * - One fixed MIM piece (``fixed``)
     - 0.13
     - 9.13
     - 14.3
     - slow, -40 C, code 0
   * - 2x trim unit, set (``unit2``)
     - 0.05
     - 3.61
     - 6.59
     - slow, -40 C
   * - Primary (``seed``)
     - 0.64
     - 43.98
     - 62.0
     - slow, -40 C

At fast, 105 C the core draws 11.0 mA and the tank carries 36.0 mA rms, and at slow, 105 C 9.7 mA and 38.8 mA rms. The 1x trim unit is cleared at code 2 and carries 0.37 mA rms. At code 3 it is set and is taken to carry half the current of the 2x unit, about 1.8 mA rms, since no run at code 3 was made. Code 0 clears both units, which raises the frequency by about 3% and the current of each fixed piece from 8.83 to 9.13 mA rms at slow, -40 C.

Limits
------

The limits are the kit's own figures for a junction at 90 C from the technology LEF of its standard cells. They are derated to 105 C with Black's equation, with a current exponent of 2 and an activation energy of 0.9 eV, which keeps the lifetime of 90 C at 105 C when the current density is scaled by exp(-(0.9 eV / 2k)(1/363 K - 1/378 K)) = 0.57. The LEF gives a via an average figure only, so every via array is held to its average figure on its rms current, which covers the zero-mean currents of the tank, the gates and the ballast. The LEF gives no figure for li or licon, so those segments are listed without a limit, and every li piece here lies over its own contacts.

.. list-table:: Derated limits at 105 C
   :header-rows: 1

   * - Layer
     - Average
     - Rms
   * - metal1, metal2
     - 1.60 mA/um
     - 3.48 mA/um
   * - metal3, metal4
     - 3.88 mA/um
     - 8.49 mA/um
   * - mcon
     - 0.205 mA a cut
     -
   * - via1
     - 0.165 mA a cut
     -
   * - via2, via3
     - 0.274 mA a cut
     -

Segments
--------

Each segment is given the whole current that enters it, although a strip collects its current along its length. An NMOS drain strip carries two of the twelve fingers of one device, a PMOS drain strip two of 32, and a header strip two of the 40 switch fingers. A source strip carries one finger of each device, which gives the same figures. Each gate bus carries half the gates of one tank node, since the two rows of a pair are alike. A gate strap drops one pair of fingers onto its bus, six pairs of an NMOS and sixteen of a PMOS. The bar under the ballast heads is fed by the drain track below its second resistor, so it carries at most two resistors' current. Every current is the worst of the run above, at code 2 or code 0. The margin is the derated limit over the current, less one, on the binding figure.

.. list-table:: Segments against their derated limits
   :header-rows: 1

   * - Segment
     - Layer
     - Width or cuts
     - Average (mA)
     - Rms (mA)
     - Limit (mA)
     - Margin
   * - NMOS drain or source strip
     - metal1
     - 0.68 um
     - 1.02
     - 1.51
     - 1.09 avg
     - 6%
   * - NMOS drain strip to band
     - via1
     - 12
     - 1.02
     - 1.51
     - 1.98
     - 31%
   * - NMOS strip contacts
     - mcon
     - 13
     - 1.02
     - 1.51
     - 2.67
     - 77%
   * - NMOS strip contacts
     - licon, li
     - 13
     - 1.02
     - 1.51
     - no kit figure
     -
   * - PMOS drain or source strip
     - metal1
     - 0.32 um
     - 0.39
     - 0.58
     - 0.51 avg
     - 33%
   * - PMOS drain strip to band
     - via1
     - 6
     - 0.39
     - 0.58
     - 0.99
     - 71%
   * - Drain band, PMOS half row to NMOS half row
     - metal2
     - 2.2 um
     - 3.09
     - 4.62
     - 3.51 avg
     - 14%
   * - Drain band to drain track
     - via2
     - 35
     -
     - 7.78
     - 9.58
     - 23%
   * - Drain track
     - metal3
     - 3.0 um
     - 0.12
     - 7.78
     - 25.5 rms
     - 228%
   * - Drain track to ballast bar
     - via2
     - 35
     -
     - 7.78
     - 9.58
     - 23%
   * - Ballast bars along the heads
     - metal1 and metal2
     - 2.1 um each
     -
     - 3.89
     - 7.30 rms
     - 88%
   * - Ballast heads, each resistor
     - mcon, via1
     - 96, 102
     -
     - 1.94
     - 16.9
     - 770%
   * - Ballast heads, each resistor
     - licon, li
     - 10 slots
     -
     - 1.94
     - no kit figure
     -
   * - Outer ballast bar to OUT track, each resistor
     - via2
     - 70
     -
     - 1.94
     - 19.2
     - 890%
   * - Outer ballast bar
     - metal3
     - 2.1 um
     -
     - 7.78
     - 17.8 rms
     - 129%
   * - Gate track to gate bus, each row
     - via2
     - 6
     -
     - 0.78
     - 1.64
     - 111%
   * - Gate bus
     - metal2
     - 0.6 um
     -
     - 0.78
     - 2.09 rms
     - 168%
   * - Gate strap to gate bus, one NMOS pair
     - via1
     - 1
     -
     - 0.080
     - 0.165
     - 106%
   * - Gate strap to gate bus, one PMOS pair
     - via1
     - 1
     -
     - 0.069
     - 0.165
     - 138%
   * - Gate contact, one finger
     - licon, li
     - 1
     -
     - 0.040
     - no kit figure
     -
   * - NMOS source bus, one row
     - metal1 and metal2
     - 2 x 2.2 um
     - 6.15
     - 9.05
     - 7.02 avg
     - 14%
   * - Supply trunks, each half
     - metal1 to metal3
     - 3 x 2.5 um
     - 6.17
     - 8.29
     - 17.7 avg
     - 187%
   * - Header drain or source strip
     - metal1
     - 0.50 um
     - 0.62
     - 0.83
     - 0.80 avg
     - 29%
   * - Header VCORE bus
     - metal1 to metal3
     - 3 x 3.8 um
     - 12.34
     - 16.57
     - 26.9 avg
     - 118%
   * - Tank lane, OUTP or OUTN
     - metal4
     - 6.0 um
     - 0.63
     - 41.14
     - 51.0 rms
     - 24%
   * - Lane to the lower fixed pieces
     - metal4
     - 4.0 um
     -
     - 18.3
     - 34.0 rms
     - 86%
   * - Lane to the run under the array
     - via3
     - 45
     -
     - 9.13
     - 12.3
     - 35%
   * - Run under the array, one piece
     - metal3
     - 1.5 um
     -
     - 9.13
     - 12.7 rms
     - 39%
   * - Run over the array and centre joins, one piece
     - metal4, metal3
     - 1.5 um, 2.0 um
     -
     - 9.13
     - 12.7 rms
     - 39%
   * - 2x trim unit riser
     - metal3
     - 1.0 um
     -
     - 3.61
     - 8.49 rms
     - 135%
   * - 2x trim unit riser to its run
     - via2
     - 60
     -
     - 3.61
     - 16.4
     - 355%
   * - 2x trim unit run to the switch row
     - metal2
     - 2.5 um
     -
     - 3.61
     - 8.69 rms
     - 141%
   * - 1x trim unit riser to its run, code 3
     - via2
     - 18
     -
     - 1.8 (estimated)
     - 4.93
     - 174%
   * - 1x trim unit run to the switch row, code 3
     - metal2
     - 1.5 um
     -
     - 1.8 (estimated)
     - 5.22 rms
     - 190%

Every segment is met. The NMOS drain strips bind at 6%, and the PMOS drain bands and the NMOS source bus at 14%. Three segments of the first sizing missed their limits, and they still miss them on the printed currents. Each gate track landed on its gate bus with two via2 cuts (0.55 mA against 0.78 mA rms), the 2x unit's riser met its run in four via2 cuts (1.10 mA against 3.61 mA rms), and the 2x run was 1.0 um of metal2 (3.48 mA against 3.61 mA rms). Each gate bus is now widened to 1.0 um under a 1.3 um track and holds six cuts. The riser now lands on a 2.6 by 4.3 um pad of 60 cuts beside it, kept 1.34 um from the MIM of the TRIM1 hold as the kit requires, and the run is 2.5 um wide. The 1x unit's run is 1.5 um wide on 18 cuts for its current at code 3. The first sizing had estimated the gate current of a tank node as 2.5 mA rms, from the quadrature difference of the core's OUTP current and the ballast current, and the 2x unit current as 6.6 mA rms, from its share of the array capacitance taken on one side of the unit. Both estimates were about twice the printed figures.

Ballast
-------

Each side's ballast is four ``res_high_po`` resistors, 5.73 um wide and 4.29 um long, in parallel, which keeps the 79 ohm a side at tt of the former two 1.5 um resistors (72.8 ohm of heads and 56.6 ohm a micron of body each, from an operating point of the kit's model). The four bodies take 98 um2 a side. The resistors lie in one row above the arrays for OUTP and, mirrored, below them for OUTN, two either side of the gap through which the OUT track climbs to the outer bar.

Each side dissipates at most 4.07 mW (``p_ballastp_mw``, slow, -40 C, where res high outweighs the lower current), and 4.00 mW at fast, -40 C with 7.78 mA rms. The temperature rise is estimated from the conduction through the field oxide under each body (about 0.35 um of oxide at 1.4 W/m/K, 10.2 K/mW for a 24.6 um2 body) with the spreading resistance of the silicon below the side's row of bodies, taken as a disc of the row's 121 um2 at 100 W/m/K (0.4 K/mW). The whole dissipation is put in the bodies, and no credit is taken for heat that leaves through the heads and the metal. Each body then carries 1.02 mW and rises about 10 K, and the side adds 1.6 K, so the body reaches about 12 K above the substrate (about 117 C on a 105 C die). The two sides are about 30 um apart and heat each other by less than 0.3 K. The former two 1.5 um resistors a side were estimated the same way at about 60 K.

Rows
----

The currents that the layout was sized for are bounded by rows of the project's own on the start-up bench at 5.25 V, -40, 27 and 105 C at every corner, which are the runs of ``vgs_peak``. Each limit is the current at which the segment that binds reaches its derated limit.

.. list-table:: Rows on the sized currents
   :header-rows: 1

   * - Figure
     - At most
     - Binding segment
   * - ``startup.i_mn1_avg_ma``, ``startup.i_mn2_avg_ma``
     - 6.5 mA
     - NMOS strip, metal1
   * - ``startup.i_mn1_rms_ma``, ``startup.i_mn2_rms_ma``
     - 11.9 mA
     - NMOS strip, via1
   * - ``startup.i_mp1_avg_ma``, ``startup.i_mp2_avg_ma``
     - 7.0 mA
     - drain band, metal2
   * - ``startup.i_mp1_rms_ma``, ``startup.i_mp2_rms_ma``
     - 15 mA
     - drain band, metal2
   * - ``startup.i_gate_mn1_rms_ma``, ``startup.i_gate_mn2_rms_ma``
     - 0.99 mA
     - gate strap of an NMOS pair, via1
   * - ``startup.i_gate_mp1_rms_ma``, ``startup.i_gate_mp2_rms_ma``
     - 2.6 mA
     - gate strap of a PMOS pair, via1
   * - ``startup.i_gate_outp_rms_ma``, ``startup.i_gate_outn_rms_ma``
     - 3.2 mA
     - gate track landing, via2
   * - ``startup.i_ballastp_rms_ma``, ``startup.i_ballastn_rms_ma``
     - 9.5 mA
     - drain track landings, via2
   * - ``startup.p_ballastp_mw``, ``startup.p_ballastn_mw``
     - 5.0 mW
     - ballast body, an estimated rise of 15 K
   * - ``startup.i_header_vcore_avg_ma``
     - 15.9 mA
     - header strip, metal1
   * - ``startup.i_tank_outp_rms_ma``, ``startup.i_tank_outn_rms_ma``
     - 50 mA
     - tank lane, metal4
   * - ``startup.i_fixed_rms_ma``
     - 12 mA
     - lane to the run under the array, via3
   * - ``startup.i_unit2_rms_ma``
     - 8.4 mA
     - 2x trim unit riser, metal3

Detector
--------

Only the diode path of ``sablo_detector`` carries more than a few microamperes. Each tank node drives the gate and drain of its diode, and the diode's source tops up its hold once a carrier period, so the current at OUTP (or OUTN) is the gate's displacement current and the hold's charge pulses. The replicas and the reference network draw under 0.5 uA (``replica_ua`` of the detector bench) and are drawn at the kit's minimum widths.

The currents come from a start-up run at fast, 5.25 V, -40 and 105 C with the core, header, tank and detector extracted, made on the layout before it was committed. A copy of the extracted detector is fed through ammeters from the voltages at OUTP, OUTN, VTH and VDD, as the start-up bench does for the other cells, and the average and rms are taken over the oscillating window (400 to 500 ns). The start-up bench itself does not print these currents yet. The average over the first 200 ns, while the holds charge, is larger and is the one used below.

.. list-table:: Diode currents at fast, 5.25 V (uA)
   :header-rows: 1

   * - Current
     - -40 C
     - 105 C
   * - Average at OUTP or OUTN, 400 to 500 ns
     - 22.7
     - 20.2
   * - Average at OUTP or OUTN, 0 to 200 ns
     - 31.9
     - 29.9
   * - Rms at OUTP or OUTN, 400 to 500 ns
     - 127
     - 115
   * - Peak at OUTP or OUTN, whole run
     - 1870
     - 1428

Each segment below is given the whole current of one diode, 0.032 mA average and 0.127 mA rms, although a strip carries a third or a half of it. The margin is taken on the binding figure, as above.

.. list-table:: Diode path against the derated limits
   :header-rows: 1

   * - Segment
     - Layer
     - Width or cuts
     - Limit (mA)
     - Margin
   * - OUT pin and landing
     - metal3
     - 3.45 um
     - 29.3 rms
     - 23000%
   * - Landing to gate bar
     - via2, via1
     - 16, 20
     - 4.38, 3.30
     - 2500%
   * - Gate bar under the fingers
     - metal1
     - 0.825 um
     - 2.87 rms
     - 2160%
   * - Drain or source strip
     - metal1
     - 0.32 um
     - 1.11 rms
     - 777%
   * - Strip contacts
     - mcon
     - 21 a strip
     - 4.31
     - 3290%
   * - Source bar and run to the riser
     - metal1, metal2
     - 0.6 um
     - 2.09 rms
     - 1540%
   * - Source bar to the run
     - via1
     - 10
     - 1.65
     - 1200%
   * - Peak riser
     - metal2
     - 0.5 um
     - 1.74 rms
     - 1270%
   * - Riser to the hold's top plate
     - via2, via3
     - 5, 10
     - 1.37, 2.74
     - 980%
   * - Gate contact, one finger
     - licon, li
     - 1
     - no kit figure
     -

Every segment is met with a margin of at least 777%, so the drawing's rules and not the current set these widths. The peak of 1.9 mA lasts well under a carrier period and is not rated. The droop resistor lands on its riser through one via1, which carries its direct current of at most 19 uA (PK of 3.7 V over 200 kohm).

Comparator
----------

The comparator carries microamperes, so every strap, strip and via of ``sablo_comparator`` is held to the figures of its narrowest piece, a metal1 strip 0.23 um wide (0.37 mA average and 0.80 mA rms) and a single via1 cut (0.165 mA). No current in the cell exceeds the supply current, apart from the OK output's, which the next stage draws. Both were measured on the comparator bench with the extracted cell at 5.25 V and ammeters added in the supply and in series with the 50 fF OK load, on a copy of the deck over the whole 900 ns pattern (``signoff sim signoff/sablo.toml comparator``, uncommitted copy of the first drawing, runs at fast, -40 and 105 C, and slow, -40 C).

.. list-table:: Largest comparator currents at 5.25 V
   :header-rows: 1

   * - Current
     - Average
     - Rms
     - Peak
     - Run
   * - Supply
     - 16.9 uA
     - 49 uA
     - 0.37 mA
     - fast, 105 C (average), -40 C
   * - OK output into 50 fF
     - 0
     - 25 uA
     - 0.44 mA
     - fast, -40 C
   * - CLK input
     - 0
     - 19 uA
     - 0.08 mA
     - fast, -40 C

Held to the average figure on its rms current, as the vias above are, one via1 cut could carry three times the supply's rms current, and the narrowest strip sixteen times, so every segment keeps more than three times its current in hand.
