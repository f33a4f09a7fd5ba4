"""Model bench: block runs feed the model, compared with the whole channel.

Run by signoff as a command bench at each corner; prints its figures as
'name = value'. The whole-channel run (sequencer in the loop) goes on in
its own ngspice while the block runs take theirs.
"""
import argparse
import dataclasses
import json
import os
import subprocess

import numpy as np

from . import figures, model, netd, noise, population, trim
from .blocks import Blocks, mismatch_header
from .command import run
from .pedestal import GAIN_CODE, range_for
from .tester import (BIAS_WINDOW, OSDI, ROOT, STDCELL, SUPPLY_TOLERANCE, TesterError, environment,
                     read_file)

CHANNEL_BENCH = "benches/lib/model_channel.spice"
NOISE_BENCH = "benches/netd.sp"
CHANNEL_LIBRARIES = ("spice/channel.spice", "benches/lib/bolometer.spice",
                     "benches/lib/array_loads.spice", "benches/lib/sequencer_drive.spice")
SEQUENCER_IMAGE = "build/rtl/sequencer.vvp"
LINKED_IMAGE = "./sequencer.vvp"

# LINES OF THE CHANNEL RUN
# line: (scene above ambient in K, trim code); line 0 is the ref_read line.
LINES = {1: (0.0, 16), 2: (10.0, 10), 3: (20.0, 20)}
FIRST_LINE = 3e-6                  # s, start of line 0, the first clock edge after reset
CODE_LEAD = 30 * model.CYCLE       # a line's code is presented from cycle 100 of the line before
START_TOLERANCES = {"start_hold_v": (1.05, 1e-3), "start_pixel_k": (0.0, 1e-6),
                    "start_blind_k": (0.0, 1e-6)}

MISMATCH_SEEDS = tuple(range(1, 7))
CORNER_R0 = 8e6                    # ohm, the channel run's bolometers

# The corner's line-start charge is taken at a code and an R0 that no
# compared line uses, so that every compared line tests it.
LINE_START_CODE = 24
LINE_START_R0 = 1.2 * CORNER_R0
CORNER_CURRENTS = (-3, -2, -1, 0, 1, 2, 3)   # test currents over the output span


def line_start(line):
    return FIRST_LINE + line * model.LINE


# CHANNEL RUN

def channel_deck(env, range_code):
    """The whole-channel deck: corner, cells, levels above them, then the lines."""
    parts = ["model bench: whole channel, sequencer in the loop",
             read_file(env["header"]), read_file(env["netlist"]), f".include {STDCELL}"]
    for relative in CHANNEL_LIBRARIES:
        text = read_file(os.path.join(ROOT, relative))
        parts.append(text.replace("$ROOT/" + SEQUENCER_IMAGE, LINKED_IMAGE).replace("$ROOT", ROOT))
    scenes = " ".join(f"scene{line}={scene}" for line, (scene, _) in LINES.items())
    parts.append(f".param range_code={range_code} {scenes}")
    parts.extend(trim_sources())
    parts.append(read_file(os.path.join(ROOT, CHANNEL_BENCH)))
    parts.append(".end")
    return "\n".join(parts)


def trim_sources():
    """One PWL source a trim bit, each line's code from cycle 100 of the line before."""
    changes = [(0.0, trim.CENTRE)]
    for line, (_, code) in sorted(LINES.items()):
        changes.append((line_start(line) - CODE_LEAD, code))
    sources = []
    for bit in range(model.TRIM_BITS):
        points, level = [], None
        for time, code in changes:
            new = "{vlogic}" if code >> bit & 1 else "0"
            if level is not None:
                points.append(f"{time - 5e-9:.9g} {level}")
            points.append(f"{time:.9g} {new}")
            level = new
        sources.append(f"vtrim{bit} trim{bit}_src 0 pwl(" + " ".join(points) + ")")
    return sources


