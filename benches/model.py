"""Model bench of tether-guard: block runs, the fitted Verilog-A model, and both on the substrate network."""

import hashlib
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure, model_fit  # noqa: E402

# SETTINGS
CORE_DECK = ROOT / "benches" / "model_core.sp"
DEMOD_DECK = ROOT / "benches" / "model_demod.sp"
SOURCE = ROOT / "models" / "tether_guard.va"
OSDI = ROOT / "build" / "model" / "tether_guard.osdi"
PREAMBLE = f".control\npre_osdi {OSDI}\n.endc"   # loads the compiled model before the netlist
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CODES = 32
F_BEST = 12.5e6
F_FIGURE = 100e6
SPOT_POINTS = 8                       # 12.5 MHz steps
SWEEP = "dec 10 1e6 1e9"
FIT_HIGHEST = 5.1e8                   # the fit takes 1 to 500 MHz
AMPLITUDE_UV = 50
WINDOW = 160e-9                       # INT_RST low from 420 to 580 ns
AT = 579.9e-9
DEMOD_CAPACITANCE = 55e-15            # the MIM on each output; the fitted transconductance absorbs the rest
REF_RESISTANCE = 200e3                # REF's rhigh
REF_CAPACITANCE = 0.21e-12            # REF's MIM
SOURCE_RESISTANCE = 40e3              # the window's tone source
CHECK_PCT = 1.0                       # the compiled model against its own equations
MINUTES = 10

# LOG CHECKS
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|no such vector|"
    r"failed!|singular matrix|Unknown model type|couldn't be loaded|^Warning: .*(limit|non-existent)",
    re.I,
)


class BenchError(RuntimeError):
    """A failure that voids the run."""


def check_model():
    """A missing model fails the run, and a stale one would test other equations.

    make model records the source's digest beside the library; file times do not survive copies.
    """
    record = OSDI.parent / (OSDI.name + ".source")
    if not OSDI.is_file() or not record.is_file():
        raise BenchError(f"missing {OSDI} or {record}; build them with: make model")
    digest = hashlib.sha256(SOURCE.read_bytes()).hexdigest()
    if record.read_text().split()[:1] != [digest]:
        raise BenchError(f"{OSDI} was built from another {SOURCE.name}; rebuild it with: make model")


# DECKS

def core_control():
    lines = [".control", "set num_threads=1", "set numdgt=10", "set wr_vecnames", "set wr_singlescale",
             "op", 'echo "SWEEP ring 0"', "print v(ring)"]
    for code in range(CODES):
        lines += [
            f"alterparam code = {code}", "reset", "op",
            f'echo "SWEEP op {code}"', "print i(vsense) i(vfb) v(sense) v(fb)",
            "alter @vagg[acmag] = 1", "alter @ifb[acmag] = 0",
            f"ac lin {SPOT_POINTS} {F_BEST:g} {F_FIGURE:g}", f"wrdata spot_{code}.txt v(vict) v(vict2)",
            f"ac {SWEEP}", f"wrdata aggressor_{code}.txt v(sense) v(fb) i(vsense) i(vfb)",
            "alter @vagg[acmag] = 0", "alter @ifb[acmag] = 1m",
            f"ac {SWEEP}", f"wrdata feedback_{code}.txt v(sense) v(fb) i(vsense) i(vfb)",
        ]
    return "\n".join(lines + ['echo "CORE DONE"', "quit 0", ".endc"])


def demod_control():
    names = {"vp1": "outp1", "vn1": "outn1", "vp2": "outp2", "vn2": "outn2"}
    lines = [".control", "set num_threads=1", "set numdgt=10", "tran 100p 600n"]
    lines += [f"meas tran {name} find v({node}) at={AT:g}" for name, node in names.items()]
    lines += ['echo "SWEEP window 0"', "print " + " ".join(names), 'echo "DEMOD DONE"', "quit 0", ".endc"]
    return "\n".join(lines)


def model_line(parameters):
    return " ".join(f"{name}={value:.8g}" for name, value in parameters.items())


