# burin waveform measure tests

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
import waves  # noqa: E402

VDD, VDDH = 1.2, 3.3


def square(time, edges, high=VDD):
    """A logic trace that is high between each (start, end) pair, with 5 ns edges."""
    value = np.zeros_like(time)
    for start, end in edges:
        value += high * np.clip((time - start) / 5e-9, 0, 1) * np.clip((end - time) / 5e-9, 0, 1)
    return value


def grid(edges, stop):
    """A time base fine around every edge, coarse elsewhere, as a simulator would give."""
    points = [np.linspace(0, stop, 4001)]
    for moment in edges:
        points.append(moment + np.linspace(-50e-9, 50e-9, 41))
    time = np.unique(np.concatenate(points))
    return time[(time >= 0) & (time <= stop)]


def sequence(voc=1.0, held=1.0, pd_delay=10e-6, extra_zc=None, stray_flip=None):
    """One sample as the controller runs it: a flip at 0.3 ms, the Cp reset at 3.633 ms, the window, the
    flip at the peak 1 us after vpd, and the next Cp reset a cycle after the first."""
    half_cycle = 0.5 / waves.FP
    t_zc1 = 0.3e-3
    t_zc2 = t_zc1 + half_cycle
    t_peak = t_zc2 + half_cycle
    t_vpd = t_peak + pd_delay
    t_wend = t_vpd + 1e-6
    t_zc3 = t_peak + half_cycle
    width = 5.76e-6
    shots = [(t_zc1, t_zc1 + width), (t_zc2, t_zc2 + width), (t_wend, t_wend + width), (t_zc3, t_zc3 + width)]
    skips = [(t_zc2, t_wend), (t_zc3, t_zc3 + 1e-3)]
    window = [(t_zc2 + width, t_vpd)]
    release = t_zc2 + width + 1.5e-6
    zc = [(t_zc1, t_zc1 + 1e-3), (t_zc2, t_zc2 + 1e-3), (t_zc3, t_zc3 + 1e-3)]
    if extra_zc is not None:
        zc.append((extra_zc, extra_zc + 1e-4))
        shots.append((extra_zc, extra_zc + width))
    flips = [(t_zc1 + 10e-9, t_zc1 + width), (t_wend + 10e-9, t_wend + width)]
    if stray_flip is not None:
        flips.append((stray_flip, stray_flip + 1e-6))
    stop = t_zc3 + 50e-6
    edges = [moment for pair in shots + skips + window + zc + flips for moment in pair] + [release, t_vpd]
    time = grid(edges, stop)

    # VP rises as VOC (1 - cos) from the reset and peaks at t_peak
    omega = 2 * math.pi * waves.FP
    vp = np.where((time > release) & (time < t_wend), voc * (1 - np.cos(omega * (time - t_zc2))), 0.0)
    hold = np.where(time < t_vpd, 0.0, held)
    names = {
        "time": time, "vp": vp, "tap": vp / 2, "h": hold,
        "vbf": square(time, shots), "skip": square(time, skips), "vmp": square(time, window),
        "vpd": square(time, [(t_vpd, t_wend)]), "zc": square(time, zc),
        "wend": square(time, [(0, t_zc2 + width), (t_wend, stop + 1)]),
        "gn": square(time, flips, VDDH), "rst_h": square(time, [(t_zc2 + 10e-9, t_zc2 + width)], VDDH),
        "gr": square(time, [(0, release), (t_vpd + 300e-9, stop + 1)], VDDH),
        "ref_voc": np.full_like(time, voc), "vdd": np.full_like(time, VDD), "vddh": np.full_like(time, VDDH),
    }
    return names, {"t_peak": t_peak, "t_vpd": t_vpd, "t_zc2": t_zc2, "release": release}


