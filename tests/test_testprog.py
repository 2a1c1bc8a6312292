"""Tests of the production test program on parts with known answers."""

import filecmp
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "testprog")
sys.path.insert(0, ROOT)
sys.path.insert(0, CASES)

import make_cases  # noqa: E402
import measure  # noqa: E402
from figures import run_measure  # noqa: E402
from testprog.__main__ import main  # noqa: E402
from testprog.program import DataError, Line, analyse, load_limits, step_plan  # noqa: E402


def run(capsys, name, ic="1.0", *extra):
    path = name if os.path.isabs(name) else os.path.join(CASES, name)
    capsys.readouterr()
    status = main([path, "--ic", ic, *extra])
    output = capsys.readouterr()
    figures = {}
    for line in output.out.splitlines()[2:-1]:
        name, rest = line.split(" = ")
        figures[name] = (float(rest.split()[0]), rest.split()[-1])
    print(f"{os.path.basename(path)} at {ic} uA: exit {status}, {figures or output.err.strip()}")
    return status, figures, output


def refused(status, output):
    return status == 2 and output.out == "" and "testprog:" in output.err


def least_squares(x, y):
    logs = np.log(y)
    rate = np.sum((x - x.mean()) * (logs - logs.mean())) / np.sum((x - x.mean()) ** 2)
    return rate, math.exp(logs.mean() - rate * x.mean())


# the committed cases are the generator's

def test_cases_match_their_generator(tmp_path):
    make_cases.write(str(tmp_path))
    for name in make_cases.CASES:
        assert filecmp.cmp(tmp_path / name, os.path.join(CASES, name), shallow=False), name


# known answers

def test_exact_exponential(capsys):
    status, figures, output = run(capsys, "exact.csv")
    assert status == 0
    assert output.out.splitlines()[-1] == "PASS"
    assert figures["slope"][0] == pytest.approx(33.0, abs=1e-3)
    assert figures["intercept"][0] == pytest.approx(0.35, abs=1e-4)
    assert figures["conformity"][0] < 1e-4
    assert figures["span"][0] == pytest.approx(13.2, abs=1e-3)


def test_exact_exponential_at_the_second_current(capsys):
    status, figures, _ = run(capsys, "exact_06.csv", "0.6")
    assert status == 0
    assert figures["slope"][0] == pytest.approx(55.0, abs=1e-3)
    assert figures["intercept"][0] == pytest.approx(0.137, abs=1e-4)
    assert figures["span"][0] == pytest.approx(55 * 0.24, abs=1e-3)


def test_falling_curve_fails_on_its_sign(capsys):
    status, figures, output = run(capsys, "falling.csv")
    assert status == 1
    assert output.out.splitlines()[-1] == "FAIL"
    assert figures["slope"] == (pytest.approx(-33.0, abs=1e-3), "FAIL")
    assert figures["span"][1] == "FAIL"
    assert figures["intercept"] == (pytest.approx(0.35, abs=1e-4), "pass")


@pytest.mark.parametrize("name, height, verdict, status", [("bow_3pct.csv", 0.05, "pass", 0),
                                                            ("bow_6pct.csv", 0.10, "FAIL", 1)])
def test_known_bow(capsys, name, height, verdict, status):
    # a symmetric bow keeps the slope and moves the offset to the mean of ln(1 + h u^2)
    u = make_cases.X10 / 0.2
    offset = math.exp(np.mean(np.log(1 + height * u ** 2)))
    expected = 100 * max((1 + height) / offset - 1, 1 - 1 / offset)
    code, figures, _ = run(capsys, name)
    assert code == status
    assert figures["conformity"] == (pytest.approx(expected, rel=1e-3), verdict)
    assert figures["slope"][0] == pytest.approx(33.0, abs=1e-3)


@pytest.mark.parametrize("name, first, last", [("worst_first.csv", 1.04, 1.01), ("worst_last.csv", 1.01, 1.04)])
def test_worst_point_at_either_end(capsys, name, first, last):
    current = make_cases.bumped(first, last)
    rate, scale = least_squares(make_cases.X10, current)
    expected = 100 * np.max(np.abs(current / (scale * np.exp(rate * make_cases.X10)) - 1))
    status, figures, _ = run(capsys, name)
    assert status == 0
    assert figures["conformity"][0] == pytest.approx(expected, rel=1e-3)
    assert figures["slope"][0] == pytest.approx(20 * rate / math.log(10), rel=1e-3)
    assert 3.0 < figures["conformity"][0] < 4.0


