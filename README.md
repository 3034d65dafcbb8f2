# tether-guard

tether-guard is an active substrate guard for IHP SG13G2 at 1.2 V. Two p+ rings sit
between a noisy aggressor and a sensitive victim. The outer sense ring is held at a low
impedance by a common-gate NMOS (M1), which drains part of the substrate noise and
measures it. An inverting mirror and a 5-bit binary-weighted code array turn that current
into a voltage at node X, whose load (diode-connected M5 and M6, with the triode MR
placing a zero near the mirror's pole) sets the gain. A source follower drives the inner
feedback ring with the inverted noise, so the noise cancels at the victim. At power-up a
successive-approximation search injects a 12.5 MHz tone from a pair of taps beside the
rings, reads the sign of the residual at a monitor tap with a synchronous demodulator and
a StrongARM comparator, and sets the code.

The substrate and rings are modelled by a bench RC network that the project derives
from a documented geometry (doc/substrate.md). The baseline is the same network with
both rings tied to VSS and with MON and INJ left open, so the idle macro's load on MON and
INJ counts as part of the guard.

```
 AGG array, INJ taps ~~> [ SENSE ring ] ~~~~~~~~~~~~~~~ [ FB ring ] ~~~> VICT tap, MON tap
                              |                              ^
                         M1 common gate                      | follower MF
                              v                              |
   VDD-M2 --> P --M3/M4 and code array (k = 1.3 + 0.045 N)--> X (M5 via MR, M6, MPX)
                                                ^ CODE[4:0]
   IREF -> bias_tree -> VB1, VBP, VMR; VBD, VBI gated by CAL_EN
   INJ taps <-MIM- cal_injector <- INJ_PH
   MON tap -> sign_demodulator (REF = low-passed MON) -> strongarm -> COMP_OUT -> cal_sar
   cal_sar (SystemVerilog, 50 MHz CLK) -> CODE[4:0], INJ_PH, DEMOD_PH, INT_RST, COMP_CLK, CAL_EN, DONE
```

## Results

The extracted columns give the figures of `signoff run signoff/tether_guard.toml` in the
clean-clone CI run (`.ci/run`, 2026-12-24), with guard_core simulated from its extracted
layout (capacitance only) and the other blocks from their schematics with estimated wire
loads. The schematic columns come from `signoff sim signoff/tether_guard.toml isolation
loop headroom power calibration noise --schematic --samples 0 --corner tt,slow,fast`
(2026-12-23), and their three isolation rows from the isolation bench alone, run the same
way on 2026-12-24. Every block is schematic there. guard_core's schematic has no wire
loads, since they were removed when it was drawn, so its figures are optimistic. The model
row comes from the model bench in the same CI run. The corners are tt (1.2 V, 27 C, rho_sub 50
ohm cm), slow (ss, 1.08 V, -20 C, wcs, 37.5 ohm cm) and fast (ff, 1.32 V, 85 C, bcs, 62.5
ohm cm). Blank cells were not run. Open rows and their reasons are in signoff/pending, and
stretch rows gate nothing. doc/datasheet.md gives the same results with the crossings.

| Row | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Status |
|---|---|---|---|---|---|---|---|---|
| isolation_improvement, 1 to 300 MHz, worse neighbour | at least 10 dB | 14.7 dB | -6.5 dB | 5.8 dB | 11.2 dB | -6.9 dB | 5.7 dB | met at tt at 1.2 V and 27 C only; fails with tt transistors at 1.08 V and at -20 C; open |
| isolation_improvement_500mhz (stretch) | at least 10 dB | 7.6 dB | -6.5 dB | 5.8 dB | 4.6 dB | -6.9 dB | 5.7 dB | missed |
| isolation_midcode (stretch) | at least 6 dB | 14.7 dB | -7.6 dB | 3.4 dB | 11.2 dB | -7.7 dB | 3.3 dB | met at tt |
| calibration_accuracy | at most 1 LSB | 1 | 31 | 0 | 0 | 26 | 0 | met at tt and fast, open |
| calibration_time | at most 2 us | 1.57 us | 1.57 us | 1.57 us | 1.57 us | 1.57 us | 1.57 us | met |
| function_typical | at least 10 dB | 20.2 dB | | | 14.0 dB | | | met |
| function | at least 10 dB | 20.2 dB | -6.0 dB | 7.2 dB | 14.0 dB | -4.6 dB | 7.1 dB | met at tt at 1.2 V and 27 C only; fails with tt transistors at 1.08 V, not run at tt and -20 C; open |
| calibration_mismatch, 5 samples at tt | at most 1 LSB | | | | 1, 1, 2, 1, 3 | | | open |
| yield_100mhz, 30 samples at slow | at least 8 dB | | | | | -5.6 to 6.2 dB | | open |
| loop_gain | at most 0.5 | 0.30 | 0.54 | 0.17 | 0.29 | 0.54 | 0.18 | met at tt and fast, open |
| headroom (row at slow) | at least 30 mV | 12.1 mV | no figure | no figure | | no figure | | open |
| power (row at tt) | at most 3.6 mW | 0.59 mW | 0.49 mW | 0.97 mW | 0.59 mW | | | met |
| model_agreement (model against transistors at 100 MHz, model bench) | at most 1.5 dB | | | | 0.79 dB | 0.38 dB | 0.25 dB | met |
| sense_decoupling (project), model's input conductance times R_SS | at least 2 | | | | 2.93 | 2.70 | 2.30 | met |
| logic_bench, logic_reset (RTL, Icarus) | 0 failures, 0 unknown outputs | | | | 0, 0 | | | met |
| flow_slack_slow, flow_slack_fast, flow_violations | at least 0 ns, 0 ns; none | | | | 0.75 ns, 0.18 ns, 0 | | | met |
| comparator_offset (project), 10 samples at tt | at most 1.35 mV sigma | | | | 1.07 mV | | | met |
| demodulator_half_lsb (project) | at least 4.05 mV | | | | 6.62 mV | 5.25 mV | 4.15 mV | met |
| demodulator_offset (project), at MON | at most 15 uV | | | | 3.0 uV | 11.0 uV | 3.1 uV | met |
| demodulator_sign (project) | at least 1 | | | | 1 | 1 | 1 | met |
| decision_snr (project), one LSB over decision noise | at least 3 | 1.71 | 0.11 | 0.44 | 1.05 | 0.09 | 0.44 | open |
| injector_tone (project) | at least 15 uA | | | | 16.9 uA | 15.3 uA | 17.9 uA | met |
| headroom_reference (project) | at most 0.3 dB | 0.006 dB | 0.006 dB | 0.001 dB | 0.006 dB | 0.003 dB | 0.001 dB | met |
| band_edge_known, band_top_known, band_low_known, band_low_500mhz_known (project), band minima of two known curves | 10.00, 5.85, 20.00 and 20.00 dB, each within 0.01 dB | | | | 10.00, 5.85, 20.00, 20.00 dB | | | met |

The demodulator, comparator and injector rows are block benches of schematic blocks, so
their figures sit in the extracted columns only because they come from the CI run. The
demodulator bench also runs a code step of 1 mV on MON 80 ns before the window, which moved
the demodulator's output by as much as 203, 245 and 198 uV of in-phase tone (tt, slow, fast), against the quarter
of half an LSB it should stay within; it has no row yet (doc/failures.md). The
logic and flow rows run once, on the RTL and the flow's netlist. The band rows run the
isolation bench's band minima (benches/band.ctl) at tt on two curves of ideal elements
(tests/cases/band_curves.sp); the falling curve would read 10.59 dB if the band stopped at
the last point of the decade grid below 300 MHz (278 MHz).

signoff/guard_core.toml, the drawn core alone: KLayout DRC with no error, LVS matched,
Magic DRC with no error (`make magic-drc`), and the core's phase row (core_phase, at most
5 deg at 300 MHz) at 18.9, 30.0 and 8.0 deg (tt, slow, fast), open.

