Design review
=============

The plan was read by reviewers who had no part in it. Each row below is a fault they
showed with a concrete case (R1 to R9), a case found in a second reading (S1 to S3), or a
case from the review of the first whole circuit (C1 to C7), with the fix and the test or
bench figure that covers it. The covering tests and benches of the R, S, C and D rows exist
and run in CI; those of the E, F and G rows run on the third cut's circuit, which is not yet
the signed-off core, and a row says so where its run does not exist yet. Rows marked open
are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Rings of a few kilohms cannot carry milliamperes; a 1.2 mA sense bias needs volts,
       and a VSS-referred X loses FB's DC rise from M7's gate drive.
     - blocker
     - Currents are sized from the solver's R_SS (gm1 R_SS above 2, I1 near 48 uA). FB
       is held by a follower and its kit resistor load, so no array current has to flow
       through the ring.
     - isolation bench: vsense_mv, vfb_mv, p_margin_mv, x_margin_mv, x_headroom_mv;
       rows isolation_improvement and function_typical
   * - R2
     - M7 as a follower into a kilohm ring spans 1.06 to 1 over 31 codes.
     - major
     - The code adds NMOS mirror branches into X (k = 1.3 + 0.045 N), and FB's drive
       follows X; the ring's impedance does not enter the step.
     - isolation bench: step_min_pct and step_max_pct (injection step per code at
       12.5 MHz, monotonic when the minimum is positive)
   * - R3
     - The demodulator's gain near 10 lets the comparator's offset pick the code.
     - blocker
     - Common-mode sinks steered with the input pair, so their mismatch is chopped, and
       integrating capacitors sized for the half-LSB output.
     - demodulator bench (output for half an LSB), comparator bench (offset, 10-sample
       mismatch run); row calibration_mismatch
   * - R4
     - A 20 kHz bias filter froze I1 during calibration while the injector's mean
       current and the code-dependent DC moved it by 8 to 16 %.
     - major
     - No bias in the signal path is filtered below 1 MHz, the injector is coupled
       through a kit MIM capacitor, and unselected array gates sit on PD so every unit
       carries its DC at every code.
     - calibration bench: i1_dev_pct
   * - R5
     - The search nulls MON, the best code nulls VICT; with MON beside VICT the search
       lands 2 to 4 LSB low.
     - major
     - VICT and MON are mirror images about the aggressor axis, INJ is a pair of taps
       placed so that its null matches the aggressor's, REF is a low-pass of MON inside
       the demodulator.
     - tests/test_substrate.py null test (0.14 % against a quarter LSB of 0.53 %, with a
       follower or a transconductor driving FB); calibration bench: mon_null_code
   * - R6
     - Drain-switched units change the capacitive share with the code, and P is a
       1.6 to 3 GHz pole.
     - major
     - Gate switching between P and PD keeps every unit's channel, dense M3, and MR's
       zero placed near the P pole.
     - isolation bench: phase300_code3_deg and phase300_code28_deg
   * - R7
     - The loop through the substrate reaches 0.9 at code 31.
     - major
     - gm1 R_SS above 2 and a voltage-driven FB; the loop is 0.25 to 0.31 at tt.
     - loop bench: gain_max at codes 0, 16 and 31 (row loop_gain)
   * - R8
     - A replica on SENSE closes a slow positive loop through the substrate.
     - major
     - VB1 comes from a VSS-referred replica on a kit resistor; no loop passes through
       the substrate.
     - calibration bench: i1_dev_pct, and the transient starts from the supply ramp
   * - R9
     - A 14-cycle bit shifts the tone against the window.
     - minor
     - One free-running divide-by-4 makes INJ_PH and DEMOD_PH; bits take 12 cycles and
       the wait 16 (78 in all).
     - tests/logic/cal_sar_tb.sv (every window starts at the divider's zero, DONE at 78
       cycles); row calibration_time
   * - S1
     - With the rings 2 um apart around the victim, no ring drive nulls VICT (best 0.52
       of the baseline): FB moves SENSE almost as much as the victim.
     - blocker
     - FB 12 um from the victim's centre, SENSE 24 um outside FB, fixed before the
       circuits were sized.
     - tests/test_substrate.py; isolation bench
   * - S2
     - P-well between the rings ties them together and pulls R_SS down, while the bench
       network has none.
     - major
     - Integration rule: p-well blocked over the guard area, INJ's taps in p-well like
       AGG's, so the nulls agree within 0.31 % with 1 kohm per square. Open: the sheet
       still lowers R_SS from 3.8 to 2.3 kohm.
     - open, in signoff/pending; doc/substrate.md gives the runs
   * - S3
     - INJ inside the aggressor array is shunted by its 50 ohm source, and the step per
       LSB at MON is below the monitor's thermal noise.
     - major
     - INJ as a pair of taps 125 um above and below the rings, clear of the array
       (doc/substrate.md gives the solver runs).
     - null test; noise bench (decision_snr, open in signoff/pending)

   * - C1
     - FB's drive is a small difference of large currents, and I1 comes from a replica
       on a resistor that moves against the substrate, so the null leaves the code range
       at slow (code 0) and fast (code 31).
     - blocker
     - Open. A ratio-based core (constant-gm unit on rppd, I56 = k I1 by matched folds,
       FB terminated by rppd) put the best codes at 18, 19 and 23 in scratch runs, but
       lost the band edge (doc/failures.md, ratio-based core); the follower core stays.
     - isolation bench best_code at every corner; open in signoff/pending
   * - C2
     - Two thresholds between VDD and FB; the follower lags 22 to 24 degrees at slow.
     - major
     - Open, with C1.
     - isolation bench DC margins and phase300 figures
   * - C3
     - Array units of 0.27 by 0.13 um (sigma near 25 %) and a fixed-density PD.
     - blocker
     - Open. Units near 7 % sigma were tried in the ratio-based core.
     - yield_100mhz, calibration_mismatch, step_min_pct; open in signoff/pending
   * - C4
     - X's diode current is smaller than the signal current at slow, so there is no
       linear range.
     - blocker
     - Open, with C1 (the ratio-based core carries k I1 in the diodes at every corner).
     - headroom at slow; open in signoff/pending
   * - C5
     - The core does not re-inject current on FB as the technique describes.
     - major
     - Open. The ratio-based core does, and showed that the array multiplies X's
       capacitance onto FB (0.2 to 0.6 pF at 300 MHz).
     - ring_driver_review in signoff/pending
   * - C6
     - About 10 uV per half LSB at MON, below the decision noise.
     - blocker
     - INJ moved so that the injector's swing reaches SENSE (one LSB 113 uV at tt
       against 104 uV of decision noise), the injector held to 10 mV at SENSE at fast,
       and REF's filter settled by the first window. Open: with the committed core's
       2.2 % step one LSB is about 0.02 times the tone at SENSE, so the ratio of 3 needs
       the ratio-based core's step and a steadier SENSE load.
     - noise bench: snr_lsb, lsb_signal_uv, decision_noise_uv (row decision_snr);
       demodulator bench: demod_half_lsb_mv, offset_mon_uv (rows demodulator_half_lsb,
       demodulator_offset)
   * - C7
     - MON's DC moves with every code and drifts through each window.
     - blocker
     - Open. At tt MON's DC steps by up to 69.5 uV between trial codes against 53 uV of
       half-LSB tone, and no window decided against the ac sweep's sign (calibration
       bench, extracted core). In the ratio-based core XD is a low-pass of X referred to
       FB, so every unit carries the same DC at every code by construction.
     - calibration bench: mon_step_uv and wrong_decisions; calibration_accuracy and
       calibration_mismatch; open in signoff/pending

