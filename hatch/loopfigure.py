import os
import re
import sys
from pathlib import Path

import numpy as np

from hatch.measure import MeasureError, pce, read_wrdata, rising_edges

BAND = 30e-3                       # the closed-loop limit around the pair
LAST_PERIODS = 4                   # sense periods the limit covers
TOP_FC = 63

PROBE = "xdut.xtop"


def analysis_seconds(log):
    """ngspice's total analysis time from a run log that ends with 'rusage all'."""
    found = re.findall(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", log, re.M)
    if not found:
        raise MeasureError("no analysis time in the run log")
    return float(found[-1])


def figures(data, vdd, vstore, cpu_s=None):
    time, vin = data["time"], data["v(vin)"]
    # the last fall of PD: the decks give the controller its reset edge with a dip just after
    # the operating point
    release = rising_edges(time, -data["v(pd)"], -vstore / 2)
    if len(release) == 0:
        raise MeasureError("power-down is never released")
    edges = rising_edges(time, data[f"v({PROBE}.sck)"], vstore / 2)
    edges = edges[edges > release[-1]]
    if len(edges) < LAST_PERIODS + 1:
        raise MeasureError(f"{len(edges)} sense periods after release, {LAST_PERIODS + 1} edges needed")

    # worst input deviation in each sense period, the code and acquisition flag at its middle
    worst, codes, acquiring = [], [], []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        worst.append(np.max(np.abs(vin[inside] - vdd)))
        probe = first + 0.5 * (last - first)
        code = 0
        for bit in range(6):
            level = np.interp(probe, time, data[f"v({PROBE}.fc{bit})"])
            code |= int(level > vstore / 2) << bit
        codes.append(code)
        acquiring.append(np.interp(probe, time, data[f"v({PROBE}.acq)"]) > vstore / 2)
    worst = np.array(worst)
    codes = np.array(codes)

    if any(acquiring[-LAST_PERIODS:]):
        raise MeasureError(f"record too short: the controller still acquires within the last "
                           f"{LAST_PERIODS} sense periods")
    inside = np.nonzero(worst <= BAND)[0]
    entry = inside[0] if len(inside) else len(worst) - 1
    # efficiency over the same last sense periods, each a whole number of clock periods
    first, last = edges[-LAST_PERIODS - 1], edges[-1]
    efficiency = pce(time, vin, data["i(vin_meter)"], data["v(vstore)"], data["i(vout_meter)"],
                     first, last)["pce"]
    # clock periods of the top from release to the end of the figure, and over the whole run
    clock = rising_edges(time, data[f"v({PROBE}.xcore.clk)"], vdd / 2)
    record = int(np.sum((clock > release[-1]) & (clock <= edges[-1])))
    result = {
        "vin_dev_mv": float(np.max(worst[-LAST_PERIODS:]) * 1e3),
        "pce_pct": float(efficiency * 100),
        "settle_us": float((edges[entry] - release[-1]) * 1e6) if len(inside) else float("nan"),
        "attacks": int(np.sum((codes[entry + 1:] == TOP_FC) & (codes[entry:-1] != TOP_FC))),
        "fc_final": int(codes[-1]),
        "sense_periods": int(len(worst)),
        "record_periods": record,
    }
    if cpu_s is not None:
        if len(clock) == 0:
            raise MeasureError("no clock edge in the run")
        result["cpu_s_per_period"] = float(cpu_s / len(clock))
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vstore = float(os.environ["SIGNOFF_VSTORE"])
    names = (["v(vin)", "i(vin_meter)", "v(vstore)", "i(vout_meter)", "v(pd)", f"v({PROBE}.sck)",
              f"v({PROBE}.acq)", f"v({PROBE}.xcore.clk)"]
             + [f"v({PROBE}.fc{bit})" for bit in range(6)])
    try:
        cpu_s = analysis_seconds((folder / "run.log").read_text())
        result = figures(read_wrdata(folder / "loop.txt", names), vdd, vstore, cpu_s)
    except (MeasureError, OSError) as error:
        print(f"refused: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        if value == value:
            print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
