# burin trim procedure tests

import os
import subprocess
import sys

import pytest

TOOLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools")
sys.path.insert(0, TOOLS)
import trim  # noqa: E402


def sweep(best=11):
    # Build a peaked eta curve, as the flip gives around the right pulse width
    return [(code, round(0.70 - 0.01 * abs(code - best), 4)) for code in range(16)]


def test_picks_known_best():
    print("trim: peak at code 11")
    assert trim.pick_code(sweep(11)) == 11


def test_same_set_reversed():
    print("trim: peak at code 4, listed from 15 down")
    assert trim.pick_code(list(reversed(sweep(4)))) == 4


def test_edge_codes():
    print("trim: peaks at the ends of the range")
    assert trim.pick_code(sweep(0)) == 0
    assert trim.pick_code(sweep(15)) == 15


def test_tie_goes_to_lower_code():
    results = dict(sweep(6))
    results[9] = results[6]
    print("trim: codes 6 and 9 tie")
    assert trim.pick_code(list(results.items())) == 6
    assert trim.pick_code(list(reversed(list(results.items())))) == 6


def test_missing_code_fails():
    results = [item for item in sweep(6) if item[0] != 3]
    with pytest.raises(ValueError, match="missing"):
        trim.pick_code(results)


def test_duplicate_code_fails():
    results = sweep(6) + [(6, 0.5)]
    with pytest.raises(ValueError, match="twice"):
        trim.pick_code(results)


@pytest.mark.parametrize("eta", [float("nan"), float("inf"), "0.7", None])
def test_bad_eta_fails(eta):
    results = sweep(6)
    results[2] = (2, eta)
    with pytest.raises(ValueError):
        trim.pick_code(results)


def test_code_out_of_range_fails():
    results = sweep(6)
    results[15] = (16, 0.5)
    with pytest.raises(ValueError):
        trim.pick_code(results)


def test_garbled_text_fails():
    lines = [f"{code} {eta}\n" for code, eta in sweep(6)]
    lines[5] = "5 0.6x9\n"
    with pytest.raises(ValueError, match="not a number"):
        trim.parse_results(lines)
    lines[5] = "5\n"
    with pytest.raises(ValueError, match="expected"):
        trim.parse_results(lines)


def test_command_line(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("".join(f"{code} {eta}\n" for code, eta in sweep(13)))
    run = subprocess.run([sys.executable, os.path.join(TOOLS, "trim.py"), str(good)],
                         capture_output=True, text=True)
    print("trim:", run.stdout.strip())
    assert run.returncode == 0
    assert run.stdout.strip() == "code = 13"

    bad = tmp_path / "bad.txt"
    bad.write_text("".join(f"{code} {eta}\n" for code, eta in sweep(13)[:-1]))
    run = subprocess.run([sys.executable, os.path.join(TOOLS, "trim.py"), str(bad)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr
