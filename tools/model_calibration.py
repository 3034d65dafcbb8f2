"""Model record of the calibration: the 5-bit search over drawn demodulator and comparator offsets."""

import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure, model_fit, model_sweep  # noqa: E402

bench = model_sweep.bench
CONFIG = "signoff/tether_guard.toml"
OFFSETS = "records/tether_guard_offsets.toml"
CODES = 32
BITS = 5
F_CAL = 12.5e6
DRAWS = 200
SEED = 1
FIGURE = re.compile(r"\binj_amp_ua=([-+0-9.eE]+)")


class RecordError(RuntimeError):
    """A step that gave no record."""


# BLOCK FIGURES

def offset_sigmas(out):
    """Sigma of the demodulator's offset at MON (uV) and of the comparator's (mV), ten seeds at tt."""
    folder = out / "offsets"
    log = out / "offsets.log"
    with open(log, "w") as handle:
        subprocess.run(["signoff", "sim", OFFSETS, "demodulator", "comparator", "-j", "2", "--out", str(folder)],
                       cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return read_sigmas(folder / "spec" / "values.csv")


def read_sigmas(path):
    rows = {}
    try:
        with open(path) as handle:
            for row in csv.DictReader(handle):
                rows[row["row"]] = float(row["value"])
    except (OSError, KeyError, ValueError) as error:
        raise RecordError(f"can't read the offset sigmas from {path}: {error}") from None
    names = ("demodulator_offset_sigma", "comparator_offset_sigma")
    if any(name not in rows or not rows[name] > 0 for name in names):
        raise RecordError(f"{path} lacks a positive {' or '.join(names)}")
    return rows[names[0]], rows[names[1]]


def injector_amplitude(corner, out):
    """The injector's tone in uA (fundamental into its 20 kohm test load) at a corner."""
    log = out / f"injector_{corner}.log"
    with open(log, "w") as handle:
        subprocess.run(["signoff", "sim", CONFIG, "injector", "--corner", corner, "--out", str(out / f"injector_{corner}")],
                       cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    found = FIGURE.findall(log.read_text())
    if len(found) != 1 or not float(found[0]) > 0:
        raise RecordError(f"no injector amplitude at {corner}; see {log}")
    return float(found[0])


# MODEL RUNS

def control():
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for code in range(CODES):
        lines += [f"alterparam code = {code}", "reset",
                  "alter @vagg[acmag] = 1", "alter @iinj[acmag] = 0",
                  f"ac lin 1 {F_CAL:g} {F_CAL:g}", f"wrdata aggressor_{code}.txt v(vict) v(vict2)",
                  "alter @vagg[acmag] = 0", "alter @iinj[acmag] = 1",
                  f"ac lin 1 {F_CAL:g} {F_CAL:g}", f"wrdata injector_{code}.txt v(mon) v(vict)"]
    return "\n".join(lines + ['echo "CALIBRATION DONE"', "quit 0", ".endc"])


def responses(record, folder):
    """The model's best code at 12.5 MHz and Re(V(MON)) per ampere into INJ at each code."""
    bench.run_model(record, folder, "calibration", control(), "CALIBRATION DONE")
    victim, baseline, monitor = [], [], []
    for code in range(CODES):
        _, aggressor = model_fit.read_sweep(folder / f"aggressor_{code}.txt")
        _, injector = model_fit.read_sweep(folder / f"injector_{code}.txt")
        victim.append(aggressor["v(vict)"][0])
        baseline.append(aggressor["v(vict2)"][0])
        monitor.append(injector["v(mon)"][0].real)
    return model_fit.best_code(model_fit.improvements_db(victim, baseline)), np.array(monitor)


# SEARCH

def search(residual_uv, offset_uv):
    """cal_sar's search: from code 0, try each bit from the top and keep it on a positive residual."""
    residual_uv = np.asarray(residual_uv, dtype=float)
    if residual_uv.shape != (CODES,) or not np.all(np.isfinite(residual_uv)) or not np.isfinite(offset_uv):
        raise RecordError("the residuals must be 32 finite values and the offset finite")
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if residual_uv[trial] + offset_uv > 0:
            code = trial
    return code


def histogram(errors):
    counts = np.bincount(np.asarray(errors, dtype=int), minlength=4)
    return {error: int(count) for error, count in enumerate(counts)}


def write_report(path, corners, results, failures, sigmas, command):
    today = datetime.date.today().isoformat()
    demod_sigma, comparator_sigma = sigmas if sigmas else (float("nan"), float("nan"))
    lines = [
        "# Model calibration record",
        "",
        f"These figures come from the model (models/tether_guard.va), fitted by the model bench at each corner. "
        f"They were made on {today} by `{command}` at the corners {', '.join(corners)}.",
        "",
        f"Each of {DRAWS} draws (seed {SEED}) adds a demodulator offset and a comparator offset to the model's "
        "in-phase residual at MON, and the 5-bit search keeps a bit on a positive sum, as cal_sar does. "
        f"The demodulator's offset is its fitted offset at the corner plus a normal draw of sigma {demod_sigma:.3g} uV. "
        f"The comparator's is a normal draw of sigma {comparator_sigma:.3g} mV at the demodulator's output, referred to "
        "MON by the demodulator's fitted gain. Both sigmas come from ten fixed seeds of the block benches at tt "
        f"(`signoff sim {OFFSETS} demodulator comparator`). The residual is Re(V(MON)) of the model at 12.5 MHz "
        "for the injector's fundamental (injector bench at the corner) as a current into INJ, in phase with the "
        "steering. The record leaves out the decision noise, the injector's harmonics and its output impedance. "
        "The error is the distance of the final code from the model's best code at 12.5 MHz. The MON null is the "
        "fractional code where the residual changes sign, linear between codes; where it lies close to a code, the "
        "offsets decide between that code and the one below.",
        "",
        "| Corner | Best code | MON null (code) | One LSB at MON (uV) | Injector (uA) | Error 0 | Error 1 | Error 2 "
        "| Error 3 or more | Worst error |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        if corner in results:
            result = results[corner]
            counts = result["histogram"]
            more = sum(count for error, count in counts.items() if error >= 3)
            null = "none" if result["null"] is None else f"{result['null']:.2f}"
            lines.append(f"| {corner} | {result['best']} | {null} | {result['lsb_uv']:.1f} | {result['injector_ua']:.2f} | "
                         f"{counts.get(0, 0)} | {counts.get(1, 0)} | {counts.get(2, 0)} | {more} | {result['worst']} |")
    if failures:
        lines += ["", "## Failures", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "calibration")
    parser.add_argument("--report", type=Path, default=ROOT / "doc" / "model_calibration.md")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    results, failures, sigmas = {}, {}, None
    try:
        sigmas = offset_sigmas(arguments.out)
    except RecordError as error:
        failures["offsets"] = str(error)
    for corner in arguments.corners if sigmas else []:
        try:
            record = model_sweep.fitted(corner, arguments.out)
            amplitude = injector_amplitude(corner, arguments.out)
            best, monitor = responses(record, arguments.out / f"{corner}_model")
            residual_uv = monitor * amplitude          # V per A times uA is uV
            figures = record["figures"]
            gain = figures["demod_gain_mv_per_uv"]
            generator = np.random.default_rng(SEED)
            demod = figures["demod_offset_uv"] + sigmas[0] * generator.standard_normal(DRAWS)
            comparator = sigmas[1] * generator.standard_normal(DRAWS) / gain
            finals = [search(residual_uv, offset) for offset in demod + comparator]
            errors = [abs(final - best) for final in finals]
            results[corner] = {"best": best, "histogram": histogram(errors), "worst": max(errors),
                               "lsb_uv": float(np.median(np.abs(np.diff(residual_uv)))), "injector_ua": amplitude,
                               "null": measure.null_position(residual_uv)}
        except (RecordError, model_sweep.RecordError, bench.BenchError, model_fit.FitError, measure.MeasureError, OSError,
                ValueError) as error:
            failures[corner] = str(error)
        print(f"{corner}: {'failed, ' + failures[corner] if corner in failures else results[corner]['histogram']}")
    write_report(arguments.report, arguments.corners, results, failures, sigmas, "make model-calibration")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
