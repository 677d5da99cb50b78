import re
import shutil
import subprocess

import pytest

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def run_bench(tmp_path, rtl=ROOT / "rtl/hatch_ctrl.sv"):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is required"
    binary = tmp_path / "loop.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl),
                    str(ROOT / "tests/ctrl/loop_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True).stdout
    figures = {key: int(value) for key, value in re.findall(r"^(\w+) = (\d+)$", output, re.M)}
    assert {"attacks", "misses", "failures"} <= figures.keys(), output
    return figures, output


def test_bench_fails_only_its_listed_misses(tmp_path):
    figures, output = run_bench(tmp_path)
    assert figures["attacks"] == 0, output
    assert figures["failures"] == figures["misses"], output
    step = [line for line in output.splitlines() if line.startswith("step 2 to 40 uW")]
    assert len(step) == 3 and all("attacks 1," in line for line in step), output


def test_bench_catches_decisions_on_a_stale_input(tmp_path):
    copy = tmp_path / "rtl"
    copy.mkdir()
    shutil.copy(ROOT / "rtl/hatch_ctrl.sv", copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i",
                    str(ROOT / "tests/faults/ctrl_decides_every_sck.patch")], check=True)
    figures, output = run_bench(tmp_path, copy / "hatch_ctrl.sv")
    assert figures["failures"] > figures["misses"], output


def test_level_table_matches_python(tmp_path):
    from hatch.levels import TOP, codes
    binary = tmp_path / "table.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl/hatch_ctrl.sv"),
                    str(ROOT / "tests/ctrl/table_tb.sv")], check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True).stdout
    rows = [tuple(map(int, line.split())) for line in output.splitlines() if re.match(r"^\d+ ", line)]
    assert len(rows) == 64
    for level, fc, wc, seg in rows:
        assert (fc, wc, seg) == codes(min(level, TOP)), level
    currents = [fc for level, fc, wc, seg in rows[:TOP + 1]]
    assert currents == sorted(currents)
