import os
import sys
from pathlib import Path

import numpy as np

from hatch.measure import MeasureError, read_wrdata, rising_edges

PACKET = 1e-12                     # charge that counts as the first packet, a fifth of a full one
BAND = 0.1                         # a started bias is within 10 % of its settled current
HELD = 2e-6                        # time inside the band before the record ends
DRIFT = 0.02                       # the reference's largest change over its last HELD
PROBE = "xdut.xtop.xcore"


def first_crossing(time, signal, level, after):
    edges = rising_edges(time, signal, level)
    edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


def bias_started(time, current, reference, release):
    """Time from which the bias current stays within BAND of the reference's settled current, or
    None when it is outside the band at the end or has not stayed inside for HELD."""
    settled = reference[-1]
    late = time >= time[-1] - HELD
    if settled <= 0 or np.max(np.abs(reference[late] - settled)) > DRIFT * settled:
        raise MeasureError("the reference bias has not settled")
    after = time > release
    outside = after & (np.abs(current - settled) > BAND * settled)
    last_out = time[outside][-1] if np.any(outside) else release
    if last_out > time[-1] - HELD:
        return None
    later = time[time > last_out]
    return float(later[0])


def figures(data, vdd, vstore):
    time = data["time"]
    # the last fall of PD: the decks give the controller its reset edge with a dip just after
    # the operating point
    release = rising_edges(time, -data["v(pd)"], -vstore / 2)
    if len(release) == 0:
        raise MeasureError("power-down is never released")
    release = float(release[-1])

    bias = bias_started(time, np.abs(data["i(vdut_meter)"]), np.abs(data["i(vref_meter)"]), release)

    # packet: charge into storage while an output window is open (GA_N, GB_N at VCTL level)
    window = (data[f"v({PROBE}.ga_n)"] < vdd / 2) | (data[f"v({PROBE}.gb_n)"] < vdd / 2)
    current = np.where(window & (time > release), data["i(vout_meter)"], 0.0)
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    packet = first_crossing(time, charge, PACKET, release)

    result = {}
    if bias is not None:
        result["t_bias_us"] = (bias - release) * 1e6
    if packet is not None:
        result["t_first_packet_us"] = (packet - release) * 1e6
    if bias is not None and packet is not None:
        result["t_packet_us"] = (max(bias, packet) - release) * 1e6
    return result


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vstore = float(os.environ["SIGNOFF_VSTORE"])
    names = ["v(pd)", "i(vref_meter)", "i(vdut_meter)", "i(vout_meter)",
             f"v({PROBE}.ga_n)", f"v({PROBE}.gb_n)"]
    try:
        result = figures(read_wrdata(folder / "wake.txt", names), vdd, vstore)
    except MeasureError as error:
        print(f"refused: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    if "t_packet_us" not in result:
        print("no wake figure: bias or first packet missing", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
