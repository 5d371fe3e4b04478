import shutil
import subprocess
from pathlib import Path

import pytest

import blockrun

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COSIM_LIBRARY = Path("build/cosim/litos_cal_cosim.so")


def require_tools(*names):
    missing = [name for name in names if shutil.which(name) is None]
    if missing:
        pytest.fail(f"missing tools: {', '.join(missing)}")


def run(command, cwd, timeout=600):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0:
        pytest.fail(
            f"{' '.join(map(str, command))} exited with {result.returncode}\n"
            f"{result.stdout[-4000:]}\n{result.stderr[-4000:]}"
        )
    return result.stdout


def parse_results(output, names):
    try:
        return blockrun.parse_figures(output, [name.lower() for name in names])
    except blockrun.BlockRunError as error:
        pytest.fail(f"{error}\n{output[-4000:]}")


@pytest.fixture(scope="session")
def cosim_library():
    require_tools("make", "ngspice", "verilator", "g++")
    run(["make", "-f", "mk/logic.mk", str(COSIM_LIBRARY)], cwd=ROOT)
    library = ROOT / COSIM_LIBRARY
    if not library.is_file():
        pytest.fail(f"{library} was not built")
    return library


def run_deck(deck, library, work):
    # the deck loads the library by a path relative to its working directory
    shutil.copy(CASES / deck, work / deck)
    (work / COSIM_LIBRARY.parent).mkdir(parents=True)
    shutil.copy(library, work / COSIM_LIBRARY)
    return run(["ngspice", "-b", deck], cwd=work, timeout=300)


def test_lint(cosim_library):
    require_tools("yosys")
    run(["make", "-f", "mk/logic.mk", "lint-logic"], cwd=ROOT)


def test_cosim_smoke(cosim_library, tmp_path):
    names = [
        "code", "ready", "t_ready_us", "run_before_en_low", "clock_after_stop",
        "run_after_en_low", "ready_after_en_low", "code_after_en_low", "run_fall_delay_ns",
    ]
    result = parse_results(run_deck("cosim_smoke.sp", cosim_library, tmp_path), names)

    # search
    assert result["code"] == 18
    assert result["ready"] == 1
    assert 13.45 < result["t_ready_us"] < 13.6

    # en low in regulate with the clock stopped
    assert result["run_before_en_low"] == 1
    assert result["clock_after_stop"] == 0
    assert result["run_after_en_low"] == 0
    assert result["ready_after_en_low"] == 0
    assert result["code_after_en_low"] == 16
    assert 0 < result["run_fall_delay_ns"] < 50


def test_cosim_restart(cosim_library, tmp_path):
    names = [
        "code_before_en_low", "ready_before_en_low", "code_while_en_low",
        "code", "ready", "t_ready_us",
    ]
    result = parse_results(run_deck("cosim_restart.sp", cosim_library, tmp_path), names)

    # interrupted search
    assert result["code_before_en_low"] == 24
    assert result["ready_before_en_low"] == 0
    assert result["code_while_en_low"] == 16

    # second search, from en rising again at 9 us
    assert result["code"] == 18
    assert result["ready"] == 1
    assert 20.45 < result["t_ready_us"] < 20.6


def test_testbench(tmp_path):
    require_tools("iverilog", "vvp")
    image = tmp_path / "litos_cal_tb.vvp"
    run(
        [
            "iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
            str(ROOT / "rtl" / "litos_cal.sv"), str(CASES / "litos_cal_tb.sv"),
        ],
        cwd=tmp_path,
    )
    output = run(["vvp", "-n", str(image)], cwd=tmp_path)
    result = parse_results(output, ["failures", "unknown_outputs"])
    assert result["failures"] == 0, output
    assert result["unknown_outputs"] == 0, output
