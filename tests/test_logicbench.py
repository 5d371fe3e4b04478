import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from litos import logicbench
from litos.logicbench import Bench, LogicBenchError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        pytest.fail(f"missing tools: {', '.join(missing)}")


# parsing

def test_parse_pass():
    assert logicbench.parse(case("logic_bench_pass.txt"), "failures", "FAIL ") == (0, [])


def test_parse_failures():
    count, reports = logicbench.parse(case("logic_bench_fail.txt"), "failures", "FAIL ")
    assert count == 3
    assert reports[0].startswith("FAIL offset -7.80 mV: found 11111")
    assert reports[2].startswith("FAIL brown-out")


def test_parse_unknown_outputs():
    count, reports = logicbench.parse(case("logic_reset_unknown.txt"), "unknown_outputs", "UNKNOWN ")
    assert count == 2
    assert "reset by vin_ok" in reports[0]


@pytest.mark.parametrize("name", [
    "logic_bench_garbled.txt",
    "logic_bench_negative.txt",
    "logic_bench_missing.txt",
    "logic_bench_twice.txt",
    "logic_bench_miscount.txt",
    "logic_bench_unfinished.txt",
])
def test_parse_rejects(name):
    with pytest.raises(LogicBenchError):
        logicbench.parse(case(name), "failures", "FAIL ")


def test_parse_wrong_figure():
    with pytest.raises(LogicBenchError):
        logicbench.parse(case("logic_reset_unknown.txt"), "failures", "FAIL ")
    with pytest.raises(LogicBenchError):
        logicbench.parse("", "failures", "FAIL ")


# simulation failures

@pytest.mark.parametrize("source", ["logic_broken.sv", "logic_fatal.sv", "logic_silent.sv"])
def test_run_rejects(source, tmp_path):
    require_tools("iverilog", "vvp")
    bench = Bench(Path(source).stem, (CASES / source,), "failures", "FAIL ")
    with pytest.raises(LogicBenchError):
        logicbench.run_bench(bench, tmp_path)


def test_run_times_out(tmp_path):
    require_tools("iverilog", "vvp")
    bench = Bench("logic_endless", (CASES / "logic_endless.sv",), "failures", "FAIL ")
    with pytest.raises(LogicBenchError, match="did not finish"):
        logicbench.run_bench(bench, tmp_path, timeout=3)


def test_main_missing_tool(monkeypatch, capsys):
    monkeypatch.setenv("PATH", "")
    assert logicbench.main() != 0
    assert "=" not in capsys.readouterr().out


def test_main_bench_fails(monkeypatch, tmp_path, capsys):
    require_tools("iverilog", "vvp")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    broken = Bench("logic_broken", (CASES / "logic_broken.sv",), "failures", "FAIL ")
    assert logicbench.main((broken, logicbench.BENCHES[1])) == 1
    assert capsys.readouterr().out.splitlines() == ["unknown_outputs = 0"]


# the design, and copies with planted faults

def run_command(root, work):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    result = subprocess.run([sys.executable, "-m", "litos.logicbench"], cwd=root, env=environment,
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            figures[name] = int(value)
    return result.returncode, figures


def patched_copy(patch, tmp_path):
    require_tools("patch")
    copy = tmp_path / "copy"
    for folder in ("rtl", "benches/logic", "litos"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    return copy


def test_design(tmp_path):
    require_tools("iverilog", "vvp")
    assert run_command(ROOT, tmp_path) == (0, {"failures": 0, "unknown_outputs": 0})


def test_sense_fault(tmp_path):
    require_tools("iverilog", "vvp")
    copy = patched_copy(ROOT / "tests" / "faults" / "cal_sense.patch", tmp_path)
    status, figures = run_command(copy, tmp_path / "work")
    assert status == 0
    assert figures["failures"] > 0
    assert figures["unknown_outputs"] == 0


def test_reset_fault(tmp_path):
    require_tools("iverilog", "vvp")
    copy = patched_copy(CASES / "logic_reset_sync.patch", tmp_path)
    status, figures = run_command(copy, tmp_path / "work")
    assert status == 0
    assert figures["unknown_outputs"] > 0