Review of the follower core
---------------------------

The follower that drives FB changed the architecture after the first review. A reviewer
who had no part in the design read the specification, the plan, the circuits and the
failure notes, and worked the committed follower core and the ratio-based core of
doc/failures.md through the slow corner. Figures marked sim come from the reviewer's own
schematic runs of guard_core and bias_tree on the substrate network (wire loads in, one
thread, the sign-off corner headers) or from `signoff sim signoff/tether_guard.toml
isolation --corner slow`; the others are hand estimates from device data.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At slow (1.08 V, -20 C) the stack VSG(M6) + VGS(MF) + V(FB) needs about 1.41 V.
       With X's diodes forced to their tt current (41 uA), MF's overdrive is -86 mV and
       the ring drive falls to 0.20 (sim). As committed, M5 and M6 carry no current at
       slow and X floats to 881 mV. MF keeps only 41 mV of overdrive at tt.
     - blocker
     - Open. No sizing of the follower closes 0.33 V, so the follower must go. The
       re-injecting core keeps one gate-source drop between VDD and FB.
     - isolation bench at slow; open in signoff/pending
   * - D2
     - At slow the chain lags 21.7 and 24.5 degrees at 300 MHz (codes 3 and 28), because
       X has no diode load and the MR zero is inert.
     - major
     - Open, with D1.
     - isolation bench phase300 figures; core_phase
   * - D3
     - Ratio-based core: with gm1 at most about 1 mS, the product of current gain and
       FB's termination is fixed near 1.2 kohm, and each factor of gain puts a pole near
       fT over that gain. The X array can be held within 5 degrees only with units of
       L = 0.2 to 0.3 um at 22 to 44 uA, 18 to 20 diode units and R_T of 40 to 80 ohm
       (1.3 to 2.7 mW), which puts the P mirror's pole at 0.6 to 1.3 GHz (hand).
     - blocker
     - Open. The next core sizes the array as above and places a fixed lead for the P
       pole that tracks over the corners, shown at slow and fast.
     - core_phase at every corner; isolation_improvement
   * - D4
     - Ratio-based core: FB's termination carries the DC of every unit, selected or not,
       about 214 mV in both recorded attempts against the 150 mV ring budget (hand).
     - major
     - Open, with D3 ((D + 31) I_u R_T within 150 mV).
     - isolation bench vfb_mv
   * - D5
     - Unit mismatch in the kit's model (40-sample run, tt): 23.8 % for the committed
       0.27/0.13 um unit, 7.1 % for 5.25/0.13, 5.5 % for 1.95/0.2, 5.1 % for 0.37/0.3.
       The absolute length and width terms make short units larger than Avt suggests.
     - major
     - Open. Units of L = 0.2 to 0.3 um in strong inversion, checked by a mismatch run.
     - step_min_pct over 30 slow samples; yield_100mhz
   * - D6
     - The rings rise above the 150 mV budget: SENSE at 201, 215 and 185 mV, FB at 163,
       243 and 280 mV (tt, slow, fast; sim).
     - minor
     - Open, with the next core.
     - isolation bench vsense_mv and vfb_mv
   * - D7
     - A beta-multiplier reference is self-biased, so its start-up must be shown.
     - minor
     - Open, with the next core (a start-up row from a supply ramp at slow and fast).
     - none yet