def test_figures_in_full_precision():
    x = make_cases.X10
    u = x / 0.2
    bow = 1 + 0.1 * u ** 2
    offset = math.exp(np.mean(np.log(bow)))
    figures = analyse(x, make_cases.exact(x) * bow, 1.0)
    assert figures["conformity"] == pytest.approx(100 * max(1.1 / offset - 1, 1 - 1 / offset), abs=1e-9)
    assert figures["slope"] == pytest.approx(33.0, abs=1e-9)
    assert figures["intercept"] == pytest.approx(0.35 * offset, rel=1e-12)
    for first, last in ((1.04, 1.01), (1.01, 1.04)):
        current = make_cases.bumped(first, last)
        rate, scale = least_squares(x, current)
        figures = analyse(x, current, 1.0)
        assert figures["conformity"] == pytest.approx(
            100 * np.max(np.abs(current / (scale * np.exp(rate * x)) - 1)), abs=1e-9)
        assert figures["intercept"] == pytest.approx(scale, rel=1e-12)


def test_intercept_out_of_its_window_fails_alone(capsys):
    status, figures, output = run(capsys, "intercept_high.csv")
    assert status == 1
    assert figures["intercept"] == (pytest.approx(0.46, abs=1e-4), "FAIL")
    assert [name for name, (_, verdict) in figures.items() if verdict == "FAIL"] == ["intercept"]


def test_limit_itself_passes():
    assert Line("span", 11.0, "dB", 11.0, None).passed
    assert Line("conformity", 6.0, "%", None, 6.0).passed
    assert not Line("conformity", 6.0001, "%", None, 6.0).passed
    assert not Line("intercept", 0.2999, "uA", 0.30, 0.39).passed
    assert str(Line("intercept", 0.35, "uA", 0.30, 0.39)) == "intercept = 0.35 uA (0.3 to 0.39) pass"


def test_step_plan_scales_with_ic():
    assert step_plan(1.0)[[0, 1, -1]] == pytest.approx([-0.20, -0.18, 0.20])
    assert step_plan(0.6)[[0, 1, -1]] == pytest.approx([-0.12, -0.108, 0.12])


# data that must be refused

def test_folded_curve_is_refused(capsys):
    status, _, output = run(capsys, "folded_06.csv")
    assert refused(status, output)
    assert "not monotonic" in output.err
    assert "-0.18 V" in output.err


def test_folded_sweep_is_off_the_plan_at_0_6_ua(capsys):
    status, _, output = run(capsys, "folded_06.csv", "0.6")
    assert refused(status, output)
    assert "the plan at I_C = 0.6 uA" in output.err


def test_turn_is_found_in_both_directions():
    x = step_plan(1.0)
    rising = 0.35 * np.exp(3.8 * x)
    for curve, turn in ((rising.copy(), 4), (rising[::-1].copy(), 15)):
        curve[turn + 1] = curve[turn]
        with pytest.raises(DataError, match=f"turns at {x[turn]:.4g} V"):
            analyse(x, curve, 1.0)


@pytest.mark.parametrize("name, ic, message", [
    ("garbled.csv", "1.0", "not a number"),
    ("missing_value.csv", "1.0", "1 values, 2 expected"),
    ("no_unit.csv", "1.0", "states no unit"),
    ("unit_ma.csv", "1.0", "in 'mA'"),
    ("unit_a_as_ua.csv", "1.0", "not in uA"),
    ("plan_06_data.csv", "1.0", "the plan at I_C = 1 uA"),
    ("exact.csv", "0.6", "the plan at I_C = 0.6 uA"),
    ("short.csv", "1.0", "20 steps"),
    ("exact.csv", "0.8", "0 tables for I_C = 0.8 uA"),
    ("no_such_part.csv", "1.0", "no such file"),
])
def test_refusals(capsys, name, ic, message):
    status, _, output = run(capsys, name, ic)
    assert refused(status, output)
    assert message in output.err


