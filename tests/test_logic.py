"""Icarus benches of sar_ctrl."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog not installed")


def run_bench(bench, tmp_path):
    image = tmp_path / f"{bench}.vvp"
    print(f"compiling {bench}")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-I", str(ROOT / "benches"),
                    "-o", str(image), str(ROOT / "rtl" / "sar_ctrl.sv"),
                    str(ROOT / "benches" / f"{bench}.sv")], check=True)
    print(f"running {bench}")
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    return result.stdout


def tally(output):
    match = re.search(r"^(\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert match, "bench printed no tally"
    return int(match.group(1)), int(match.group(2))


def test_logic_bench(tmp_path):
    output = run_bench("logic_bench", tmp_path)
    passed, failed = tally(output)
    assert failed == 0
    assert passed >= 30
    means = [float(m) for m in re.findall(r"mean decisions ([\d.]+) on", output)]
    assert len(means) == 3 and all(mean < 9.5 for mean in means)


def test_logic_reset(tmp_path):
    output = run_bench("logic_reset", tmp_path)
    match = re.search(r"^unknown outputs = (\d+)$", output, re.MULTILINE)
    assert match and int(match.group(1)) == 0
    assert tally(output)[1] == 0
