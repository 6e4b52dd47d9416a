#!/usr/bin/env python3

import argparse
import math
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, pairs=1):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}")

    rows = []
    width = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a numeric line: {line.strip()[:60]!r}")
        if width is None:
            width = len(row)
            if width % 2 or width < 2 * pairs:
                raise MeasurementError(
                    f"{path}:{number}: {width} columns, need time and value pairs, at least {pairs}")
        elif len(row) != width:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns where the file has {width}")
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: value not finite")
        rows.append(row)

    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} samples, too few")

    data = np.array(rows)
    result = []
    for pair in range(pairs):
        time = data[:, 2 * pair]
        value = data[:, 2 * pair + 1]
        if np.any(np.diff(time) < 0):
            raise MeasurementError(f"{path}: time column {2 * pair + 1} runs backwards")

        # ngspice repeats a time point at some breakpoints; keep the later sample
        keep = np.append(np.diff(time) > 0, True)
        result.append((time[keep], value[keep]))
    return result


def harmonics(time, value, freq, t0, t1, count):
    periods = round((t1 - t0) * freq)
    if periods < 1 or abs((t1 - t0) * freq - periods) > 1e-6:
        raise MeasurementError(f"{t0:g} to {t1:g} s is not a whole number of periods")
    span = time[-1] - time[0]
    slack = 1e-9 * max(span, 1.0 / freq)
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasurementError(
            f"{t0:g} to {t1:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")

    inside = np.count_nonzero((time >= t0) & (time <= t1))
    if inside < 4 * count + 2:
        raise MeasurementError(
            f"{inside} samples in {periods} periods, too few for {count} harmonics")

    # Project onto exact harmonics over whole periods of a uniform grid, so no window
    # is needed and nothing leaks between harmonics. Count intervals, not samples, so the
    # grid of a uniform record falls on its samples: a grid one point a period finer slides
    # across them, and its interpolation error reads as harmonics (-133 dBc at 2000 samples
    # a period, -115 dBc at 800).
    per_period = max(256, 8 * count, math.ceil((inside - 1) / periods))
    total = per_period * periods
    grid = t0 + (t1 - t0) * np.arange(total) / total
    samples = np.interp(grid, time, value)

    phase = 2.0 * math.pi * freq * (grid - t0)
    columns = [np.ones(total)]
    for k in range(1, count + 1):
        columns.append(np.cos(k * phase))
        columns.append(np.sin(k * phase))
    basis = np.column_stack(columns)
    coefficients, _, _, _ = np.linalg.lstsq(basis, samples, rcond=None)
    return np.hypot(coefficients[1::2], coefficients[2::2])


def thd(time, value, freq, t0, t1, count):
    amplitude = harmonics(time, value, freq, t0, t1, count)
    if amplitude[0] <= 0.0:
        raise MeasurementError("no fundamental")
    distortion = math.sqrt(float(np.sum(amplitude[1:] ** 2)))
    if distortion == 0.0:
        raise MeasurementError("no harmonic at all, so no THD to print")
    return 20.0 * math.log10(distortion / amplitude[0]), 2.0 * amplitude[0]


def parse_windows(text):
    windows = []
    for item in text.split(","):
        try:
            start, stop = (float(part) for part in item.split(":"))
        except ValueError:
            raise MeasurementError(f"window {item!r} is not T0:T1")
        if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
            raise MeasurementError(f"window {item!r} is empty")
        windows.append((start, stop))
    return windows


def last_periods(time, freq, periods):
    t1 = float(time[-1])
    t0 = t1 - periods / freq
    if t0 < time[0] - 1e-9 / freq:
        raise MeasurementError(
            f"the record holds {(t1 - time[0]) * freq:.2f} periods, fewer than {periods}")
    return t0, t1


def swing(time, value, freq, windows, count):
    results = []
    for start, stop in windows:
        # take the whole periods that end at the stop, furthest from the step
        periods = math.floor((stop - start) * freq + 1e-9)
        if periods < 1:
            raise MeasurementError(f"window {start:g}:{stop:g} is shorter than a period")
        t0 = stop - periods / freq
        distortion, vpp = thd(time, value, freq, t0, stop, count)
        results.append((start, stop, distortion, vpp))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="THD of a sine in an ngspice wrdata file")
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, default=2, help="whole periods at the end of the record")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted")
    parser.add_argument("--pair", type=int, default=1, help="which time and value pair of the file")
    parser.add_argument("--windows", help="swing mode: T0:T1,T0:T1,... in seconds")
    parser.add_argument("--limit", type=float, help="swing mode: highest THD in dBc that passes")
    args = parser.parse_args(argv)

    try:
        if not (math.isfinite(args.freq) and args.freq > 0):
            raise MeasurementError("--freq must be positive")
        if args.periods < 1:
            raise MeasurementError("--periods must be at least 1")
        if args.harmonics < 2:
            raise MeasurementError("--harmonics must be at least 2")
        if args.pair < 1:
            raise MeasurementError("--pair counts from 1")
        if (args.windows is None) != (args.limit is None):
            raise MeasurementError("--windows and --limit go together")

        time, value = read_wrdata(args.file, args.pair)[args.pair - 1]

        if args.windows is None:
            t0, t1 = last_periods(time, args.freq, args.periods)
            distortion, vpp = thd(time, value, args.freq, t0, t1, args.harmonics)
            print(f"thd_dbc = {distortion:.3f}")
            print(f"vpp = {vpp:.6g}")
            return 0

        results = swing(time, value, args.freq, parse_windows(args.windows), args.harmonics)
        for number, (start, stop, distortion, vpp) in enumerate(results, start=1):
            print(f"window{number}_thd_dbc = {distortion:.3f}")
            print(f"window{number}_vpp = {vpp:.6g}")
        passing = [vpp for _, _, distortion, vpp in results if distortion <= args.limit]
        if not passing:
            best = min(distortion for _, _, distortion, _ in results)
            raise MeasurementError(
                f"no window reaches {args.limit:g} dBc, the best has {best:.2f} dBc")
        print(f"vpp = {max(passing):.6g}")
        return 0

    except MeasurementError as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