def test_empty_and_header_only_files_are_refused(tmp_path, capsys):
    (tmp_path / "empty.csv").write_text("")
    (tmp_path / "header.csv").write_text("control (V),pad current (uA)\n")
    (tmp_path / "binary.csv").write_bytes(b"\xff\xfe\x00\x81")
    (tmp_path / "nul.csv").write_bytes(b"control (V),pad current (uA)\n" + b"\x00,\x00\n" * 21)
    for name, message in (("empty.csv", "no header"), ("header.csv", "no data"), ("binary.csv", "text"),
                          ("nul.csv", "not a number")):
        status, _, output = run(capsys, str(tmp_path / name))
        assert refused(status, output)
        assert message in output.err


def test_swapped_columns_are_refused(tmp_path, capsys):
    lines = (open(os.path.join(CASES, "exact.csv")).read().splitlines())
    swapped = [",".join(reversed(line.split(","))) if not line.startswith("#") else line for line in lines]
    (tmp_path / "swapped.csv").write_text("\n".join(swapped) + "\n")
    status, _, output = run(capsys, str(tmp_path / "swapped.csv"))
    assert refused(status, output)
    assert "column 1 is 'pad current'" in output.err


# limits file

def test_shipped_limits_cover_both_currents():
    for ic in (1.0, 0.6):
        limits = load_limits(ic)
        assert set(limits) == {"slope", "intercept", "conformity", "span"}
    assert load_limits(1.0)["conformity"] == (None, 6.0)
    assert load_limits(1.0)["span"] == (11.0, None)
    assert load_limits(1.0)["slope"] == (27.5, None)


