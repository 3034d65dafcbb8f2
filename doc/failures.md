# Design failures

Each entry gives what failed, the cause and the fix. Figures come from the runs named in
each entry, all on the schematic with estimated wire loads unless stated.

## Substrate and geometry

**No null with the rings 2 um apart.** With FB's inner edge 20 um from the victim's centre
and SENSE 2 um outside it, the solver's network (plan geometry, current-injection guard
model, gm1 R_SS = 2) had no ring drive between 0 and 20 that nulled VICT; the best drive
left 0.52 of the baseline. The feedback ring moved the sense ring almost as much as the
victim (Z(VICT,FB)/Z(SENSE,FB) = 0.97), so cancelling at the victim also cancelled the
loop's own input. Fix: FB's inner edge at 12 um and SENSE 24 um outside FB (substrate.md).

**Injector shunted by the aggressor array.** INJ as a 5 um tap in a 10 um hole of AGG
gave 6 uV per LSB at MON for 10 uA of injection, because most of its current returned to
AGG through the gap. Moving INJ 15 um outside the array raised MON's step to 75 uV but
moved its null 8 % from the victim's. Fix: a 10 um INJ tap in a 40 um hole at (75, 150);
the two nulls then agree within 0.2 % (tests/test_substrate.py).

## Guard core

**Current injection into a high-impedance feedback ring.** The first core injected M5,
M6 and M7 currents into FB, whose impedance is about 7 kohm. The ring's DC budget
(150 mV) then allowed about 12 uA for all of M5, M6, 31 units and XD, far below what
matched units need, and 40 to 100 fF of source junctions and wiring on FB put a pole near
300 MHz (about 30 degrees there). The solver's model also showed the guard at code 0
4.4 times worse than the grounded rings, so every degree of chain phase cost isolation.
Fix: FB is driven from a low impedance by a source follower, so the ring acts as a
grounded ring at code 0 and the array sets the drive. In the same model a 10 degree
phase error still leaves 12 dB. The code array became extra NMOS mirror branches into X,
gate-switched between P and its replica PD.

**Null beyond code 31.** The first follower cut nulled VICT only at code 31 (1 MHz,
tt), and its 300 MHz improvement was 7 dB, with 7.5 degrees of lag at P and 9 at X.
Fix: M5 twice M6's width and MR lengthened so the zero sits near the P pole, M3 made
denser, and k0 raised to 1.3 with MPX resized; the worse neighbour then reached 13.0 dB
in the core-only run and 11.6 dB in the isolation bench (tt).

**Null outside the code range at the slow and fast corners (open).** The isolation bench
puts the best code at 0 with -9.5 dB at slow and at 31 with 5.5 dB at fast. X's DC in
M5 and M6 is the difference between the array's sink (k times I3) and MPX, and I3 is
M2's current less I1. I1 ran from 27 uA (fast) to 64 uA (slow), because the replica's
rhigh resistor and the substrate move in opposite directions between the corners, so
M5 and M6 were starved at slow and carried twice their current at fast. Attempts:

1. rppd instead of rhigh in the VB1 replica: best codes 27 (tt), 1 (slow), 31 (fast).
2. PMOS diode at M1's drain and a PMOS mirror into X, with M5, M6 and the array sourced
   on FB and a 800 ohm kit resistor holding FB (no current subtraction anywhere): the
   XD replica fed from VBP lagged FB, and with unselected gates on FB the worse
   neighbour reached only 6.4 dB at tt, because about 100 fF on FB against 700 ohm left
   26 degrees at 300 MHz.
3. The same with the replica removed: best codes 14 (tt), 0 (slow), 15 (fast), worse
   neighbours 6.4, 5.3 and 8.9 dB.

4. Follower core with a 3.6 kohm kit resistor as X's load instead of MPX and the PMOS
   diodes, and M2 raised so that I3 varies less with I1: the drive at code 16 spread
   only from 0.63 (fast) to 1.45 (slow) against 0.56 to 8.1 before, but the resistor's
   pole cut the tt worse neighbour to 8.2 dB, and at slow no code went below 3.9 dB at
   12.5 MHz.

