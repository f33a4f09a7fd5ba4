import os

from . import figures
from .command import run

EDGES = ("out_rise", "out_fall", "out_b_fall", "out_b_rise")


def crossings(times, values, level):
    """Each crossing of level as (time, +1 rising or -1 falling), interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after or before >= 0 > after:
            start, step = times[index - 1], times[index] - times[index - 1]
            found.append((start + step * before / (before - after), 1 if after > before else -1))
    return found


def edges(name, found, directions):
    """The times of found, which must be exactly the edges in directions."""
    def words(sequence):
        return " then ".join("rise" if direction > 0 else "fall" for direction in sequence) or "nothing"
    seen = [direction for _, direction in found]
    if seen != list(directions):
        raise figures.FigureError(f"{name} should {words(directions)}, and it does {words(seen)}")
    return [time for time, _ in found]


def evaluate(log_text, rows):
    """The four delays in seconds, each from in's 50 % point to an output's."""
    found = figures.read(log_text, ["start_ok", "vdd_v", "vlogic_v"])
    if found["start_ok"] != 1:
        raise figures.FigureError("the operating point is not the start the bench set")
    supply, logic = found["vdd_v"], found["vlogic_v"]
    if not 0.5 < logic < supply:
        raise figures.FigureError(f"implausible supplies: vdd {supply} V, vlogic {logic} V")

    times = [row[0] for row in rows]
    signals = {name: [row[column] for row in rows] for column, name in enumerate(("in", "out", "out_b"), 1)}
    first = {name: values[0] for name, values in signals.items()}
    if first["in"] > 0.1 * logic or first["out"] > 0.1 * supply or first["out_b"] < 0.9 * supply:
        raise figures.FigureError("the transient does not start with in and out low and out_b high: "
                                  + ", ".join(f"{name} {value:.3f} V" for name, value in first.items()))

    rise, fall = edges("in", crossings(times, signals["in"], logic / 2), (1, -1))
    out_rise, out_fall = edges("out", crossings(times, signals["out"], supply / 2), (1, -1))
    out_b_fall, out_b_rise = edges("out_b", crossings(times, signals["out_b"], supply / 2), (-1, 1))
    if not (rise < out_rise < fall < out_fall and rise < out_b_fall < fall < out_b_rise):
        raise figures.FigureError("an output edge does not follow its input edge")
    return {"out_rise": out_rise - rise, "out_fall": out_fall - fall,
            "out_b_fall": out_b_fall - rise, "out_b_rise": out_b_rise - fall}


def worst(delays):
    name = max(EDGES, key=lambda edge: delays[edge])
    return name, delays[name]


def main():
    directory, log_text = figures.run_log()
    delays = evaluate(log_text, figures.read_table(os.path.join(directory, "shifter.txt"), 4))

    for edge in EDGES:
        print(f"{edge}_ns = {1e9 * delays[edge]:.4f}")
    print(f"delay_ns = {1e9 * worst(delays)[1]:.4f}")


if __name__ == "__main__":
    run(main, "shifter bench", (figures.FigureError,))
