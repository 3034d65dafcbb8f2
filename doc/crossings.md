# Crossings

The CI corners pair each process corner with the end of the supply, temperature, passive
and resistivity ranges that makes it hardest. We also ran the shortest bench of each block
once at the crossings of those ranges, with `make crossings`
(crossings/tether_guard_crossings.toml) on 2026-12-23, and the comparator bench by
`signoff sim crossings/tether_guard_crossings.toml comparator` at the same corners. The
isolation column comes from the isolation bench alone, run again on 2026-12-24 by
`signoff sim crossings/tether_guard_crossings.toml isolation` at every corner below. The
guard core is the extracted layout (capacitance only), every other block its schematic
with estimated wire loads. The runs are not part of CI.

| Corner | Process | Supply | Temperature | Passives | rho_sub (ohm cm) |
|---|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical | 50 |
| ss_hot | ss | 1.08 V | 85 C | wcs | 37.5 |
| ff_low | ff | 1.08 V | 85 C | bcs | 62.5 |
| sf | sf | 1.2 V | 27 C | typical | 50 |
| fs | fs | 1.2 V | 27 C | typical | 50 |
| ss_rho_high | ss | 1.08 V | -20 C | wcs | 62.5 |
| ff_rho_low | ff | 1.32 V | 85 C | bcs | 37.5 |
| tt_res_wcs | tt | 1.2 V | 27 C | wcs | 50 |
| tt_res_bcs | tt | 1.2 V | 27 C | bcs | 50 |

## Results

| Corner | Isolation (dB), best code | Loop gain | LSB over decision noise | Demodulator, half LSB (mV) | Demodulator offset at MON (uV) | Injector tone (uA) | Comparator delay (ns) |
|---|---|---|---|---|---|---|---|
| tt | 11.2, 15 | 0.29 | 1.05 | 6.66 | 2.7 | 16.9 | 2.07 |
| ss_hot | -3.1, 0 | 0.95 | 1.62 | 5.27 | 4.2 | 15.8 | 2.88 |
| ff_low | 6.3, 31 | 0.25 | 0.36 | 4.09 | 3.4 | 16.5 | 1.57 |
| sf | 9.7, 10 | 0.30 | 1.00 | 6.39 | 2.9 | 16.9 | 1.84 |
| fs | 9.8, 18 | 0.30 | 0.99 | 7.03 | 1.7 | 17.0 | 2.32 |
| ss_rho_high | -5.9, 0 | 0.61 | 0.02 | 5.25 | 10.9 | 15.3 | 3.61 |
| ff_rho_low | 14.7, 31 | 0.24 | 0.65 | 4.19 | 2.6 | 17.9 | 1.37 |
| tt_res_wcs | 10.2, 5 | 0.37 | 1.66 | 6.34 | 5.2 | 17.2 | 2.07 |
| tt_res_bcs | 12.2, 31 | 0.28 | 0.53 | 6.87 | 1.0 | 16.5 | 2.07 |

Isolation is the least improvement from 1 to 300 MHz at the worse neighbour of the best
code. Limits: isolation at least 10 dB, loop gain at most 0.5, LSB over decision noise at
least 3, demodulator output for half an LSB at least 4.05 mV, its offset at MON at most
15 uV, and the injector's tone at least 15 uA. The demodulator bench decided both signs correctly at
every corner.

## Misses

- **Isolation at ss_hot, ff_low and ss_rho_high, and the null at the end of the code
  range at five corners.** The follower core cannot keep M6 and MF conducting at 1.08 V
  (doc/design_review.rst, D1), so at ss it has no null in the range, and at ff with
  1.08 V it ends at code 31 with 6.3 dB. The resistor corner alone moves the best code
  from 15 to 5 (wcs) or 31 (bcs) at tt, because VB1's replica sits on an rhigh that moves
  against the substrate (C1). These misses belong to the guard core's redesign and are
  listed in signoff/pending (crossings, core_redesign).
- **Isolation of 9.7 dB at sf and 9.8 dB at fs.** There the best code lies inside the
  range, and the improvement at its worse neighbour is least at the 300 MHz band edge, as
  at tt. The follower core lags there (core_phase, review D2), which belongs to the core's
  redesign.
- **Isolation and function at tt with 1.08 V or with -20 C.** The runs above take tt at
  1.2 V and 27 C only. With tt transistors the isolation fails at 1.08 V and at -20 C, and
  the function figure (whole circuit, calibrated from the supply ramp) fails at 1.08 V, for
  the follower core's headroom (review D1). Listed with isolation_improvement and function.
- **Loop gain of 0.95 at ss_hot and 0.61 at ss_rho_high.** At ss the chain's gain is far
  above the null because M5 and M6 starve, as at the slow CI corner. Listed with the core.
- **Loop gain at ss with 1.32 V and -20 C.** This crossing is not among the runs above,
  and there the loop gain exceeds 0.5 by double injection at the feedback ring, at code 31
  and low frequency. Listed with loop_gain.
- **LSB over decision noise below 3 at every crossing.** The same cause as the CI
  corners (row decision_snr in signoff/pending).

The injector, the demodulator and the comparator held their rows at every crossing. The
demodulator's output for half an LSB is closest to its row at ff_low (4.09 mV against
4.05).
