import math

import numpy as np
import pytest

from measure.common import MeasureError
from model import driver, records



def figures(**changes):
    """Block figures as the three decks print them, with round values."""
    table = {
        "thresholds": {"follower_gain": 0.8, "stage1_gain": 2.0, "stage1_tau_ps": 170.0,
                       "stage1_tanh_limit_v": 0.3, "stage2_gain": 3.5, "stage2_tau_ps": 90.0,
                       "stage2_tanh_limit_v": 0.4},
        "front": {"th_gain": 0.99, "th_a3_per_v2": -0.01, "track_tau_ps": 40.0, "aperture_ns": 0.1,
                  "noise_uv": 150.0, "clk_lag_ps": 15.0},
        "resolve": {"lock_ns": 0.2, "regen_tau_ps": 50.0, "settle_ns": 0.2 + 0.05 * math.log(10.0),
                    "eval_delay_ns": 0.97, "eval_high_ns": 1.4, "clkd_delay_ns": 0.39,
                    "dclk_delay_ns": 0.5, "eval_delay_duty0_ns": 0.96, "eval_high_duty0_ns": 1.25,
                    "clkd_delay_duty0_ns": 0.38, "dclk_delay_duty0_ns": 0.49},
    }
    for k in range(1, 16):
        table["thresholds"][f"threshold{k}_mv"] = (k - 8) * 50.0
    for key, value in changes.items():
        block, name = key.split("__")
        if value is None:
            del table[block][name]
        else:
            table[block][name] = value
    return table


def test_parameters_scale_units_and_sources():
    table = driver.parameters(figures())
    assert table["stage1_gain"][0] == pytest.approx(1.6)
    assert table["aperture_s"][0] == pytest.approx(0.1e-9)
    assert table["stage2_tau_s"][0] == pytest.approx(90e-12)
    assert table["threshold1_v"][0] == pytest.approx(-0.35)
    assert table["threshold15_v"][0] == pytest.approx(0.35)
    assert table["eval_high_s"][0] == pytest.approx(1.4e-9)
    assert table["aperture_s"][1] == "front.aperture_ns"
    assert table["clk_fall_s"][0] == pytest.approx(1.29e-9)


def test_vref_puts_the_10mv_decision_at_the_settling_time():
    # settle = lock + tau ln(vref / 10 mV), and the figures above put vref at 100 mV
    table = driver.parameters(figures())
    assert table["slice_vref_v"][0] == pytest.approx(0.1)


def test_duty0_takes_the_duty0_edges_only():
    working = driver.parameters(figures())
    duty0 = driver.parameters(figures(), duty0=True)
    assert duty0["eval_high_s"][0] == pytest.approx(1.25e-9)
    assert duty0["eval_delay_s"][0] == pytest.approx(0.96e-9)
    assert working["eval_high_s"][0] == pytest.approx(1.4e-9)
    assert duty0["slice_lock_s"] == working["slice_lock_s"]


@pytest.mark.parametrize("missing", ["resolve__lock_ns", "thresholds__threshold9_mv", "front__aperture_ns"])
def test_missing_figure_fails(missing):
    with pytest.raises(MeasureError):
        driver.parameters(figures(**{missing: None}))


def test_non_finite_figure_fails():
    with pytest.raises(MeasureError):
        driver.parameters(figures(front__th_gain=float("nan")))


def test_expand_inlines_includes_and_root(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "inner.sp").write_text(".model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "bench" / "top.sp").write_text("title\n.include bench/inner.sp\n.end\n")
    monkeypatch.setattr(driver, "ROOT", tmp_path)
    lines = driver.expand(tmp_path / "bench" / "top.sp")
    assert lines == ["title", f".model m d_cosim sim_args=[\"{tmp_path}/x.vvp\"]", ".end"]


def test_expand_fails_on_a_missing_include(tmp_path, monkeypatch):
    (tmp_path / "top.sp").write_text("title\n.include nothing.sp\n")
    monkeypatch.setattr(driver, "ROOT", tmp_path)
    with pytest.raises(MeasureError):
        driver.expand(tmp_path / "top.sp")


def test_write_deck_needs_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(MeasureError):
        driver.write_deck("bench/sine.sp", tmp_path)


def test_parameters_file_round_trip(tmp_path):
    table = driver.parameters(figures())
    driver.write_parameters(table, tmp_path / "parameters.txt")
    values = records.read_parameters(tmp_path / "parameters.txt")
    assert values["stage1_gain"] == pytest.approx(1.6)
    assert values["threshold3_v"] == pytest.approx(-0.25)
    assert set(values) == set(table)


def test_parameters_file_garbled(tmp_path):
    (tmp_path / "parameters.txt").write_text("stage1_gain one\n")
    with pytest.raises(MeasureError):
        records.read_parameters(tmp_path / "parameters.txt")
    with pytest.raises(MeasureError):
        records.read_parameters(tmp_path / "missing.txt")


def ideal_codes(values, lsb=0.05):
    return np.clip(np.floor(values / lsb) + 8, 0, 15).astype(int)


def test_histogram_recovers_the_thresholds():
    length, signal_bin, amplitude = 8192, 131, 0.44
    x = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(length) / length + 0.3)
    levels = records.histogram_thresholds(ideal_codes(x), amplitude)
    assert levels == pytest.approx((np.arange(1, 16) - 8) * 0.05, abs=0.002)


