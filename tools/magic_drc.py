import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RCFILE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
MINUTES = 10

# Magic makes an empty cell of a name that the GDS lacks, and finds that clean, so the script checks first.
SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read {{{gds}}}
if {{[cellname list exists {{{top}}}] eq 0}} {{ error {{cell {top} is not in the GDS}} }}
load {{{top}}}
select top cell
expand
drc euclidean on
drc style drc(full)
puts "STYLE [drc list style]"
box grow center 10um
drc check
drc catchup
drc count total
foreach {{why boxes}} [drc listall why] {{ puts "WHY [llength $boxes] $why" }}
}} problem]}} {{ puts "ERROR $problem" }} else {{ puts "FINISHED" }}
quit -noprompt
"""


class MagicDrcError(RuntimeError):
    """Magic did not run to its end, or its output can't be read."""


def parse(text):
    """(error count, [(boxes, reason)]) from the script's output; anything short of a full run raises."""
    if problem := re.search(r"^ERROR (.*)$", text, re.M):
        raise MagicDrcError(f"magic stopped: {problem[1]}")
    if not re.search(r"^FINISHED$", text, re.M):
        raise MagicDrcError("magic stopped before the end of the script")
    if re.findall(r"^STYLE (\S+)$", text, re.M) != ["drc(full)"]:
        raise MagicDrcError("magic did not run its full rules")
    counts = re.findall(r"^Total DRC errors found: (\d+)$", text, re.M)
    if len(counts) != 1:
        raise MagicDrcError("no single error count in magic's output")
    reasons = [(int(boxes), why) for boxes, why in re.findall(r"^WHY (\d+) (.*)$", text, re.M)]
    count = int(counts[0])
    if (count == 0) != (not reasons):
        raise MagicDrcError(f"magic counts {count} errors but lists {len(reasons)} reasons")
    return count, reasons


def run(gds, top, rcfile=RCFILE):
    gds = Path(gds).resolve()
    for file in (gds, Path(rcfile)):
        if not file.is_file():
            raise MagicDrcError(f"{file} does not exist")
    if not re.fullmatch(r"[\w.$-]+", top):
        raise MagicDrcError(f"cell name {top!r} is not plain")
    with tempfile.TemporaryDirectory(prefix="magic_drc_") as folder:
        script = Path(folder) / "drc.tcl"
        script.write_text(SCRIPT.format(gds=gds, top=top))
        try:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=MINUTES * 60)
        except (OSError, subprocess.TimeoutExpired) as problem:
            raise MagicDrcError(f"magic did not run: {problem}") from problem
    return parse(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Magic DRC of a GDS cell on IHP SG13G2, full rules.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell, by default the file's stem")
    parser.add_argument("--rcfile", default=str(RCFILE))
    args = parser.parse_args(argv)
    top = args.top or Path(args.gds).stem
    try:
        count, reasons = run(args.gds, top, args.rcfile)
    except MagicDrcError as problem:
        print(f"magic drc {top}: cannot check: {problem}")
        return 2
    for boxes, why in reasons:
        print(f"  {boxes} x {why}")
    print(f"magic drc {top}: {count} errors")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
