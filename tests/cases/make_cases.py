#!/usr/bin/env python3
# Generates the inputs beside it for test_thd.py, test_iq.py, test_model_bench.py and test_characterise.py, all but the two hand-written netlists; rerun to rebuild them.

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent


def write(name, rows):
    with open(HERE / name, "w") as handle:
        for row in rows:
            handle.write(" ".join(f"{value: .12e}" for value in row) + "\n")


def uneven_times(stop, count):
    # ngspice steps are not uniform, so spread the samples unevenly
    step = stop / (count - 1)
    times = [k * step + (0.3 * step * math.sin(1.7 * k) if 0 < k < count - 1 else 0.0)
             for k in range(count)]
    return times


def sine(t, freq, amplitude, parts, offset=1.5):
    phase = 2 * math.pi * freq * t
    value = offset + amplitude * math.sin(phase)
    for order, share, shift in parts:
        value += amplitude * share * math.sin(order * phase + shift)
    return value


# thd: 5 kHz, 1.6 Vpp, 1% second and 0.5% third harmonic in the last two periods (-39.03 dBc)
# A clipped start-up half period comes first, so the whole record must not be used.
freq = 5e3
distorted = [(2, 0.01, 0.3), (3, 0.005, 1.1)]
rows = []
for t in uneven_times(2.5 / freq, 376):
    first = sine(t, freq, 0.8, distorted)
    if t < 0.5 / freq:
        first = min(first, 1.9)
    rows.append((t, first, t, sine(t, freq, 0.8, [])))
write("thd_known.txt", rows)

# a record of one period only, too short for the default two
write("thd_short.txt", [(t, sine(t, freq, 0.8, distorted)) for t in uneven_times(1.0 / freq, 151)])

# swing: 1 kHz, 2 ms windows at 1.6, 2.0 and 2.2 Vpp, rising and falling
# THD is -50.5, -41.9 and -30.5 dBc, so at -40 dBc the pick is 2.0 Vpp in both orders.
freq = 1e3
steps = [(0.8, [(2, 0.003, 0.0)]), (1.0, [(3, 0.008, 0.5)]), (1.1, [(3, 0.03, 0.5)])]
for name, order in (("swing_rising.txt", steps), ("swing_falling.txt", steps[::-1])):
    rows = []
    for t in uneven_times(6.0 / freq, 385):
        amplitude, parts = order[min(int(t * freq / 2.0), 2)]
        rows.append((t, sine(t, freq, amplitude, parts)))
    write(name, rows)


# iq: 40 us records, a 1 mA start-up spike before 10 us, then the idle current with a 1 MHz ripple
def current(t, idle):
    if t < 10e-6:
        return 1e-3
    return idle + 5e-6 * math.sin(2 * math.pi * 1e6 * t)


for name, idle_n, idle_p in (("iq_n_worse.txt", 430e-6, 395e-6), ("iq_p_worse.txt", 410e-6, 362e-6)):
    times_n = uneven_times(40e-6, 201)
    times_p = [k * 40e-6 / 200 for k in range(201)]
    write(name, [(tn, current(tn, idle_n), tp, current(tp, idle_p)) for tn, tp in zip(times_n, times_p)])

# broken inputs
with open(HERE / "garbled.txt", "w") as handle:
    for k in range(20):
        t = k * 2e-6
        handle.write(f"{t: .6e} {4e-4: .6e} {t: .6e} {4e-4: .6e}\n")
        if k == 10:
            handle.write(f"{t: .6e} 4.0e-4 oops 4.0e-4\n")

with open(HERE / "not_finite.txt", "w") as handle:
    for k in range(20):
        t = k * 2e-6
        value = "nan" if k == 7 else f"{4e-4: .6e}"
        handle.write(f"{t: .6e} {value} {t: .6e} {4e-4: .6e}\n")