def test_histogram_sees_a_wide_code():
    length, signal_bin, amplitude = 8192, 131, 0.44
    x = amplitude * np.sin(2 * np.pi * signal_bin * np.arange(length) / length)
    codes = ideal_codes(x)
    codes[codes == 9] = 8
    levels = records.histogram_thresholds(codes, amplitude)
    assert levels[8] == pytest.approx(0.1, abs=0.002)
    assert levels[9] == pytest.approx(0.1, abs=0.002)
    assert levels[7] == pytest.approx(0.0, abs=0.002)


def test_histogram_needs_both_end_codes():
    codes = np.full(100, 5)
    with pytest.raises(MeasureError):
        records.histogram_thresholds(codes, 0.44)


def test_log_errors_find_faults_and_failed_measures():
    text = "\n".join([
        "Note: Starting dynamic gmin stepping",
        "Warning: xlad.xdnw: IKR too small - model effect disabled!",
        "stage1_tau_ps = 1.68e+02",
        "Error: unknown subckt: xrx0 dclk d0 0 0 vddrx vddrx q0 cell",
        "meas tran tlock when v(a)=0.9 failed!",
        "lock_time = failed",
        "doAnalyses: TRAN:  Timestep too small; time = 2.4e-09",
    ])
    found = driver.log_errors(text)
    assert len(found) == 4
    assert found[0].startswith("Error: unknown subckt")
    assert driver.log_errors("Note: Simulation executed from .control section\nerror_db_limit = 3\n") == []


def test_link_cosim_points_at_a_lower_case_link(tmp_path):
    target = tmp_path / "Build" / "Encoder.vvp"
    target.parent.mkdir()
    target.write_text("image")
    lines = [f'.model logic d_cosim simulation="ivlng" sim_args=["{target}"] delay=300p', "R1 a b 1k"]
    result = driver.link_cosim(lines, tmp_path)
    assert result[0] == '.model logic d_cosim simulation="ivlng" sim_args=["./cosim_encoder.vvp"] delay=300p'
    assert (tmp_path / "cosim_encoder.vvp").resolve() == target.resolve()
    assert result[1] == "R1 a b 1k"


def test_link_cosim_needs_the_image(tmp_path):
    lines = [f'.model logic d_cosim simulation="ivlng" sim_args=["{tmp_path}/none.vvp"]']
    with pytest.raises(MeasureError):
        driver.link_cosim(lines, tmp_path)


def sampled_table(aperture, first_fall=1.29e-9):
    """CLK high for the first half of each period and hold nodes that hold 0.4 sin(w (fall + aperture))."""
    time = np.arange(0, 60e-9, 5e-12)
    phase = ((time - first_fall) % 2.5e-9) / 2.5e-9
    clk = np.where(phase < 0.5, 0.0, 1.8)
    falls = first_fall + 2.5e-9 * np.floor((time - first_fall) / 2.5e-9)
    value = 0.4 * np.sin(2 * np.pi * 193.75e6 * (falls + aperture))
    held = np.where((time >= first_fall) & (phase < 0.5), value, 0.4 * np.sin(2 * np.pi * 193.75e6 * time))
    return {"time": time, "v(clk)": clk, "v(xdut.xcore.xthp.h)": 1.1 + held / 2, "v(xdut.xcore.xthn.h)": 1.1 - held / 2}


@pytest.mark.parametrize("aperture", [0.15e-9, -0.05e-9])
def test_transistor_sampling_finds_the_instant(aperture):
    fall, found = driver.transistor_sampling(sampled_table(aperture), 1.8)
    # the square clock's crossing lands half a time step late, and the instant stays put
    assert fall == pytest.approx(1.29e-9, abs=3e-12)
    assert fall + found == pytest.approx(1.29e-9 + aperture, abs=1e-12)


def test_transistor_sampling_needs_holds():
    table = sampled_table(0.1e-9)
    short = {name: values[:1200] for name, values in table.items()}
    with pytest.raises(MeasureError):
        driver.transistor_sampling(short, 1.8)