def start_batch(folder, name, deck_text, log_name):
    """Start ngspice in batch on one deck in its own folder, one thread."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(deck_text)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        handle.writelines(f"osdi {path}\n" for path in OSDI)
    log = open(os.path.join(folder, log_name), "w")
    return subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=log,
                            stderr=subprocess.STDOUT)


def start_channel(env, range_code):
    # ngspice lowercases the deck, sim_args too, so the sequencer's image is
    # linked into the run folder under a lowercase name.
    folder = os.path.join(env["dir"], "channel")
    image = os.path.join(ROOT, SEQUENCER_IMAGE)
    if not os.path.isfile(image):
        raise TesterError(f"missing {image}: make rtl builds it")
    os.makedirs(folder, exist_ok=True)
    link = os.path.join(folder, LINKED_IMAGE)
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(image, link)
    process = start_batch(folder, "channel.sp", channel_deck(env, range_code), "channel.log")
    return process, os.path.join(folder, "channel.log")


def start_noise(env):
    """The netd deck at the corner, for the .noise terms of the model."""
    folder = os.path.join(env["dir"], "noise")
    deck = read_file(os.path.join(ROOT, NOISE_BENCH)).replace("$ROOT", ROOT).splitlines()
    text = "\n".join([deck[0], read_file(env["header"]), read_file(env["netlist"])] + deck[1:])
    return start_batch(folder, "netd.sp", text + "\n", "run.log"), folder


def model_netd(channel, process, folder):
    """NETD from the netd deck's current and amplifier spectra, with the model's gain and responsivity.

    The noise itself is the deck's, so this is a derived figure, not a
    check of the model against the transistors.
    """
    if process.wait() != 0:
        raise TesterError(f"netd deck: ngspice exited {process.returncode}")
    # the deck's own start check
    netd.evaluate(read_file(os.path.join(folder, "run.log")), folder, channel.temp)
    frequency, current = netd.spectrum(os.path.join(folder, "netd_current.txt"))
    charge = noise.integrated_charge(frequency, current, netd.INTEGRATION)
    frequency, output = netd.spectrum(os.path.join(folder, "netd_output.txt"))
    amplifier = noise.integrated_voltage(frequency, output, netd.FRAME_RATE, netd.TOP)
    return channel.netd(charge, amplifier, GAIN_CODE, netd.HOLD_CAPACITANCE)


def read_channel(text, vdd, vlogic):
    """Held outputs of lines 0 to 3 from the channel run's log, refused unless its start was set."""
    windows = [f"code_window{line}_v" for line in LINES if line > 1]
    needed = ["start_vdd", "start_vlogic", "start_bias_v", *START_TOLERANCES, *windows,
              "out0_v", *(f"out{line}_v" for line in LINES)]
    try:
        values = figures.read(text, needed)
    except figures.FigureError as error:
        raise TesterError(f"channel run: {error}") from None
    problems = []
    for name, expected in (("start_vdd", vdd), ("start_vlogic", vlogic)):
        if abs(values[name] - expected) > SUPPLY_TOLERANCE:
            problems.append(f"{name} is {values[name]:.4f} V, set to {expected} V")
    if not BIAS_WINDOW[0] <= values["start_bias_v"] <= BIAS_WINDOW[1]:
        problems.append(f"bias core's drop across RS is {values['start_bias_v']:.4f} V")
    for name, (expected, tolerance) in START_TOLERANCES.items():
        if abs(values[name] - expected) > tolerance:
            problems.append(f"{name} is {values[name]:.4g}, set to {expected}")
    if problems:
        raise TesterError("channel run: start refused: " + "; ".join(problems))
    closed = [name for name in windows if values[name] < 0.5 * vlogic]
    if closed:
        raise TesterError("channel run: a code changed outside the code_next window ("
                          + ", ".join(closed) + ")")
    return {line: values[f"out{line}_v"] for line in (0, *LINES)}


# MODEL OF THE SAME LINES

def predicted(channel):
    """The model's held outputs of lines 0 to 3 of the channel run."""
    outputs = {0: channel.readout.mid_scale}
    for line, (scene, code) in LINES.items():
        idle = line_start(line)
        outputs[line] = float(channel.out(code, GAIN_CODE, channel.temp + scene,
                                          pixel_idle=idle, blind_idle=idle))
    return outputs


def error_pct_fs(model_outputs, channel_outputs):
    """Largest difference between model and transistors, in % of the 1 V full scale."""
    if set(model_outputs) != set(channel_outputs) or not model_outputs:
        raise TesterError("model and channel do not hold the same lines")
    return max(100 * abs(model_outputs[line] - channel_outputs[line]) / model.FULL_SCALE
               for line in model_outputs)