def write(path, names):
    keys = list(names)
    with open(path, "w") as handle:
        handle.write(" ".join(keys) + "\n")
        for row in zip(*(names[key] for key in keys)):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_crossings_known_times():
    print("wave: crossings of a 1 kHz sine at 0.5 V")
    time = np.linspace(0, 2e-3, 20001)
    value = np.sin(2 * math.pi * 1e3 * time)
    rising = waves.crossings(time, value, 0.5, True)
    falling = waves.crossings(time, value, 0.5, False)
    assert rising == pytest.approx([1 / 12 * 1e-3, (1 + 1 / 12) * 1e-3], abs=1e-8)
    assert falling == pytest.approx([5 / 12 * 1e-3, (1 + 5 / 12) * 1e-3], abs=1e-8)


def test_peak_time_of_a_sinusoid():
    print("wave: fitted peak of VOC (1 - cos) against its true time")
    omega = 2 * math.pi * waves.FP
    time = np.linspace(0, 3e-3, 3001)
    value = 0.75 * (1 - np.cos(omega * time))
    assert waves.peak_time(time, value, 0.1e-3, 3.0e-3) == pytest.approx(0.5 / waves.FP, abs=0.5e-6)

    # a span that ends before the peak still finds it
    assert waves.peak_time(time, value, 0.1e-3, 2.0e-3) == pytest.approx(0.5 / waves.FP, abs=0.5e-6)


def test_sample_figures_known_answer():
    print("wave: one sample with H 2 % high and vpd 10 us after the peak")
    names, marks = sequence(voc=1.0, held=1.02, pd_delay=10e-6)
    figures = waves.sample_figures(names)
    width = 5.76e-6
    assert figures["t_end_cycles"] == pytest.approx((marks["t_vpd"] - marks["t_zc2"]) * waves.FP, abs=1e-4)
    assert figures["vt_err_pct"] == pytest.approx(2.0, abs=1e-6)
    assert figures["t_pd_us"] == pytest.approx(10.0, abs=0.5)
    assert figures["t_release_us"] == pytest.approx((width + 1.5e-6) * 1e6, abs=0.05)