The committed core is the follower core with MPX and PMOS diodes. Its corner rows stay
in signoff/pending. The next step is a load whose DC does not depend on I1 and whose
impedance is set by a ratio, together with a VB1 reference that holds I1 over the
resistivity range.

## Ratio-based core

The attempts on the ratio-based core are counted from the first cut's follower core, which
stays in circuits/ until the new core meets its rows at tt. Every figure below is from a
scratch AC run of guard_core and bias_tree alone on the substrate network (schematic with
estimated wire loads, worse neighbour of the best code at 12.5 MHz), not from a sign-off
bench.

The new core keeps every DC level a ratio. A beta multiplier on a kit rppd (K = 4,
12.5 kohm) gives the unit current, so the unit's gm is 1/R_B and M1, at the same density,
has gm1 R_T fixed by two rppd values. M2 carries twice I1 and MPX carries k times M2, so
X's diodes carry exactly k I1 whatever I1 is. M5, M6 and the binary array (NMOS units,
sources on FB, drains on VDD) are gate-switched between X and XD, and FB is terminated by
an rppd. This part works: the best codes were 18, 19 and 23 at slow, tt and fast (first
cut: 0, 15 and 31), the step at the null was 4.9, 4.4 and 3.6 %, and code 31 gave 1.65,
1.54 and 1.29 times the null drive.

**XD referred to VSS loaded FB.** With XD's low-pass capacitor to VSS, every unselected
unit saw FB's signal between gate and source and loaded FB with its gm, so the drive grew
superlinearly with the code (steps of 6.5 to 30 %). Fix: the capacitor goes from XD to
FB, so unselected gates follow FB. Steps became 3 to 4.4 %, nearly linear.

**The band edge is lost in the array's node X (open, three attempts).** The core's
current into FB lags 36 degrees at 300 MHz and the worse neighbour falls below 0 dB near
280 MHz at tt. X's conductance is only the diodes' gm (a tenth of the array per unit),
while the selected units' gates and about 90 fF of switch, mirror and cascode junctions
and wiring sit on it. The array's gain multiplies X's capacitance to ground onto FB: the
core presented 0.22 pF at FB at code 0 and 0.63 pF at code 31 (tt, 300 MHz). The MR
zero cancels X's own pole but lowers X's conductance at high frequency, which raises the
multiplied capacitance. Attempts:

1. Units 0.8 by 0.5 um at 5.8 uA (current sigma near 7 %), diodes eight units with two
   fixed units, R_T 900 ohm: worse neighbour -4.3 dB (1 to 300 MHz), core alone -36
   degrees at 300 MHz.
2. Diodes ten units, currents doubled (k = 2.8), units 1.2 by 0.4 um, R_T 450 ohm: worse
   neighbour 0.6 dB, 12.1 dB at 100 MHz on the best code.
3. MPX cascoded, X-side switches at half width and XD-side switches at minimum, MR from
   shorted to 5/0.13: worse neighbour -0.2 to 0.4 dB.

The committed core is still the follower core. The next step is a node X whose
conductance is not a tenth of the array's, for example the code array moved to the
mirror at P with fast short-channel units, or a low-impedance X driving the unit gates
from a separate node.

## Third cut of the guard core

The third cut re-injects current into FB, which a kit rppd terminates, and takes every gain
from size ratios and gm1 R_T. Its first circuit was sized at the slow corner first with
scratch AC runs of guard_core and bias_tree on the substrate network (schematic, 25 fF on P
and X and 40 fF on FB, worse neighbour of the best code from 1 to 300 MHz). It is not yet
the signed-off core, because the outside review (doc/design_review.rst, G1 and G2) showed
that it cannot calibrate as drawn.