@pytest.mark.parametrize("text, message", [
    ("[[limits]]\nic_ua = 1.0\nslope_min = 27.5\nintercept_min = 0.3\nconformity_max = 6\n", "no limit for span"),
    ("[[limits]]\nic_ua = 1.0\nslope_min = 27.5\nintercept_min = 0.3\nconformity_max = 6\nspan_min = 11\n"
     "slope_typ = 30\n", "unknown keys"),
    ("[[limits]\nic_ua = 1.0\n", "limits.toml"),
    ("ic_ua = 1.0\n", "no [[limits]] tables"),
    ("[[limits]]\nic_ua = \"1.0\"\n", "each with its ic_ua"),
    ("[[limits]]\nic_ua = 1.0\nslope_min = \"27.5\"\nintercept_min = 0.3\nconformity_max = 6\nspan_min = 11\n",
     "slope at I_C = 1 uA is not a number"),
])
def test_bad_limits_are_refused(tmp_path, capsys, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    status, _, output = run(capsys, "exact.csv", "1.0", "--limits", str(path))
    assert refused(status, output)
    assert message in output.err


def test_missing_limits_file_is_refused(tmp_path, capsys):
    status, _, output = run(capsys, "exact.csv", "1.0", "--limits", str(tmp_path / "none.toml"))
    assert refused(status, output)
    assert "no such file" in output.err


# bench post: the program on the testpad bench's table

def pad_table(folder, factors):
    """pad.txt rows for each tester level: scale, vc - vcref, tpad, master, pad, S_AB - S_CD, vcg, vdd, sab."""
    x = step_plan(1.0)
    master = 0.35e-6 * np.exp(3.8 * x)
    blocks = []
    for level, factor in factors.items():
        blocks.append(np.column_stack([x + 0.25, x, np.full(21, level), master, master * factor, master,
                                       np.full(21, 1.1), np.full(21, 1.8), np.full(21, 1.2)]))
    np.savetxt(folder / "pad.txt", np.vstack(blocks))


def run_post(folder, monkeypatch, capsys):
    capsys.readouterr()
    status, figures, error = run_measure("testprog", folder, monkeypatch, capsys)
    print(f"testprog post: exit {status}, {figures or error.strip()}")
    return status, figures, error


def test_post_compares_the_pad_at_half_a_volt(tmp_path, monkeypatch, capsys):
    x = step_plan(1.0)
    tilted = 1.02 * np.exp(0.1 * x)
    pad_table(tmp_path, {0.0: np.full(21, 1.05), 0.5: tilted, 1.0: np.full(21, 0.9)})
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["master_slope_db_per_v"] == pytest.approx(20 * 3.8 / math.log(10), rel=1e-4)
    assert figures["testprog_slope_db_per_v"] == pytest.approx(20 * 3.9 / math.log(10), rel=1e-4)
    assert figures["testprog_slope_diff_pct"] == pytest.approx(100 * 0.1 / 3.8, rel=1e-3)
    assert figures["testprog_intercept_ua"] == pytest.approx(0.357, rel=1e-4)
    assert figures["testprog_intercept_diff_pct"] == pytest.approx(2.0, rel=1e-3)
    assert figures["testprog_err_diff_pct"] < 1e-4


@pytest.mark.parametrize("pad_height, master_height", [(0.10, 0.0), (0.0, 0.10)])
def test_post_conformity_difference_in_both_orders(tmp_path, monkeypatch, capsys, pad_height, master_height):
    x = step_plan(1.0)
    u = x / 0.2

    def error(height):
        offset = math.exp(np.mean(np.log(1 + height * u ** 2)))
        return 100 * max((1 + height) / offset - 1, 1 - 1 / offset)

    pad_table(tmp_path, {0.0: np.ones(21), 0.5: (1 + pad_height * u ** 2) / (1 + master_height * u ** 2),
                         1.0: np.ones(21)})
    table = np.loadtxt(tmp_path / "pad.txt")
    table[:, 3] *= np.tile(1 + master_height * u ** 2, 3)
    table[:, 4] *= np.tile(1 + master_height * u ** 2, 3)
    np.savetxt(tmp_path / "pad.txt", table)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["testprog_err_pct"] == pytest.approx(error(pad_height), abs=1e-3)
    assert figures["master_err_pct"] == pytest.approx(error(master_height), abs=1e-3)
    assert figures["testprog_err_diff_pct"] == pytest.approx(error(0.10), abs=1e-3)


def test_post_fails_on_a_pad_current_of_the_wrong_sign(tmp_path, monkeypatch, capsys):
    pad_table(tmp_path, {0.0: np.ones(21), 0.5: -np.ones(21), 1.0: np.ones(21)})
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert figures == {}
    assert "test program refuses" in error


def test_post_fails_without_the_half_volt_sweep(tmp_path, monkeypatch, capsys):
    pad_table(tmp_path, {0.0: np.ones(21), 1.0: np.ones(21)})
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "tpad at 0.5 V" in error


def test_post_fails_on_a_missing_or_garbled_table(tmp_path, monkeypatch, capsys):
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {} and "no such file" in error
    pad_table(tmp_path, {0.0: np.ones(21), 0.5: np.ones(21), 1.0: np.ones(21)})
    lines = (tmp_path / "pad.txt").read_text().splitlines()
    lines[25] = lines[25].replace(lines[25].split()[4], "1.2e-0x7")
    (tmp_path / "pad.txt").write_text("\n".join(lines) + "\n")
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1 and figures == {} and "not a number" in error


# pad and testprog on the one run of the testpad bench

def run_both(folder, monkeypatch, capsys):
    capsys.readouterr()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = measure.main(["measure.py", "pad", "testprog"])
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    print(f"pad testprog post: exit {status}, {sorted(figures) or output.err.strip()}")
    return status, {name: float(value) for name, value in figures.items()}, output.err


def test_pad_and_testprog_read_one_table(tmp_path, monkeypatch, capsys):
    x = step_plan(1.0)
    pad_table(tmp_path, {0.0: np.full(21, 1.01), 0.5: 1.02 * np.exp(0.1 * x), 1.0: np.full(21, 0.97)})
    status, figures, _ = run_both(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["pad_err_0mv_pct"] == pytest.approx(1.0, rel=1e-6)
    assert figures["pad_err_1000mv_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["testprog_slope_diff_pct"] == pytest.approx(100 * 0.1 / 3.8, rel=1e-3)
    assert figures["testprog_intercept_diff_pct"] == pytest.approx(2.0, rel=1e-3)


def test_pair_fails_when_the_program_refuses_the_sweep(tmp_path, monkeypatch, capsys):
    pad_table(tmp_path, {0.0: np.ones(21), 0.5: -np.ones(21), 1.0: np.ones(21)})
    status, _, error = run_both(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "testprog: test program refuses" in error


def test_repeated_or_unknown_command_is_refused(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "pad", "pad"]) == 2
    assert measure.main(["measure.py", "pad", "nothing"]) == 2
    assert measure.main(["measure.py"]) == 2
