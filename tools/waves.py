#!/usr/bin/env python3
# burin whole-circuit waveform measures

import math
import os
import sys

import numpy as np

FP = 150.0


class MeasureError(Exception):
    pass


def read_table(path):
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, as (names, rows), every value finite."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns against {len(header)} names")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if rows and not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return header, data


def load(path):
    """A transient wrdata file as {name: array}."""
    header, data = read_table(path)
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first column is not time")
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {short_name(name): data[:, column] for column, name in enumerate(header)}


def short_name(name):
    """v(xtop.xsh.xcore.gr) is gr, v(VP) is vp."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.rsplit(".", 1)[-1]


def signal(wave, name):
    key = name.lower()
    if key not in wave:
        raise MeasureError(f"no signal {name} in the waveform (have {', '.join(sorted(wave))})")
    return wave[key]


def crossings(time, value, level, rising):
    """Times where value crosses level upward (rising) or downward, interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, value, level):
    """(start, end) of each high pulse; a pulse still high at the end ends at the last time point."""
    rises = list(crossings(time, value, level, True))
    falls = list(crossings(time, value, level, False))
    if value[0] > level:
        rises.insert(0, time[0])
    result = []
    for start in rises:
        later = [fall for fall in falls if fall > start]
        result.append((start, later[0] if later else time[-1]))
    return result


def level_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"time {when:.6g} s is outside the run")
    return float(np.interp(when, time, value))


def half(wave, supply):
    return 0.5 * float(np.median(signal(wave, supply)))


def extra_events(wave, slack=200e-9):
    """One-shots, flips, Cp resets and samples that did not follow their cause, and the counts of each."""
    time = signal(wave, "time")
    logic, high = half(wave, "vdd"), half(wave, "vddh")
    starts = np.concatenate([crossings(time, signal(wave, "zc"), logic, True),
                             crossings(time, signal(wave, "wend"), logic, True)])
    shots = pulses(time, signal(wave, "vbf"), logic)
    skip = signal(wave, "skip")
    extra = {"one_shot": 0, "flip": 0, "reset": 0, "sample": 0}

    # a one-shot starts within the slack after a zc or wend edge, and records its skip copy
    kinds = []
    for start, end in shots:
        if start == time[0] or not np.any((starts <= start) & (starts >= start - slack)):
            extra["one_shot"] += 1
        kinds.append(level_at(time, skip, min(start + 0.5 * (end - start), time[-1])) > logic)

    def inside(moment, want_skip):
        return any(start <= moment <= end and kind == want_skip for (start, end), kind in zip(shots, kinds))

    # flips only inside a one-shot with skip low, Cp resets only inside one with skip high
    flips = crossings(time, signal(wave, "gn"), high, True)
    resets = crossings(time, signal(wave, "rst_h"), high, True)
    extra["flip"] = sum(not inside(moment, False) for moment in flips)
    extra["reset"] = sum(not inside(moment, True) for moment in resets)

    # a window opens only as a Cp reset ends
    windows = crossings(time, signal(wave, "vmp"), logic, True)
    reset_ends = np.array([end for (start, end), kind in zip(shots, kinds) if kind])
    extra["sample"] = sum(not np.any(np.abs(reset_ends - moment) <= slack) for moment in windows)

    counts = {"one_shot": len(shots), "flip": len(flips), "reset": len(resets), "sample": len(windows)}
    return extra, counts


def peak_time(time, value, start, end):
    """Time of the maximum of a 150 Hz sinusoid fitted to value over [start, end]."""
    pick = (time >= start) & (time <= end)
    if np.count_nonzero(pick) < 8:
        raise MeasureError(f"fewer than 8 points between {start:.6g} and {end:.6g} s")
    t, v = time[pick], value[pick]
    omega = 2 * math.pi * FP
    basis = np.column_stack([np.ones_like(t), np.cos(omega * t), np.sin(omega * t)])
    (_, a, b), *_ = np.linalg.lstsq(basis, v, rcond=None)

    # a cos wt + b sin wt peaks where wt = atan2(b, a) + 2 pi k; take the k nearest the fitted span
    phase = math.atan2(b, a) / omega
    period = 1 / FP
    centre = 0.5 * (start + end)
    return phase + period * round((centre - phase) / period)