Its sizes: M1 14/0.13 um, M2 18/0.2 um (18 PMOS units of 10 uA), M3 12/0.13 um diode
through an 11 kohm rppd to P, M4 72/0.13 um with its gate on P (k = 6), M3C and M4C at one
density, MPX 108/0.2 um, diodes M6 and M5 of 5 and 7 units and 31 units of 0.6/0.3 um, R_T
about 270 ohm, XD an exact twelfth of X's branch whose M4 copy holds P on a 2 pF MIM behind
1 Mohm, VBX decoupled by five 10/10 um PMOS gates. It gave 13.8, 14.9 and 12.7 dB (slow, tt,
fast), best codes 15, 16 and 21, margins of at least 56 mV (PSP vds - vdss), 2.13 mW in the
core and bias, and 2.76 mW for the whole macro at tt (power bench, schematic).

**Gain drooped from 1 to 10 MHz.** MPX's gate took X's swing through its Cgd, and the
10 kohm and 0.6 pF filter on VBX passed it back into X, so the drive fell by 40 % above a few
MHz. Fix: about 5 pF on VBX (MOS gates, 500 um2 where a MIM would take 3600 um2).

**XD carried a quarter of X's signal at 1 MHz.** The first hold of P was a 330 kHz
low-pass, so unselected units followed the signal below a few MHz and the 1 MHz
improvement stayed near 7 dB. Fix: 1 Mohm and 2 pF, with a switch that tracks P only in
reset.

**A switch-only hold floated.** Without a resistor PF sat where the gate current of M4D
and the switch's leakage balanced, and X - XD was 187 mV at slow. Fix: the 1 Mohm path.

**The code-dependent phase spread.** With the leaky hold, codes 3 and 28 differed by 25
to 35 degrees at 300 MHz, and neither MR's size nor the switch sizes moved it, because
unselected units followed XD's signal. With the hold fixed the two codes differ by 15 to 30
degrees, still above the core_phase row; M3's gate resistor sets the lead common to both.

**Replica fingers.** With D = 15 the replica's fingers could not match MPX's and M4's, and
X - XD was 16 mV at every corner. Fix: D = 12 and a twelfth of each device with the same
finger width; X - XD is then under 0.2 mV without mismatch.

**rshunt pulled the hold.** The benches' 1 Gohm shunts drew 2.75 nA through the 1 Mohm
hold and put X - XD at -16 mV at tt. Without rshunt it is 0.01 mV (isolation bench,
schematic, tt).

**Drawn and extracted, the circuit lost the band edge.** The drawing was made after the
review's first findings, so it holds XD at a quarter of X's branch (three diode units) and
tracks P through a transmission gate. It is DRC, LVS and Magic clean at 6024 um2, but extracts 27 fF on P and 42.5 fF on
X, mostly strip-to-strip coupling inside the 36-finger M4C and MPX. With the extracted
core, `signoff sim signoff/tether_guard.toml isolation` gave 6.6, 7.8 and 8.0 dB (slow, tt,
fast), P led by 19 degrees at 300 MHz, and X - XD read -39 to -63 mV, because the benches'
rshunt on the extraction's extra nodes pulled PF through its 1 Mohm hold. The calibration
bench at tt ended 7 LSB from the best code (final 11, best 18), with MON stepping by 20 mV
between trial codes and I1 25 % off the sweep's, since PF had not settled in the bench's
300 ns reset, transmission gate or not (G2). Removing rshunt is not yet possible: without it the isolation bench's
operating point at slow did not finish in 30 minutes, and the demodulator bench's failed.

**Open after the review.** G1: X - XD has a sigma of 29 mV over 30 slow samples, because
XD's diode is one unit carrying the difference of two large replica currents. G2: the
0.15 um track switch does not pass P at slow, and at tt the core is still settling when the
300 ns reset ends. Both must be mended before the core replaces the follower core.

## Calibration path

