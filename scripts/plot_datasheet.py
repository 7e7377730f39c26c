import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from linearity import check_sweep, linearity, read_sweep, transitions  # noqa: E402
from tap_linearity import tap_figures  # noqa: E402
from tdc_records import read_records  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_n20C_1v71", "ff_105C_1v89"]
COLOURS = {"tt_027C_1v80": "tab:blue", "ss_n20C_1v71": "tab:orange", "ff_105C_1v89": "tab:red"}
SIZE = (6.4, 3.6)


def runs(spec, bench, corner):
    """Run folders of one bench at one corner, samples included, in name order."""
    found = sorted(path for path in (spec / bench).glob(f"{corner}*") if path.is_dir())
    if not found:
        raise SystemExit(f"error: no run of {bench} at {corner} under {spec}")
    return found


def sweep_levels(folder):
    points = read_sweep(folder / "sweep.txt")
    step = check_sweep(points)
    return points, linearity(transitions(points, step), step)


# TRANSFER CURVE
def plot_transfer(spec, output):
    figure, axes = plt.subplots(figsize=SIZE)
    folder = runs(spec, "model", CORNERS[0])[0]
    points, _ = sweep_levels(folder)
    axes.step([p[0] / 1000 for p in points], [p[1] for p in points], where="mid", color="tab:blue",
              linewidth=1, label=f"model, run {folder.name}")
    for corner in CORNERS:
        labels = read_records(runs(spec, "transfer", corner)[0] / "run.log")
        measured = [(entry.conversion.interval_ps, entry.logic[0]) for entry in labels.values()
                    if entry.conversion and entry.logic]
        axes.plot([m[0] / 1000 for m in measured], [m[1] for m in measured], "o", color=COLOURS[corner],
                  markersize=4, label=f"transistors under the control logic, {corner}")
    axes.set_xlabel("interval (ns)")
    axes.set_ylabel("code")
    axes.set_xlim(-0.2, 2.0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


# INL AND DNL
def plot_linearity(spec, output):
    figure, (inl_axes, dnl_axes) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for corner in CORNERS:
        for number, folder in enumerate(runs(spec, "model", corner)):
            _, (_, inl, dnl) = sweep_levels(folder)
            label = corner if number == 0 else None
            inl_axes.plot(range(1, len(inl) + 1), inl, color=COLOURS[corner], linewidth=0.8, label=label)
            dnl_axes.plot(range(1, len(dnl) + 1), dnl, color=COLOURS[corner], linewidth=0.8)
    for axes, name, limit in ((inl_axes, "INL (LSB)", 1.5), (dnl_axes, "DNL (LSB)", 0.5)):
        axes.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axes.axhline(-limit, color="grey", linestyle="--", linewidth=0.8)
        axes.set_ylabel(name)
        axes.grid(alpha=0.3)
    dnl_axes.set_xlabel("code")
    inl_axes.legend(fontsize=7, title="model, every mismatch sample", title_fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


# LSB OVER CORNERS AND TEMPERATURE
def tempco_lsbs(spec):
    text = (runs(spec, "tempco", CORNERS[0])[0] / "command.log").read_text()
    found = re.findall(r"(?m)^lsb_(m?\d+)c_ps = (\S+)$", text)
    if len(found) != 3:
        raise SystemExit("error: the tempco log does not hold three LSBs")
    return sorted((-int(name[1:]) if name.startswith("m") else int(name), float(value)) for name, value in found)


def plot_lsb(spec, output):
    figure, (corner_axes, temperature_axes) = plt.subplots(1, 2, figsize=SIZE)
    values = []
    for corner in CORNERS:
        taps = read_records(runs(spec, "transfer", corner)[0] / "run.log")
        values.append(tap_figures(next(entry.taps for entry in taps.values() if entry.taps))["lsb_ps"])
    corner_axes.bar(range(3), values, color=[COLOURS[c] for c in CORNERS])
    corner_axes.set_xticks(range(3), [c.split("_")[0] for c in CORNERS])
    corner_axes.set_title("extracted, trim code 4", fontsize=8)
    temperatures = tempco_lsbs(spec)
    temperature_axes.plot([t for t, _ in temperatures], [v for _, v in temperatures], "o-", color="tab:blue")
    temperature_axes.set_xlabel("temperature (C)")
    temperature_axes.set_title("schematic, tt, trim code 4", fontsize=8)
    for axes in (corner_axes, temperature_axes):
        axes.axhline(16, color="grey", linestyle="--", linewidth=0.8)
        axes.axhline(35, color="grey", linestyle="--", linewidth=0.8)
        axes.set_ylim(0, 40)
        axes.grid(alpha=0.3)
    corner_axes.set_ylabel("LSB (ps)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


# DROOP RESPONSE
def droop_shifts(spec, bench, corner, cases):
    text = (runs(spec, bench, corner)[0] / "post.log").read_text()
    shifts = dict(re.findall(r"(?m)^(\w+) code \d+ shift (\S+) LSB$", text))
    if set(cases) - set(shifts):
        raise SystemExit(f"error: the {bench} post log at {corner} lacks a case")
    return [float(shifts[case]) for case in cases]


def plot_droop(spec, output):
    figure, axes = plt.subplots(figsize=SIZE)
    labels = ["droop before\nstart", "droop between\nedges", "droop at\ncatch-up", "settled low\nsupply",
              "recovery at\nlaunch", "recovery\n+1 ns", "recovery\n+2 ns", "recovery\n+3 ns"]
    for offset, corner in enumerate(CORNERS):
        shifts = droop_shifts(spec, "droop", corner, ["before", "between", "catchup"])
        shifts += droop_shifts(spec, "droop_lasting", corner, ["lasting", "recovery"])
        shifts += droop_shifts(spec, "droop_recovery", corner, ["recovery_1ns", "recovery_2ns", "recovery_3ns"])
        axes.bar([index + 0.27 * (offset - 1) for index in range(len(labels))], shifts, width=0.27,
                 color=COLOURS[corner], label=corner)
    axes.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xticks(range(len(labels)), labels, fontsize=8)
    axes.set_ylabel("mid-scale shift (LSB)")
    axes.grid(alpha=0.3, axis="y")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from one sign-off run")
    parser.add_argument("spec", type=Path, help="the run's spec folder, build/signoff/selkie_vernier/spec")
    parser.add_argument("output", type=Path, help="folder for the PNG files")
    options = parser.parse_args()
    plot_transfer(options.spec, options.output / "datasheet_transfer.png")
    plot_linearity(options.spec, options.output / "datasheet_linearity.png")
    plot_lsb(options.spec, options.output / "datasheet_lsb.png")
    plot_droop(options.spec, options.output / "datasheet_droop.png")


if __name__ == "__main__":
    main()