def write_deck(template, section, path, tokens):
    text = template.read_text()
    parts = re.split(r"(?m)^\*@ (\w+)\s*$", text)
    found = {"common": parts[0], **dict(zip(parts[1::2], parts[2::2]))}
    if set(found) != {"common", "transistors", "model"}:
        raise BenchError(f"{template} needs the sections transistors and model, not {sorted(found)}")

    def fill(match):
        if match[1] not in tokens:
            raise BenchError(f"unknown word {match[0]} in {template}")
        return str(tokens[match[1]])

    path.write_text(re.sub(r"@([A-Z][A-Z0-9_]*)@", fill, found["common"] + found[section]))
    return path


# SIMULATION

def simulate(folder, deck, marker):
    """Run one deck in its own folder; returns its log's text and the CPU seconds."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        shutil.copy(KIT_INIT, deck.parent / ".spiceinit")
        env["PDK"] = "ihp-sg13g2"
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=deck.parent, env=env, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        started = time.monotonic()
        while process.poll() is None:
            time.sleep(0.2)
            if time.monotonic() - started > 60 * MINUTES:
                process.kill()
                process.wait()
                raise BenchError(f"ngspice ran over {MINUTES} minutes; see {log}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0].strip()[:200]}; see {log}")
    if marker not in text or process.returncode != 0:
        raise BenchError(f"ngspice stopped early (exit {process.returncode}); see {log}")
    return text, cpu


# RESULTS

def run_model(record, folder, name, control, marker):
    """The model fitted at one corner (a record of its parameters), alone on the substrate network."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "corner.spice"
    header.write_text(f".param vdd={record['vdd']}\n.param rho_sub={record['rho_sub']}\n.temp {record['temp']}\n")
    tokens = {"HEADER": header, "NETLIST": "", "ROOT": ROOT, "AMPLITUDE_UV": AMPLITUDE_UV,
              "PREAMBLE": PREAMBLE, "CONTROL": control,
              "PARAMETERS": model_line(record["parameters"])}
    deck = write_deck(CORE_DECK, "model", folder / f"{name}.sp", tokens)
    return simulate(folder, deck, marker)


def core_results(folder, text):
    """Operating points, the two-port sweeps and the spot improvements of one core session."""
    blocks = measure.read_blocks(text)
    ring_kohm = blocks.get(("ring", 0), {}).get("v(ring)")
    if ring_kohm is None or not ring_kohm > 0:
        raise BenchError(f"no sense ring resistance in {folder}")
    points = {code: blocks[("op", code)] for code in range(CODES) if ("op", code) in blocks}
    if len(points) != CODES:
        raise BenchError(f"operating points of {len(points)} codes, not {CODES}")
    frequency, y11, y22, drive, spot = None, {}, {}, {}, {}
    for code in range(CODES):
        grid, aggressor = model_fit.read_sweep(folder / f"aggressor_{code}.txt")
        again, feedback = model_fit.read_sweep(folder / f"feedback_{code}.txt")
        if frequency is None:
            frequency = grid
        if not (np.array_equal(grid, frequency) and np.array_equal(again, frequency)):
            raise BenchError(f"the sweeps at code {code} are on another grid")
        admittance = model_fit.two_port(aggressor, feedback)
        y11[code], y22[code] = admittance[:, 0, 0], admittance[:, 1, 1]
        drive[code] = -admittance[:, 1, 0] / admittance[:, 1, 1]
        points_at, values = model_fit.read_sweep(folder / f"spot_{code}.txt")
        if not np.allclose(points_at[[0, -1]], [F_BEST, F_FIGURE], rtol=1e-9):
            raise BenchError(f"the spot run at code {code} spans {points_at[0]:g} to {points_at[-1]:g} Hz, not 12.5 to 100 MHz")
        spot[code] = {name: vector[[0, -1]] for name, vector in values.items()}
    improvement = {name: model_fit.improvements_db([spot[code]["v(vict)"][index] for code in range(CODES)],
                                                   [spot[code]["v(vict2)"][index] for code in range(CODES)])
                   for index, name in enumerate(("best", "figure"))}
    return {"ring_kohm": ring_kohm, "points": points, "frequency": frequency, "y11": y11, "y22": y22,
            "drive": drive, "improvement": improvement}


