#!/usr/bin/env python3

import argparse
import math
import sys

import numpy as np

from thd import MeasurementError, read_wrdata


def average(time, value, start, stop):
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(
            f"{start:g} to {stop:g} s lies outside the record, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples between {start:g} and {stop:g} s")

    # time-weighted, since ngspice steps are not uniform
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, value)
    area = np.sum(np.diff(points) * (samples[1:] + samples[:-1])) / 2.0
    return float(area) / (stop - start)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="quiescent current of the output devices from an ngspice wrdata file")
    parser.add_argument("file", help="columns: time i_n time i_p, in amperes")
    parser.add_argument("--start", type=float, required=True, help="start of the average in s")
    parser.add_argument("--stop", type=float, required=True, help="end of the average in s")
    parser.add_argument("--target", type=float, default=400e-6, help="intended current in A")
    parser.add_argument("--name", default="iq", help="prefix of the printed figures")
    args = parser.parse_args(argv)

    try:
        if not all(math.isfinite(x) for x in (args.start, args.stop, args.target)):
            raise MeasurementError("--start, --stop and --target must be finite")
        if args.stop <= args.start:
            raise MeasurementError("--stop must lie after --start")

        device_n, device_p = read_wrdata(args.file, pairs=2)
        current_n = average(*device_n, args.start, args.stop)
        current_p = average(*device_p, args.start, args.stop)

        # the worse device is judged, whichever side of the target it lies
        if abs(current_p - args.target) > abs(current_n - args.target):
            worse = current_p
        else:
            worse = current_n

        print(f"{args.name}_n_ua = {current_n * 1e6:.3f}")
        print(f"{args.name}_p_ua = {current_p * 1e6:.3f}")
        print(f"{args.name}_ua = {worse * 1e6:.3f}")
        return 0

    except MeasurementError as error:
        print(f"iq.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