def main(argv=None):
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--pairs", type=int, default=population.PAIRS)
    options.add_argument("--no-channel", action="store_true",
                         help="skip the whole-channel run (population only)")
    options.add_argument("--slices", action="store_true",
                         help="only the trim's slice weights and steps at the corner, "
                              "nominal and with each mismatch seed")
    arguments = options.parse_args(argv)
    env = environment()
    vdd, temp = env["vdd"], env["temp"]
    if arguments.slices:
        blocks = Blocks(env)
        report_slices(blocks.injection(vdd, temp, r0=CORNER_R0))
        report_slice_mismatch({seed: blocks.injection(vdd, temp, r0=CORNER_R0,
                                                      header=mismatch_header(blocks.header, seed))
                               for seed in MISMATCH_SEEDS})
        return
    range_code = range_for(temp)
    print(f"range_mode = {range_code}")

    process = log_path = None
    noise_process, noise_folder = start_noise(env)
    if not arguments.no_channel:
        process, log_path = start_channel(env, range_code)
    try:
        blocks = Blocks(env)
        corner, other_mode, conditions, samples = characterise(blocks, vdd, temp, range_code)
        save_parameters(os.path.join(env["dir"], "model.json"), corner, other_mode, conditions,
                        samples)
        spreads = population.spreads(samples)
        for name, value in spreads.items():
            if name != "rows":
                print(f"spread_{name} = {value:.4g}")
        result = population.run(conditions, spreads, arguments.pairs)
        population.report(result)
        population.save(os.path.join(env["dir"], "population.csv"), result)

        value, terms = model_netd(corner, noise_process, noise_folder)
        for name, term in terms.items():
            print(f"noise_{name}_uv = {1e6 * term:.3f}")
        print(f"netd_from_deck_terms_mk = {1e3 * value:.2f}", flush=True)

        if process is not None:
            status = process.wait()
            text = read_file(log_path)
            if status != 0:
                raise TesterError(f"channel run: ngspice exited {status}")
            channel_outputs = read_channel(text, vdd, env["vlogic"])
            model_outputs = predicted(corner)
            for line in sorted(channel_outputs):
                print(f"line{line}_channel_v = {channel_outputs[line]:.5f}")
                print(f"line{line}_model_v = {model_outputs[line]:.5f}")
            print(f"error_pct_fs = {error_pct_fs(model_outputs, channel_outputs):.3f}")
    finally:
        for running in (process, noise_process):
            if running is not None and running.poll() is None:
                running.kill()


def characterise(blocks, vdd, temp, range_code):
    """Block runs at the corner and at the population's conditions.

    Every condition is run on one deck before the next deck is loaded,
    because each load reads the kit's models again. A corner whose own
    trim sign is swapped is refused before anything else is run.
    """
    points = [(vdd, temp, CORNER_R0)] + [(v, t, population.R0) for v, t in population.CONDITIONS]
    injections = {}
    for point in points:
        injections[point] = blocks.injection(point[0], point[1], r0=point[2])
        if point == points[0]:
            injections[point].check_trim()
    for point in points:
        r0, code = (LINE_START_R0, LINE_START_CODE) if point == points[0] else (point[2], 16)
        injections[point] = blocks.line_start(point[0], point[1], injections[point], r0=r0, code=code)

    corner = model.Channel(vdd, temp, injections[points[0]],
                           blocks.readout(vdd, temp, range_code, gain_codes=tuple(range(8)),
                                          currents=CORNER_CURRENTS))
    report_parameters(corner, range_code)
    other_mode = model.Channel(vdd, temp, corner.injection,
                               blocks.readout(vdd, temp, 1 - range_code, currents=(-1, 0, 1)))
    conditions = {(point[0], point[1]): model.Channel(
        point[0], point[1], injections[point],
        blocks.readout(point[0], point[1], range_for(point[1]), currents=(-1, 0, 1)))
        for point in points[1:]}
    samples = [blocks.injection(population.TRIM_VDD, population.TRIM_TEMP, r0=population.R0,
                                header=mismatch_header(blocks.header, seed))
               for seed in MISMATCH_SEEDS]
    return corner, other_mode, conditions, samples


