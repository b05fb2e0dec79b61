# burin loop-margin measure tests

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

TOOLS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
sys.path.insert(0, TOOLS)
import loop  # noqa: E402
from waves import MeasureError  # noqa: E402

FREQUENCY = np.logspace(0, 8, 321)


def poles(gain, *corners, frequency=FREQUENCY):
    """T(f) = gain / prod(1 + j f / corner), as a simulator's continuous phase would give it."""
    value = np.full(frequency.shape, gain, dtype=complex)
    for corner in corners:
        value = value / (1 + 1j * frequency / corner)
    return value


def write(path, value, frequency=FREQUENCY):
    with open(path, "w") as handle:
        handle.write(" frequency         loop_db           loop_deg\n")
        for f, db, deg in zip(frequency, 20 * np.log10(abs(value)), np.degrees(np.unwrap(np.angle(value)))):
            handle.write(f" {f:.10e} {db:.10e} {deg:.10e}\n")
    return str(path)


def crossing(gain, *corners):
    """Where |T| = 1, by bisection on the analytic T, and 180 deg plus its phase there."""
    low, high = 1e-3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(poles(gain, *corners, frequency=np.array([middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - sum(math.degrees(math.atan(low / corner)) for corner in corners)


def test_two_poles_known_margin(tmp_path):
    print("loop: two poles, phase margin against the analytic one, no phase crossing of -180 deg")
    at, margin = crossing(1000, 100, 1e5)
    pms, gms = loop.margins(*loop.load(write(tmp_path / "t", poles(1000, 100, 1e5))))
    assert len(pms) == 1 and gms == []
    assert pms[0][1] == pytest.approx(margin, abs=0.3)
    assert pms[0][0] == pytest.approx(at, rel=0.02)
    assert 20 < margin < 70


def test_three_poles_unstable_known_margins(tmp_path):
    print("loop: three poles, negative phase and gain margins against the analytic ones")
    gain, corners = 1000, (1e3, 1e4, 1e4)
    at, margin = crossing(gain, *corners)
    # -180 deg where atan(f/1k) + 2 atan(f/10k) = 180
    low, high = 1e3, 1e7
    for _ in range(200):
        middle = math.sqrt(low * high)
        if sum(math.degrees(math.atan(middle / corner)) for corner in corners) < 180:
            low = middle
        else:
            high = middle
    f180 = low
    gm = -20 * math.log10(abs(poles(gain, *corners, frequency=np.array([f180]))[0]))
    pms, gms = loop.margins(*loop.load(write(tmp_path / "t", poles(gain, *corners))))
    assert margin < 0 and gm < 0
    assert pms[0][1] == pytest.approx(margin, abs=0.5)
    assert gms[0][1] == pytest.approx(gm, abs=0.2)
    assert gms[0][0] == pytest.approx(f180, rel=0.02)


def test_least_margin_in_either_order(tmp_path):
    print("loop: the least margins over files, whichever file comes first")
    wide = write(tmp_path / "loop_wide", poles(1000, 100, 1e6, 1e6))
    narrow = write(tmp_path / "loop_narrow", poles(1000, 100, 2e5, 2e5))
    first = loop.worst([wide, narrow])
    second = loop.worst([narrow, wide])
    assert first == second
    assert first[0][2] == "loop_narrow" and first[1][2] == "loop_narrow"
    assert first[0][0] < loop.margins(*loop.load(wide))[0][0][1]


def test_railed_loop_has_no_margin(tmp_path):
    print("loop: a loop below 0 dB everywhere gives no margin; it fails unless it may rail, and alone")
    railed = write(tmp_path / "loop_railed", poles(1e-6, 10) * -1)
    assert loop.margins(*loop.load(railed)) == ([], [])
    with pytest.raises(MeasureError, match="never regulates"):
        loop.worst([], [railed])
    live = write(tmp_path / "loop_live", poles(1000, 100, 1e5, 1e7))
    assert loop.worst([live], [railed]) == loop.worst([live])
    with pytest.raises(MeasureError, match="does not regulate"):
        loop.worst([live, railed])


def test_bad_loops_fail(tmp_path):
    print("loop: positive feedback, a sweep that stops above 0 dB, missing and garbled files")
    with pytest.raises(MeasureError, match="negative-feedback"):
        loop.margins(*loop.load(write(tmp_path / "sign", -poles(1000, 100, 1e5))))
    with pytest.raises(MeasureError, match="sweep ends"):
        loop.margins(*loop.load(write(tmp_path / "short", poles(1e9, 100))))
    for case, says in (("absent", "no such file"), ("loop_garbled", "not a number"),
                       ("loop_wrong_columns", "columns")):
        with pytest.raises(MeasureError, match=says):
            loop.load(os.path.join(CASES, case))


def test_command(tmp_path):
    print("loop: the command prints the least margins, and fails on a transient operating point")
    write(tmp_path / "loop_1u", poles(1000, 100, 1e5, 1e7))
    write(tmp_path / "loop_2u", poles(1000, 100, 3e4, 1e7))
    shutil.copy(os.path.join(CASES, "op_converged.log"), tmp_path / "run.log")
    command = [sys.executable, os.path.join(TOOLS, "loop.py"), "loop_1u", "loop_2u"]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    run = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stderr
    figures = dict(line.split(" = ") for line in run.stdout.splitlines() if " = " in line)
    least = min(value for name in ("loop_1u", "loop_2u")
                for _, value in loop.margins(*loop.load(str(tmp_path / name)))[0])
    assert float(figures["pm_deg"]) == pytest.approx(least, abs=1e-3)
    assert set(figures) == {"pm_deg", "f_cross_khz", "gm_db", "f_180_khz"}
    shutil.copy(os.path.join(CASES, "op_transient_fallback.log"), tmp_path / "run.log")
    run = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert run.returncode == 1 and "transient one" in run.stderr
    run = subprocess.run(command[:2] + ["loop_3u"], capture_output=True, text=True, env=environment)
    assert run.returncode == 1
    shutil.copy(os.path.join(CASES, "op_converged.log"), tmp_path / "run.log")
    write(tmp_path / "loop_80u", poles(1e-6, 10))
    run = subprocess.run(command + ["loop_80u"], capture_output=True, text=True, env=environment)
    assert run.returncode == 1 and "does not regulate" in run.stderr
    run = subprocess.run(command + ["--may-rail", "loop_80u"], capture_output=True, text=True, env=environment)
    assert run.returncode == 0, run.stderr
