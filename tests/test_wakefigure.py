import numpy as np
import pytest

from hatch.measure import MeasureError
from hatch.wakefigure import PROBE, figures

VDD, VSTORE = 0.6, 1.1
SETTLED = 20e-9


def record(bias_at=None, packet_at=None, window_open=True, release=2e-6, overshoot_at=None,
           reference=SETTLED):
    time = np.linspace(0, 60e-6, 6001)
    data = {"time": time, "v(pd)": np.where(time < release, VSTORE, 0.0),
            "i(vref_meter)": np.full_like(time, reference)}
    current = np.zeros_like(time)
    if overshoot_at is not None:
        current = np.where(time > overshoot_at, 1.5 * SETTLED, current)
    if bias_at is not None:
        current = np.where(time > bias_at, 1.05 * SETTLED, current)
    data["i(vdut_meter)"] = current
    pulse = (time % 1e-6) < 0.2e-6
    data[f"v({PROBE}.ga_n)"] = np.where(pulse & window_open, 0.0, VDD)
    data[f"v({PROBE}.gb_n)"] = np.full_like(time, VDD)
    active = time > (packet_at if packet_at is not None else 1.0)
    data["i(vout_meter)"] = np.where(active & pulse, 20e-6, 0.0)
    return data


def test_later_of_bias_and_packet_in_both_orders():
    early = figures(record(bias_at=12e-6, packet_at=30e-6), VDD, VSTORE)
    assert early["t_packet_us"] == pytest.approx(28.05, abs=0.1)
    assert early["t_bias_us"] == pytest.approx(10, abs=0.05)
    late = figures(record(bias_at=40e-6, packet_at=10e-6), VDD, VSTORE)
    assert late["t_packet_us"] == pytest.approx(38, abs=0.1)


def test_overshoot_is_not_a_started_bias():
    # above the band from 3 us, inside it only from 12 us
    result = figures(record(overshoot_at=3e-6, bias_at=12e-6, packet_at=5e-6), VDD, VSTORE)
    assert result["t_bias_us"] == pytest.approx(10, abs=0.05)


def test_bias_below_its_band_is_not_started():
    data = record(bias_at=12e-6, packet_at=5e-6)
    data["i(vdut_meter)"] = 0.85 * data["i(vdut_meter)"]
    result = figures(data, VDD, VSTORE)
    assert "t_bias_us" not in result and "t_packet_us" not in result


def test_bias_that_enters_at_the_end_has_no_value():
    result = figures(record(bias_at=59e-6, packet_at=5e-6), VDD, VSTORE)
    assert "t_bias_us" not in result and "t_packet_us" not in result


def test_unsettled_reference_refused():
    data = record(bias_at=12e-6, packet_at=5e-6)
    data["i(vref_meter)"] = SETTLED * data["time"] / 60e-6
    with pytest.raises(MeasureError, match="reference"):
        figures(data, VDD, VSTORE)


def test_packet_needs_an_open_window():
    result = figures(record(bias_at=12e-6, packet_at=30e-6, window_open=False), VDD, VSTORE)
    assert "t_packet_us" not in result and "t_first_packet_us" not in result


def test_no_value_without_bias():
    result = figures(record(bias_at=None, packet_at=10e-6), VDD, VSTORE)
    assert "t_packet_us" not in result and "t_bias_us" not in result


def test_release_is_the_last_fall_of_power_down():
    data = record(bias_at=12e-6, packet_at=30e-6)
    dip = (data["time"] > 0.1e-6) & (data["time"] < 0.3e-6)
    data["v(pd)"] = np.where(dip, 0.0, data["v(pd)"])
    assert figures(data, VDD, VSTORE)["t_packet_us"] == pytest.approx(28.05, abs=0.1)
