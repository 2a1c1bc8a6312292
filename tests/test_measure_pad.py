"""Tests of the test-pad measurement on tables with known answers."""

import numpy as np
import pytest

import measure
from figures import run_measure

SPAN = np.linspace(-0.2, 0.2, 5)
MASTER = 1e-7 * np.exp(SPAN / 0.2 * np.log(4))


def sweep(level, pad_factor=None, gate=0.6, supply=1.8, difference_factor=1.0, summing=1.2):
    """Rows of one tester level: scale, vc - vcref, tpad, master, pad, S_AB - S_CD, vcg, vdd, sab."""
    count = len(SPAN)
    factor = np.ones(count) if pad_factor is None else np.asarray(pad_factor)
    gate = np.broadcast_to(np.asarray(gate, dtype=float), (count,))
    summing = np.broadcast_to(np.asarray(summing, dtype=float), (count,))
    return np.column_stack([SPAN + 0.25, SPAN, np.full(count, level), MASTER, MASTER * factor,
                            MASTER * difference_factor, gate, np.full(count, supply), summing])


def write(folder, *sweeps):
    np.savetxt(folder / "pad.txt", np.vstack(sweeps))


def run_pad(folder, monkeypatch, capsys):
    return run_measure("pad", folder, monkeypatch, capsys)


# known answers

def test_worst_point_of_each_level_and_of_all(tmp_path, monkeypatch, capsys):
    write(tmp_path,
          sweep(0.0, [1, 1, 1.005, 1, 1]),
          sweep(0.5, [1, 0.98, 1, 1, 1]),
          sweep(1.0, [1, 1, 1, 1, 1.01]))
    status, figures, _ = run_pad(tmp_path, monkeypatch, capsys)
    print(f"pad figures: {figures}")
    assert status == 0
    assert figures["pad_err_0mv_pct"] == pytest.approx(0.5, abs=1e-6)
    assert figures["pad_err_500mv_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["pad_err_1000mv_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["pad_err_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["pad_diff_pct"] == pytest.approx(2.0, abs=1e-6)


def test_worst_level_found_in_either_order(tmp_path, monkeypatch, capsys):
    low = sweep(0.0, [1.03, 1, 1, 1, 1])
    middle = sweep(0.5)
    high = sweep(1.0, [1, 1, 1, 1, 0.99])
    for order in ((low, middle, high), (high, middle, low)):
        write(tmp_path, *order)
        status, figures, _ = run_pad(tmp_path, monkeypatch, capsys)
        assert status == 0
        assert figures["pad_err_pct"] == pytest.approx(3.0, abs=1e-6)
        assert figures["pad_err_0mv_pct"] == pytest.approx(3.0, abs=1e-6)
        assert figures["pad_err_1000mv_pct"] == pytest.approx(1.0, abs=1e-6)


def test_pad_against_the_difference(tmp_path, monkeypatch, capsys):
    write(tmp_path, sweep(0.0, difference_factor=1.05), sweep(0.5), sweep(1.0))
    status, figures, _ = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["pad_err_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pad_diff_pct"] == pytest.approx(100 * (1 - 1 / 1.05), abs=1e-3)


def test_pad_current_of_the_wrong_sign_is_a_large_error(tmp_path, monkeypatch, capsys):
    write(tmp_path, sweep(0.0, -np.ones(5)), sweep(0.5), sweep(1.0))
    status, figures, _ = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["pad_err_pct"] == pytest.approx(200.0, abs=1e-6)


def test_gate_levels_and_their_clearance(tmp_path, monkeypatch, capsys):
    # near ground in one order, near the supply in the other
    for low_gate, high_gate, clear in ((0.12, 1.5, 0.12), (0.4, 1.72, 0.08)):
        write(tmp_path, sweep(0.0, gate=[low_gate, 0.6, 0.6, 0.6, 0.6]), sweep(0.5),
              sweep(1.0, gate=[0.6, 0.6, 0.6, 0.6, high_gate]))
        status, figures, _ = run_pad(tmp_path, monkeypatch, capsys)
        assert status == 0
        assert figures["vcg_min_v"] == pytest.approx(low_gate, abs=1e-9)
        assert figures["vcg_max_v"] == pytest.approx(high_gate, abs=1e-9)
        assert figures["vcg_clear_v"] == pytest.approx(clear, abs=1e-9)
        assert figures["vcg_clear_0mv_v"] == pytest.approx(low_gate, abs=1e-9)
        assert figures["vcg_clear_500mv_v"] == pytest.approx(0.6, abs=1e-9)
        assert figures["vcg_clear_1000mv_v"] == pytest.approx(1.8 - high_gate, abs=1e-9)


def test_clearance_follows_the_supply_column(tmp_path, monkeypatch, capsys):
    write(tmp_path, sweep(0.0, gate=1.4, supply=1.62), sweep(0.5, gate=1.4, supply=1.62),
          sweep(1.0, gate=1.4, supply=1.62))
    status, figures, _ = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["vcg_clear_v"] == pytest.approx(0.22, abs=1e-9)


def test_lowest_summing_node_in_either_order(tmp_path, monkeypatch, capsys):
    for first, last in ((0.92, 1.1), (1.1, 0.92)):
        write(tmp_path, sweep(0.0, summing=[first, 1.2, 1.2, 1.2, 1.2]), sweep(0.5),
              sweep(1.0, summing=[1.2, 1.2, 1.2, 1.2, last]))
        status, figures, _ = run_pad(tmp_path, monkeypatch, capsys)
        assert status == 0
        assert figures["sab_min_v"] == pytest.approx(0.92, abs=1e-9)


# inputs that must fail

def test_eight_column_table_fails(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "pad.txt", np.vstack([sweep(0.0), sweep(0.5), sweep(1.0)])[:, :8])
    status, figures, error = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "columns" in error


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "no such file" in error


def test_garbled_file_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, sweep(0.0), sweep(0.5), sweep(1.0))
    lines = (tmp_path / "pad.txt").read_text().splitlines()
    lines[4] = lines[4].replace(lines[4].split()[4], "nan?")
    (tmp_path / "pad.txt").write_text("\n".join(lines) + "\n")
    status, figures, error = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "not a number" in error


def test_old_five_column_table_fails(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "pad.txt", np.column_stack([SPAN, SPAN, MASTER, MASTER, MASTER]))
    status, figures, error = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "columns" in error


def test_missing_tester_level_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, sweep(0.0), sweep(0.5))
    status, figures, error = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "tpad at 1.0 V" in error


def test_stray_tester_level_fails(tmp_path, monkeypatch, capsys):
    write(tmp_path, sweep(0.0), sweep(0.5), sweep(1.0), sweep(0.7))
    status, figures, error = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "0.7 V" in error


def test_sweep_out_of_order_fails(tmp_path, monkeypatch, capsys):
    backwards = sweep(0.5)[::-1]
    write(tmp_path, sweep(0.0), backwards, sweep(1.0))
    status, figures, error = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "monotonically" in error


def test_nonpositive_master_fails(tmp_path, monkeypatch, capsys):
    broken = sweep(1.0)
    broken[2, 3] = 0.0
    write(tmp_path, sweep(0.0), sweep(0.5), broken)
    status, figures, error = run_pad(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "not positive" in error
