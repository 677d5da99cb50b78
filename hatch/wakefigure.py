import os
import sys
from pathlib import Path

import numpy as np

from hatch.measure import MeasureError, read_wrdata, rising_edges

PACKET = 1e-12                     # charge that counts as the first packet, a fifth of a full one
PROBE = "xdut.xtop.xcore"


def first_crossing(time, signal, level, after):
    edges = rising_edges(time, signal, level)
    edges = edges[edges > after]
    return float(edges[0]) if len(edges) else None


def figures(data, vdd, vstore):
    time = data["time"]
    # the last fall of PD: the decks give the controller its reset edge with a dip just after
    # the operating point
    release = rising_edges(time, -data["v(pd)"], -vstore / 2)
    if len(release) == 0:
        raise MeasureError("power-down is never released")
    release = float(release[-1])

    # bias: its mirror gate passes the replica's gate at 90 % of the designed current
    bias = first_crossing(time, data[f"v({PROBE}.xbias.n1)"] - data["v(replica)"], 0.0, release)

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
    names = ["v(pd)", f"v({PROBE}.xbias.n1)", "v(replica)", "i(vout_meter)",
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
