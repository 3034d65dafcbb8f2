# Model records

These figures come from the model (models/tether_guard.va), fitted by the model bench at each corner from block runs on the extracted guard core and the schematic demodulator. They were made on 2026-12-23 by `make model-sweep` at the corners tt, slow, fast.

The model sweep takes the improvement of the model on the substrate network (50 ohm aggressor and victim, baseline with both rings grounded, MON and INJ unloaded) at 12.5 MHz and on a grid of ten points a decade from 1 to 400 MHz, plus 300 and 500 MHz, at all 32 codes. The full tables are in doc/records/model_sweep_CORNER.tsv, in dB, one row a code.

| Corner | Best code | Worse neighbour | Least, 1-300 MHz (dB) | Least, 1-500 MHz (dB) | Midcode, 1-300 MHz (dB) | Best code at 1 / 10 / 100 / 300 / 500 MHz (dB) | error_db | Transistor best code |
|---|---|---|---|---|---|---|---|---|
| tt | 15 | 16 | 9.09 | 2.75 | 9.09 | 39.1 / 40.3 / 24.8 / 9.7 / 3.0 | 0.79 | 15 |
| slow | 0 | 1 | -6.73 | -6.73 | -7.64 | -6.7 / -4.0 / -3.3 / -3.8 / -4.4 | 0.38 | 3 |
| fast | 31 | 30 | 5.74 | 5.74 | 3.15 | 6.1 / 6.0 / 6.1 / 6.7 / 6.3 | 0.25 | 31 |

error_db is the model bench's agreement figure at that corner (model against the extracted core, improvement at 100 MHz at each one's best code).