# code sweeps of the model bench: a known law, I_16 400 uA, n 1.1, b -0.3, then one short and one garbled
sweep = []
for code in range(32):
    ratio = math.log(39 / (23 + code))
    sweep.append(f"code {code} iq_ua {400 * math.exp(1.1 * ratio - 0.3 * ratio * ratio):.6f}")
(HERE / "code_sweep_known.txt").write_text("\n".join(sweep) + "\n")
(HERE / "code_sweep_short.txt").write_text("\n".join(sweep[:31]) + "\n")
garbled = list(sweep)
garbled[7] = "code 7 iq_ua 4x0.1"
(HERE / "code_sweep_garbled.txt").write_text("\n".join(garbled) + "\n")


# step records of the model bench: after a half step, a fall of 1 V at 2 V/us from 2.1 us and a rise of 1 V at
# 1 V/us from 4.1 us, so 10 to 90% takes 0.4 and 0.8 us; then one whose rise has not settled, one cut short
# and one garbled
def piecewise(t, points):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def step_record(points, stop=6.1e-6):
    return [(t, piecewise(t, points)) for t in uneven_times(stop, 611)]


known = [(0, 0), (0.1e-6, 0), (0.35e-6, 0.5), (2.1e-6, 0.5), (2.6e-6, -0.5), (4.1e-6, -0.5), (5.1e-6, 0.5),
         (6.1e-6, 0.5)]
write("step_known.txt", step_record(known))
write("step_unsettled.txt", step_record(known[:6] + [(6.05e-6, 0.5), (6.1e-6, 0.5)]))
write("step_short.txt", step_record(known, stop=5.5e-6))
write("step_flat.txt", step_record([(0, 0), (6.1e-6, 0)]))
rows = step_record(known)
with open(HERE / "step_garbled.txt", "w") as handle:
    for k, (t, value) in enumerate(rows):
        handle.write(f"{t: .12e} {value: .12e}\n" if k != 300 else f"{t: .12e} 0.5O\n")

# the model's THD record at 17 digits, 100 ns samples over three periods with a third harmonic
# at 1e-10 of the fundamental (-200 dBc), below the floors of six printed digits (-168 dBc) and of
# a resampling grid that slides across the samples (-133 dBc)
freq = 5e3
with open(HERE / "thd_fine.txt", "w") as handle:
    for k in range(6001):
        t = k * 100e-9
        handle.write(f"{t:.17g} {sine(t, freq, 0.8, [(3, 1e-10, 0.4)], offset=0.0):.17g}\n")

# records behind the THD curve, the model's table at two corners and the transistor points, and garbled copies
model_table = ["Generated by `make model-thd` (model/characterise.py) from the runs it names. Do not edit.", "",
               "THD of the real-number model.", "",
               "| Input (Vpp) | tt | ss_hot |", "|---|---|---|",
               "| 0.2 | -295.7 | -294.1 |", "| 1.0 | -290.4 | -291.0 |", "| 2.6 | -32.6 | -25.1 |"]
(HERE / "model_thd_known.md").write_text("\n".join(model_table) + "\n")
model_table[7] = "| 1.0 | -290.4 | -29x.0 |"
(HERE / "model_thd_garbled.md").write_text("\n".join(model_table) + "\n")
model_table[7] = "| 1.0 | -290.4 |"
(HERE / "model_thd_short_row.md").write_text("\n".join(model_table) + "\n")

points = ["# generated by `make thd-points` (model/characterise.py); do not edit",
          "output_vpp,thd_dbc,vpp,run_s,stopped_us",
          "0.5,-101.677,0.499943,190,", "2.4,,,230,175.259", "2.8,-35.210,2.71,240,"]
(HERE / "thd_points_known.csv").write_text("\n".join(points) + "\n")
for name, row in (("not_finite", "2.8,nan,2.71,240,"), ("short_row", "2.8,-35.210,2.71,240"),
                  ("figures_and_stop", "2.8,-35.210,2.71,240,175.259"), ("half_figures", "2.8,-35.210,,240,")):
    (HERE / f"thd_points_{name}.csv").write_text("\n".join(points[:4] + [row]) + "\n")