At the typical corner the whole circuit calibrates from the supply ramp to the best code
(15) and guards by 14.0 dB in transient at the worst of 10, 100 and 250 MHz. The slow and
fast corners are open, because the follower core has no null inside the code range there
(doc/design_review.rst, D1, and doc/failures.md). The calibration bench takes about 330 s
of CPU at tt, in two ngspice sessions of one circuit. CI took 24 minutes on 8 cores.

## Layout

guard_core is drawn by layout/guard_core.py, a short klayout.db script with the kit's
PCells: a PMOS row over an NMOS row with a Metal3 wiring channel between them, M3 and M4
interleaved in one row of fingers, and the M7 array in a common centroid (LSB at the
centre) ringed by dummy units tied to VSS. Every port is labelled on metal. The core is
69.4 um by 40.0 um (2772 um2). signoff/guard_core.toml runs the kit's KLayout DRC, LVS
(Magic extraction, netgen) and the core's own bench, and `make magic-drc` runs Magic's
DRC. The other blocks stay schematic.

cal_sar has its own benches, run once outside the analog corners. The logic bench
(`signoff sim signoff/tether_guard.toml logic`) runs the search in Icarus around a model of
the demodulator and comparator, for every null position, between codes and with a quarter
LSB of decision offset, with resets in mid-search and a stopped clock. It passed 7750
checks with no failure and no unknown output after reset. The flow bench (`make flow`, or
`signoff sim signoff/tether_guard.toml flow`) takes cal_sar through the stock OpenROAD flow
on sg13g2_stdcell at 50 MHz with a 5% derate. It routed with no DRC or antenna violation,
and the worst slack, hold in both cases, was 0.75 ns at the slow library corner and 0.18 ns
at the fast one. It takes about 90 s on 3 cores.