**Code six LSB from the best code (tt).** The first whole-circuit run ended at code 24
against a best code of 18. Each code change moved MON's DC level (3.3 mV from code 0 to
16), because PD, the replica that holds unselected array gates, sat 10 mV above P, so the
array's DC into X changed with the code. REF follows MON through a 0.75 MHz low-pass and
lagged by 0.5 to 1 mV through the next window, which outweighed the signal near the null.
Fix: PD's diode widened from 1.2 to 1.33 um, which puts PD within 1 mV of P at tt. The
calibration bench then ended on the best code (15) with 15.4 dB at the worst tone.

**REF sampled during reset (reverted).** Tying REF to MON while INT_RST was high, with
REF held on a capacitor during the window, removed the lag but the switch's charge at
release and the pair's kickback on the held REF gave a -23 mV output offset in the
demodulator bench (about 4 LSB at MON), and a transmission gate with a 400 kohm path
still left -10.6 mV. The plain low-pass REF was restored.

The sampled REF also showed the demodulator's own disturbance of MON: with the injector
silent, MON carried -14 uV in phase and -50 uV in quadrature at 12.5 MHz. With the
low-pass REF restored, the same run gives 0.4 uV and -0.3 uV, and 0.2 mV at the
demodulator's output (tt, transient).

**Icarus serves one analysis per ngspice session.** A second analysis adds a module path,
and vvp stops after 64 of them, so the 96 analyses of the code sweep cannot share the
transient's session. Fix: two sessions from one deck, with the same header, seed and
netlist, and an operating-point fingerprint (about 160 node voltages within 0.5 mV)
that fails the run when the two do not hold the same mismatch draw.

**Calibration signal below the decision noise (tt).** The noise bench (benches/noise.sp)
put one LSB of in-phase tone at MON at 29 uV with the injector running, against 101 uV of
decision noise in one 160 ns window, a ratio of 0.29. INJ sat in a hole of the aggressor
array, which took most of its current: SENSE carried 1.4 mV of tone for the injector's
whole swing. The noise splits into MON's tap (about 40 % of the power, mostly the branch
from FB), the guard's own noise reaching MON through FB (about 20 %), REF's 400 kohm
(14 %) and the demodulator's pair and sinks (14 %). Fix: INJ as a pair of taps 125 um
above and below the rings (doc/substrate.md), which raised one LSB to 135 uV with 6.9 mV
at SENSE, a ratio of 1.33, with the nulls still within 0.14 %.

