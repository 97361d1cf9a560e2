# SABLO carrier oscillator

SABLO is the carrier oscillator of an isolated ECG acquisition chip, in SKY130 on 5 V devices. A tailless NMOS/PMOS complementary cross-coupled pair drives the primary of the on-chip isolation transformer at about 300 MHz. A PMOS header keys it on and off with 2 Mb/s data, a MIM array with two static trim pins sets the tank capacitance, and a diode peak detector with a StrongARM comparator raises a carrier-OK flag while the tank swings.

```
 VDD ─┬──────────────────────────────┬───────────────────────┐
      │ sablo_header                 │                       │
DATA ─┤ inverter ─ GATE ─ PMOS       │                       │
      └──────────────┬───────────────┘                       │
                   VCORE                                     │
              sablo_core (N and P cross pairs, drain ballast)│
             OUTP ═════════════════ OUTN ── transformer      │
              ║  sablo_tank (MIM array, TRIM1:0)  primary    │
              ║                     ║                        │
         sablo_detector  (two diodes ── PK, replica ── REF)  │
                    VTH ─┘     PK, REF                       │
                           sablo_comparator (StrongARM + SR) ┤
                    CLK ─┘           └── OK                  │
 VSS ────────────────────────────────────────────────────────┘
```

## Results

Every figure below was made by `signoff run signoff/sablo.toml` on 2026-12-25. All come from the schematic, because no block is drawn yet, and the model row compares the model with the schematic. The corners are tt (3.3 V, 27 C), slow (ss, 2.7 V, -40 C, res and cap high) and fast (ff, 5.25 V, 105 C, res and cap low), and rows that ask for every corner also run at both ends of the temperature range.

| Figure | Row | Limit | Worst | Worst corner | Source |
|---|---|---|---|---|---|
| Differential peak amplitude, 3.3 V, 27 C, tt | `amplitude_typical` | at least 2.7 V | 3.06 V | tt | schematic |
| Differential peak amplitude, every corner, -40 and 105 C | `amplitude` | at least 1.8 V | 2.26 V | slow, 105 C | schematic |
| Peak abs(Vgs) of a core device at 5.25 V | `vgs_peak` | at most 5.5 V | 5.26 V | fast, -40 C | schematic |
| Enable edge to 90% of final amplitude | `startup_time` | at most 150 ns | 54.8 ns | slow, 105 C | schematic |
| Flag rise after the on edge, worst clock phase | `flag_latency_on` | at most 250 ns | 73.1 ns | slow, 105 C | schematic |
| Flag fall after the off edge, worst clock phase | `flag_latency_off` | at most 250 ns | 99.7 ns | slow, -40 C | schematic |
| Frequency pushing, 2.7 to 5.25 V, 27 C | `pushing` | at most 4% | 0.35% | fast | schematic |
| Enabled supply current, 3.3 V, 27 C, tt | `idd_enabled` | at most 10 mA | 4.31 mA | tt | schematic |
| Disabled supply current, 5.25 V, 105 C, ff (stretch) | `idd_disabled` | at most 5 uA | 4.47 uA | fast | schematic |
| Keying bits in error, every corner, -40 and 105 C | `function` | 0 | 0 | every corner | schematic |
| Keying bits in error, 10 mismatch samples at tt | `function_typical` | 0 | 0 | every sample | schematic |
| Model amplitude against the transistors | `model_agreement` | at most 10% | 1.97% | fast | model against schematic |
| Trim device gate peak at 5.25 V, codes 0 and 2 | `trim_vgs_peak` | at most 5.5 V | 5.35 V | tt, 105 C | schematic |
| Comparator node excursion against either rail at 5.25 V | `comparator_gate_stress` | at most 5.5 V | 5.65 V, **not met** | slow, 105 C | schematic |

The last two rows are the project's own, and the others are the specification's. The comparator stress row is not met and stands in `signoff/pending`, so the run ends SIGNOFF OPEN. The flag latencies are the worse of the measured latency and the latency at the worst clock phase (detector crossing plus one clock period plus the clock-to-flag delay), because every data edge of a bench meets the same clock phase.

The block benches were run with `signoff sim` on the schematic on the same day.

| Block figure | Value | Corners | Command |
|---|---|---|---|
| Smallest differential amplitude that raises the flag | 0.68 to 0.76 V at 2.7 V, 1.19 to 1.28 V at 5.25 V | tt, slow, fast | `make detector` |
| Tank array at code 2 | 5.87 pF (tt), 0.17 to 0.23 pF a code step | tt, slow, fast at 2.7 and 5.25 V | `make tank` |
| Comparator supply charge a clock cycle, steady decision | 10.2 fF (slow) to 15.6 fF (fast), against a 15 fF budget that the fast corner misses by 0.6 fF | tt 3.3 V, slow 2.7 V, fast 5.25 V | `make comparator` |
| Comparator supply charge a clock cycle, decision toggling | 19.2 to 25.1 fF, which includes the 50 fF OK load and both latch flips | tt 3.3 V, slow 2.7 V, fast 5.25 V | `make comparator` |
| Comparator clock-to-flag delay | 3.2 to 6.4 ns | tt 3.3 V, slow 2.7 V, fast 5.25 V | `make comparator` |

