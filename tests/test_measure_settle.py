"""Tests of the gain's settling after steps of vc."""

import math

import numpy as np
import pytest

from figures import run_measure

LOW_DB, HIGH_DB = 1.3, 25.5
UP, DOWN = 100.5e-6, 600.5e-6


def write_runs(folder, tau_up=5e-6, tau_down=12e-6, ringing_db=0.0, vin=5e-3, phase=0.7, tone=10e3):
    # the bench's grid and control, with the gain settling exponentially from the middle of each edge
    time = np.linspace(0, 1.1e-3, 11001)
    control = np.interp(time, [0, 100e-6, 101e-6, 600e-6, 601e-6, 1.1e-3], [-0.2, -0.2, 0.2, 0.2, -0.2, -0.2])
    low, high = 10 ** (LOW_DB / 20), 10 ** (HIGH_DB / 20)
    gain = np.full(len(time), low)
    rising = (time >= UP) & (time < DOWN)
    gain[rising] = high + (low - high) * np.exp(-(time[rising] - UP) / tau_up)
    falling = time >= DOWN
    gain[falling] = low + (gain[rising][-1] - low) * np.exp(-(time[falling] - DOWN) / tau_down)
    gain *= 10 ** (ringing_db * np.sin(2 * math.pi * 20e3 * time) / 20)

    # a tone in sine and cosine, each of both signs; the chain shifts its phase, and the tails' own step moves
    # the output by the same amount in every run
    offset = 2e-3 * (control + 0.2)
    for wave, start in (("sin", 0.0), ("cos", math.pi / 2)):
        for sign, name in ((1, "pos"), (-1, "neg")):
            angle = 2 * math.pi * tone * time + start
            columns = [time, control, sign * vin * np.sin(angle), sign * vin * gain * np.sin(angle + phase) + offset]
            np.savetxt(folder / f"settle_{wave}_{name}.txt", np.column_stack(columns))


def expected_settle(tau, start_db, final_db):
    ratio = 10 ** ((start_db - final_db) / 20)
    band = 10 ** (math.copysign(0.5, start_db - final_db) / 20)
    return tau * math.log((ratio - 1) / (band - 1))


def run_settle(folder, monkeypatch, capsys):
    return run_measure("settle", folder, monkeypatch, capsys)


# known answers

@pytest.mark.parametrize("tau_up, tau_down, phase", [(5e-6, 12e-6, 0.7), (12e-6, 5e-6, -1.9)])
def test_exponential_settling(tmp_path, monkeypatch, capsys, tau_up, tau_down, phase):
    write_runs(tmp_path, tau_up, tau_down, phase=phase)
    status, figures, error = run_settle(tmp_path, monkeypatch, capsys)
    print(f"tau up {tau_up * 1e6} us, down {tau_down * 1e6} us: {figures}")
    assert status == 0, error
    assert figures["settle_up_us"] == pytest.approx(expected_settle(tau_up, LOW_DB, HIGH_DB) * 1e6, abs=0.05)
    assert figures["settle_down_us"] == pytest.approx(expected_settle(tau_down, HIGH_DB, LOW_DB) * 1e6, abs=0.05)
    assert figures["gain_high_db"] == pytest.approx(HIGH_DB, abs=1e-3)
    assert figures["gain_low_db"] == pytest.approx(LOW_DB, abs=1e-3)
    assert figures["gain_start_db"] == pytest.approx(LOW_DB, abs=1e-6)


def test_amplitude_is_read_at_every_instant(tmp_path, monkeypatch, capsys):
    # a gain step at a peak or a zero of the tone reads the same, so no settling time is tied to the tone's phase
    results = []
    for phase in (0.0, math.pi / 2):
        write_runs(tmp_path, phase=phase)
        status, figures, error = run_settle(tmp_path, monkeypatch, capsys)
        assert status == 0, error
        results.append(figures["settle_up_us"])
    assert results[0] == pytest.approx(results[1], abs=0.01)


# gains that never settle

def test_slow_gain_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, tau_up=2e-3)
    status, figures, error = run_settle(tmp_path, monkeypatch, capsys)
    print(error.strip())
    assert status == 1
    assert "settle_up_us" not in figures
    assert "still moving" in error


def test_lasting_ringing_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path, ringing_db=0.6)
    status, figures, error = run_settle(tmp_path, monkeypatch, capsys)
    print(error.strip())
    assert status == 1
    assert "settle_up_us" not in figures


def test_gain_that_ignores_the_step_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    for wave in ("sin", "cos"):
        for name in ("pos", "neg"):
            path = tmp_path / f"settle_{wave}_{name}.txt"
            table = np.loadtxt(path)
            table[:, 3] = table[:, 2] * 1.2
            np.savetxt(path, table)
    status, _, error = run_settle(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "does not follow" in error


# inputs that must fail

@pytest.mark.parametrize("name", ["sin_neg", "cos_pos"])
def test_missing_run_fails(tmp_path, monkeypatch, capsys, name):
    write_runs(tmp_path)
    (tmp_path / f"settle_{name}.txt").unlink()
    status, figures, error = run_settle(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "no such file" in error


def test_garbled_run_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    lines = (tmp_path / "settle_sin_pos.txt").read_text().splitlines()
    lines[500] = "5.0e-05 -0.2 5e-3 ???"
    (tmp_path / "settle_sin_pos.txt").write_text("\n".join(lines) + "\n")
    status, figures, error = run_settle(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "not a number" in error


def test_input_of_one_sign_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    table = np.loadtxt(tmp_path / "settle_cos_neg.txt")
    table[:, 2:] *= -1
    np.savetxt(tmp_path / "settle_cos_neg.txt", table)
    status, _, error = run_settle(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "sign" in error


def test_inputs_out_of_quadrature_fail(tmp_path, monkeypatch, capsys):
    # a cosine run that holds the sine again gives no amplitude
    write_runs(tmp_path)
    for name in ("pos", "neg"):
        (tmp_path / f"settle_cos_{name}.txt").write_text((tmp_path / f"settle_sin_{name}.txt").read_text())
    status, _, error = run_settle(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "quadrature" in error


def test_half_span_step_fails(tmp_path, monkeypatch, capsys):
    write_runs(tmp_path)
    for wave in ("sin", "cos"):
        for name in ("pos", "neg"):
            path = tmp_path / f"settle_{wave}_{name}.txt"
            table = np.loadtxt(path)
            table[:, 1] /= 2
            np.savetxt(path, table)
    status, _, error = run_settle(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "span" in error