**Decision noise ratio capped by the code step (open).** One LSB at MON is the code step
times the guard's part of MON, which follows V(SENSE). With the committed core's step of
2.2 % it is about 0.02 times the tone at SENSE at every INJ place, so even 10 mV at
SENSE would give about 200 uV against 100 uV of noise. Since SENSE's load moves with the
committed core's M1 current, the tone must stay near 5 mV at tt to hold 10 mV at fast,
and the ratio is about 1 at tt. The ratio of 3 needs a step near 4.5 % (the ratio-based
core's) with SENSE's load held over the corners, and a longer window or less noise from
REF and the demodulator.

**Injector taps between the aggressor and the rings.** A single tap or bar between AGG
and the sense ring gave 10 to 15 times more tone at SENSE per volt at INJ, but MON's null
fell 12 to 24 % below VICT's (coarse-mesh solver runs), because the field of a near source
curves across the rings. A fixed code offset could not follow it, since a ratio offset is
a different number of codes at each null code. Fix: the pair of taps on the line through
VICT and MON, whose curvature cancels that of the axis.

**Injector taps blocked from the p-well.** With the p-well blocked 10 um around each
injector tap and a 1 kohm per square sheet elsewhere, MON's null moved 11 % from VICT's,
because the aggressor's current spread through the sheet and the injector's did not. Fix:
the injector taps stay in p-well like the aggressor's; the nulls then agree within 0.3 %
with the sheet.

**Injector tone above 10 mV at SENSE (fast).** With the pair of taps and 18 uA steered,
SENSE carried 6.9 mV of tone at tt but 12.2 mV at fast, where the committed core's M1
runs at 27 uA and loads SENSE less. The injector's own tone hardly moves (21.8 and 23.0 uA
at tt and fast). Fix: 14 uA steered (15.3 uA of tone at slow, the injector row's least),
which gives 5.3 and 9.4 mV at tt and fast, and one LSB of 113 uV at tt (ratio 1.08).

**Demodulator offset in the first window (slow).** The demodulator bench read +50 uV as
2.3 mV and -50 uV as -10.9 mV at slow, a static offset of 33 uV at MON. REF had not
settled: with the pair's gate on it, REF's low-pass was 400 kohm and about 0.35 pF, about
190 ns at slow, so MON - REF still drifted by 40 uV across the window after the bypass
released, and a drift is not chopped away. Halving R alone (0.3 pF) gave 21 uV at slow
but 20 uV at tt. Fix: 200 kohm and 0.21 pF, which keeps R C^2 of the capacitor and about
the same noise on REF at the tone. The offset is then 10.9, 2.0 and 0.4 uV at slow, tt and
fast, and half an LSB gives 5.3, 6.8 and 4.4 mV.

**Code step drifting through the window (open, three attempts).** A DC step of 1 mV on
MON 80 ns before the window (the demodulator bench's step case) moved the +50 uV output by
203, 245 and 198 uV of in-phase tone at tt, slow and fast, and 3.5 mV moved it by 710 to
822 uV. REF's low-pass is about 85 ns at tt (224 kohm with 0.38 pF including the pair's
gate), so MON - REF still held 306 uV of the 1 mV step at tt and 418 uV at slow as the
window opened. Two properties of the demodulator make any change of the pair's input DC
after the auto-zero costly. Chopping rejects it poorly: 100 uV applied 1 ns into the window
gave 9 mV at the output (tt), about 0.65 of the same amount of in-phase tone, because the
first half period integrates about a third less and the two phases differ by about 11 %.
The DC also settles slowly (VCN1 and VCN2 were still moving as the window opened): 300 uV
applied at 340, 380 and 400 ns gave 3.2, 5.1 and 6.9 mV, against 0.1 mV when present from
the start. Note also that cal_sar changes
every code after the first with INT_RST's rise, 60 ns before the window, not 80 ns. Attempts:

1. The existing bypass switch also closed while INT_RST was high, with its 10 ns gate edge
   and the 200 kohm low-pass kept. The step error fell to -0.3 and -0.6 uV (tt, slow), but
   the offset went to -33 and -39 uV and half an LSB to 2.9 and 1.8 mV, because the gate
   edge ran 10 ns into the window, where REF followed the tone and the channel charge after
   the auto-zero had released. With the switch opened on the auto-zero's own edge, 112 kohm
   and the MIM's bottom plate on VSS, the step error stayed at 0.2 to 0.3 uV (1.7 to 1.8 uV
   with 60 ns of settling), but the offset was -16, -22 and -10 uV and half an LSB 3.6 mV at
   fast. REF starts each window at MON and relaxes to MON less its leakage times R. About
   -20 uV of it is the benches' 1 Gohm rshunt on REF and on the internal nodes of its
   devices (0.1 nA each), and gate leakage gives +10 uV at fast without it. A smaller R
   costs gain (3.2 mV at fast with about 80 kohm).
2. REF held on 0.21 pF, sampled from MON while INT_RST and DEMOD_PH were both high, so the
   switch opened 40 ns before the window and its charge went into the auto-zero. The step
   error was -1.3 and -2.3 uV (tt, fast), but the offset was -82 uV at both, because about
   0.3 nA of leakage and rshunt moved the held REF by 120 uV across the window (+22 uV of
   offset at tt without rshunt). A 0.15 by 0.5 um NMOS idle tie on REF leaked 4 nA at
   fast (reverse short-channel effect), so the switch itself held REF to MON while idle.
