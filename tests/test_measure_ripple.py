"""Tests of the gain modulation by supply ripple."""

import math

import numpy as np
import pytest

from figures import run_measure


def write_record(path, ripple, index, duration, points, phase_ripple=0.0, amplitude=0.1):
    # the bench writes both end points of its window, which starts at 10 ms
    time = np.linspace(10e-3, 10e-3 + duration, points)
    gain = 1 + index * np.cos(2 * math.pi * ripple * time + phase_ripple)
    signal = amplitude * gain * np.sin(2 * math.pi * 1e3 * time)
    np.savetxt(path, np.column_stack([time, signal]))


def write_pair(folder, index_100=0.0, index_10k=0.0):
    write_record(folder / "ripple_100.txt", 100.0, index_100, 20e-3, 10001)
    write_record(folder / "ripple_10k.txt", 10e3, index_10k, 2e-3, 2001, phase_ripple=0.7)


def swing_db(index):
    return 20 * math.log10((1 + index) / (1 - index))


def run_ripple(folder, monkeypatch, capsys):
    return run_measure("ripple", folder, monkeypatch, capsys)


# known answers

def test_known_modulation(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path, index_100=1e-3, index_10k=0.02)
    status, figures, error = run_ripple(tmp_path, monkeypatch, capsys)
    print(figures, error)
    assert status == 0
    assert figures["gain_ripple_100_db"] == pytest.approx(swing_db(1e-3), rel=0.01)
    assert figures["gain_ripple_10k_db"] == pytest.approx(swing_db(0.02), rel=0.01)
    assert figures["gain_ripple_10k_db"] == pytest.approx(0.3475, abs=0.002)
    assert figures["gain_vdd_sens_db"] == figures["gain_ripple_10k_db"]


def test_plain_tone_has_no_swing(tmp_path, monkeypatch, capsys):
    write_pair(tmp_path)
    status, figures, _ = run_ripple(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["gain_vdd_sens_db"] < 1e-6


@pytest.mark.parametrize("low, high", [(0.01, 0.003), (0.003, 0.01)])
def test_worst_ripple_in_either_order(tmp_path, monkeypatch, capsys, low, high):
    write_pair(tmp_path, index_100=low, index_10k=high)
    status, figures, _ = run_ripple(tmp_path, monkeypatch, capsys)
    print(f"100 Hz {low}, 10 kHz {high}: {figures['gain_vdd_sens_db']:.4f} dB")
    assert status == 0
    assert figures["gain_vdd_sens_db"] == pytest.approx(swing_db(max(low, high)), rel=0.01)


# inputs that must fail

@pytest.mark.parametrize("record_10k, message", [(None, "no such file"),
                                                ("0.010 0.0\n0.011 nan?\n0.012 0.0\n", "not a number")])
def test_missing_or_garbled_record_fails(tmp_path, monkeypatch, capsys, record_10k, message):
    write_record(tmp_path / "ripple_100.txt", 100.0, 1e-3, 20e-3, 10001)
    if record_10k is not None:
        (tmp_path / "ripple_10k.txt").write_text(record_10k)
    status, figures, error = run_ripple(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "gain_vdd_sens_db" not in figures
    assert message in error


def test_short_record_fails(tmp_path, monkeypatch, capsys):
    # 15 ms holds no whole number of 50 Hz grid periods
    write_record(tmp_path / "ripple_100.txt", 100.0, 1e-3, 15e-3, 7501)
    write_record(tmp_path / "ripple_10k.txt", 10e3, 1e-3, 2e-3, 2001)
    status, figures, error = run_ripple(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "periods" in error


def test_ripple_off_the_grid_fails():
    import measure
    time = np.linspace(0, 20e-3, 10001)
    signal = np.sin(2 * math.pi * 1e3 * time)
    with pytest.raises(measure.MeasureError, match="grid"):
        measure.gain_modulation_db(time, signal, 1e3, 125.0, 50.0)
    with pytest.raises(measure.MeasureError, match="carrier"):
        measure.gain_modulation_db(time, signal, 1e3, 1e3, 50.0)
