import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def bench_copy(tmp_path):
    for name in ("benches/logic.sh", "tests/logic/cal_sar_tb.sv", "rtl/cal_sar.sv"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def run_bench(root, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(root / "work"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["sh", "benches/logic.sh"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=300)


def figures(stdout):
    return [line for line in stdout.splitlines() if line.startswith(("failures =", "unknown_outputs ="))]


def test_bench_fails_without_rtl(tmp_path):
    root = bench_copy(tmp_path)
    (root / "rtl/cal_sar.sv").unlink()
    result = run_bench(root)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_bench_fails_on_garbled_rtl(tmp_path):
    root = bench_copy(tmp_path)
    source = root / "rtl/cal_sar.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run_bench(root)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_bench_fails_without_simulator(tmp_path):
    root = bench_copy(tmp_path)
    empty = tmp_path / "empty"
    empty.mkdir()
    result = run_bench(root, path=f"{empty}:/bin")
    assert result.returncode != 0
    assert figures(result.stdout) == []