3. Both pair gates sampled the same way, MON coupled to XM1's gate through 1 pF and REF
   held on 1 pF, so that leakage and switch charge act on both gates alike. The offset was
   14.7, 36.9 and 10.1 uV and half an LSB 5.2, 1.8 and 3.6 mV (tt, slow, fast), with step
   errors of -1.6 to -4.2 uV. While sampling, MON carried 1.35 pF through its 40 kohm tap
   (54 ns), so it was still moving when the switches opened, and its return arrived at the
   pair as a DC step 40 ns before the window. With the step at 360 ns, as cal_sar changes the
   code, only 20 ns of sampling followed it and 0.6 mV of a 1 mV step was left between MON
   and REF.

The low-pass REF stays in circuits/ and the bench prints the step case. REF tracking MON
through the reset (attempt 1) rejects the step at every corner; what is left is to make the
demodulator insensitive to a small DC change at the window's start (boosters that settle
within the reset, and phases of equal length), so that REF's relaxation to its leakage
level, now about 20 uV of offset, becomes small.

**Decision noise at slow (open).** The noise bench at slow gives 178 uV of decision noise
(60 nV per root Hz at MON, against 26 at tt). At code 0, where the slow corner's null
sits, 82 % of MON's noise power at 12.5 MHz comes from the gate switches XSD0 to XSD4,
which tie the unselected unit gates to PD: at 1.08 V and -20 C they are barely on, and
their channel noise on the unit gates reaches FB through the array's gm. This belongs to
the guard core and is left to its redesign.

## Layout and benches

**Wiring on P and X five times the estimate.** Magic's extraction of the drawn core gives
24.6 fF on P and 24.3 fF on X against the 5 fF of each estimated for the schematic, and
the code lines G0 to G4 (8 to 32 fF) hang on P through their switches. At tt the 300 MHz
phase at code 28 went from -10.2 to -18.8 deg and the isolation bench fell from 14.0 to
12.2 dB (signoff sim, isolation, schematic against extracted core). Not mended: the
switches beside the array and a narrower wiring channel are left for the next core's
layout (doc/design_review.rst, D3).

**Band minimum stopped at 278 MHz.** The isolation bench took its 1 to 300 MHz minimum
over the points at or below 300 MHz of `ac dec 20 1e6 5e8`, whose last such point is
278.2 MHz (the next is 312.8 MHz), and the model sweep's grid stopped at 251 MHz. At tt
the worse neighbour's improvement falls by about 1 dB over that gap, so the bench read
12.2 dB where the band's least is 11.2 dB (isolation bench at tt, extracted core, before
and after the fix), and the model's 11.4 dB became 9.1 dB. Fix: benches/band.ctl
simulates 300 and 500 MHz on their own and folds them into both minima, the band rows
run it on two known curves (the falling one reads 10.59 dB on the old grid against
10.00), and the model sweep adds a 300 MHz point and refuses a grid without it. At the
crossings sf and fs now miss (9.7 and 9.8 dB). The third cut's figures in these notes
and in core_redesign were taken with the old band and were not rerun.

**"Met at tt" without its conditions.** README, the datasheet and signoff/pending gave
isolation and function as met at tt, but every run behind that takes tt at 1.2 V and 27 C,
and the crossings hold no tt run at another supply or temperature. With tt transistors the
isolation fails at 1.08 V and at -20 C and the function figure at 1.08 V, and the loop
gain fails at ss with 1.32 V and -20 C. Fix: those documents name the conditions. The
datasheet also asks for a quiet aggressor from the release of RST_N until DONE, because a
running aggressor can leave the search far from the best code, and README and
doc/substrate.md say that MON and INJ are open in the baseline.

**Headroom reference within the transient's error.** The headroom bench took its
small-signal figure from its smallest-drive transient, which read 10.65 dB at tt against
12.67 dB from ac at the same code and frequency. The circuit drifts from its operating
point through the first tens of ns, and at 1 mV at SENSE that drift is as large as the
residual tone at VICT. Fix: the reference comes from ac, and a run without drive is
subtracted from every transient before the tone is demodulated. The smallest drive then
lies 0.008 dB from ac (headroom bench, tt, schematic).

