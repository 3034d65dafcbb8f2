"""Whole-circuit calibration bench of tether-guard, one corner or mismatch sample per run."""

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

from tools import measure  # noqa: E402

# SESSIONS
# The Icarus model serves one analysis, and vvp stops a session after about 63, so the 96 sweep
# analyses run in a session of their own: the same deck, header, seed and netlist, with static
# logic levels in place of d_cosim. Both sessions solve one fingerprint op; equal node voltages
# show one circuit and one mismatch draw.

# SETTINGS
DECK = ROOT / "benches" / "calibration_deck.sp"
MODEL = ROOT / "build" / "rtl" / "cal_sar_cosim.vvp"
RTL = [ROOT / "rtl" / "cal_sar.sv", ROOT / "rtl" / "cal_sar_cosim.sv"]
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
CODES = 32
BITS = 5
F_CAL = 12.5e6
TONES = {"10mhz": 10e6, "100mhz": 100e6, "250mhz": 250e6}
AMPLITUDE = 5e-3                      # each; at 20 mV the guard compresses by 1 to 2 dB
T_CLK = 20e-9
T_CLK0 = 10e-9
T_RST = 300e-9
T_TONE = 2.0e-6
T_MEAS = 2.1e-6
T_WINDOW = 200e-9                     # 2, 20 and 50 periods of the tones
T_STOP = 2.31e-6
T_STEP = 50e-12
WINDOWS = 5                           # one per bit
AC_START, AC_STOP, AC_POINTS = 10e6, 250e6, 97   # 2.5 MHz steps: every tone and F_CAL on the grid
AC_INDEX = {name: round((frequency - AC_START) / 2.5e6) for name, frequency in {"cal": F_CAL, **TONES}.items()}
FINGERPRINT_CODE = 21
FINGERPRINT_VOLTS = 0.5e-3               # same draw: within 7 uV; another draw: about 40 nodes over 1 mV
MINUTES = 30
END = "FINGERPRINT DONE"
EXIT_GRACE = 30.0
I1 = "i(vsense)"                        # M1's drain current leaves the macro at SENSE
PINS = [f"v(code{bit}_pin)" for bit in reversed(range(BITS))]
STATIC = {"v(cal_en_pin)": 0, "v(int_rst_pin)": 1, "v(inj_ph_pin)": 0, "v(demod_ph_pin)": 0, "v(comp_clk_pin)": 0}

# LOG CHECKS
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|"
    r"^Too (few|many) parameters for subcircuit|can not be reused|Too many module paths|no such vector|"
    r"failed!|singular matrix|^Warning(?: from checkvalid|: (?:upper|lower) limit| : IC on non-existent node)",
    re.I,
)
# after the transient the co-simulation is spent, and says so at the fingerprint op
SPENT = re.compile(r"can not be reused|Message: Warning: mismatched XSPICE/co-simulator (input|output) counts")


class BenchError(RuntimeError):
    """A failure that voids the run."""


def check_model():
    """A missing model hangs ngspice, and a stale one tests other logic."""
    if not MODEL.is_file():
        raise BenchError(f"missing {MODEL}; build it with: mkdir -p build/rtl && iverilog -g2012 -s cal_sar_cosim "
                         "-o build/rtl/cal_sar_cosim.vvp rtl/cal_sar_cosim.sv rtl/cal_sar.sv")
    stale = [path.name for path in RTL if path.stat().st_mtime > MODEL.stat().st_mtime]
    if stale:
        raise BenchError(f"{MODEL} is older than {', '.join(stale)}; rebuild it")


# DECKS