def signoff_files(tmp_path, monkeypatch, bench, cells="X1 a b slice\n", vdd="1.8"):
    """signoff's header and cells for one bench's run folder, as the environment names them."""
    folder = tmp_path / "spec" / bench / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* tt\n.param vdd={vdd}\n")
    (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells}")
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    return folder


def deck(tmp_path, monkeypatch, text="block deck\nR1 a b 1k\n.end\n"):
    monkeypatch.setattr(driver, "ROOT", tmp_path)
    (tmp_path / "block.sp").write_text(text)
    return "block.sp"


def key_of(tmp_path, monkeypatch, bench, **files):
    folder = signoff_files(tmp_path, monkeypatch, bench, **files)
    driver.write_deck(deck(tmp_path, monkeypatch), folder / "block")
    return driver.run_key(folder / "block" / "deck.sp")


def test_run_key_ignores_folders_and_comments(tmp_path, monkeypatch):
    assert key_of(tmp_path, monkeypatch, "model") == key_of(tmp_path, monkeypatch, "agreement")


@pytest.mark.parametrize("change", [{"cells": "X1 a b slice_long\n"}, {"vdd": "1.62"}])
def test_run_key_sees_the_circuit_and_the_corner(tmp_path, monkeypatch, change):
    assert key_of(tmp_path, monkeypatch, "model") != key_of(tmp_path, monkeypatch, "agreement", **change)


def counting_simulation(monkeypatch, fail_first=False):
    """simulate() stood in by one that writes a figure and counts its calls."""
    calls = []

    def simulate(name, here, post):
        calls.append(here)
        if fail_first and len(calls) == 1:
            raise MeasureError(f"{name}: ngspice failed")
        (here / "run.log").write_text(f"settle_ns = {len(calls)}.5\n")
        (here / "post.log").write_text("lock_ns = 0.25\n")

    monkeypatch.setattr(driver, "simulate", simulate)
    return calls


def test_a_shared_run_is_made_once(tmp_path, monkeypatch):
    calls = counting_simulation(monkeypatch)
    shared = tmp_path / "spec" / driver.SHARED
    first = signoff_files(tmp_path, monkeypatch, "model")
    one = driver.run_block("resolve", deck(tmp_path, monkeypatch), [], first, shared)
    second = signoff_files(tmp_path, monkeypatch, "agreement")
    two = driver.run_block("resolve", deck(tmp_path, monkeypatch), [], second, shared)
    assert len(calls) == 1
    assert one == two == {"settle_ns": 1.5, "lock_ns": 0.25}
    assert (second / "resolve" / "shared_from.txt").read_text().startswith(f"Copied from {first / 'resolve'}")


def test_another_circuit_is_simulated_again(tmp_path, monkeypatch):
    calls = counting_simulation(monkeypatch)
    shared = tmp_path / "spec" / driver.SHARED
    first = signoff_files(tmp_path, monkeypatch, "model")
    driver.run_block("resolve", deck(tmp_path, monkeypatch), [], first, shared)
    second = signoff_files(tmp_path, monkeypatch, "agreement", vdd="1.62")
    two = driver.run_block("resolve", deck(tmp_path, monkeypatch), [], second, shared)
    assert len(calls) == 2
    assert two["settle_ns"] == 2.5
    assert not (second / "resolve" / "shared_from.txt").exists()


def test_a_failed_run_is_not_shared(tmp_path, monkeypatch):
    calls = counting_simulation(monkeypatch, fail_first=True)
    shared = tmp_path / "spec" / driver.SHARED
    first = signoff_files(tmp_path, monkeypatch, "model")
    with pytest.raises(MeasureError):
        driver.run_block("resolve", deck(tmp_path, monkeypatch), [], first, shared)
    second = signoff_files(tmp_path, monkeypatch, "agreement")
    two = driver.run_block("resolve", deck(tmp_path, monkeypatch), [], second, shared)
    assert len(calls) == 2
    assert two["settle_ns"] == 2.5


def test_sine_bench_prints_the_deck_figures_once(tmp_path, monkeypatch, capsys):
    folder = signoff_files(tmp_path, monkeypatch, "sine")
    monkeypatch.setattr(driver, "SINE", (deck(tmp_path, monkeypatch), []))

    def simulate(name, here, post):
        (here / "run.log").write_text("Note: no figure here\n")
        (here / "post.log").write_text("codes: 0 15 1 14\nsndr_db = 25.3556\nsndr_ideal_db = 25.2653\n")

    monkeypatch.setattr(driver, "simulate", simulate)
    driver.sine_bench()
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["codes: 0 15 1 14", "sndr_db = 25.3556", "sndr_ideal_db = 25.2653"]
    assert (tmp_path / "spec" / driver.SHARED).is_dir()
    assert folder.name == "tt"