def demod_results(text):
    values = measure.read_blocks(text).get(("window", 0), {})
    missing = [name for name in ("vp1", "vn1", "vp2", "vn2") if name not in values]
    if missing:
        raise BenchError(f"the demodulator window lacks {missing}")
    return 1e3 * (values["vp1"] - values["vn1"]), 1e3 * (values["vp2"] - values["vn2"]), (values["vp1"] + values["vn1"] + values["vp2"] + values["vn2"]) / 4


def fit(core, demod):
    frequency = core["frequency"]
    band = frequency <= FIT_HIGHEST
    parameters = model_fit.fit_sense(frequency[band], {code: values[band] for code, values in core["y11"].items()})
    chain = model_fit.fit_chain(frequency[band], {code: values[band] for code, values in core["drive"].items()})
    fit_rms = chain.pop("fit_rms_pct")
    parameters.update(chain)
    parameters.update(model_fit.fit_drive(frequency, core["y22"]))
    parameters.update(model_fit.fit_levels(core["points"], parameters["output_conductance"]))
    positive, negative, level = demod
    share = model_fit.ref_share(F_BEST, REF_RESISTANCE, REF_CAPACITANCE, SOURCE_RESISTANCE)
    demodulator = model_fit.fit_demodulator(positive, negative, AMPLITUDE_UV, WINDOW, DEMOD_CAPACITANCE, share)
    parameters.update({"demod_transconductance": demodulator["demod_transconductance"],
                       "demod_offset": demodulator["demod_offset"], "demod_capacitance": DEMOD_CAPACITANCE,
                       "demod_level": level, "ref_resistance": REF_RESISTANCE, "ref_capacitance": REF_CAPACITANCE})
    return parameters, fit_rms, demodulator


def model_check(parameters, core):
    """Largest error in percent of the compiled model's two-port against the fitted equations, up to 500 MHz."""
    frequency = core["frequency"]
    band = frequency <= FIT_HIGHEST
    worst = 0.0
    for code in range(CODES):
        drive = model_fit.ring_drive(parameters, frequency[band], code)
        sense = model_fit.sense_admittance(parameters, frequency[band])
        worst = max(worst, float(np.max(np.abs(core["drive"][code][band] / drive - 1))),
                    float(np.max(np.abs(core["y11"][code][band] / sense - 1))),
                    float(np.max(np.abs(core["y22"][code][band].real / parameters["output_conductance"] - 1))))
    return 100 * worst


# REPORT

