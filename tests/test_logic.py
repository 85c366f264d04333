"""Icarus benches of sar_ctrl."""

import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tests" / "logic" / "run_logic.py"
SPEC = importlib.util.spec_from_file_location("run_logic", RUNNER)
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


@pytest.fixture(scope="module")
def runner_output():
    print("running tests/logic/run_logic.py")
    result = subprocess.run([sys.executable, str(RUNNER)], capture_output=True, text=True, timeout=900)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def figure(output, name):
    match = re.search(rf"^{name} = (\d+)$", output, re.MULTILINE)
    assert match, f"runner printed no {name}"
    return int(match.group(1))


def test_logic_bench(runner_output):
    assert figure(runner_output, "failures") == 0
    passed, failed = (int(value) for value in run_logic.TALLY.findall(runner_output)[0])
    assert failed == 0
    assert passed >= 40
    means = re.search(r"mean decisions ([\d.]+) on, ([\d.]+) off", runner_output)
    assert means and float(means.group(1)) < 9.5 and float(means.group(2)) == 11.0


def test_logic_reset(runner_output):
    assert figure(runner_output, "reset_unknown_outputs") == 0


def test_model_rejects_unknown_parameter(tmp_path):
    print("converting with an unknown name in the parameter file")
    parameters = tmp_path / "unknown.txt"
    parameters.write_text(run_logic.PARAMETERS.read_text() + "bogus_name 1\n")
    design = [*run_logic.controller(None, None), str(run_logic.MODEL)]
    image = run_logic.compile_bench("logic_bench", design, tmp_path)
    assert image is not None
    result = subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}"],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "unknown parameter bogus_name" in result.stdout + result.stderr
    assert run_logic.tally(result.stdout) is None


def test_runner_fails_without_a_tally(tmp_path):
    print("running the benches with a parameter file that the model refuses")
    parameters = tmp_path / "unknown.txt"
    parameters.write_text("bogus_name 1\n")
    result = subprocess.run([sys.executable, str(RUNNER), "--parameters", str(parameters)],
                            capture_output=True, text=True, timeout=900)
    print(result.stdout)
    assert result.returncode != 0
    assert figure(result.stdout, "failures") > 0
