#!/usr/bin/env python3

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))

from thd import MeasurementError, read_wrdata  # noqa: E402

MODEL_SOURCES = [ROOT / "model" / "minab_model.sv", ROOT / "model" / "ugf_bench.sv"]
STEP_SOURCES = [ROOT / "model" / "minab_model.sv", ROOT / "model" / "step_bench.sv"]
BLOCK_NAMES = ["GM", "C_D", "DC_GAIN", "TAIL", "POLE2_HZ", "GAIN", "POLE_HZ"]

# half a step down from mid supply, then a whole step up and a whole step down, in seconds and volts
STEP = {"first": 100e-9, "spacing": 2e-6, "ramp": 10e-9, "height": 1.0}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?", re.IGNORECASE)


class BenchError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: not a number: {text!r}")
    if not math.isfinite(value):
        raise BenchError(f"{what}: not finite: {text!r}")
    return value


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def need(found, names, what):
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")
    return {name: number(found[name], f"{what} {name}") for name in names}


def inline(path):
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute() and (ROOT / match.group(1)).is_file():
            lines += inline(ROOT / match.group(1))
        else:
            lines.append(line)
    return lines


def plates(netlist):
    """C_D's plates, the cap_cmim instances of input_stage on its output and off its supplies, as copies on node
    plates."""
    text = netlist.read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+input_stage\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"{netlist}: no input_stage subcircuit")
    header, *body = match.group(1).splitlines()
    ports = header.split()
    if len(ports) < 5:
        raise BenchError(f"{netlist}: input_stage has {len(ports)} ports, no output among them")
    supplies = {ports[0].lower(), ports[1].lower()}
    output = ports[4].lower()
    copies = []
    for line in body:
        fields = line.split()
        if len(fields) >= 4 and fields[3].lower() == "cap_cmim":
            nodes = {fields[1].lower(), fields[2].lower()}
            if output not in nodes or nodes & supplies:
                continue
            size = re.findall(r"\b([wl])\s*=\s*(\S+)", line, re.IGNORECASE)
            if len(size) != 2:
                raise BenchError(f"{netlist}: cap_cmim without w and l: {line.strip()}")
            copies.append(f"xplate{len(copies)} plates 0 cap_cmim " + " ".join(f"{key}={value}" for key, value in size))
    if not copies:
        raise BenchError(f"{netlist}: input_stage has no cap_cmim on its output")
    return copies


def run_deck(source, work, header, netlist):
    lines = inline(source)
    deck = work / f"model_{source.stem}.sp"
    deck.write_text("\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n")
    log = work / f"model_{source.stem}.log"
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True, timeout=1800)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"ngspice on {deck.name}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice on {deck.name} exited {result.returncode}, see {log}")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"\s*Error", line) or "could not be simulated" in line:
            raise BenchError(f"ngspice on {deck.name}: {line.strip()}")
    return result.stdout


def quiescent_law(text):
    """Fit ln I_Q = ln I_16 + n x + b x^2 to the code sweep, x = ln(K_16 / K), K = (23 + code) / 38.75."""
    points = {}
    for line in text.splitlines():
        match = re.match(r"^\s*code\s+(\S+)\s+iq_ua\s+(\S+)", line)
        if match:
            points[round(number(match.group(1), "code"))] = number(match.group(2), "iq_ua")
    if sorted(points) != list(range(32)):
        raise BenchError(f"code sweep gave codes {sorted(points)}, not 0 to 31")
    if min(points.values()) <= 0:
        raise BenchError("code sweep gave a current at or below zero")

    codes = numpy.arange(32)
    ratio = numpy.log((23 + 16) / (23 + codes))
    current = numpy.array([points[code] for code in codes])
    curvature, exponent, level = numpy.polyfit(ratio, numpy.log(current), 2)
    fitted = numpy.exp(level + exponent * ratio + curvature * ratio ** 2)
    error = float(numpy.max(numpy.abs(fitted / current - 1)))
    return math.exp(level), float(exponent), float(curvature), 100 * error, points


