# tether-guard datasheet

Active substrate guard for IHP SG13G2, 1.2 V core devices. This sheet describes the macro
as committed: guard core drawn and extracted, the other analog blocks schematic, the
search logic in SystemVerilog. Every figure names the run that made it and whether it comes
from the schematic, the extracted core or the model. The macro is not signed off: the
items in signoff/pending are open, and the slow and fast corners miss their rows (see
"Open items").

## Function

Two p+ rings sit between a noisy aggressor and a sensitive victim on a common p-substrate.
The outer sense ring (SENSE) is held at a low impedance by a common-gate NMOS, which drains
part of the substrate noise and measures it. An inverting mirror and a 5-bit
binary-weighted code array turn that current into a voltage at node X, whose load (two
diodes, one of them through a triode resistor that places a zero near the mirror's pole)
sets the gain. A source follower drives the inner feedback ring (FB) with the inverted
noise, so that the noise cancels at the victim.

At power-up the search logic cal_sar enables the calibration blocks. An injector drives a
12.5 MHz tone into the substrate through a pair of taps (INJ); a synchronous sign
demodulator reads the residual at a monitor tap (MON) that mirrors the victim, a StrongARM
comparator decides its sign, and a 5-bit successive-approximation search sets CODE. The
calibration blocks then switch off and draw no current.

## Block diagram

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
   cal_sar (50 MHz CLK, RST_N) -> CODE[4:0], INJ_PH, DEMOD_PH, INT_RST, COMP_CLK, CAL_EN, DONE
```

| Block | Contents | View |
|---|---|---|
| guard_core | sense stage, inverting mirror, code array with gate switches, amplitude controller, ring follower | drawn (layout/guard_core.py), simulated extracted |
| bias_tree | mirror tree from IREF, gated branches for the calibration blocks | schematic |
| cal_injector | clocked current-steering pair, coupled to INJ by a MIM capacitor | schematic |
| sign_demodulator | REF low-pass of MON, PMOS pair, steering into two reset capacitors | schematic |
| strongarm | StrongARM latch with SR latch | schematic |
| cal_sar | sequencer and 5-bit search | SystemVerilog; OpenROAD flow on sg13g2_stdcell |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IREF | input | 10 uA reference current into the macro |
| SENSE | analog | sense ring |
| FB | analog | feedback ring |
| MON | analog | monitor tap, demodulator input |
| INJ | analog | injector taps, driven through a 4 pF MIM capacitor |
| CLK | logic in (cal_sar) | 50 MHz clock |
| RST_N | logic in (cal_sar) | active-low reset; its release starts the calibration |
| DONE | logic out (cal_sar) | high once the code is set |
| CODE[4:0] | logic, cal_sar to analog | gain code |
| INJ_PH, DEMOD_PH, INT_RST, COMP_CLK, CAL_EN | logic, cal_sar to analog | calibration controls |
| COMP_OUT | logic, analog to cal_sar | comparator decision |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| IREF | 10 uA, into the macro |
| CLK | 50 MHz |
| Substrate resistivity | 37.5 to 62.5 ohm cm (the kit's range) |
| Protected band | 1 to 300 MHz |

The corners of every run below are tt (1.2 V, 27 C, rho_sub 50 ohm cm, typical passives),
slow (ss, 1.08 V, -20 C, resistors and capacitors wcs, 37.5 ohm cm) and fast (ff, 1.32 V,
85 C, bcs, 62.5 ohm cm). The substrate is the bench network of doc/substrate.md, with the
aggressor driven through 50 ohm and the victim loaded by 50 ohm.

## Results

Two runs make the table. The schematic columns come from `signoff sim
signoff/tether_guard.toml isolation loop headroom power calibration noise --schematic
--samples 0 --corner tt,slow,fast`, run on 2026-12-23 with every block schematic and
estimated wire loads, and their three isolation rows from the isolation bench alone, run
the same way on 2026-12-24. The extracted columns come from the clean-clone CI run (`.ci/run`,
`signoff run signoff/tether_guard.toml`) of 2026-12-24, with guard_core simulated from its
extracted layout (capacitance only) and the other blocks schematic. Blank cells were not
run: the rows without a corner list there run at one corner or over mismatch samples only.
The model columns come from `make model-sweep` (2026-12-24, doc/model_records.md): the
model fitted at each corner by the model bench, on the same substrate network with MON and
INJ unloaded, at the worse neighbour of the model's best code at 12.5 MHz; the model's calibration errors come from `make model-calibration` (2026-12-23,
doc/model_calibration.md), without decision noise.

| Row | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Model tt | slow | fast |
|---|---|---|---|---|---|---|---|---|---|---|
| isolation_improvement, 1 to 300 MHz, worse neighbour of the best code | at least 10 dB | 14.7 dB | -6.5 dB | 5.8 dB | 11.2 dB | -6.9 dB | 5.7 dB | 9.1 dB | -6.7 dB | 5.7 dB |
| best code of the isolation bench (0 to 31) | | 15 | 0 | 31 | 15 | 3 | 31 | 15 | 0 | 31 |
| isolation_improvement_500mhz (stretch) | at least 10 dB | 7.6 dB | -6.5 dB | 5.8 dB | 4.6 dB | -6.9 dB | 5.7 dB | 2.8 dB | -6.7 dB | 5.7 dB |
| isolation_midcode (stretch), code 16 | at least 6 dB | 14.7 dB | -7.6 dB | 3.4 dB | 11.2 dB | -7.7 dB | 3.3 dB | 9.1 dB | -7.6 dB | 3.2 dB |
| function, transient after calibration, worst of 10, 100 and 250 MHz | at least 10 dB | 20.2 dB | -6.0 dB | 7.2 dB | 14.0 dB | -4.6 dB | 7.1 dB |  |  |  |
| calibration_accuracy, calibrated code against the AC sweep's best | at most 1 LSB | 1 | 31 | 0 | 0 | 26 | 0 |  |  |  |
| calibration_time, reset release to DONE | at most 2 us | 1.57 us | 1.57 us | 1.57 us | 1.57 us | 1.57 us | 1.57 us |  |  |  |
| calibration_mismatch, 5 samples at tt (model: 200 offset draws) | at most 1 LSB | | | | 1, 1, 2, 1, 3 | | | 0 or 1 | 0 | 0 |
| yield_100mhz, 30 samples at slow | at least 8 dB | | | | | -5.6 to 6.2 dB | |  |  |  |
| loop_gain, largest of codes 0, 16 and 31 | at most 0.5 | 0.30 | 0.54 | 0.17 | 0.29 | 0.54 | 0.18 |  |  |  |
| headroom, sense amplitude at 300 MHz for a 1 dB drop | at least 30 mV (slow) | 12.1 mV | none | none | 16.0 mV | none | 83.9 mV |  |  |  |
| power while guarding, CAL_EN low, code 16 | at most 3.6 mW (tt) | 0.59 mW | 0.49 mW | 0.97 mW | 0.59 mW | | |  |  |  |
| decision_snr (project), one LSB over decision noise | at least 3 | 1.71 | 0.11 | 0.44 | 1.05 | 0.09 | 0.44 |  |  |  |

"none": the improvement did not fall by 1 dB up to the largest drive, because the best code
lies at the end of the range and the guard has no null to lose. The limits are the
specification's and the project's (signoff/*.limits.toml, signoff/tether_guard.toml).

The guard works at tt at 1.2 V and 27 C only. It misses at slow and fast. With tt
transistors the isolation also fails at 1.08 V and at -20 C, and the function figure fails
at 1.08 V. No CI or crossing run takes those conditions. At slow the chain's gain at every
code lies above the null, and at fast below it: the follower core cannot keep its
amplitude controller (M6) and the ring follower conducting at 1.08 V, and its sense bias
follows a resistor that moves against the substrate (doc/design_review.rst, C1 and D1).
The redesign is listed in signoff/pending (core_redesign).

The improvement against frequency at each corner's best code (extracted core):

![improvement](improvement.png)

*doc/improvement.png: improvement (victim baseline over guarded) from 1 to 500 MHz at the
best code chosen at 12.5 MHz as the isolation bench chooses it, code 15 at tt, 3 at slow
and 31 at fast; `make plots` (`signoff sim doc/plots/plots.toml improvement --corner
tt,slow,fast`), guard_core extracted, other blocks schematic.*

The loop gain from the feedback ring back to the sense ring (extracted core):

![loop gain](loop_gain.png)

*doc/loop_gain.png: loop gain magnitude and phase from 0.1 to 5000 MHz at codes 0, 16 and
31 at tt, slow and fast; `make plots` (`signoff sim doc/plots/plots.toml loop_gain --corner
tt,slow,fast`), guard_core extracted, other blocks schematic.*

### Crossings

Each block's shortest bench also ran once at the crossings of the ranges (`make
crossings`, 2026-12-23, guard_core extracted, other blocks schematic; doc/crossings.md),
and the isolation bench again on 2026-12-24 (`signoff sim
crossings/tether_guard_crossings.toml isolation`, every crossing corner). Isolation in dB
at the worse neighbour of the isolation bench's best code:

| Corner | Isolation, best code | Loop gain | LSB over decision noise |
|---|---|---|---|
| ss, 1.08 V, 85 C, wcs, 37.5 ohm cm | -3.1 dB, 0 | 0.95 | 1.62 |
| ff, 1.08 V, 85 C, bcs, 62.5 ohm cm | 6.3 dB, 31 | 0.25 | 0.36 |
| sf, 1.2 V, 27 C | 9.7 dB, 10 | 0.30 | 1.00 |
| fs, 1.2 V, 27 C | 9.8 dB, 18 | 0.30 | 0.99 |
| ss, 1.08 V, -20 C, wcs, 62.5 ohm cm | -5.9 dB, 0 | 0.61 | 0.02 |
| ff, 1.32 V, 85 C, bcs, 37.5 ohm cm | 14.7 dB, 31 | 0.24 | 0.65 |
| tt, wcs resistors and capacitors | 10.2 dB, 5 | 0.37 | 1.66 |
| tt, bcs resistors and capacitors | 12.2 dB, 31 | 0.28 | 0.53 |

The injector, demodulator and comparator held their rows at every crossing.

### Model

models/tether_guard.va is a Verilog-A model of the guard core with its bias and of the
sign demodulator, compiled by OpenVAF (`make model`). It is linear about its operating
point: M1's current and input conductance at SENSE with the bias's low-frequency pole, the
chain's gain (a fixed share plus one unit a code), a low-frequency doublet, the MR zero
with the pole above it, the P pole that grows with the selected gates, the X pole, the
follower's output conductance at FB, REF's low-pass, and the demodulator's gain and offset
into its two reset capacitors. The model bench (benches/model.py) fits its parameters at
each corner from block runs on the extracted core and the schematic demodulator, then puts
model and transistors on the same substrate network (MON and INJ unloaded in both) and
compares the improvement at 100 MHz at each one's best code. Figures of the model bench
(`signoff sim signoff/tether_guard.toml model --corner tt,slow,fast`, 2026-12-23):

| Figure | tt | slow | fast |
|---|---|---|---|
| model_agreement, model against transistors at 100 MHz (at most 1.5 dB) | 0.79 dB | 0.38 dB | 0.25 dB |
| improvement at 100 MHz at the best code, model | 24.8 dB, code 15 | -3.3 dB, code 0 | 6.1 dB, code 31 |
| the same, extracted core | 24.0 dB, code 15 | -2.9 dB, code 3 | 5.8 dB, code 31 |
| sense_decoupling (project): input conductance times R_SS, model (at least 2) | 2.93 | 2.70 | 2.30 |
| fitted gain at code 0, gain a code | 1.128, 0.0401 | 5.06, 0.0311 | 0.454, 0.0133 |
| fitted MR zero, P pole at code 0 | 351 MHz, 1064 MHz | 19.9 MHz, 20.6 MHz | 471 MHz, 1054 MHz |

At slow the fitted zero and P pole nearly cancel, so there they are fitting figures rather
than physical ones; the transistors' improvement at 12.5 MHz steps by bit there, which the
model's one-unit-a-code gain does not follow, and the two best codes (0 and 3) lie within
0.1 dB of each other.

Records too long for CI use the model (`make model-sweep`, doc/model_records.md, run on
2026-12-24, and `make model-calibration`, doc/model_calibration.md, run on 2026-12-23). On
the model, the least improvement from 1 to 300 MHz at the worse neighbour of the best code
is 9.1 dB at tt, -6.7 dB at slow and 5.7 dB at fast (at 500 MHz, 2.8 dB at tt). At tt
that is 2.1 dB below the extracted core's 11.2 dB at the same code, both least at
300 MHz. The model's agreement row is taken at 100 MHz only.

## Calibration

The search logic cal_sar (rtl/cal_sar.sv) runs from CLK at 50 MHz. Edge n is the n-th
rising CLK edge after RST_N rises:

| Edge | Event |
|---|---|
| 1 | CAL_EN rises; the injector precharges its coupling node for three tone edges, then drives the 12.5 MHz tone (CLK/4, INJ_PH) |
| 17 | trial code 10000, after 16 cycles for the bias and the coupling node to settle |
| 21 + 12k | INT_RST falls, window k opens on a tone period |
| 29 + 12k | COMP_CLK rises after 8 cycles (two tone periods) of integration, steered by DEMOD_PH |
| 30 + 12k | the decision of bit k is registered, INT_RST rises and the next trial bit is set |
| 79 | DONE rises, CAL_EN falls, the injector, demodulator and comparator stop |

A positive integrated residual means under-cancellation, and the bit is kept. Integration
over whole tone periods cancels the pair's offset, the steered sinks' mismatch and MON's
DC level. INT_RST stays low through the COMP_CLK cycle so that the integrator holds while
the comparator decides; each trial code after the first therefore settles for 3 cycles
with INT_RST high, the first for 4. After DONE the code holds and CLK may stop.

The aggressor must be quiet from the release of RST_N until DONE rises. An aggressor that
runs during the search can leave the code far from the best code.

**Time.** 1.57 us from the release of RST_N to DONE at every corner (78 CLK cycles; the
whole-circuit transient of the calibration bench, extracted core, CI run of 2026-12-23).

**Accuracy.** At tt the calibrated code equals the best code of the 32-code AC sweep (15;
extracted core). Over five mismatch samples at tt the error was 1, 1, 2, 1 and 3 LSB (row
calibration_mismatch, at most 1 LSB: open). At slow and fast the best code lies at the end
of the range and the search has no null to find (26 LSB at slow, 0 at fast, where the
search ends at code 31 as the sweep does).

![calibration](calibration.png)

*doc/calibration.png: CODE[4:0] and DONE against time in the whole-circuit transient at tt,
from the supply ramp, with cal_sar co-simulated through d_cosim; the code settles at 15,
the AC sweep's best code, and DONE rises 1.57 us after the reset's release; `make plots`
(`signoff sim doc/plots/plots.toml calibration --corner tt --samples 0`), guard_core
extracted, other blocks schematic.*

**Decision noise (an estimate).** ngspice's devices make no noise in a transient, so the
calibration transients are noiseless, and their decisions carry no noise. The noise bench
(benches/noise.sp) estimates it from .noise: the demodulator's input noise and MON's tap
noise, weighted by the chopping harmonics and integrated over the 160 ns window, with the
injector enabled. At tt (extracted core, CI run of 2026-12-23) one LSB of in-phase tone at
MON is 109 uV against 104 uV rms of decision noise, a ratio of 1.05 against the project's
row of 3 (decision_snr, open); at slow and fast, where the null lies outside the code range,
the ratio is 0.09 and 0.44 at the end codes. The five mismatch samples' transients also
show MON's DC moving by up to 2.8 mV between consecutive trial codes (mon_step_uv, sample
3) against 48 to 72 uV of tone for half an LSB, and in samples 3 and 5 one window decided
against the sign that the AC sweep gives (wrong_decisions).

The calibration logic was checked on its own: the logic bench (`signoff sim
signoff/tether_guard.toml logic`, Icarus, RTL) ran the search for every null from 0 to 31,
for nulls between codes and with a quarter LSB of decision offset, with resets in
mid-search and a stopped clock, and found no failure in 7750 checks and no unknown output
after reset.

**Calibration over 200 offset draws (model).** `make model-calibration` runs the 5-bit
search on the model's in-phase residual at MON with 200 draws of the demodulator's offset
(sigma 3.8 uV at MON) and the comparator's (sigma 1.07 mV at its input), both from ten
seeds of the block benches at tt. At tt 77 draws end on the best code and 123 one LSB
below it, because the model's MON null lies at code 15.01, so the offsets decide between
14 and 15; none is further off. At slow and fast every draw ends on the end code that is
also the best. The record leaves out decision noise, the injector's harmonics and its
output impedance (doc/model_calibration.md).

## Integration rules

The substrate figures below come from the substrate solver's runs recorded in
doc/substrate.md (tools/substrate.py, on the bench geometry of substrate/geometry.toml).

- **Rings.** Square rings centred on the victim. FB is 2 um wide with its inner edge 12 um
  from the victim's centre; SENSE is 2 um wide and 24 um outside FB (inner edge 38 um from
  the centre). With the rings 2 um apart no ring drive nulls the victim
  (doc/design_review.rst, S1).
- **Monitor tap.** MON is a 5 by 5 um p+ tap, the mirror image of the victim tap about
  the aggressor's axis (victim at 8 um below the centre, MON 8 um above it in the bench
  geometry). Its null must match the victim's, so it sees the rings as the victim does.
- **Injector taps.** INJ is a pair of 20 by 20 um p+ taps, joined, 125 um either side of
  the centre on the line through the victim and MON, in p-well like the aggressor's taps.
  At that spacing MON's null under INJ and the victim's null under the aggressor agree
  within 0.14 % at the three resistivities, against a quarter LSB of 0.53 %; the null
  moves by 0.2 to 0.3 % per 5 um of spacing, and a block other than 400 by 300 um needs
  the spacing solved again (tools/substrate.py).
- **P-well block.** No p-well from the centre out to 12 um beyond the sense ring. A p-well
  sheet outside that block keeps the nulls within 0.31 %, but lowers the sense ring's
  resistance from 3.8 to 2.3 kohm with the bench loads, which the core's sizing does not
  cover yet (signoff/pending, pwell_sheet).
- **VSS taps.** The macro's own VSS taps sit 20 um beyond the sense ring.
- **IREF.** 10 uA from a reference outside the macro. The core's bias follows it by
  mirror ratios, except VB1, whose replica sits on a high-resistance poly resistor.
- **Logic.** cal_sar runs from the 50 MHz clock; CODE is static after DONE.

## Power and area

| Quantity | Figure | Run |
|---|---|---|
| Guarding power, CAL_EN low, code 16 | 0.59 mW at tt; 0.49 mW at slow, 0.97 mW at fast | power bench; tt extracted (CI run of 2026-12-23), slow and fast schematic (the schematic run above; at tt it gives 0.59 mW too) |
| Injector current while calibrating | 53 uA at tt | injector bench, schematic (`signoff sim signoff/tether_guard.toml injector --corner tt`, 2026-12-23) |
| Injector current while idle | 0.19 uA at tt | the same run |
| cal_sar, 50 MHz | 0.12 mW | OpenROAD's report of the flow run (`make flow`, 2026-12-23), default switching activity: an estimate, not a simulation |
| guard_core area | 69.4 by 40.0 um, 2772 um2 | layout/guard_core.py (`make layout`) |
| cal_sar area | 210 cells, 3518 um2 of cells in a core of 7720 um2 (30 % utilisation) | flow run (`make flow`, 2026-12-23) |
| bias_tree, cal_injector, sign_demodulator, strongarm | not drawn | |

The calibration blocks draw current only while CAL_EN is high, for 1.57 us after each
reset.

## Layout

The plots above are made by `make plots` (doc/plots/, tools/plots.py) from its own runs,
which it writes under build/plots/. The core's layout, rendered by `make picture` from the
GDS that layout/guard_core.py draws (M3 and M4 interleaved in one row, the M7 array in a
common centroid ringed by dummies):

![guard_core](guard_core.png)

## Open items

signoff/pending lists every open item with its best figure; CI prints it. In short:

- **Guard core at slow and fast.** isolation_improvement, function, calibration_accuracy,
  calibration_mismatch, yield_100mhz, loop_gain and headroom are met at tt only or not at
  all, because the follower core has no null inside the code range at slow and fast
  (doc/design_review.rst, D1). A re-injecting core built by ratios lost the 300 MHz band
  edge in three recorded attempts (doc/failures.md); its next attempt (review rows D3 to
  D7) is open (core_redesign), with the core's phase row (core_phase).
- **Decision noise.** One LSB at MON is about one decision-noise rms at tt (decision_snr).
- **P-well sheet.** The bench network leaves the p-well out (pwell_sheet).
- **Crossings.** The misses at the crossings belong to the guard core (crossings).
- **Idle nodes.** The benches keep a 1 Gohm shunt on every node (idle_nodes).

What was not run: the schematic columns leave out the mismatch rows; the other analog
blocks are not drawn, so no extracted figure exists for them; the flow's GDS was not put
through KLayout's DRC or LVS; the transients carry no device noise.