Review of the third cut's plan
------------------------------

The plan's third cut (current re-injected into an rppd-terminated FB, diodes carrying k I1 by
ratio, an XD replica, the slow corner first) was read by a reviewer who had no part in it,
together with the scratch studies behind it. Rows E1 to E6 come from those studies and the
landed core, rows F1 to F5 from the reviewer's cases on the first current-mode scratch core.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A follower core whose X diodes carry k I1 by ratio held its best code at 16 to 20,
       but reached only 8.0 to 8.8 dB, because about 140 fF on P against gm3 of 0.85 mS
       put a pole near 1 GHz.
     - blocker
     - The follower is dropped; the third cut re-injects current into FB.
     - isolation_improvement and core_phase at every corner; open in signoff/pending
   * - E2
     - X rides on FB, so X's capacitance to ground is multiplied by the array's gain
       (36 degrees at 300 MHz in the ratio-based core).
     - blocker
     - Cascoded M4, k = 6, a held XD, an inductive M3 diode that cancels P's
       capacitance. First cut of the circuit: 13.8, 14.9 and 12.7 dB at slow, tt and
       fast (scratch schematic runs, 25 fF on P and X, 40 fF on FB). Not yet committed
       as the signed-off core (G1, G2).
     - the isolation bench's best_code, phase300 at P, X and FB and x_xd_mv, on the
       third cut
   * - E3
     - The drawn core's wiring on P and X extracts at about 25 fF each against 5 fF
       estimated.
     - major
     - Open. The first drawing of the third cut puts the switches beside the array and
       M3 and M4 beside its input, but extracts 27 fF on P and 42.5 fF on X, mostly
       coupling inside the 36-finger M4C and MPX, and gives 6.6 to 8.0 dB extracted.
     - extracted rows; the core bench
   * - E4
     - Every bench holds each node with a 1 Gohm shunt (rshunt).
     - major
     - Open on the committed core. On the third cut rshunt must go for a second reason:
       through the 1 Mohm hold of PF it moved PF by 2.75 mV and X - XD by 16 mV at tt;
       without it X - XD is 0.01 mV (isolation bench, schematic).
     - every bench without rshunt; idle_nodes in signoff/pending
   * - E5
     - The headroom bench prints no figure at slow, where no code comes near a null.
     - major
     - Open, with the third cut (its null lies inside the range at every corner).
     - headroom at slow, extracted
   * - E6
     - The calibration bench took 747 s of CPU at tt against a 10 minute budget.
     - minor
     - Open. Save only the needed nodes; print the CPU time.
     - calibration bench's CPU time
   * - F1
     - MPX has no headroom at slow and its conductance takes part of M4's signal.
     - blocker
     - Diodes and units at L = 0.3 um lower VGS56; MPX 94 mV past its knee at slow in
       the first cut of the circuit (PSP vds - vdss, scratch).
     - saturation margins at every corner (not yet printed by a sign-off bench)
   * - F2
     - k I1 holds only if M2 follows I1 and the mirrors see equal voltages.
     - major
     - M3 cascoded like M4 with M3C and M4C at one density, M2 and MPX of one length
       and finger. I2/I1 is 4.3 to 6.3 over the corners, as P's pole needs.
     - isolation bench best_code at every corner
   * - F3
     - XD as a low-pass of X moves MON's DC with the code and settles late.
     - blocker
     - XD is an exact one-twelfth replica of X's branch whose M4 copy holds P's DC on
       PF. Open: G1 and G2 below.
     - x_xd_mv; mon_step_uv and wrong_decisions
   * - F4
     - One LSB at MON stays below three times the decision noise at slow.
     - major
     - Open (G5).
     - decision_snr at every corner
   * - F5
     - A self-biased reference has a zero-current state.
     - minor
     - The third cut's bias is not self-biased (IREF mirrors, a replica on rppd). No
       start-up row applies while that holds.
     - none needed