def simulate_model(top, sources, overrides, work, arguments=()):
    image = work / f"{top}.vvp"
    options = []
    for name, value in overrides.items():
        options += ["-P", f"{top}.{name}={value!r}"]
    try:
        subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + options + [str(path) for path in sources],
                       check=True, capture_output=True, text=True, timeout=300)
        result = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True, timeout=600)
    except subprocess.CalledProcessError as error:
        raise BenchError(f"iverilog: {error.stderr.strip()}")
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"model simulation: {error}")
    if result.returncode != 0:
        raise BenchError(f"model simulation exited {result.returncode}: {(result.stdout + result.stderr).strip()[-300:]}")
    return result.stdout


def model_ugf(parameters, work):
    overrides = {name: parameters[name] for name in BLOCK_NAMES + ["BETA"]}
    return need(figures(simulate_model("ugf_bench", MODEL_SOURCES, overrides, work)), ["ugf_hz"], "model")["ugf_hz"]


def record(path, pairs=1):
    try:
        found = read_wrdata(path, pairs)
    except MeasurementError as error:
        raise BenchError(str(error))
    return found[0] if pairs == 1 else found


def model_step(parameters, work):
    overrides = {name: parameters[name] for name in BLOCK_NAMES + ["CLIP_LOW", "CLIP_HIGH"]}
    overrides.update(FIRST_NS=STEP["first"] * 1e9, SPACING_NS=STEP["spacing"] * 1e9, RAMP_NS=STEP["ramp"] * 1e9,
                     HEIGHT=STEP["height"])
    path = work / "step_model.txt"
    simulate_model("step_bench", STEP_SOURCES, overrides, work, [f"+out={path}"])
    return record(path)


def step_include():
    return "".join(f".csparam step_{name}={value!r}\n" for name, value in STEP.items())


def step_windows():
    """The falling and the rising edge of the output, each from its input step to the next."""
    up = STEP["first"] + STEP["spacing"]
    down = up + STEP["spacing"]
    return {"fall": (up, down), "rise": (down, down + STEP["spacing"])}


def crossing(time, share, level):
    above = numpy.nonzero(share >= level)[0]
    if len(above) == 0:
        raise BenchError(f"the step never reaches {100 * level:g}%")
    index = above[0]
    if index == 0:
        raise BenchError(f"the step is past {100 * level:g}% where it starts")
    return time[index - 1] + (level - share[index - 1]) * (time[index] - time[index - 1]) / (share[index] - share[index - 1])


