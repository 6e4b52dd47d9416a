#!/usr/bin/env python3
# Generates the wake records beside it for test_model_bench.py; rerun to rebuild them.

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent

# PD falls from 1.2 V over 5 ns at 2 us, so its half level is crossed at 2.0025 us, and M32's current rises from
# 3 pA asleep to 380 uA as 1 - exp(-(t - t0) / tau) from t0 = 2.0025 + 1.3 us, with tau 0.25 us
FALL = 2e-6
EDGE = 5e-9
DELAY = 1.3e-6
ASLEEP = 3e-12
FINAL = 380e-6


def pd(t):
    if t <= FALL:
        return 1.2
    if t >= FALL + EDGE:
        return 0.0
    return 1.2 * (1 - (t - FALL) / EDGE)


def current(t, tau):
    start = FALL + EDGE / 2 + DELAY
    if t <= start:
        return ASLEEP
    return ASLEEP + (FINAL - ASLEEP) * (1 - math.exp(-(t - start) / tau))


def uneven_times(stop, count):
    # ngspice steps are not uniform, so spread the samples unevenly
    step = stop / (count - 1)
    return [k * step + (0.3 * step * math.sin(1.7 * k) if 0 < k < count - 1 else 0.0) for k in range(count)]


def write(name, tau, garble=None):
    with open(HERE / name, "w") as handle:
        for k, t in enumerate(uneven_times(15e-6, 751)):
            if k == garble:
                handle.write(f"{t: .12e} {current(t, tau): .12e} {t: .12e} 1.2e-0x\n")
            else:
                handle.write(f"{t: .12e} {current(t, tau): .12e} {t: .12e} {pd(t): .12e}\n")


write("wake_known.txt", 0.25e-6)

# a rise of tau 8 us that is still moving at the end of the record, and a garbled line
write("wake_unsettled.txt", 8e-6)
write("wake_garbled.txt", 0.25e-6, garble=350)

# PD falls, and the current stays at its sleep level
with open(HERE / "wake_flat.txt", "w") as handle:
    for t in uneven_times(15e-6, 751):
        handle.write(f"{t: .12e} {ASLEEP: .12e} {t: .12e} {pd(t): .12e}\n")
