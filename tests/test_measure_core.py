"""Tests of the core_law measurement."""

import math

import numpy as np
import pytest

import measure
from figures import run_measure

X = np.linspace(-0.2, 0.2, 21)
DC = 3.2e-6


def write_core(folder, sab, scd, x=X):
    np.savetxt(folder / "core.txt", np.column_stack([x, sab, scd]))


def run_core(folder, monkeypatch, capsys):
    return run_measure("core", folder, monkeypatch, capsys)


# check an exact exponential on top of the DC term that S_CD cancels
def test_exponential_over_dc_term(tmp_path, monkeypatch, capsys):
    law = 0.2e-6 * np.exp(X / 0.2 * math.log(4))
    write_core(tmp_path, DC + law, np.full(21, DC))
    status, figures, _ = run_core(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["conv_err_pct"] < 1e-3
    assert figures["conv_span_db"] == pytest.approx(20 * math.log10(16), abs=0.01)


# check that the span is the difference's, not that of S_AB alone nor one doubled
def test_span_is_of_the_difference(tmp_path, monkeypatch, capsys):
    law = 0.2e-6 * np.exp(X / 0.2 * math.log(4))
    write_core(tmp_path, DC + 2 * law, np.full(21, DC) + law)
    status, figures, _ = run_core(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["conv_span_db"] == pytest.approx(20 * math.log10(16), abs=0.01)


# check a symmetric bow: the fit keeps the slope and takes the mean of ln(1 + b u^2) as offset
def test_known_bow(tmp_path, monkeypatch, capsys):
    u = X / 0.2
    bow = 1 + 0.1 * u ** 2
    write_core(tmp_path, DC + 0.2e-6 * np.exp(3 * u) * bow, np.full(21, DC))
    status, figures, _ = run_core(tmp_path, monkeypatch, capsys)
    offset = math.exp(np.mean(np.log(bow)))
    expected = 100 * max(1.1 / offset - 1, 1 - 1 / offset)
    assert status == 0
    assert 6.0 < expected < 6.3
    assert figures["conv_err_pct"] == pytest.approx(expected, abs=1e-3)


# check that the worst point is found at either end
@pytest.mark.parametrize("index", [0, 20])
def test_worst_point_at_either_end(tmp_path, monkeypatch, capsys, index):
    law = 0.2e-6 * np.exp(3 * X / 0.2)
    law[index] *= 1.04
    law[20 - index] *= 1.01
    write_core(tmp_path, DC + law, np.full(21, DC))
    status, figures, _ = run_core(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert 3.0 < figures["conv_err_pct"] < 4.0


# check that swapped summing nodes fail rather than give a falling law
def test_swapped_nodes_fail(tmp_path, monkeypatch, capsys):
    law = 0.2e-6 * np.exp(X / 0.2 * math.log(4))
    write_core(tmp_path, np.full(21, DC), DC + law)
    status, figures, error = run_core(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "not positive" in error


# check that a difference reaching zero fails
def test_nonpositive_difference_fails(tmp_path, monkeypatch, capsys):
    law = np.linspace(0.0, 1e-6, 21)
    write_core(tmp_path, DC + law, np.full(21, DC))
    status, figures, _ = run_core(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}


# check that a missing table fails
def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    status, figures, error = run_core(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "no such file" in error


# check that a garbled table fails
@pytest.mark.parametrize("text", ["-0.2 1e-6 2e-6\n-0.18 1e-6 nan-ish\n0 1e-6 2e-6\n",
                                  "-0.2 1e-6\n-0.18 1e-6\n0 1e-6\n",
                                  "-0.2 3e-6 2e-6 0\n-0.18 3e-6 2e-6 0\n0 3e-6 2e-6 0\n",
                                  ""])
def test_garbled_table_fails(tmp_path, monkeypatch, capsys, text):
    (tmp_path / "core.txt").write_text(text)
    status, figures, _ = run_core(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}


# check that a sweep out of order fails
def test_sweep_out_of_order_fails(tmp_path, monkeypatch, capsys):
    law = 0.2e-6 * np.exp(3 * X / 0.2)
    write_core(tmp_path, DC + law, np.full(21, DC), x=X[::-1])
    status, figures, _ = run_core(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