def save_parameters(path, corner, other_mode, conditions, samples):
    """The block parameters of this run, for the datasheet's curves."""
    record = {"corner": model.to_dict(corner), "corner_other_mode": model.to_dict(other_mode),
              "conditions": [model.to_dict(channel) for channel in conditions.values()],
              "mismatch_samples": [dataclasses.asdict(sample) for sample in samples]}
    with open(path, "w") as handle:
        json.dump(record, handle, indent=1)


def report_slices(injection):
    injection.check_trim()
    for bit, weight in enumerate(injection.slice_weights):
        print(f"slice{bit}_units = {weight * model.TRIM_UNITS:.4f}")
    steps = injection.steps()
    print(f"step_min_code = {int(steps.argmin()) + 1}")
    print(f"step_min_units = {steps.min():.4f}")
    print(f"step_max_units = {steps.max():.4f}", flush=True)


def smallest_step(steps_by_seed):
    """The smallest step over the seeds: (units, code it steps to, seed).

    steps_by_seed maps each seed to its steps between adjacent codes, in
    units, from code 0 to 1 first.
    """
    if not steps_by_seed:
        raise TesterError("no mismatch seed gave slice steps")
    worst = None
    for seed, steps in steps_by_seed.items():
        steps = np.asarray(steps, dtype=float)
        if steps.shape != ((1 << model.TRIM_BITS) - 1,) or not np.all(np.isfinite(steps)):
            raise TesterError(f"seed {seed}: slice steps garbled: {steps!r}")
        index = int(steps.argmin())
        if worst is None or steps[index] < worst[0]:
            worst = (float(steps[index]), index + 1, seed)
    return worst


def report_slice_mismatch(samples):
    """The step to code 16 and the smallest step of each mismatch seed, then the smallest of all."""
    steps_by_seed = {}
    for seed, injection in samples.items():
        injection.check_trim()
        steps_by_seed[seed] = steps = injection.steps()
        print(f"seed{seed}_step{trim.CENTRE}_units = {steps[trim.CENTRE - 1]:.4f}")
        print(f"seed{seed}_step_min_code = {int(steps.argmin()) + 1}")
        print(f"seed{seed}_step_min_units = {steps.min():.4f}")
    units, code, seed = smallest_step(steps_by_seed)
    print(f"step_min_mismatch_code = {code}")
    print(f"step_min_mismatch_seed = {seed}")
    print(f"step_min_mismatch_units = {units:.4f}", flush=True)


def report_parameters(channel, range_code):
    injection, readout = channel.injection, channel.readout
    print(f"vbol_active_v = {injection.source_active:.5f}")
    print(f"vbol_blind_v = {injection.source_blind:.5f}")
    print(f"source_resistance_active_kohm = {injection.resistance_active / 1e3:.2f}")
    print(f"source_resistance_blind_kohm = {injection.resistance_blind / 1e3:.2f}")
    print(f"active_fraction = {injection.active_fraction:.6f}")
    print(f"blind_main = {injection.blind_main:.6f}")
    print(f"line_start_charge_fc = {injection.line_start_charge * 1e15:.2f}")
    print(f"line_start_current_na = {injection.line_start_current * 1e9:.2f}")
    print(f"trim_step_min_units = {injection.steps().min():.4f}")
    for bit, weight in enumerate(injection.slice_weights):
        print(f"slice{bit}_units = {weight * model.TRIM_UNITS:.4f}")
    for code, capacitance in sorted(readout.cint.items()):
        print(f"cint_{'low' if range_code else 'high'}_{code}_pf = {capacitance * 1e12:.4f}")
    print(f"open_loop_gain_db = {20 * np.log10(abs(readout.open_loop_gain)):.1f}")
    print(f"follower_gain = {np.polyval(np.polyder(readout.follower), readout.vc_zero):.5f}")
    print(f"follower_shift_v = {np.polyval(readout.follower, readout.vc_zero) - readout.vc_zero:.5f}")
    print(f"mid_scale_v = {readout.mid_scale:.5f}", flush=True)


if __name__ == "__main__":
    run(main, "model bench", (TesterError, model.ModelError, trim.TrimError, figures.FigureError,
                              noise.NoiseError))
