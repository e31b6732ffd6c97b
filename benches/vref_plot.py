# Plot of the trimmed Vref(T) at each corner, from the trimmed.txt that the tc bench leaves in each run folder

import argparse
import math
import os
import re
import sys

CORNERS = ["tt", "slow_cold", "fast_hot"]
FIGURES = ["code_r2", "code_r4", "tc_ppm"]


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a number")
    return value


def read_trimmed(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path} is missing")
    with open(path) as handle:
        lines = handle.read().splitlines()
    rows = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not rows:
        raise PlotError(f"{path} is empty")
    if rows[0][1] != ["temp", "vref"]:
        raise PlotError(f"{path}: the first line must be 'temp vref'")
    temps = []
    values = []
    for line_number, fields in rows[1:]:
        where = f"{path} line {line_number}"
        if len(fields) != 2:
            raise PlotError(f"{where}: {len(fields)} values, expected 2")
        temp = number(fields[0], where)
        if temps and temp <= temps[-1]:
            raise PlotError(f"{where}: temperature {temp} does not rise")
        temps.append(temp)
        values.append(number(fields[1], where))
    if len(temps) < 2:
        raise PlotError(f"{path}: {len(temps)} rows, fewer than 2")
    step = temps[1] - temps[0]
    for index in range(2, len(temps)):
        if abs(temps[index] - temps[index - 1] - step) > 1e-6 * step:
            raise PlotError(f"{path}: the temperature step changes at {temps[index - 1]} C, so a row is missing")
    return temps, values


# code_r2, code_r4 and tc_ppm as the bench printed them, each at most once
def read_figures(path):
    if not os.path.isfile(path):
        return {}
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match and match.group(1) in FIGURES:
                found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name, values in found.items():
        if len(values) != 1:
            raise PlotError(f"{path}: {name} is printed {len(values)} times")
        figures[name] = number(values[0], f"{path} {name}")
    return figures


# tt=529,678,0.655 on the command line
def parse_given(items):
    given = {}
    for item in items:
        match = re.fullmatch(r"(\w+)=([^,]+),([^,]+),([^,]+)", item)
        if not match:
            raise PlotError(f"--figures '{item}' must be CORNER=CODE_R2,CODE_R4,TC")
        where = f"--figures {item}"
        given[match.group(1)] = {name: number(text, where)
                                 for name, text in zip(FIGURES, match.groups()[1:])}
    return given


def label(corner, figures):
    if not figures:
        return corner
    parts = [corner]
    if "code_r2" in figures and "code_r4" in figures:
        parts.append(f"R2 {figures['code_r2']:.0f}, R4 {figures['code_r4']:.0f}")
    if "tc_ppm" in figures:
        parts.append(f"{figures['tc_ppm']:.2f} ppm/C")
    return ", ".join(parts)


def plot(curves, out):
    try:
        import matplotlib
    except ImportError:
        raise PlotError("matplotlib is missing (python3 -m pip install matplotlib)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import to_rgba
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for (corner, text, temps, values), color in zip(curves, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        millivolts = [1e3 * value for value in values]
        axes.plot(temps, millivolts, color=color, linewidth=1.5, label=text)
        low = min(millivolts)
        axes.add_patch(Rectangle((temps[0], low), temps[-1] - temps[0], max(millivolts) - low,
                                 facecolor=to_rgba(color, 0.12), edgecolor=color, linestyle="--", linewidth=0.8))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.set_title("Trimmed Vref and box of each corner")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="best", fontsize=9)
    figure.tight_layout()
    folder = os.path.dirname(out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Plot the trimmed Vref(T) of the tc bench's corners.")
    parser.add_argument("--folder", default="build/signoff/bandgap/spec/tc",
                        help="the tc bench's folder, with one run folder for each corner")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--figures", action="append", default=[], metavar="CORNER=CODE_R2,CODE_R4,TC",
                        help="legend figures of a corner, in place of those in its command.log")
    parser.add_argument("--out", default="doc/vref_trimmed.png")
    args = parser.parse_args()

    try:
        given = parse_given(args.figures)
        corners = [corner for corner in args.corners.split(",") if corner]
        if not corners:
            raise PlotError("no corner given")
        for corner in given:
            if corner not in corners:
                raise PlotError(f"--figures names {corner}, which is not among the corners {', '.join(corners)}")
        curves = []
        for corner in corners:
            run = os.path.join(args.folder, corner)
            temps, values = read_trimmed(os.path.join(run, "trimmed.txt"))
            figures = given.get(corner) or read_figures(os.path.join(run, "command.log"))
            curves.append((corner, label(corner, figures), temps, values))
        plot(curves, args.out)
    except (PlotError, OSError) as error:
        print(f"vref_plot: {error}", file=sys.stderr)
        return 1
    print(f"vref_plot: {args.out} from {', '.join(corners)} in {args.folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
