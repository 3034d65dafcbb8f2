import argparse
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np
from PIL import Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402

# SETTINGS
LIMITS = ROOT / "signoff" / "tether_guard.limits.toml"
CORNERS = ("tt", "slow", "fast")
LOOP_CODES = (0, 16, 31)
BITS = 5
SIZE = (6.4, 4.0)                     # inches at 100 dpi, 640 by 400 pixels
DPI = 100
BAND_EDGE = 300e6
IMPROVEMENT_MIN = 10.0                # dB, the specification's isolation row
LOOP_GAIN_MAX = 0.5                   # the specification's stability row
FIGURE_LINE = re.compile(rf"^\s*(\w+)\s*=\s*({measure.NUMBER})\s*$")


class PlotError(RuntimeError):
    """Data that can't make a plot."""


# READING

def read_curves(path, names):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale; every name must be there."""
    try:
        table = measure.read_table(path)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    missing = [name for name in names if name.lower() not in table]
    if missing:
        raise PlotError(f"{path} has no column {', '.join(missing)}")
    return table


def read_figures(path):
    """The 'name = number' lines of a bench's output, as {name: float}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"can't read {path}: {error}") from None
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found[1]] = float(found[2])
    if not figures:
        raise PlotError(f"{path} holds no figures")
    return figures


def constant_code(table, name):
    """A column that holds one code from 0 to 31 on every row."""
    values = np.unique(table[name.lower()])
    if values.size != 1 or values[0] != round(values[0]) or not 0 <= values[0] < 2 ** BITS:
        raise PlotError(f"column {name} is not one code: {values[:4]}")
    return int(values[0])


def code_trace(table, vdd):
    """The code on the pins v(code4) to v(code0) at every time point, each bit high above vdd/2."""
    code = np.zeros(len(table["time"]), dtype=int)
    for bit in reversed(range(BITS)):
        name = f"v(code{bit})"
        if name not in table:
            raise PlotError(f"no column {name}")
        code = 2 * code + (table[name] > vdd / 2)
    return code


def run_folder(out, bench, corner):
    folder = Path(out) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"no run of {bench} at {corner} in {out}")
    return folder


def core_view(out):
    """How guard_core was simulated in a signoff run, from the netlists it used."""
    netlists = Path(out) / "netlists"
    if (netlists / "guard_core.spice").is_file():
        return "extracted"
    if (netlists / "guard_core.schematic.spice").is_file():
        return "schematic"
    raise PlotError(f"no guard_core netlist in {netlists}")


def corner_table():
    """{name: (label, vdd)} of the specification's corners."""
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    return {corner["name"]: (f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C)",
                             float(corner["vdd"])) for corner in corners}


# PLOTS

def frequency_axis(axes, ticks):
    axes.set_xscale("log")
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_xticks([], minor=True)
    axes.set_xlabel("Frequency (MHz)")


def finish(figure, png):
    """Save with a palette of 64 colours, which keeps a line plot near a third of its RGB size."""
    figure.tight_layout()
    figure.canvas.draw()
    pixels = np.asarray(figure.canvas.buffer_rgba())[:, :, :3]
    plt.close(figure)
    Image.fromarray(pixels).quantize(colors=64).save(png, optimize=True)