def main():
    try:
        folder, header, netlist, vdd = measure.signoff_environment()
        check_model()
        runs = {}
        for side in ("transistors", "model"):
            runs[side] = folder / side
            runs[side].mkdir(parents=True, exist_ok=True)
        tokens = {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "AMPLITUDE_UV": AMPLITUDE_UV}

        # BLOCK RUNS ON TRANSISTORS
        core_deck = write_deck(CORE_DECK, "transistors", runs["transistors"] / "core.sp",
                               {**tokens, "PREAMBLE": "", "CONTROL": core_control()})
        text, core_cpu = simulate(folder, core_deck, "CORE DONE")
        transistors = core_results(runs["transistors"], text)
        demod_deck = write_deck(DEMOD_DECK, "transistors", runs["transistors"] / "demod.sp",
                                {**tokens, "PREAMBLE": "", "CONTROL": demod_control()})
        text, demod_cpu = simulate(folder, demod_deck, "DEMOD DONE")
        window = demod_results(text)

        # FIT
        parameters, fit_rms, demodulator = fit(transistors, window)

        # MODEL RUNS
        model_tokens = {**tokens, "PREAMBLE": PREAMBLE, "PARAMETERS": model_line(parameters)}
        core_deck = write_deck(CORE_DECK, "model", runs["model"] / "core.sp", {**model_tokens, "CONTROL": core_control()})
        text, model_cpu = simulate(folder, core_deck, "CORE DONE")
        model = core_results(runs["model"], text)
        demod_deck = write_deck(DEMOD_DECK, "model", runs["model"] / "demod.sp", {**model_tokens, "CONTROL": demod_control()})
        text, model_demod_cpu = simulate(folder, demod_deck, "DEMOD DONE")
        model_window = demod_results(text)
        check = model_check(parameters, model)
        if check > CHECK_PCT:
            raise BenchError(f"the compiled model departs from its fitted equations by {check:.2f} %")
        demod_check = 100 * ((model_window[0] - model_window[1]) / (window[0] - window[1]) - 1)
    except (BenchError, model_fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    best = model_fit.best_code(model["improvement"]["best"])
    transistor_best = model_fit.best_code(transistors["improvement"]["best"])
    model_db = float(model["improvement"]["figure"][best])
    transistor_db = float(transistors["improvement"]["figure"][transistor_best])
    figures = {
        "error_db": abs(model_db - transistor_db),
        "improvement_100mhz_db": model_db,
        "transistor_100mhz_db": transistor_db,
        "best_code": best,
        "transistor_best_code": transistor_best,
        "gin_ms": 1e3 * parameters["input_conductance"],
        "gin_bias_ms": 1e3 * parameters["bias_conductance"],
        "bias_pole_mhz": 1e-6 * parameters["bias_pole"],
        "cin_ff": 1e15 * parameters["input_capacitance"],
        "gin_rss": parameters["input_conductance"] * 1e3 * transistors["ring_kohm"],
        "gain_code0": parameters["gain_code0"],
        "gain_per_code": parameters["gain_per_code"],
        "doublet_zero_mhz": 1e-6 * parameters["doublet_zero"],
        "doublet_pole_mhz": 1e-6 * parameters["doublet_pole"],
        "zero_mhz": 1e-6 * parameters["zero"],
        "zero_pole_mhz": 1e-6 * parameters["zero_pole"],
        "pole1_mhz": 1e-6 * parameters["pole1"],
        "pole1_per_code": parameters["pole1_per_code"],
        "pole2_mhz": 1e-6 * parameters["pole2"],
        "gout_ms": 1e3 * parameters["output_conductance"],
        "sense_current_ua": 1e6 * parameters["sense_current"],
        "sense_level_mv": 1e3 * parameters["sense_level"],
        "open_level_mv": 1e3 * parameters["open_level"],
        "demod_gain_mv_per_uv": demodulator["demod_gain_mv_per_uv"],
        "demod_offset_uv": demodulator["demod_offset_uv"],
        "fit_rms_pct": fit_rms,
        "check_pct": check,
        "demod_check_pct": demod_check,
    }
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    # for the records run from the model alone (make model-sweep)
    record = {"corner": corner, "vdd": vdd, "temp": float(os.environ.get("SIGNOFF_TEMP", "nan")),
              "rho_sub": float(os.environ.get("SIGNOFF_RHO_SUB", "nan")), "parameters": parameters, "figures": figures}
    (folder / "model_parameters.json").write_text(json.dumps(record, indent=1) + "\n")
    cpu = core_cpu + demod_cpu + model_cpu + model_demod_cpu
    lines = [
        f"corner {corner} vdd {vdd}",
        f"cpu_s {cpu:.1f} (transistor core {core_cpu:.1f}, transistor demodulator {demod_cpu:.1f}, "
        f"model core {model_cpu:.1f}, model demodulator {model_demod_cpu:.1f})",
        "transistors: bias tree and extracted guard core; model: models/tether_guard.va, fitted here",
        f"sense ring resistance R_SS {transistors['ring_kohm']:.4g} kohm (FB grounded)",
        f"demodulator window: transistors {window[0]:.4f} and {window[1]:.4f} mV, model {model_window[0]:.4f} and {model_window[1]:.4f} mV",
        "code model_12.5MHz_db transistor_12.5MHz_db model_100MHz_db transistor_100MHz_db",
    ]
    lines += [f"{code} {model['improvement']['best'][code]:.3f} {transistors['improvement']['best'][code]:.3f} "
              f"{model['improvement']['figure'][code]:.3f} {transistors['improvement']['figure'][code]:.3f}"
              for code in range(CODES)]
    (folder / "model_summary.log").write_text("\n".join(lines) + "\n")
    print(f"# model bench at {corner}: every figure below comes from the model fitted at this corner, "
          "except transistor_* (extracted core) and error_db (model against transistors)")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
