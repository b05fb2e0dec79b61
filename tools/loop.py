#!/usr/bin/env python3
# burin loop-gain margins from ngspice wrdata files (frequency, loop_db, loop_deg)

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waves import MeasureError, check_log, read_table, report  # noqa: E402

COLUMNS = ["frequency", "loop_db", "loop_deg"]


def load(path):
    """One loop-gain file as (frequency, gain in dB, phase in degrees), the phase taken as continuous."""
    header, data = read_table(path)
    if header != COLUMNS:
        raise MeasureError(f"{path}: columns {' '.join(header)} against {' '.join(COLUMNS)}")
    if len(data) < 10:
        raise MeasureError(f"{path}: fewer than ten frequencies")
    if np.any(data[:, 0] <= 0) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the frequencies do not rise")
    return data[:, 0], data[:, 1], data[:, 2]


def margins(frequency, gain_db, phase_deg):
    """Phase margins at every 0 dB crossing and gain margins at every -180 deg crossing of a loop gain T.

    T is the return ratio of a negative-feedback loop, so its phase starts near 0 (or -90 with an integrator)
    at the lowest frequency. The phase is shifted by whole turns to start in [-180, 180); a start beyond
    -135 or +45 means a loop of the wrong sign or a sweep that starts too high, and fails. A margin is
    180 + phase at a gain crossing, and -gain at a phase crossing of -180 deg (or any odd multiple), both
    interpolated linearly against log frequency. Returns ([(f, pm)], [(f, gm)]), both empty when the gain
    stays below 0 dB at every frequency (a loop whose output stage is at its rail, which no phase can
    make unstable). A gain above 0 dB at the highest frequency fails: the sweep ends before the loop does."""
    if np.all(gain_db < 0):
        return [], []
    phase = phase_deg - 360.0 * math.floor((phase_deg[0] + 180.0) / 360.0)
    if not -135.0 <= phase[0] <= 45.0:
        raise MeasureError(f"phase {phase[0]:.1f} deg at the lowest frequency: not a negative-feedback loop")
    if gain_db[-1] >= 0:
        raise MeasureError(f"gain {gain_db[-1]:.1f} dB at the highest frequency: the sweep ends too low")
    log_f = np.log10(frequency)
    phase_margins = []
    above = gain_db >= 0
    for k in np.where(above[1:] != above[:-1])[0]:
        share = -gain_db[k] / (gain_db[k + 1] - gain_db[k])
        at = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
        phase_margins.append((at, 180.0 + phase[k] + share * (phase[k + 1] - phase[k])))
    gain_margins = []
    turn = np.floor((phase - 180.0) / 360.0)
    for k in np.where(turn[1:] != turn[:-1])[0]:
        edge = 180.0 + 360.0 * max(turn[k], turn[k + 1])
        share = (edge - phase[k]) / (phase[k + 1] - phase[k])
        at = 10 ** (log_f[k] + share * (log_f[k + 1] - log_f[k]))
        gain_margins.append((at, -(gain_db[k] + share * (gain_db[k + 1] - gain_db[k]))))
    return phase_margins, gain_margins


def worst(paths, may_rail=()):
    """The least phase and gain margins over every file, with where they occur.

    Only the files in may_rail may stay below 0 dB at every frequency: in any other a loop that never
    crosses 0 dB is an operating point that does not regulate, and fails."""
    least_pm = least_gm = None
    for path in list(paths) + list(may_rail):
        phase_margins, gain_margins = margins(*load(path))
        name = os.path.basename(path)
        if not phase_margins:
            if path not in may_rail:
                raise MeasureError(f"{name}: gain below 0 dB at every frequency, so the loop does not regulate")
            print(f"loop: {name}: gain below 0 dB at every frequency, no margin", flush=True)
        for at, value in phase_margins:
            print(f"loop: {name}: 0 dB at {at / 1e3:.4g} kHz, phase margin {value:.2f} deg", flush=True)
            if least_pm is None or value < least_pm[0]:
                least_pm = (value, at, name)
        for at, value in gain_margins:
            print(f"loop: {name}: -180 deg at {at / 1e3:.4g} kHz, gain margin {value:.2f} dB", flush=True)
            if least_gm is None or value < least_gm[0]:
                least_gm = (value, at, name)
    if least_pm is None:
        raise MeasureError("no file has a 0 dB crossing: the loop never regulates")
    if least_gm is None:
        raise MeasureError("no file has a -180 deg crossing: extend the sweep to find the gain margin")
    return least_pm, least_gm


def main(argv):
    names = argv[1:]
    railing = names[names.index("--may-rail") + 1:] if "--may-rail" in names else []
    regulating = names[:names.index("--may-rail")] if "--may-rail" in names else names
    if not regulating:
        print("usage: loop.py LOOP_FILE... [--may-rail LOOP_FILE...]", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [path if os.path.isabs(path) else os.path.join(folder, path) for path in regulating]
    rails = [path if os.path.isabs(path) else os.path.join(folder, path) for path in railing]
    try:
        check_log(os.path.join(os.path.dirname(os.path.abspath(paths[0])), "run.log"))
        (pm, pm_at, pm_name), (gm, gm_at, gm_name) = worst(paths, rails)
    except MeasureError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"loop: least phase margin in {pm_name}, least gain margin in {gm_name}")
    report({"pm_deg": pm, "f_cross_khz": pm_at / 1e3, "gm_db": gm, "f_180_khz": gm_at / 1e3})
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