## Blocks

- **Comparator offset of 3 to 4 mV.** The input pair ran in strong inversion with little
  gain ahead of the latch. Fix: a weak tail puts the pair near weak inversion; sigma is
  0.9 mV at tt over 40 seeds.
- **Comparator nodes pulled to -0.36 V.** The pair's channel charge at tail turn-on.
  Fix: the tail turns on first and the resets release two gate delays later.
- **Plain demodulator could not integrate.** Its outputs leaked with about 25 ns, and
  simple cascodes had no headroom. Fix: folded cascode with regulated NMOS cascodes and
  cascoded loads, chopper after the cascodes.
- **Passive chopper left tens of mV of offset.** Charge sharing at each commutation.
  Fix: each side's load is auto-zeroed in every reset.
- **Auto-zero hold node drifted at 85 C.** Gate leakage of the large load. Fix: a fixed
  load plus a small auto-zeroed trim device.
- **NMOS-only chopper switches nearly off at fast.** Body effect at 0.8 V. Fix:
  transmission gates.
- **Injector clipped for over 1 us after enable.** The coupling node started at 0 V and
  settled through 200 kohm. Fix: precharge with the tone stopped for three INJ_PH edges.
- **Injector idle current of 0.8 to 1.7 uA.** Its phase logic kept switching while
  disabled. Fix: the logic is gated by CAL_EN.

**Operating point failed at the slow corner (open).** With CAL_EN low, the idle injector's
counter and a few demodulator nodes were held only by leakage, and the spot bench's
operating points at slow, with mismatch, failed after gmin and source stepping (about
20 minutes of CPU each). The idle nodes are now tied to a rail (the demodulator's tail,
pair drains and load nodes, the injector's source node and mid-level inverter, and the
comparator's SR latch, which is cleared while CAL_EN is low so that the operating point
cannot settle it half-way). Without rshunt the spot bench at slow still failed in
samples 1, 2 and 3 of 3. In sample 1 a 10 pS shunt on any one node of the injector's
stopped counter (CK, or one of the TSPC nodes TA2, TB2, TC1, TD3, TE3, TQB2, PG1) was
enough, although each of those nodes sits at a rail in the converged solution. A global
gmin of 1e-11, more iterations (itl1 1000) and more gmin and source steps were not. So
this is a Newton path through the stopped counter, not a floating node. The benches keep
rshunt = 1e9 until the counter gets a static clear that holds every stage.
Next attempt: the injector's stack nodes that had both devices off while disabled (PG1 and
PG2 of the phase gate, PC1 of the clock gate) and the counter's second-stage nodes TD1 to
TD3, which hung a threshold below VDD from their NMOS, got ties of their own (injector bench at tt unchanged: 16.93 uA of tone, 194 nA idle
against 187). Without rshunt the spot bench at slow (`signoff sim` with rshunt removed
from a scratch copy of the configuration, samples 1 to 3) still fell to gmin stepping in
sample 1 and to source stepping and a transient operating point in sample 3. The runs were
stopped there. The remaining candidate is the follower core's X at slow, where M5 and M6
carry no current (review D1, D2), so removing rshunt waits for the core redesign.


## Model

**Model demodulator 14.6 % low (tt).** The model's REF low-pass took its share of the tone
without the bench's 40 kohm tone source. With the source in the fit, the model's window
agrees with the transistors' within 0.17 % (model bench, `demod_check_pct`).

**Core sweep of the model bench took 66 s of CPU.** The idle demodulator on MON cost most
of it through gmin stepping at each of the 32 operating points. The core decks leave MON
unloaded for model and transistors alike, and the demodulator is fitted in its own window.

**Chain fit without a code-dependent P pole.** A fit with fixed poles left 4.9 % of residual
at slow and a negative gain per code. P's time constant grows with the selected gates of
the code array; with pole1 growing with the code the residual is 1.6 % at slow.