def sample_figures(wave, chain=False):
    """Figures of one sampling window: timing, PD delay, the tap release and the held value.

    The held value is read as the next sample's Cp reset starts, or with chain set, at the end of a run that
    stops once the flip at the peak is 100 us past."""
    time = signal(wave, "time")
    logic, high = half(wave, "vdd"), half(wave, "vddh")
    voc = float(signal(wave, "ref_voc")[0])
    windows = pulses(time, signal(wave, "vmp"), logic)
    if not windows:
        raise MeasureError("no sampling window")
    open_time, close_time = windows[0]
    if close_time >= time[-1]:
        raise MeasureError("the sampling window never closed")

    # the Cp reset that opened the window, and the one-shots after it
    shots = pulses(time, signal(wave, "vbf"), logic)
    before = [start for start, end in shots if end <= open_time + 200e-9]
    after = [start for start, end in shots if start > close_time]
    if not before:
        raise MeasureError("no one-shot before the window")
    needed = 1 if chain else 2
    if len(after) < needed:
        raise MeasureError(f"{len(after)} one-shots after the window, the hold needs {needed}")
    reset_start, flip_start = before[-1], after[0]
    hold_end = time[-1] if chain else after[1]
    if chain and hold_end < flip_start + 100e-6:
        raise MeasureError("the run ends less than 100 us after the flip at the peak")

    vpd_rises = [moment for moment in crossings(time, signal(wave, "vpd"), logic, True)
                 if open_time <= moment <= close_time + 200e-9]
    if not vpd_rises:
        raise MeasureError("no vpd inside the window")
    vpd_time = vpd_rises[0]

    releases = [moment for moment in crossings(time, signal(wave, "gr"), high, False) if moment > open_time]
    if not releases or releases[0] > close_time:
        raise MeasureError("the tap reset never opened inside the window")
    release = releases[0]

    vp, held = signal(wave, "vp"), signal(wave, "h")
    peak = peak_time(time, vp, release + 20e-6, min(flip_start, close_time))
    return {
        "t_end_cycles": (close_time - reset_start) * FP,
        "vt_err_pct": (level_at(time, held, hold_end) / voc - 1) * 100,
        "t_pd_us": (vpd_time - peak) * 1e6,
        "h_vpd_err_pct": (level_at(time, held, vpd_time) / voc - 1) * 100,
        "t_release_us": (release - reset_start) * 1e6,
        "vp_release_mv": level_at(time, vp, release) * 1e3,
        "tap_release_mv": level_at(time, signal(wave, "tap"), release) * 1e3,
    }


def check_log(log_path):
    """Fail when ngspice's operating point fell back to a transient one, or when the transient stopped.

    The fallback ignores the .ic of the reservoir and H and leaves bistable nodes where the ramp put them, so a
    run that starts from it measures nothing of the design. A stopped run still writes its waves up to the
    stop, and a deck that ends in quit then exits with 0."""
    if not os.path.exists(log_path):
        raise MeasureError(f"{log_path}: no simulator log")
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    if "Transient op started" in text:
        raise MeasureError(f"{log_path}: the operating point fell back to a transient one")
    for sign in ("Timestep too small", "simulation(s) aborted"):
        if sign in text:
            raise MeasureError(f"{log_path}: the transient stopped ({sign})")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv):
    if len(argv) != 3 or argv[1] not in ("sample", "chain", "events", "log"):
        print("usage: waves.py sample|chain|events WAVE_FILE, or waves.py log RUN_LOG", file=sys.stderr)
        return 2
    kind, path = argv[1], argv[2]
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    print(f"waves: reading {path}", flush=True)

    # block decks: only the simulator log
    if kind == "log":
        try:
            check_log(path)
        except MeasureError as error:
            print(f"waves: {error}", file=sys.stderr)
            return 1
        print("waves: operating point solved, run complete", flush=True)
        return 0
    try:
        wave = load(path)
        check_log(os.path.join(os.path.dirname(os.path.abspath(path)), "run.log"))
        extra, counts = extra_events(wave)
        print("waves: " + ", ".join(f"{counts[key]} {key.replace('_', '-')}s ({extra[key]} extra)"
                                   for key in counts), flush=True)
        figures = sample_figures(wave, chain=kind == "chain") if kind != "events" else {}
        figures["extra_events"] = sum(extra.values())
    except MeasureError as error:
        print(f"waves: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