![guard_core](doc/guard_core.png)

## Set-up

The project needs ngspice 45, Icarus Verilog 13, OpenROAD-flow-scripts (at $FLOW_HOME),
Python 3.11 and the sign-off command
`signoff`, which judges every row of the specification. Its last line must read
SIGNOFF PASS for the macro to be signed off; SIGNOFF OPEN means that only items listed
in signoff/pending failed. Python packages: `python3 -m pip install -r requirements.txt`.

- `make typical` runs every bench at the typical corner and prints the results table.
- `make check` runs the project's tests and then `signoff run` on each configuration in
  signoff/. CI runs it through `.ci/run`, which first installs what it uses.

Other targets: `make rtl` builds the co-simulated logic, `make flow` takes cal_sar through
the stock OpenROAD flow into build/flow/, `make layout` draws guard_core
into build/layout/, `make magic-drc` checks it in Magic, `make picture` renders
doc/guard_core.png, `make plots` simulates and draws the datasheet plots (doc/improvement.png,
doc/calibration.png, doc/loop_gain.png, about 10 minutes), `make crossings` runs the crossing
corners once, and `make substrate` rewrites the bench substrate network from its geometry
(about a minute). `make model` compiles the Verilog-A model with OpenVAF into build/model/.
`make model-sweep` and `make model-calibration` make the model's records
(doc/model_records.md, doc/model_calibration.md), which are too long for CI.

The layout needs KLayout 0.30 (its `klayout` binary runs the kit's PCells) and Magic 8.3
with the kit's setup.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 10 uA reference current into the macro |
| SENSE, FB | analog | sense and feedback rings |
| MON | analog | monitor tap, demodulator input |
| INJ | analog | injection tap, driven through the MIM capacitor |
| CODE[4:0] | logic in | gain code from cal_sar |
| INJ_PH, DEMOD_PH, INT_RST, COMP_CLK, CAL_EN | logic in | calibration controls from cal_sar |
| COMP_OUT | logic out | comparator decision to cal_sar |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, estimated wire loads of the undrawn blocks in circuits/wires/ |
| layout/ | the klayout.db script that draws guard_core, and its picture script |
| crossings/ | the configuration of the crossing runs, recorded in doc/crossings.md |
| models/ | the Verilog-A model of the guard core and the demodulator |
| records/ | the configuration of the offset runs behind the model's calibration record |
| rtl/ | cal_sar and its d_cosim wrapper |
| flow/ | the OpenROAD flow settings and constraints of cal_sar, and the flow bench |
| benches/ | ngspice decks, the band measurement that the isolation bench includes, the calibration and model command benches, the generated substrate network |
| tools/ | substrate solver, measurement code, model fits and records, Magic DRC check, typical-corner table, plot script |
| substrate/ | the substrate geometry |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | pytest tests, the logic testbench, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, substrate note, design review table, design failures, crossings, model records, core picture, datasheet plots and their decks (doc/plots/) |