The budgets of the plan that no row holds were read from the same schematic runs.

| Budget | Limit | Figure | Where it comes from |
|---|---|---|---|
| Pair gm_n + gm_p at the trip point, slow corner | at least 7.5 mS | 13.2 mS at -40 C, 10.6 mS at 105 C | operating point of `sablo_core` with the primary across it, run by hand at ss, 2.65 V |
| Header drop while oscillating at 2.7 V | at most 0.1 V | 0.048 V at -40 C, 0.069 V at 105 C | `startup.header_drop_v`, slow corner |
| Enable edge to VCORE 90% settled | at most 15 ns | 1.7 ns | `startup.header_on_ns`, slow corner |
| Supply current at tt, 3.3 V | at most 9 mA for the core | 4.31 mA in all | `startup.idd_ma` |

`doc/verification.rst` gives the runs at the crossings of the ranges (sf and fs, fast at 2.7 V, slow at 5.25 V, passives against transistors).

## What sets the design apart

With no tail source, the amplitude of a complementary pair follows supply, threshold and tank loss. At high supply the pair switches hard and drives the tank like a bridge, so each node would swing past the rails and over the 5.5 V gate rating. SABLO places a kit poly ballast resistor (about 79 ohm) between the joined drains and the tank node on each side, with the cross-coupled gates on the tank nodes. Near the trip point the pair is saturated and the ballast carries the same current, so it costs no start-up gm. Once the pair is in triode at high supply, the ballast adds to the bridge resistance and bounds both the amplitude and the node peak, which is the core's peak |Vgs|.

The flag compares the tank peak with a ratiometric threshold (VTH, 0.6 of VDD) from the chip. Two diode-connected NMOS charge PK to the larger node peak less one diode drop, and a replica diode at the same current density sets REF to VTH less one diode drop. The comparator therefore sees the node peak against VTH with the diode drop and its body effect cancelled, so one threshold serves from 2.7 to 5.25 V.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `sablo_core` | VCORE OUTP OUTN VSS | NMOS and PMOS cross-coupled pairs, fingered, and one ballast resistor per side |
| `sablo_tank` | OUTP OUTN TRIM0 TRIM1 VDD VSS | fixed MIM capacitance with alternating top plates, two switched units (1x and 2x) with pull-downs and tank-node bias, trim gate holds |
| `sablo_header` | VDD VCORE DATA VSS | PMOS header and its inverter driver |
| `sablo_detector` | OUTP OUTN VTH PK REF VSS | two tank diodes, a replica diode, two droop resistors, two MIM holds |
| `sablo_comparator` | PK REF CLK OK VDD VSS | PMOS-input StrongARM, SR latch, output inverter |
| `sablo_top` | VDD VSS DATA CLK VTH TRIM0 TRIM1 OUTP OUTN OK | the blocks and the estimated wire loads between them |

| Pin | Direction | Level | Use |
|---|---|---|---|
| VDD, VSS | supply | 2.7 to 5.25 V | one supply for every block |
| DATA | input | VDD logic | high turns the carrier on |
| CLK | input | VDD logic, 50 MHz | comparator clock |
| VTH | input | 0.6 VDD | detector threshold |
| TRIM1, TRIM0 | input | static VDD logic | code 0 to 3, code 2 is nominal |
| OUTP, OUTN | analog | 0 to VCORE | tank nodes, to the transformer primary |
| OK | output | VDD logic | carrier-OK flag |

## Running it

You need ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest, and the project's sign-off command `signoff`, which the project does not contain. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending`.

```
make startup     # whole-circuit start-up at the typical corner, prints its figures
make test        # unit tests, then signoff run on every configuration in signoff/
```

Other targets: `make gmid` writes the gm/ID tables of the 5 V devices into `build/gmid/`, `make tank` prints each trim code's capacitance and Q at the slow corner at 2.7 and 5.25 V, `make detector` prints the smallest amplitude that raises the flag, and `make comparator` prints the comparator's switched charge per cycle and its delay.

Every bench is a plain ngspice deck in `bench/` that instantiates `sablo_top` with the bench transformer model (`bench/transformer.spice`). Every start-up begins from a 30 uV seed source in series with the primary. Edge-matched figures come from `sablo/measure.py`, run after the deck.

## Model

`sablo/model.py` predicts the amplitude by describing function. At each corner it sweeps the header and core in DC against a floating differential voltage to 1.3 VDD either way, takes the tank's parallel resistance from an AC run of `sablo_tank` with the transformer at code 2, and solves for the amplitude at which the fundamental of the pair's current times that resistance equals the amplitude, clipped at VCORE. The frequency comes from the same AC run with the biased core added. It runs as the `model` bench, simulates the whole circuit in the same run, and prints the error. Equation (9) of Zhang, Ma and Zhao, "An expression for oscillation amplitude of NMOS/PMOS complementary cross-coupled LC-tank oscillator", section II, is printed beside it as `equation_nine_v`. It reads 3.87 V at tt against 3.06 V on the transistors, because it holds neither the tank loss nor the drain ballast.

## Documents

- `doc/design_review.rst` lists the cases found in the review of the plan and what covers each.
- `doc/design_notes.rst` keeps each design failure with its cause and fix.
- `signoff/pending` lists every row not met yet and every part not built yet.
