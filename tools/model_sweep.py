"""Model records: the fitted model's isolation improvement from 1 to 500 MHz at every code and corner."""

import argparse
import datetime
import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_fit  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CONFIG = "signoff/tether_guard.toml"
CODES = 32
MIDCODE = 16
BAND = 300e6
TOP = 500e6
COLUMNS = (1e6, 10e6, 100e6, 300e6, 500e6)


class RecordError(RuntimeError):
    """A corner that gave no record."""


# RUNS

def fitted(corner, out):
    """Run the model bench at a corner; returns its record (corner, parameters, figures)."""
    folder = out / corner
    log = out / f"{corner}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(folder)],
                              cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    found = sorted(folder.glob("spec/model/*/model_parameters.json"))
    if done.returncode != 0 and not found:
        raise RecordError(f"the model bench at {corner} failed (exit {done.returncode}); see {log}")
    if len(found) != 1:
        raise RecordError(f"the model bench at {corner} left {len(found)} parameter files; see {log}")
    record = json.loads(found[0].read_text())
    if record.get("corner") != corner:
        raise RecordError(f"{found[0]} is of corner {record.get('corner')}, not {corner}")
    return record


def control():
    lines = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for code in range(CODES):
        lines += [f"alterparam code = {code}", "reset",
                  "ac lin 1 12.5e6 12.5e6", f"wrdata cal_{code}.txt v(vict) v(vict2)",
                  "ac dec 10 1e6 4e8", f"wrdata band_{code}.txt v(vict) v(vict2)",
                  f"ac lin 1 {BAND:g} {BAND:g}", f"wrdata edge_{code}.txt v(vict) v(vict2)",
                  f"ac lin 1 {TOP:g} {TOP:g}", f"wrdata top_{code}.txt v(vict) v(vict2)"]
    return "\n".join(lines + ['echo "SWEEP DONE"', "quit 0", ".endc"])


def sweep(record, folder):
    """Improvement in dB, [code, frequency], and the frequencies, from the model alone on the substrate network."""
    bench.run_model(record, folder, "sweep", control(), "SWEEP DONE")
    rows, frequency = [], None
    for code in range(CODES):
        parts = [model_fit.read_sweep(folder / f"{name}_{code}.txt") for name in ("cal", "band", "edge", "top")]
        grid = np.concatenate([part[0] for part in parts])
        if frequency is None:
            frequency = grid
        if not np.array_equal(grid, frequency):
            raise RecordError(f"the sweep at code {code} is on another grid")
        victim = np.concatenate([part[1]["v(vict)"] for part in parts])
        baseline = np.concatenate([part[1]["v(vict2)"] for part in parts])
        rows.append(model_fit.improvements_db(victim, baseline))
    return frequency, np.array(rows)


# FIGURES

def summary(frequency, table):
    """Best code at 12.5 MHz, its worse neighbour's least improvement to 300 and to 500 MHz, midcode's to 300 MHz."""
    if abs(frequency[0] - 12.5e6) > 1:
        raise RecordError("the first column is not 12.5 MHz")
    for edge in (BAND, TOP):
        if not np.any(np.abs(frequency - edge) <= 1):
            raise RecordError(f"the sweep has no point at {edge / 1e6:g} MHz")
    best = model_fit.best_code(table[:, 0])
    neighbours = [code for code in (best - 1, best + 1) if 0 <= code < CODES]
    band = frequency <= BAND + 1
    worse = min(neighbours, key=lambda code: np.min(table[code, band]))
    columns = [int(np.argmin(np.abs(frequency - target))) for target in COLUMNS]
    return {"best_code": best, "worse_neighbour": worse, "improvement_db": float(np.min(table[worse, band])),
            "improvement_500mhz_db": float(np.min([np.min(table[code]) for code in neighbours])),
            "midcode_db": float(np.min(table[MIDCODE, band])),
            "at_best": [float(table[best, column]) for column in columns]}


def write_table(path, frequency, table):
    order = np.argsort(frequency)
    lines = ["code\t" + "\t".join(f"{value / 1e6:.4g}" for value in frequency[order])]
    lines += [f"{code}\t" + "\t".join(f"{value:.2f}" for value in table[code, order]) for code in range(CODES)]
    path.write_text("\n".join(lines) + "\n")


def write_summary(path, corners, results, failures, command):
    today = datetime.date.today().isoformat()
    lines = [
        "# Model records",
        "",
        f"These figures come from the model (models/tether_guard.va), fitted by the model bench at each corner "
        f"from block runs on the extracted guard core and the schematic demodulator. They were made on {today} "
        f"by `{command}` at the corners {', '.join(corners)}.",
        "",
        "The model sweep takes the improvement of the model on the substrate network (50 ohm aggressor and "
        "victim, baseline with both rings grounded, MON and INJ unloaded) at 12.5 MHz and on a grid of ten points "
        "a decade from 1 to 400 MHz, plus 300 and 500 MHz, at all 32 codes. The full tables are in "
        "doc/records/model_sweep_CORNER.tsv, in dB, one row a code.",
        "",
        "| Corner | Best code | Worse neighbour | Least, 1-300 MHz (dB) | Least, 1-500 MHz (dB) | Midcode, 1-300 MHz (dB) "
        "| Best code at 1 / 10 / 100 / 300 / 500 MHz (dB) | error_db | Transistor best code |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        if corner not in results:
            continue
        figures = results[corner]
        bench_figures = figures["record"]["figures"]
        lines.append(f"| {corner} | {figures['best_code']} | {figures['worse_neighbour']} | {figures['improvement_db']:.2f} | "
                     f"{figures['improvement_500mhz_db']:.2f} | {figures['midcode_db']:.2f} | "
                     + " / ".join(f"{value:.1f}" for value in figures["at_best"])
                     + f" | {bench_figures['error_db']:.2f} | {bench_figures['transistor_best_code']} |")
    lines += ["", "error_db is the model bench's agreement figure at that corner (model against the extracted core, "
              "improvement at 100 MHz at each one's best code)."]
    if failures:
        lines += ["", "## Failures", ""]
        lines += [f"- {corner}: {reason}" for corner, reason in failures.items()]
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model" / "sweep")
    parser.add_argument("--records", type=Path, default=ROOT / "doc" / "records")
    parser.add_argument("--summary", type=Path, default=ROOT / "doc" / "model_records.md")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    arguments.records.mkdir(parents=True, exist_ok=True)
    results, failures = {}, {}
    for corner in arguments.corners:
        try:
            record = fitted(corner, arguments.out)
            frequency, table = sweep(record, arguments.out / f"{corner}_sweep")
            results[corner] = {**summary(frequency, table), "record": record}
            write_table(arguments.records / f"model_sweep_{corner}.tsv", frequency, table)
        except (RecordError, bench.BenchError, model_fit.FitError, OSError, json.JSONDecodeError) as error:
            failures[corner] = str(error)
        print(f"{corner}: {'failed, ' + failures[corner] if corner in failures else 'done'}")
    write_summary(arguments.summary, arguments.corners, results, failures, "make model-sweep")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
