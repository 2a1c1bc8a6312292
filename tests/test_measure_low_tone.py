"""Tests of the THD measurement at 100 Hz and of the servo headroom bench's device lists."""

import math
import os
import re

import numpy as np
import pytest

import measure
from figures import run_measure

ROOT = os.path.join(os.path.dirname(__file__), "..")


def write_record(path, level_mvpp=200, third=0.0, second=0.0, periods=5, points=10001, frequency=100.0):
    # the bench writes both end points of a 250 to 300 ms window, 5 us apart
    amplitude = level_mvpp / 2000
    time = np.linspace(0.25, 0.25 + periods / frequency, points)
    phase = 2 * math.pi * frequency * time
    signal = amplitude * np.sin(phase) + second * amplitude * np.cos(2 * phase) + \
        third * amplitude * np.sin(3 * phase + 0.4)
    np.savetxt(path, np.column_stack([time, signal]))


def write_both(folder, **low):
    write_record(folder / "thd_low_tone_200.txt", 200, **low)
    write_record(folder / "thd_low_tone_400.txt", 400, third=1e-3)


def run_low_tone(folder, monkeypatch, capsys):
    return run_measure("thd_low_tone", folder, monkeypatch, capsys)


# known answers

def test_known_third_harmonic_at_100_hz(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, third=1e-2)
    status, figures, error = run_low_tone(tmp_path, monkeypatch, capsys)
    print(f"HD3 of 1% at 200 mVpp and 0.1% at 400 mVpp: {figures}")
    assert status == 0, error
    assert figures["thd_100_out_mvpp"] == pytest.approx(200, abs=0.01)
    assert figures["thd_100_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["thd_100_hd3_db"] == pytest.approx(-40.0, abs=0.01)
    assert figures["thd_100_hd2_db"] < -150
    assert figures["thd_100_400_out_mvpp"] == pytest.approx(400, abs=0.01)
    assert figures["thd_100_400_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["thd_100_400_hd3_db"] == pytest.approx(-60.0, abs=0.01)


def test_second_harmonic_is_told_from_the_third(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, second=2e-2)
    status, figures, error = run_low_tone(tmp_path, monkeypatch, capsys)
    print(f"HD2 of 2% alone at 200 mVpp: {figures}")
    assert status == 0, error
    assert figures["thd_100_hd2_db"] == pytest.approx(20 * math.log10(0.02), abs=0.01)
    assert figures["thd_100_hd3_db"] < -150
    assert figures["thd_100_db"] == pytest.approx(20 * math.log10(0.02), abs=0.01)


def test_record_at_1_khz_is_not_a_100_hz_fundamental(tmp_path, monkeypatch, capsys):
    # a 1 kHz tone holds 50 whole periods of the window, but it is the tenth harmonic of 100 Hz, not the fundamental
    write_both(tmp_path)
    write_record(tmp_path / "thd_low_tone_200.txt", 200, frequency=1e3, periods=50)
    status, figures, error = run_low_tone(tmp_path, monkeypatch, capsys)
    print(f"a 1 kHz record read at 100 Hz: {error.strip()}")
    assert status == 1
    assert "thd_100_db" not in figures


# inputs that must fail

@pytest.mark.parametrize("name, level", [("thd_low_tone_200.txt", 100), ("thd_low_tone_200.txt", 400),
                                         ("thd_low_tone_400.txt", 200), ("thd_low_tone_400.txt", 800)])
def test_level_far_from_the_one_asked_fails(tmp_path, monkeypatch, capsys, name, level):
    write_both(tmp_path, third=1e-3)
    write_record(tmp_path / name, level, third=1e-3)
    status, figures, error = run_low_tone(tmp_path, monkeypatch, capsys)
    print(f"{name} at {level} mVpp: {error.strip()}")
    assert status == 1
    assert "thd_100_db" not in figures and "thd_100_400_db" not in figures
    assert name in error and "mVpp" in error


def test_level_within_ten_percent_passes(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, third=1e-3)
    write_record(tmp_path / "thd_low_tone_400.txt", 372, third=1e-3)
    status, figures, error = run_low_tone(tmp_path, monkeypatch, capsys)
    assert status == 0, error
    assert figures["thd_100_400_out_mvpp"] == pytest.approx(372, abs=0.01)


@pytest.mark.parametrize("name", ["thd_low_tone_200.txt", "thd_low_tone_400.txt"])
def test_missing_record_fails(tmp_path, monkeypatch, capsys, name):
    write_both(tmp_path, third=1e-3)
    (tmp_path / name).unlink()
    status, figures, error = run_low_tone(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures
    assert "no such file" in error


def test_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, third=1e-3)
    (tmp_path / "thd_low_tone_400.txt").write_text("0.250 0.0\n0.25001 n/a\n0.25002 0.0\n")
    status, figures, error = run_low_tone(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures
    assert "not a number" in error


def test_partial_period_fails(tmp_path, monkeypatch, capsys):
    write_both(tmp_path, third=1e-3)
    write_record(tmp_path / "thd_low_tone_200.txt", 200, periods=4.5, points=9001)
    status, figures, error = run_low_tone(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert not figures
    assert "periods" in error


def test_default_fundamental_stays_1_khz(tmp_path):
    time = np.linspace(10e-3, 15e-3, 2501)
    np.savetxt(tmp_path / "thd.txt", np.column_stack([time, 0.1 * np.sin(2 * math.pi * 1e3 * time)]))
    level, _, _, _ = measure.record_distortion(str(tmp_path / "thd.txt"))
    assert level == pytest.approx(200, abs=0.01)


# the headroom bench must read every MOS device of both servos

def servo_cells():
    """Cell of each servo instance of rajvga.spice, by the instance's number."""
    cells = {}
    for line in open(os.path.join(ROOT, "rajvga.spice")):
        fields = line.split()
        match = re.fullmatch(r"xservo(\d+)", fields[0].lower()) if fields else None
        if match:
            cells[match.group(1)] = fields[-1]
    return cells


def servo_devices(cell):
    """MOS instances of one servo cell by type, and the inner segments of its series stacks."""
    devices = {}
    uses = {}
    for line in open(os.path.join(ROOT, "cells", f"{cell}.spice")):
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] in "*.+":
            continue
        nets = [field.lower() for field in fields[1:] if "=" not in field][:-1]
        for net in nets:
            uses[net] = uses.get(net, 0) + 1
        model = fields[5] if len(fields) > 5 else ""
        if fields[0].upper().startswith("X") and "fet" in model:
            match = re.fullmatch(r"sky130_fd_pr__([pn])fet_01v8", model)
            assert match, f"{cell} {fields[0]}: the headroom bench reads only pfet_01v8 and nfet_01v8, not {model}"
            devices[fields[0].lower()] = (match.group(1), nets[:4])

    # an inner segment's drain is the source of the segment above, with the same gate, and of nothing else
    inner = set()
    for name, (kind, (drain, gate, _, _)) in devices.items():
        above = [other for other, (k, nets) in devices.items() if k == kind and nets[2] == drain and nets[1] == gate]
        if len(above) == 1 and uses[drain] == 2:
            inner.add(name)
    return devices, inner


def deck_list(name):
    text = open(os.path.join(ROOT, "benches", "servo_headroom.sp")).read()
    match = re.search(rf"^set {name} = \( ([^)]*)\)$", text, re.MULTILINE)
    assert match, f"servo_headroom.sp sets no list {name}"
    return match.group(1).split()


def test_headroom_bench_lists_every_servo_device():
    cells = servo_cells()
    assert sorted(cells) == ["1", "2"]
    for number, cell in sorted(cells.items()):
        devices, inner = servo_devices(cell)
        print(f"xservo{number} ({cell}): {len(devices)} MOS devices, {len(inner)} inner segments")
        for kind, name in (("p", "pmos"), ("n", "nmos")):
            listed = deck_list(f"{name}{number}")
            assert len(listed) == len(set(listed))
            assert set(listed) == {device for device, (k, _) in devices.items() if k == kind}
            stacked = deck_list(f"{name}{number}_stack")
            assert set(stacked) == set(listed) - inner