Review of the third cut's first circuit
---------------------------------------

A reviewer who had no part in the circuit read the specification, the plan and the first
circuit of the third cut (guard_core and bias_tree as sized at the slow corner first), and
ran it on the bench substrate network with 25 fF on P and X and 40 fF on FB, with the
kit's mismatch models for the sample runs. Rows G1 to G5 are the faults shown; the
reviewer did not run headroom, loop gain, PF's droop after DONE or MR's zero.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 30 24

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - XD's diode carries the difference of two one-twelfth replica currents through
       one 0.6 by 0.3 um unit. Over 30 slow samples X - XD has a sigma of 29 mV (-53 to
       +55 mV), and MON's DC steps by up to 5.2 mV from code 16 to 24 (11 mV from 0
       to 16), against an LSB at MON of 85 to 220 uV.
     - blocker
     - Open. A larger replica (D/4), or a diode current not formed as a difference of
       large currents, and a demodulator that rejects the remaining step.
     - a mismatch run printing x_xd_mv and mon_step_uv; calibration_mismatch
   * - G2
     - PF does not settle in the reset. At slow the 0.15 um NMOS track switch does not
       pass P at 0.64 V, so PF is 187 mV low when CAL_EN rises and X - XD is -211 mV
       after code 16. At tt the core is still recovering from the supply ramp when the
       bench's 300 ns reset ends (X - XD -127 mV after code 16).
     - blocker
     - Open. A track path that passes 0.5 to 0.65 V at 1.08 V and -20 C (a wide
       transmission gate), and a reset length shown from the supply ramp at slow, fast
       and ff at 1.08 V.
     - calibration bench from its supply ramp, printing PF - P and X - XD
   * - G3
     - After each code change REF's 80 ns low-pass (slow) has 60 to 80 ns to settle, so
       37 to 47 % of a MON step reaches the window; with G1's steps the slow samples
       read up to 4 LSB wrong.
     - blocker
     - Open. REF held on a sample at the end of the settle slot, or settled within the
       slot, and G1 mended so the step is small.
     - demodulator bench step case; calibration bench wrong_decisions
   * - G4
     - Saturation margins below 50 mV at crossings and under mismatch: M3 43 mV at ff,
       1.08 V, 85 C; M3C 49 mV at fast with rho_sub 37.5; MPXD 29 mV and MPX 38 mV in
       slow samples.
     - minor
     - Open. More VDS for M3 and M3C through VBN, more margin for MPX and MPXD.
     - margins at the crossings and in the mismatch run
   * - G5
     - With D = 12 the step at the null is 3.7, 3.6 and 3.0 % (slow, tt, fast), under the
       4 to 5 % budget, and the injector gives 4.6 mV at SENSE at slow against 8 to
       10 mV.
     - minor
     - Open. Fewer diode units or a re-weighted array, and more injector current.
     - decision_snr and step_min_pct
