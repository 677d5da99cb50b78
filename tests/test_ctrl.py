import re
import shutil
import subprocess

import pytest

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def run_bench(tmp_path, settle_pct):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is required"
    binary = tmp_path / f"loop{settle_pct}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-Ploop_tb.SETTLE_PCT={settle_pct}", "-o", str(binary),
                    str(ROOT / "rtl/hatch_ctrl.sv"), str(ROOT / "tests/ctrl/loop_tb.sv")],
                   check=True)
    output = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True,
                            text=True).stdout
    found = re.search(r"^failures = (\d+)$", output, re.M)
    assert found, output
    return int(found.group(1)), output


@pytest.mark.parametrize("settle_pct", [100, 60, 40])
def test_loop_settles_without_repeated_attack(tmp_path, settle_pct):
    failures, output = run_bench(tmp_path, settle_pct)
    assert failures == 0, output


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
