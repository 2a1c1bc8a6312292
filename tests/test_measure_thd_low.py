"""Tests of the THD measurement at the bottom and middle of the span."""

import math

import numpy as np
import pytest

import measure
from figures import run_measure


def write_record(path, third=0.0, second=0.0, amplitude=0.1, periods=5, points=2501):
    # the bench writes both end points of a 10 to 15 ms window
    time = np.linspace(10e-3, 10e-3 + periods * 1e-3, points)
    phase = 2 * math.pi * 1e3 * time
    signal = amplitude * np.sin(phase) + second * np.cos(2 * phase) + third * np.sin(3 * phase + 0.4)
    np.savetxt(path, np.column_stack([time, signal]))


def run_thd_low(folder, monkeypatch, capsys):
    return run_measure("thd_low", folder, monkeypatch, capsys)


# known answers

def test_known_third_harmonics(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "thd_bottom.txt", third=1e-3)
    write_record(tmp_path / "thd_middle.txt", third=1e-4)
    status, figures, _ = run_thd_low(tmp_path, monkeypatch, capsys)
    print(figures)
    assert status == 0
    assert figures["thd_bottom_out_mvpp"] == pytest.approx(200, abs=0.01)
    assert figures["thd_middle_out_mvpp"] == pytest.approx(200, abs=0.01)
    assert figures["thd_bottom_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["thd_bottom_hd3_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["thd_middle_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["thd_bottom_hd2_db"] < -150
    assert figures["thd_low_db"] == pytest.approx(-40.0, abs=0.01)


def test_second_harmonic_is_counted(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "thd_bottom.txt", second=2e-3)
    write_record(tmp_path / "thd_middle.txt", second=1e-3, third=1e-3)
    status, figures, _ = run_thd_low(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["thd_bottom_hd2_db"] == pytest.approx(20 * math.log10(0.02), abs=0.01)
    assert figures["thd_bottom_hd3_db"] < -150
    assert figures["thd_middle_db"] == pytest.approx(20 * math.log10(math.sqrt(2) * 0.01), abs=0.01)


@pytest.mark.parametrize("bottom, middle", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_worst_point_in_either_order(tmp_path, monkeypatch, capsys, bottom, middle):
    write_record(tmp_path / "thd_bottom.txt", third=bottom)
    write_record(tmp_path / "thd_middle.txt", third=middle)
    status, figures, _ = run_thd_low(tmp_path, monkeypatch, capsys)
    print(f"bottom {bottom}, middle {middle}: {figures['thd_low_db']:.3f} dB")
    assert status == 0
    assert figures["thd_low_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["thd_bottom_db"] != figures["thd_middle_db"]


# inputs that must fail

def test_missing_middle_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "thd_bottom.txt", third=1e-3)
    status, figures, error = run_thd_low(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "thd_low_db" not in figures
    assert "no such file" in error


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "thd_bottom.txt", third=1e-3)
    (tmp_path / "thd_middle.txt").write_text("0.010 0.0\n0.011 n/a\n0.012 0.0\n")
    status, figures, error = run_thd_low(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "thd_low_db" not in figures
    assert "not a number" in error


def test_partial_period_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "thd_bottom.txt", third=1e-3)
    write_record(tmp_path / "thd_middle.txt", periods=4.5, points=2251)
    status, figures, error = run_thd_low(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "thd_low_db" not in figures
    assert "periods" in error


@pytest.mark.parametrize("amplitude", [0.05, 0.2])
def test_level_far_from_200_mvpp_fails(tmp_path, monkeypatch, capsys, amplitude):
    # half or twice the level asked: the bench set its input wrong, so its THD says nothing
    write_record(tmp_path / "thd_bottom.txt", third=1e-3, amplitude=amplitude)
    write_record(tmp_path / "thd_middle.txt", third=1e-4)
    status, figures, error = run_thd_low(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "thd_low_db" not in figures
    assert "mVpp" in error
