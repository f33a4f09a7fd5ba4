"""The datasheet's curves, from a model bench run and a netd run over ambient.

    python3 -m dawnreadout.plots MODEL_RUN NETD_VALUES OUT_DIR

MODEL_RUN is the folder in which the model bench wrote model.json and
population.csv; NETD_VALUES is the values.csv of the netd bench run over
ambient.
"""
import csv
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import model, trim  # noqa: E402
from .pedestal import GAIN_CODE  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 110
SPAN = 0.55                      # V, half the INL row's span


def finish(figure, axes, path, xlabel, ylabel, title, legend=True):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, alpha=0.4)
    if legend:
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def load_model(folder):
    path = os.path.join(folder, "model.json")
    if not os.path.isfile(path):
        raise model.ModelError(f"missing {path}")
    with open(path) as handle:
        record = json.load(handle)
    return model.from_dict(record["corner"]), model.from_dict(record["corner_other_mode"])


def modes(first, second):
    """The high-gain and the low-gain channel of one corner."""
    high = first if 3 in first.readout.cint and first.readout.cint[3] < second.readout.cint[3] else second
    low = second if high is first else first
    return high, low


def output_against_scene(high, low, path):
    """Both modes after the production trim of equal bolometers in high gain."""
    code, _ = trim.search(lambda trial: 1e3 * float(high.pedestal(trial, GAIN_CODE)))
    scenes = np.linspace(high.temp - 5, high.temp + 20, 26)
    figure, axes = plt.subplots(figsize=SIZE)
    for channel, label in ((high, "high gain"), (low, "low gain (range high)")):
        outputs = [1e3 * (channel.out(code, GAIN_CODE, scene) - channel.readout.mid_scale)
                   for scene in scenes]
        axes.plot(scenes, outputs, label=label)
    axes.axhspan(-500, 500, color="0.92", zorder=0, label="output window")
    finish(figure, axes, path, "scene temperature (C)", "output from mid-scale (mV)",
           f"Output against scene, {high.temp:.0f} C ambient, {high.vdd} V, code {code} (model)")


def inl_over_span(high, path):
    readout = high.readout
    capacitance = readout.cint[GAIN_CODE] * (1 + 1 / readout.open_loop_gain)
    charges = np.linspace(-0.75, 0.75, 301) * capacitance
    outputs = readout.out(charges, GAIN_CODE) - readout.mid_scale
    inside = np.abs(outputs) <= SPAN
    fit = np.polyfit(charges[inside], outputs[inside], 1)
    inl = 100 * (outputs - np.polyval(fit, charges)) / model.FULL_SCALE
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e3 * outputs, inl)
    axes.axvspan(-1e3 * SPAN, 1e3 * SPAN, color="0.92", zorder=0, label="span of the INL row")
    finish(figure, axes, path, "output from mid-scale (mV)", "INL (% of 1 V)",
           f"INL against a line fitted over the span, {high.vdd} V, {high.temp:.0f} C (model)")


def pedestal_histogram(folder, path):
    source = os.path.join(folder, "population.csv")
    if not os.path.isfile(source):
        raise model.ModelError(f"missing {source}")
    with open(source) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise model.ModelError(f"{source} holds no pairs")
    before = np.array([float(row["before_mv"]) for row in rows])
    columns = [name for name in rows[0] if name.startswith("after_") and not name.endswith("25c_mv")]
    after = np.array([[float(row[name]) for name in columns] for row in rows])
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.linspace(-350, 350, 71)
    axes.hist(before, bins=bins, alpha=0.6, label="before trim (code 16, 3.3 V, 25 C)")
    axes.hist(after.ravel(), bins=bins, alpha=0.6,
              label="after trim, at 2.7 and 3.6 V, 0 and 50 C")
    axes.axvline(-250, color="k", linewidth=0.8)
    axes.axvline(250, color="k", linewidth=0.8)
    axes.set_yscale("log")
    finish(figure, axes, path, "pedestal (mV)", "pairs",
           f"Pedestal of {len(rows)} mismatched pairs (model)")


def netd_against_ambient(values, path):
    if not os.path.isfile(values):
        raise model.ModelError(f"missing {values}")
    points = []
    with open(values) as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "netd" and "temp=" in row["where"]:
                temp = float(row["where"].split("temp=")[1].split()[0])
                points.append((temp, float(row["value"]), row["netlist"]))
    if len(points) < 2:
        raise model.ModelError(f"{values} holds fewer than two NETD points over ambient")
    points.sort()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([p[0] for p in points], [p[1] for p in points], marker="o")
    axes.axhline(100, color="k", linewidth=0.8)
    axes.set_ylim(0, 110)
    finish(figure, axes, path, "ambient (C)", "NETD (mK)",
           "NETD at 3.3 V, tt, from .noise (low gain above 35 C)", legend=False)


def main(argv):
    if len(argv) != 3:
        raise model.ModelError("usage: python3 -m dawnreadout.plots MODEL_RUN NETD_VALUES OUT_DIR")
    folder, values, out = argv
    high, low = modes(*load_model(folder))
    output_against_scene(high, low, os.path.join(out, "output_vs_scene.png"))
    inl_over_span(high, os.path.join(out, "inl.png"))
    pedestal_histogram(folder, os.path.join(out, "pedestal_histogram.png"))
    netd_against_ambient(values, os.path.join(out, "netd_vs_ambient.png"))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except model.ModelError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        sys.exit(1)
