from pathlib import Path

import numpy as np
import pytest

import measure.front as front
from measure.common import MeasureError

CASES = Path(__file__).parent / "cases"
OMEGA = 2 * np.pi * front.INPUT_HZ
FALLS = 1.2e-9 + 2.5e-9 * np.arange(4, 68)


def source(instants):
    return front.AMPLITUDE_V * np.sin(OMEGA * np.asarray(instants))


def test_sine_fit_returns_sine_cosine_and_offset():
    times = np.linspace(0, 20e-9, 37)
    values = 0.3 * np.sin(OMEGA * times) - 0.1 * np.cos(OMEGA * times) + 0.02
    assert front.sine_fit(times, values, front.INPUT_HZ) == pytest.approx((0.3, -0.1, 0.02), abs=1e-12)


@pytest.mark.parametrize("aperture", [0.15e-9, -0.3e-9])
def test_sampling_delay_of_a_zero_phase_sine(aperture):
    assert front.sampling_delay(FALLS, 0.5 * source(FALLS + aperture) + 0.01, front.INPUT_HZ) == pytest.approx(aperture, abs=1e-15)


@pytest.mark.parametrize("aperture", [0.15e-9, -0.3e-9])
def test_aperture_and_gain_of_held_samples(aperture):
    held = 0.97 * source(FALLS + aperture)
    found, gain, cubic = front.sampling_model(FALLS, held, source, front.INPUT_HZ)
    assert found == pytest.approx(aperture, abs=1e-15)
    assert gain == pytest.approx(0.97)
    assert cubic == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("third", [-0.5, 0.25])
def test_third_order_term(third):
    inputs = source(FALLS + 0.1e-9)
    held = 0.9 * (inputs + third * inputs**3)
    aperture, _, cubic = front.sampling_model(FALLS, held, source, front.INPUT_HZ)
    assert aperture == pytest.approx(0.1e-9, abs=1e-15)
    assert cubic == pytest.approx(third, rel=1e-6)


@pytest.mark.parametrize("tau", [30e-12, 110e-12])
def test_track_tau_from_a_single_pole_lag(tau):
    instants = FALLS - 50e-12
    lag = np.arctan(OMEGA * tau)
    tracked = front.AMPLITUDE_V / np.hypot(1, OMEGA * tau) * np.sin(OMEGA * instants - lag)
    assert front.track_tau(instants, tracked, source, front.INPUT_HZ) == pytest.approx(tau, rel=1e-6)


def test_track_that_leads_the_input_fails():
    instants = FALLS - 50e-12
    with pytest.raises(MeasureError, match="single pole"):
        front.track_tau(instants, source(instants + 20e-12), source, front.INPUT_HZ)


def test_inverted_source_fails():
    with pytest.raises(MeasureError, match="not 0.4 V at 0 degrees"):
        front.check_source(FALLS, lambda instants: -source(instants), front.AMPLITUDE_V)


def test_thin_oxide_devices_are_read_from_the_netlist():
    devices = front.thin_oxide_devices((CASES / "th_thin_oxide.sp").read_text())
    assert devices == [
        ("xmsw", "g", "vi", "h", "b"),
        ("xmt", "g", "vdd", "t", "t"),
        ("xf.xmf", "h", "vdd", "vo", "vo"),
        ("xf.xms", "vbn", "vo", "0", "0"),
    ]


def test_netlist_without_th_fails():
    with pytest.raises(MeasureError, match="no .subckt th"):
        front.thin_oxide_devices(".subckt other A B\nXM A B A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")


def quiet_table(length=40):
    table = {"time": np.linspace(0, 4e-9, length), "v(vip)": np.full(length, 1.1),
             "v(vin)": np.full(length, 1.1), "v(vdd)": np.full(length, 1.98)}
    for side in front.SIDES:
        for node in ("g", "t", "h"):
            table[f"v(xt{side}.{node})"] = np.full(length, 1.1)
    return table


DEVICES = [("xmsw", "g", "vi", "h", "h"), ("xmt", "g", "vdd", "t", "t")]


@pytest.mark.parametrize("order", [1, -1])
def test_oxide_peak_is_the_worst_device_and_side(order):
    table = quiet_table()
    # gate under ground against VDD on the recharge device, on side n
    table["v(xtn.g)"][12] = -0.17
    # a smaller stress on the switch of side p
    table["v(xtp.g)"][25] = 2.9
    table["v(xtp.h)"][25] = 1.0
    peak, (device, other, instant) = front.oxide_peak(table, DEVICES[::order])
    assert peak == pytest.approx(2.15)
    assert (device, other) == ("xtn.xmt", "vdd")
    assert instant == pytest.approx(table["time"][12])


@pytest.mark.parametrize("ground", ["vss", "0"])
def test_gate_to_ground_counts(ground):
    table = quiet_table()
    table["v(xtp.g)"][5] = 2.6
    peak, (device, other, _) = front.oxide_peak(table, [("xmsw", "g", "vi", "h", ground)])
    assert peak == pytest.approx(2.6)
    assert (device, other) == ("xtp.xmsw", ground)


def test_unsaved_node_of_a_thin_device_fails():
    table = quiet_table()
    with pytest.raises(MeasureError, match=r"v\(xtp.b\)"):
        front.oxide_peak(table, [("xmi", "g", "vi", "b", "b")])


def write_run(folder, columns, rows=3, noise=True):
    lines = [" ".join(columns)] + [" ".join("0" for _ in columns) for _ in range(rows)]
    (folder / "front_tran.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.log").write_text("onoise_total = 1.6e-04\n" if noise else "no noise here\n")


def test_missing_column_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(front, "NETLIST", CASES / "th_thin_oxide.sp")
    write_run(tmp_path, [name for name in front.COLUMNS if name != "v(xtn.h)"])
    with pytest.raises(MeasureError, match=r"no column v\(xtn.h\)"):
        front.measure()


def test_garbled_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(front, "NETLIST", CASES / "th_thin_oxide.sp")
    write_run(tmp_path, front.COLUMNS)
    with open(tmp_path / "front_tran.txt", "a") as table:
        table.write(" ".join(["1e-9", "0.1", "0.2#"] + ["0"] * (len(front.COLUMNS) - 3)) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        front.measure()


def test_missing_noise_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(front, "NETLIST", CASES / "th_thin_oxide.sp")
    write_run(tmp_path, front.COLUMNS, noise=False)
    with pytest.raises(MeasureError, match="onoise_total"):
        front.measure()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(front, "NETLIST", tmp_path / "none.sp")
    write_run(tmp_path, front.COLUMNS)
    with pytest.raises(MeasureError, match="missing"):
        front.measure()


def test_clock_lag_is_the_pin_behind_its_source():
    from measure.front import clock_lag
    falls = 1.225e-9 + np.arange(10) * 2.5e-9 + 14e-12
    assert clock_lag(falls, 1.225e-9, 2.5e-9) == pytest.approx(14e-12)
    assert clock_lag(falls - 28e-12, 1.225e-9, 2.5e-9) == pytest.approx(-14e-12)


def test_clock_lag_refuses_a_missing_or_shifted_clock():
    from measure.front import clock_lag
    with pytest.raises(MeasureError):
        clock_lag([], 1.225e-9, 2.5e-9)
    with pytest.raises(MeasureError):
        clock_lag(1.225e-9 + np.arange(4) * 2.5e-9 + 1.0e-9, 1.225e-9, 2.5e-9)
