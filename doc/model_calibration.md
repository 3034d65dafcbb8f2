# Model calibration record

These figures come from the model (models/tether_guard.va), fitted by the model bench at each corner. They were made on 2026-12-23 by `make model-calibration` at the corners tt, slow, fast.

Each of 200 draws (seed 1) adds a demodulator offset and a comparator offset to the model's in-phase residual at MON, and the 5-bit search keeps a bit on a positive sum, as cal_sar does. The demodulator's offset is its fitted offset at the corner plus a normal draw of sigma 3.8 uV. The comparator's is a normal draw of sigma 1.07 mV at the demodulator's output, referred to MON by the demodulator's fitted gain. Both sigmas come from ten fixed seeds of the block benches at tt (`signoff sim records/tether_guard_offsets.toml demodulator comparator`). The residual is Re(V(MON)) of the model at 12.5 MHz for the injector's fundamental (injector bench at the corner) as a current into INJ, in phase with the steering. The record leaves out the decision noise, the injector's harmonics and its output impedance. The error is the distance of the final code from the model's best code at 12.5 MHz. The MON null is the fractional code where the residual changes sign, linear between codes; where it lies close to a code, the offsets decide between that code and the one below.

| Corner | Best code | MON null (code) | One LSB at MON (uV) | Injector (uA) | Error 0 | Error 1 | Error 2 | Error 3 or more | Worst error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 15 | 15.01 | 99.9 | 16.93 | 77 | 123 | 0 | 0 | 1 |
| slow | 0 | none | 3.0 | 15.30 | 200 | 0 | 0 | 0 | 0 |
| fast | 31 | none | 59.6 | 17.93 | 200 | 0 | 0 | 0 | 0 |
