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
both rings tied to VSS.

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

The table gives the figures of `signoff run signoff/tether_guard.toml` on a clean clone
(`.ci/run`), on the schematic with estimated wire loads; no layout is drawn yet. The
corners are tt (1.2 V, 27 C, rho_sub 50 ohm cm), slow (ss, 1.08 V, -20 C, wcs, 37.5 ohm
cm) and fast (ff, 1.32 V, 85 C, bcs, 62.5 ohm cm). Open rows and their reasons are in signoff/pending;
stretch rows gate nothing.

| Row | Limit | Worst (where) | tt | Status |
|---|---|---|---|---|
| isolation_improvement, 1 to 300 MHz, worse neighbour | at least 10 dB | -6.6 dB (slow) | 12.97 dB | met at tt, open at slow and fast |
| isolation_improvement_500mhz (stretch) | at least 10 dB | -6.6 dB (slow) | 4.7 dB | missed |
| isolation_midcode (stretch) | at least 6 dB | -7.7 dB (slow) | 12.97 dB | met at tt |
| calibration_accuracy | at most 1 LSB | 30 LSB (slow) | 0 LSB | met at tt, open at slow and fast |
| calibration_time | at most 2 us | 1.57 us | 1.57 us | met at every corner |
| function_typical | at least 10 dB | | 15.45 dB | met |
| function | at least 10 dB | -6.5 dB (slow) | 15.45 dB | met at tt, open at slow and fast |
| calibration_mismatch, 5 samples at tt | at most 1 LSB | 8 LSB (sample 5) | | open |
| yield_100mhz, 30 samples at slow | at least 8 dB | -1.8 dB (sample 4) | | open |
| loop_gain | at most 0.5 | 0.54 (slow) | (least over corners 0.17) | met at tt and fast, open at slow |
| headroom, slow | at least 30 mV | no figure (slow) | | open |
| power, tt | at most 3.6 mW | | 0.59 mW | met |
| model_agreement, logic_bench, logic_reset, flow rows | | | | not built |
| comparator_offset (project row), 10 samples at tt | at most 1.35 mV sigma | | 1.07 mV | met |
| demodulator_sign (project row) | at least 1 | 1 | 1 | met at every corner |
| injector_tone (project row) | at least 15 uA | 19.8 uA (slow) | | met at every corner |

At the typical corner the whole circuit calibrates from the supply ramp to the best code
(15) and guards by 15.45 dB in transient at the worst of 10, 100 and 250 MHz. The slow and
fast corners are open (doc/failures.md). The calibration bench takes 255 s of CPU at tt,
278 s at slow and 247 s at fast, in two ngspice sessions of one circuit.


## Layout

guard_core is drawn by layout/guard_core.py, a short klayout.db script with the kit's
PCells: a PMOS row over an NMOS row with a Metal3 wiring channel between them, M3 and M4
interleaved in one row of fingers, and the M7 array in a common centroid (LSB at the
centre) ringed by dummy units tied to VSS. Every port is labelled on metal. The core is
69.4 um by 40.0 um (2772 um2). signoff/guard_core.toml runs the kit's KLayout DRC, LVS
(Magic extraction, netgen) and the core's own bench, and `make magic-drc` runs Magic's
DRC. The other blocks stay schematic.

![guard_core](doc/guard_core.png)

## Set-up

The project needs ngspice 45, Icarus Verilog 13, Python 3.11 and the sign-off command
`signoff`, which judges every row of the specification. Its last line must read
SIGNOFF PASS for the macro to be signed off; SIGNOFF OPEN means that only items listed
in signoff/pending failed. Python packages: `python3 -m pip install -r requirements.txt`.

- `make typical` runs every bench at the typical corner and prints the results table.
- `make check` runs the project's tests and then `signoff run` on each configuration in
  signoff/. CI runs it through `.ci/run`, which first installs what it uses.

Other targets: `make rtl` builds the co-simulated logic, `make layout` draws guard_core
into build/layout/, `make magic-drc` checks it in Magic, `make picture` renders
doc/guard_core.png, `make crossings` runs the crossing corners once, and `make substrate`
rewrites the bench substrate network from its geometry (about a minute).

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
| rtl/ | cal_sar and its d_cosim wrapper |
| benches/ | ngspice decks, the calibration command bench, the generated substrate network |
| tools/ | substrate solver, measurement code, Magic DRC check, typical-corner table |
| substrate/ | the substrate geometry |
| signoff/ | sign-off configuration, the locked limits, the pending list |
| tests/ | pytest tests, the logic testbench, test inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | substrate note, design review table, design failures, crossings, core picture |