def levels(code, vdd):
    """alter lines that set the static logic levels and a code."""
    lines = [f"alter vset{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in reversed(range(BITS))]
    return lines + ["alter vsetinj dc = 0", "alter vsetdem dc = 0", f"alter vsetrst dc = {vdd}",
                    "alter vsetclk dc = 0", "alter vsetcal dc = 0"]


def fingerprint_block(vdd):
    return "\n".join(levels(FINGERPRINT_CODE, vdd) + ["op", 'echo "SWEEP fingerprint 0"', "print all"])


def sweep_block(vdd):
    lines = []
    for code in range(CODES):
        lines += levels(code, vdd) + [
            "op",
            f'echo "SWEEP op {code}"',
            f"print {I1} {' '.join(PINS)} {' '.join(STATIC)}",
            "alter @vtone1[acmag] = 1",
            "alter @iinj[acmag] = 0",
            f"ac lin {AC_POINTS} {AC_START:g} {AC_STOP:g}",
            f'echo "SWEEP agg {code}"',
            *[f"let {side}_{name} = {side}[{index}]" for name, index in AC_INDEX.items() for side in ("vict", "vict2", "frequency")],
            "print " + " ".join(f"{side}_{name}" for name in AC_INDEX for side in ("vict", "vict2", "frequency")),
            "alter @vtone1[acmag] = 0",
            "alter @iinj[acmag] = 1u",
            f"ac lin 1 {F_CAL:g} {F_CAL:g}",
            f'echo "SWEEP inj {code}"',
            "print v(mon)",
        ]
    return "\n".join(lines)


def sections(text):
    """The common part and the sections '*@ NAME' of the deck, up to '*@ end'."""
    parts = re.split(r"(?m)^\*@ (\w+)\s*$", text)
    found = {"common": parts[0], **dict(zip(parts[1::2], parts[2::2]))}
    if set(found) != {"common", "sweep", "transient", "end"}:
        raise BenchError(f"{DECK} needs the sections sweep, transient and end, not {sorted(found)}")
    return found


def write_decks(folder, header, netlist, vdd):
    tokens = {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "AMPLITUDE": AMPLITUDE,
        "F1": TONES["10mhz"], "F2": TONES["100mhz"], "F3": TONES["250mhz"], "T_TONE": T_TONE,
        "T_CLK0": T_CLK0, "T_HIGH": T_CLK / 2 - 50e-12, "T_CLK": T_CLK, "T_RST": T_RST,
        "T_RST_END": T_RST + 50e-12, "T_STEP": T_STEP, "T_STOP": T_STOP,
        "SWEEPS": sweep_block(vdd), "FINGERPRINT": fingerprint_block(vdd),
    }

    def fill(match):
        if match[1] not in tokens:
            raise BenchError(f"unknown word {match[0]} in {DECK}")
        value = tokens[match[1]]
        return f"{value:.6g}" if isinstance(value, float) else str(value)

    part = sections(DECK.read_text())
    decks = {}
    for name in ("sweep", "transient"):
        text = re.sub(r"@([A-Z][A-Z0-9_]*)@", fill, part["common"] + part[name]) + ".end\n"
        decks[name] = folder / f"calibration_{name}.sp"
        decks[name].write_text(text)
    link = folder / "cal_sar_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(MODEL)
    return decks


# SIMULATION

def simulate(folder, deck, marker):
    """Run one deck; returns its log's text and the CPU seconds."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        shutil.copy(KIT_INIT, folder / ".spiceinit")
        env["PDK"] = "ihp-sg13g2"
    log = deck.with_suffix(".log")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", deck.name], cwd=folder, env=env, stdout=handle,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        waited, finished_at = 0.0, None
        while process.poll() is None:
            time.sleep(1.0)
            waited += 1.0
            if waited > 60 * MINUTES:
                process.kill()
                process.wait()
                raise BenchError(f"ngspice ran over {MINUTES} minutes; see {log}")
            # The co-simulated session has hung at exit after its last line; end it then.
            if finished_at is None and END in log.read_text(errors="replace"):
                finished_at = waited
            if finished_at is not None and waited - finished_at > EXIT_GRACE:
                process.kill()
                process.wait()
                handle.write(f"\nended by the bench {EXIT_GRACE:.0f} s after its last line\n")
                break
        done = process
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    text = log.read_text(errors="replace")
    if marker not in text:
        first = next((line.strip()[:200] for line in text.splitlines() if ERROR.search(line)), "no error line")
        raise BenchError(f"ngspice stopped early (exit {done.returncode}, {first}); see {log}")
    head, tail = text.split(marker, 1) if marker == "TRANSIENT DONE" else (text, "")
    errors = [line for line in head.splitlines() if ERROR.search(line)]
    errors += [line for line in tail.splitlines() if ERROR.search(line) and not SPENT.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0].strip()[:200]}; see {log}")
    if done.returncode != 0 and END not in text:
        raise BenchError(f"ngspice exit code {done.returncode}; see {log}")
    return text, cpu


# MEASUREMENTS

def sweep_results(text, vdd):
    blocks = measure.read_blocks(text)
    currents = [float(value) for value in measure.sweep_column(blocks, "op", I1, CODES)]
    for code in range(CODES):
        values = blocks[("op", code)]
        pins = [values[name] for name in PINS]
        if measure.decode_code(pins, vdd) != code:
            raise BenchError(f"the code pins read {pins} at sweep code {code}")
        wrong = {name: values[name] for name, level in STATIC.items() if abs(values[name] - level * vdd) > 0.01 * vdd}
        if wrong:
            raise BenchError(f"logic pins off their static levels at sweep code {code}: {wrong}")
    for name, frequency in {"cal": F_CAL, **TONES}.items():
        grid = measure.sweep_column(blocks, "agg", f"frequency_{name}", CODES)
        if any(abs(point.real - frequency) > 1e-6 * frequency for point in grid):
            raise BenchError(f"the ac grid misses {frequency:g} Hz: {grid[0]}")
    ac = {name: [measure.improvement_db(vict, base) for vict, base in zip(measure.sweep_column(blocks, "agg", f"vict_{name}", CODES),
                                                                        measure.sweep_column(blocks, "agg", f"vict2_{name}", CODES))]
          for name in TONES}
    victim = measure.sweep_column(blocks, "agg", "vict_cal", CODES)
    baseline = measure.sweep_column(blocks, "agg", "vict2_cal", CODES)
    monitor = measure.sweep_column(blocks, "inj", "v(mon)", CODES)
    return currents, [abs(value) for value in victim], [abs(value) for value in baseline], [value.real for value in monitor], ac


def same_draw(sweep_text, transient_text):
    """Every macro node voltage of the fingerprint op agrees between the sessions; returns the count and largest difference."""
    first = measure.read_blocks(sweep_text)[("fingerprint", 0)]
    second = measure.read_blocks(transient_text.split("TRANSIENT DONE", 1)[1])[("fingerprint", 0)]
    # the comparator's latch is bistable in an op, and no sweep result rests on the comparator
    nodes = [name for name in first if name in second and "#" not in name
             and name.startswith(("xtg.", "sense", "fb", "mon", "inj", "vict")) and not name.startswith("xtg.xcomp.")]
    if len(nodes) < 30:
        raise BenchError(f"the fingerprints share only {len(nodes)} macro nodes")
    worst_node = max(nodes, key=lambda name: abs(first[name] - second[name]))
    difference = abs(first[worst_node] - second[worst_node])
    if difference > FINGERPRINT_VOLTS:
        raise BenchError(f"the sessions differ at {worst_node} by {difference:.3g} V: not one circuit and one draw")
    return len(nodes), difference


def transient_results(folder, vdd, currents):
    table = measure.read_table(folder / "tran.txt")
    time, half = table["time"], vdd / 2
    t_rst = measure.crossing(time, table["v(rst_a)"], half)
    t_done = measure.crossing(time, table["v(done)"], half, after=t_rst)
    if t_done > T_TONE:
        raise BenchError(f"DONE rose at {t_done * 1e6:.3f} us, after the tones began at {T_TONE * 1e6:.3f} us")
    bits = [f"v(code{bit})" for bit in reversed(range(BITS))]
    finals = {measure.decode_code([measure.value_at(time, table[bit], moment) for bit in bits], vdd)
              for moment in (t_done + 2 * T_CLK, T_MEAS, T_MEAS + T_WINDOW)}
    if len(finals) != 1:
        raise BenchError(f"the code moved after DONE: {sorted(finals)}")
    found = measure.windows(time, table["v(int_rst)"], table["v(cal_en)"], half)
    if len(found) != WINDOWS:
        raise BenchError(f"{len(found)} integration windows, not {WINDOWS}")
    # the demodulator's weight, +1 while DEMOD_PH is high; a tone of peak a in phase averages to 2a/pi
    weighted = np.where(table["v(demod_ph)"] > half, 1.0, -1.0) * table["v(mon)"]
    trials = []
    for start, end in found:
        middle = (start + end) / 2
        code = measure.decode_code([measure.value_at(time, table[bit], middle) for bit in bits], vdd)
        deviation = measure.deviation_pct(time, table["i_m1"], start, end, currents[code])
        strobe = measure.crossing(time, table["v(comp_clk)"], half, after=start)
        held = 1e3 * (measure.value_at(time, table["v(xtg.outp)"], strobe) - measure.value_at(time, table["v(xtg.outn)"], strobe))
        decision = measure.value_at(time, table["v(comp_out)"], strobe + T_CLK - 1e-9) > half
        level = measure.window_mean(time, table["v(mon)"], start, strobe)
        in_phase = np.pi / 2 * measure.window_mean(time, weighted, start, strobe)
        trials.append((start, end, code, deviation, held, decision, level, in_phase))
    improvements = {}
    for name, frequency in TONES.items():
        periods = round(T_WINDOW * frequency)
        victim = measure.tone_phasor(time, table["v(vict)"], frequency, T_MEAS, periods)
        baseline = measure.tone_phasor(time, table["v(vict2)"], frequency, T_MEAS, periods)
        improvements[name] = (measure.improvement_db(victim, baseline), abs(victim), abs(baseline))
    return t_rst, t_done, finals.pop(), trials, improvements


# REPORT

def main():
    try:
        folder, header, netlist, vdd = measure.signoff_environment()
        folder.mkdir(parents=True, exist_ok=True)
        check_model()
        decks = write_decks(folder, header, netlist, vdd)
        sweep_text, sweep_cpu = simulate(folder, decks["sweep"], "SWEEPS DONE")
        currents, victim, baseline, monitor, ac = sweep_results(sweep_text, vdd)
        best = measure.best_code(victim)
        null = measure.null_code(monitor)
        transient_text, transient_cpu = simulate(folder, decks["transient"], "TRANSIENT DONE")
        nodes, difference = same_draw(sweep_text, transient_text)
        t_rst, t_done, final, trials, improvements = transient_results(folder, vdd, currents)
        worst_tone, worst_db = measure.worst({name: value[0] for name, value in improvements.items()})
        mon_step = measure.largest_step([trial[6] for trial in trials])
        wrong = measure.wrong_decisions([(trial[2], trial[5]) for trial in trials], monitor)
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"calibration bench failed: {error}", file=sys.stderr)
        return 1
    codes = [trial[2] for trial in trials]
    # in-phase tone per code at MON with the injector running, from the windows' trial codes
    lsb_uv = abs(np.polyfit(codes, [trial[7] for trial in trials], 1)[0]) * 1e6 if len(set(codes)) > 1 else float("nan")
    figures = {
        "code_error_lsb": abs(final - best),
        "time_us": (t_done - t_rst) * 1e6,
        "improvement_db": worst_db,
        "final_code": final,
        "best_code": best,
        "mon_null_code": null,
        "i1_dev_pct": max(trial[3] for trial in trials),
        "mon_step_uv": mon_step * 1e6,
        "wrong_decisions": wrong,
        "mon_lsb_uv": lsb_uv,
    }
    lines = [
        f"corner {os.environ.get('SIGNOFF_CORNER', '?')} seed {os.environ.get('SIGNOFF_SEED', '') or 'none'} vdd {vdd}",
        f"cpu_s {sweep_cpu + transient_cpu:.1f} (sweep {sweep_cpu:.1f}, transient {transient_cpu:.1f})",
        f"same draw: {nodes} node voltages of the fingerprint op at code {FINGERPRINT_CODE} agree within {difference:.2g} V",
        f"rst_n rise {t_rst * 1e9:.3f} ns, done rise {t_done * 1e9:.3f} ns",
        f"worst tone {worst_tone}",
    ]
    lines += [f"tone {name}: {db:.2f} dB (ac at the final code {ac[name][final]:.2f} dB), victim {vic:.4g} V, baseline {base:.4g} V"
              for name, (db, vic, base) in improvements.items()]
    lines += [f"window {start * 1e9:.1f} to {end * 1e9:.1f} ns: trial code {code}, M1 deviation {dev:.2f} %, "
              f"OUTP-OUTN {held:.2f} mV at COMP_CLK, comp_out {int(keep)}, MON dc {level * 1e3:.4f} mV, "
              f"MON in phase {in_phase * 1e6:.2f} uV, ac sweep predicts {int(monitor[code] > 0)}"
              for start, end, code, dev, held, keep, level, in_phase in trials]
    lines += ["code |V(VICT)| |V(VICT2)| improvement_db " + " ".join(f"ac_{name}_db" for name in TONES) + " Re(V(MON))_per_1uA M1_ids"]
    lines += [f"{code} {victim[code]:.6g} {baseline[code]:.6g} {measure.improvement_db(victim[code], baseline[code]):.3f} "
              + " ".join(f"{ac[name][code]:.3f}" for name in TONES) + f" {monitor[code]:.6g} {currents[code]:.6g}" for code in range(CODES)]
    (folder / "calibration_summary.log").write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