def edge(time, value, start, stop):
    """Slew rate and 10 to 90% time of the step between the settled levels at start and at stop."""
    span = stop - start
    if not (time[0] <= start - span / 10 and time[-1] >= stop):
        raise BenchError(f"record {time[0]:g} to {time[-1]:g} s does not cover {start - span / 10:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 20:
        raise BenchError(f"{numpy.count_nonzero(inside)} samples from {start:g} to {stop:g} s, too few")

    # each level at the last sample at or before its time, so no sample of the edge blurs it
    before = float(value[time <= start][-1])
    after = float(value[time <= stop][-1])
    height = after - before
    if abs(height) < 1e-3:
        raise BenchError(f"no step from {start:g} to {stop:g} s ({height:g} V)")

    # both levels settled within 2% of the step over a tenth of the window
    for level, low, high in ((before, start - span / 10, start), (after, stop - span / 10, stop)):
        near = (time >= low) & (time <= high)
        if numpy.max(numpy.abs(value[near] - level)) > 0.02 * abs(height):
            raise BenchError(f"output not settled from {low:g} to {high:g} s")

    share = (value[inside] - before) / height
    rise_time = crossing(time[inside], share, 0.9) - crossing(time[inside], share, 0.1)
    return 0.8 * abs(height) / rise_time, rise_time


def falling_edge(time, value):
    """Time at which a logic level that starts high crosses half its starting level."""
    level = value[0] / 2
    if not level > 0:
        raise BenchError(f"PD starts at {value[0]:g} V, not high")
    below = numpy.nonzero(value < level)[0]
    if len(below) == 0:
        raise BenchError("PD never falls")
    index = below[0]
    return float(time[index - 1] + (level - value[index - 1]) * (time[index] - time[index - 1])
                 / (value[index] - value[index - 1]))


def wake(path):
    """M32's current from PD's fall: asleep and settled levels, and the delay and time constant of a first-order
    rise through its 10 and 90% points of the settled value."""
    (time, current), (pd_time, pd) = record(path, pairs=2)
    fall = falling_edge(pd_time, pd)

    before = time < fall
    if numpy.count_nonzero(before) < 2:
        raise BenchError(f"record starts at {time[0]:g} s, no sleep before PD's fall at {fall:g} s")
    asleep = float(numpy.mean(current[before]))

    # settled over the last tenth of the record after the fall, within 1% of the rise
    stop = time[-1]
    window = time >= stop - (stop - fall) / 10
    if numpy.count_nonzero(window) < 5:
        raise BenchError(f"{numpy.count_nonzero(window)} samples in the last tenth of the record, too few")
    final = float(numpy.mean(current[window]))
    rise = final - asleep
    if not rise > 0:
        raise BenchError(f"no rise of the current after PD's fall ({asleep:g} A asleep, {final:g} A at the end)")
    if numpy.max(numpy.abs(current[window] - final)) > 0.01 * rise:
        raise BenchError(f"the current has not settled from {stop - (stop - fall) / 10:g} to {stop:g} s")

    after = time >= fall
    share = (current[after] - asleep) / rise
    t10 = crossing(time[after], share, 0.1)
    t90 = crossing(time[after], share, 0.9)
    tau = float(t90 - t10) / math.log(9)
    delay = float(t10) - tau * math.log(10 / 9) - fall
    if delay < 0:
        raise BenchError(f"the rise starts {-delay:g} s before PD's fall")
    return {"fall": fall, "asleep": asleep, "final": final, "tau": tau, "delay": delay}


def slew_error(model, transistors):
    """Worst error of the model's slew rate over the edges, in %."""
    if sorted(model) != sorted(transistors):
        raise BenchError(f"edges {sorted(model)} against {sorted(transistors)}")
    errors = []
    for name in transistors:
        if not transistors[name] > 0:
            raise BenchError(f"transistors' {name} slew {transistors[name]!r} is not above zero")
        errors.append(100 * abs(model[name] / transistors[name] - 1))
    return max(errors)


def parameters(input_figures, output_figures, law, beta):
    pole2 = input_figures["unity_hz"] / math.tan(math.radians(max(-90 - input_figures["phase_unity"], 0.5)))
    c_d = input_figures["c_d_pf"] * 1e-12
    if not input_figures["gm_ms"] > 0:
        raise BenchError(f"input stage gm {input_figures['gm_ms']!r} mS is not above zero")
    return {
        "GM": input_figures["gm_ms"] * 1e-3,
        "C_D": c_d,
        "DC_GAIN": 10 ** (input_figures["dc_gain_db"] / 20),
        "TAIL": input_figures["tail_ua"] * 1e-6,
        "POLE2_HZ": pole2,
        "GAIN": output_figures["stage_gain"],
        "POLE_HZ": output_figures["stage_pole_hz"],
        "CLIP_LOW": output_figures["clip_low_v"],
        "CLIP_HIGH": output_figures["clip_high_v"],
        "IQ_CODE16": law[0] * 1e-6,
        "EXPONENT": law[1],
        "CURVATURE": law[2],
        "BETA": beta,
    }


def ugf_error(model, transistors):
    if not transistors > 0:
        raise BenchError(f"transistors' unity-gain frequency {transistors!r} is not above zero")
    return 100 * abs(model / transistors - 1)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="real-number model against the transistors, from the block benches at one corner")
    parser.parse_args(argv)

    try:
        environment = {name: os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
        missing = [name for name, value in environment.items() if not value]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set")
        header = Path(environment["SIGNOFF_HEADER"])
        netlist = Path(environment["SIGNOFF_NETLIST"])
        work = Path(environment["SIGNOFF_DIR"])
        vdd = number(environment["SIGNOFF_VDD"], "SIGNOFF_VDD")

        # osdi models for ngspice, which reads .spiceinit from its working folder
        osdi = sorted(Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
        if not osdi:
            raise BenchError("no osdi models under PDK_ROOT")
        (work / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in osdi))
        (work / "plates.inc").write_text("\n".join(plates(netlist)) + "\n")
        (work / "step.inc").write_text(step_include())

        # block benches
        input_figures = need(figures(run_deck(ROOT / "benches/model/input.sp", work, header, netlist)),
                             ["tail_ua", "dc_gain_db", "gain_100k", "unity_hz", "phase_unity", "c_d_pf", "gm_ms"], "input bench")
        output_figures = need(figures(run_deck(ROOT / "benches/model/output.sp", work, header, netlist)),
                              ["stage_gain", "stage_pole_hz", "clip_low_v", "clip_high_v"], "output bench")
        law = quiescent_law(run_deck(ROOT / "benches/model/codes.sp", work, header, netlist))
        run_deck(ROOT / "benches/model/wake.sp", work, header, netlist)
        woken = wake(work / "wake_current.txt")

        # the feedback resistors are two equal rppd, so their ratio holds at every corner
        model = parameters(input_figures, output_figures, law, beta=0.5)
        model["CLIP_LOW"] -= vdd / 2
        model["CLIP_HIGH"] -= vdd / 2
        model["WAKE_TAU"] = woken["tau"]
        model["WAKE_DELAY"] = woken["delay"]

        # what the stage integrates on at 100 kHz, C_D and all that lies across it, for the record
        integrating = model["GM"] / (2 * math.pi * 1e5 * input_figures["gain_100k"])
        ugf_model = model_ugf(model, work)

        # transistors, the whole loop
        transistors = need(figures(run_deck(ROOT / "benches/ac.sp", work, header, netlist)), ["ugf_hz"], "ac bench")
        ugf_transistors = transistors["ugf_hz"]
        error_pct = ugf_error(ugf_model, ugf_transistors)

        # the same steps on the transistors and on the model
        run_deck(ROOT / "benches/model/step.sp", work, header, netlist)
        transistor_record = record(work / "step_out.txt")
        model_record = model_step(model, work)
        transistor_edges = {name: edge(*transistor_record, *window) for name, window in step_windows().items()}
        model_edges = {name: edge(*model_record, *window) for name, window in step_windows().items()}
        slew_error_pct = slew_error({name: rate for name, (rate, _) in model_edges.items()},
                                    {name: rate for name, (rate, _) in transistor_edges.items()})
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    with open(work / "model_parameters.txt", "w") as handle:
        for name, value in model.items():
            handle.write(f"{name} {value!r}\n")
        for code, current in law[4].items():
            handle.write(f"IQ_{code} {current * 1e-6!r}\n")

    print(f"gm_ms = {model['GM'] * 1e3:.6g}")
    print(f"c_d_pf = {model['C_D'] * 1e12:.6g}")
    print(f"integrating_pf = {integrating * 1e12:.6g}")
    print(f"tail_ua = {model['TAIL'] * 1e6:.6g}")
    print(f"slew_v_per_us = {model['TAIL'] / model['C_D'] * 1e-6:.6g}")
    print(f"input_dc_gain_db = {input_figures['dc_gain_db']:.6g}")
    print(f"pole2_mhz = {model['POLE2_HZ'] * 1e-6:.6g}")
    print(f"stage_gain = {model['GAIN']:.6g}")
    print(f"stage_pole_mhz = {model['POLE_HZ'] * 1e-6:.6g}")
    print(f"clip_low_v = {output_figures['clip_low_v']:.6g}")
    print(f"clip_high_v = {output_figures['clip_high_v']:.6g}")
    print(f"iq_code16_ua = {law[0]:.6g}")
    print(f"iq_exponent = {law[1]:.6g}")
    print(f"iq_curvature = {law[2]:.6g}")
    print(f"iq_law_error_pct = {law[3]:.6g}")
    print(f"sleep_iq_ua = {woken['asleep'] * 1e6:.6g}")
    print(f"wake_iq_ua = {woken['final'] * 1e6:.6g}")
    print(f"wake_delay_us = {woken['delay'] * 1e6:.6g}")
    print(f"wake_tau_us = {woken['tau'] * 1e6:.6g}")
    print(f"ugf_model_hz = {ugf_model:.6g}")
    print(f"ugf_transistors_hz = {ugf_transistors:.6g}")
    print(f"ugf_error_pct = {error_pct:.6g}")
    for name in transistor_edges:
        print(f"step_{name}_us = {transistor_edges[name][1] * 1e6:.6g}")
        print(f"slew_{name}_v_per_us = {transistor_edges[name][0] * 1e-6:.6g}")
        print(f"model_slew_{name}_v_per_us = {model_edges[name][0] * 1e-6:.6g}")
    print(f"slew_error_pct = {slew_error_pct:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