def test_sample_figures_low_and_early():
    print("wave: H 3 % low and vpd 20 us before the peak")
    names, _ = sequence(voc=0.75, held=0.75 * 0.97, pd_delay=-20e-6)
    figures = waves.sample_figures(names)
    assert figures["vt_err_pct"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["t_pd_us"] == pytest.approx(-20.0, abs=0.5)


def test_clean_sequence_has_no_extra_events():
    print("wave: a clean sample sequence")
    names, _ = sequence()
    extra, counts = waves.extra_events(names)
    assert extra == {"one_shot": 0, "flip": 0, "reset": 0, "sample": 0}
    assert counts == {"one_shot": 4, "flip": 2, "reset": 1, "sample": 1}


def test_one_shot_without_cause():
    print("wave: a one-shot with no zc or wend edge before it")
    names, _ = sequence()
    time = names["time"]
    names["vbf"] = names["vbf"] + waves.np.zeros_like(time)
    start = 1.5e-3
    names["vbf"] += np.where((time > start) & (time < start + 5e-6), VDD, 0.0)
    extra, _ = waves.extra_events(names)
    assert extra["one_shot"] == 1


def test_flip_outside_a_one_shot():
    print("wave: a flip gate pulse with no one-shot around it")
    names, _ = sequence(stray_flip=2.0e-3)
    extra, counts = waves.extra_events(names)
    assert extra["flip"] == 1
    assert counts["flip"] == 3


def test_caused_extra_one_shot_is_not_extra():
    print("wave: a zc that starts a one-shot is a cause")
    names, _ = sequence(extra_zc=2.0e-3)
    extra, counts = waves.extra_events(names)
    assert extra["one_shot"] == 0
    assert counts["one_shot"] == 5


def test_missing_vpd_fails():
    print("wave: a window with no vpd")
    names, _ = sequence()
    names["vpd"] = np.zeros_like(names["time"])
    with pytest.raises(waves.MeasureError):
        waves.sample_figures(names)


def test_missing_signal_fails():
    names, _ = sequence()
    del names["gn"]
    with pytest.raises(waves.MeasureError):
        waves.extra_events(names)


def test_file_round_trip_and_command(tmp_path):
    print("wave: the command on a written file")
    names, _ = sequence(held=1.01)
    path = tmp_path / "sample.txt"
    write(path, names)
    shutil.copy(os.path.join(CASES, "op_converged.log"), tmp_path / "run.log")
    run = subprocess.run([sys.executable, os.path.join(TOOLS, "waves.py"), "sample", str(path)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "vt_err_pct = 1" in run.stdout
    assert "extra_events = 0" in run.stdout

    # the same wave after an operating point that fell back to a transient one fails
    shutil.copy(os.path.join(CASES, "op_transient_fallback.log"), tmp_path / "run.log")
    run = subprocess.run([sys.executable, os.path.join(TOOLS, "waves.py"), "sample", str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "transient one" in run.stderr

    # and so does a wave with no simulator log beside it
    os.remove(tmp_path / "run.log")
    run = subprocess.run([sys.executable, os.path.join(TOOLS, "waves.py"), "sample", str(path)],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_simulator_log():
    print("log: a converged operating point passes, a transient fallback or a stop fails")
    waves.check_log(os.path.join(CASES, "op_converged.log"))
    with pytest.raises(waves.MeasureError, match="transient one"):
        waves.check_log(os.path.join(CASES, "op_transient_fallback.log"))
    with pytest.raises(waves.MeasureError, match="stopped"):
        waves.check_log(os.path.join(CASES, "tran_stopped.log"))
    with pytest.raises(waves.MeasureError):
        waves.check_log(os.path.join(CASES, "absent.log"))


def test_log_command(tmp_path):
    print("log: the command on a block deck's log")
    command = [sys.executable, os.path.join(TOOLS, "waves.py"), "log"]
    run = subprocess.run(command + [os.path.join(CASES, "op_converged.log")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    for case, says in (("op_transient_fallback.log", "transient one"), ("tran_stopped.log", "stopped")):
        run = subprocess.run(command + [os.path.join(CASES, case)], capture_output=True, text=True)
        assert run.returncode == 1
        assert says in run.stderr
    run = subprocess.run(command + [str(tmp_path / "run.log")], capture_output=True, text=True)
    assert run.returncode == 1


def test_garbled_file_fails(tmp_path):
    print("wave: a garbled row, a short row, a missing file")
    names, _ = sequence()
    path = tmp_path / "sample.txt"
    write(path, names)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError):
        waves.load(path)
    lines = path.read_text().splitlines()
    lines[10] = " ".join(lines[11].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(waves.MeasureError):
        waves.load(path)
    with pytest.raises(waves.MeasureError):
        waves.load(tmp_path / "absent.txt")
    run = subprocess.run([sys.executable, os.path.join(TOOLS, "waves.py"), "sample", str(tmp_path / "absent.txt")],
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_backwards_time_fails(tmp_path):
    names, _ = sequence()
    names["time"] = names["time"][::-1].copy()
    path = tmp_path / "sample.txt"
    write(path, names)
    with pytest.raises(waves.MeasureError):
        waves.load(path)


def test_chain_reads_the_end_of_the_run():
    print("wave: a chain run that ends after the flip at the peak")
    names, marks = sequence(voc=1.0, held=0.98)
    stop = marks["t_vpd"] + 1e-6 + 150e-6
    keep = names["time"] <= stop
    chain = {key: value[keep] for key, value in names.items()}
    figures = waves.sample_figures(chain, chain=True)
    assert figures["vt_err_pct"] == pytest.approx(-2.0, abs=1e-6)
    with pytest.raises(waves.MeasureError):
        waves.sample_figures(chain)

    # a chain run cut before the flip at the peak has settled fails
    short = {key: value[names["time"] <= marks["t_vpd"] + 1e-6 + 50e-6] for key, value in names.items()}
    with pytest.raises(waves.MeasureError):
        waves.sample_figures(short, chain=True)