def improvement_plot(out, png):
    corners = corner_table()
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = read_curves(run_folder(out, "improvement", corner) / "improvement.txt",
                            ["frequency", "improvement_db", "code"])
        code = constant_code(table, "code")
        axes.semilogx(table["frequency"] / 1e6, table["improvement_db"], label=f"{corners[corner][0]}, code {code}")
    axes.axhline(IMPROVEMENT_MIN, color="grey", linestyle="--", linewidth=1, label="10 dB")
    axes.axvline(BAND_EDGE / 1e6, color="grey", linestyle=":", linewidth=1)
    frequency_axis(axes, [1, 3, 10, 30, 100, 300, 500])
    axes.set_xlim(1, 500)
    axes.set_ylabel("Improvement (dB)")
    axes.set_title(f"Isolation improvement at the best code, tt, slow, fast, guard_core {core_view(out)}", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    finish(figure, png)


def calibration_plot(out, png, corner="tt"):
    label, vdd = corner_table()[corner]
    folder = run_folder(out, "calibration", corner)
    table = read_curves(folder / "tran.txt", ["time", "v(done)", "v(rst_a)"])
    figures = read_figures(folder / "command.log")
    if "best_code" not in figures:
        raise PlotError(f"{folder / 'command.log'} has no best_code")
    time = table["time"] * 1e6
    code = code_trace(table, vdd)
    done = table["v(done)"] > vdd / 2
    try:
        released = measure.crossing(table["time"], table["v(rst_a)"], vdd / 2) * 1e6
        finished = measure.crossing(table["time"], table["v(done)"], vdd / 2, after=released / 1e6) * 1e6
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[3, 1])
    upper.plot(time, code, linewidth=1.2, label="CODE[4:0]")
    upper.axhline(figures["best_code"], color="grey", linestyle="--", linewidth=1,
                  label=f"best code {figures['best_code']:g} (ac sweep)")
    upper.set_ylim(-1, 32)
    upper.set_yticks([0, 8, 16, 24, 31])
    upper.set_ylabel("Code")
    upper.grid(True, linewidth=0.3)
    lower.plot(time, done.astype(int), color="tab:green", linewidth=1.2)
    lower.set_ylim(-0.2, 1.2)
    lower.set_yticks([0, 1])
    lower.set_ylabel("DONE")
    lower.set_xlabel("Time (us)")
    lower.grid(True, linewidth=0.3)
    for axes in (upper, lower):
        axes.axvline(released, color="grey", linestyle=":", linewidth=1, label="reset release")
    upper.legend(fontsize=8, loc="lower right")
    lower.annotate(f"DONE {finished - released:.2f} us after reset release", xy=(finished, 0.5), ha="right",
                   xytext=(-6, 0), textcoords="offset points", fontsize=8)
    upper.set_title(f"Calibration transient at {label}, whole circuit, guard_core {core_view(out)}", fontsize=10)
    finish(figure, png)


def loop_plot(out, png):
    corners = corner_table()
    styles = {"tt": "-", "slow": "--", "fast": ":"}
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for corner in CORNERS:
        folder = run_folder(out, "loop_gain", corner)
        for index, code in enumerate(LOOP_CODES):
            table = read_curves(folder / f"loop_gain_code{code}.txt", ["frequency", "gain", "phase_deg"])
            colour = f"C{index}"
            upper.plot(table["frequency"] / 1e6, table["gain"], color=colour, linestyle=styles[corner],
                           label=f"code {code}" if corner == "tt" else None)
            lower.plot(table["frequency"] / 1e6, table["phase_deg"], color=colour, linestyle=styles[corner],
                           label=corners[corner][0] if index == 0 else None)
    upper.axhline(LOOP_GAIN_MAX, color="grey", linestyle="--", linewidth=1, label=f"{LOOP_GAIN_MAX:g}")
    upper.set_ylabel("|T|")
    upper.set_ylim(0, max(0.8, 1.4 * upper.get_ylim()[1]))
    upper.legend(fontsize=7, loc="upper center", ncol=4)
    lower.set_ylabel("Phase (deg)")
    frequency_axis(lower, [0.1, 1, 10, 100, 1000, 5000])
    lower.legend(fontsize=7, loc="lower left")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    upper.set_title(f"Loop gain, feedback ring to sense ring, tt, slow, fast, guard_core {core_view(out)}", fontsize=10)
    finish(figure, png)


PLOTS = {"improvement": improvement_plot, "calibration": calibration_plot, "loop_gain": loop_plot}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", type=Path, help="folder with one signoff sim output folder per plot")
    parser.add_argument("doc", type=Path, help="folder for the PNGs")
    parser.add_argument("plots", nargs="*", help=f"some of {', '.join(PLOTS)}; all by default")
    args = parser.parse_args(argv)
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}")
    try:
        for name in args.plots or PLOTS:
            png = args.doc / f"{name}.png"
            PLOTS[name](args.runs / name, png)
            print(f"wrote {png} ({png.stat().st_size / 1024:.0f} kB)")
    except (PlotError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
