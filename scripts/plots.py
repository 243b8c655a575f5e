# Datasheet curves
#
# Writes the datasheet's PNG curves into doc/ from the energy model's sweep and
# from the folder of one sign-off run (build/signoff/sliph by default). Run it
# through make plots, which installs matplotlib and builds the sweep image.

import csv
import glob
import os
import re
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

SWEEP_IMAGE = "build/model/sliph_sweep.vvp"
PARAMETERS = "model/typical.par"
FREQUENCY_HZ = 224.0
LEVEL_RATIO = 1.12


def fail(message):
    print(f"plots: error: {message}", file=sys.stderr)
    sys.exit(1)


# Read one table of the sweep's output
def sweep_table(text, title):
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith(title))
    except StopIteration:
        fail(f"the sweep printed no table '{title}'")
    header = lines[start + 1].split()
    if header[:3] != ["level", "/", "Hz"]:
        fail(f"unexpected sweep header: {lines[start + 1]}")
    frequencies = [float(value) for value in header[3:]]
    table = {}
    for line in lines[start + 2:]:
        fields = line.split()
        if not fields:
            break
        # A trailing - marks a point that never converts and * one that skips conversions
        try:
            values = [float(fields[0])] + [float(value.rstrip("-*")) for value in fields[1:]]
        except ValueError:
            fail(f"unparsed sweep line: {line}")
        if len(values) != len(frequencies) + 1:
            fail(f"sweep line with {len(values)} fields: {line}")
        table[values[0]] = values[1:]
    if not table:
        fail(f"table '{title}' is empty")
    return frequencies, table


# Read one row's value at one corner from the run's values.csv
def row_value(run, row, where):
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        fail(f"{path} is missing")
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row and record["where"] == where:
                return float(record["value"])
    fail(f"{path} has no row {row} at {where}")


# Read every mismatch sample's trimmed and untrimmed ZCD error
def trim_samples(run):
    samples = []
    pattern = os.path.join(run, "spec", "trim", "tt_sample_*", "command.log")
    for path in sorted(glob.glob(pattern), key=lambda p: int(re.search(r"sample_(\d+)", p).group(1))):
        with open(path) as handle:
            text = handle.read()
        figures = {}
        for name in ("zcd_error_pct", "zcd_untrimmed_pct"):
            match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
            if not match:
                fail(f"{path} prints no {name}")
            figures[name] = float(match.group(1))
        samples.append(figures)
    if len(samples) == 0:
        fail(f"no trim samples under {pattern}")
    return samples


# Read a wrdata table written with wr_singlescale and wr_vecnames
def wrdata(path, names):
    if not os.path.exists(path):
        fail(f"{path} is missing")
    columns = {name: [] for name in names}
    times = []
    with open(path) as handle:
        header = handle.readline().split()
        if header[0] != "time" or header[1:] != names:
            fail(f"{path} holds {header}, not time and {names}")
        for line in handle:
            fields = line.split()
            if len(fields) != len(names) + 1:
                fail(f"{path}: unparsed line {line.strip()}")
            times.append(float(fields[0]))
            for name, field in zip(names, fields[1:]):
                columns[name].append(float(field))
    return times, columns


# Read a measured time from a bench log
def measured(path, name):
    if not os.path.exists(path):
        fail(f"{path} is missing")
    with open(path) as handle:
        match = re.search(rf"^{name}\s+=\s+(\S+)", handle.read(), re.MULTILINE)
    if not match:
        fail(f"{path} measures no {name}")
    return float(match.group(1))


def window(times, columns, start, end):
    keep = [i for i, t in enumerate(times) if start <= t <= end]
    if len(keep) < 10:
        fail(f"only {len(keep)} points from {start} to {end} s")
    return [times[i] for i in keep], {name: [values[i] for i in keep] for name, values in columns.items()}


def flip_plot(run, path):
    folder = os.path.join(run, "spec", "flip", "tt_vflip_3.3")
    names = ["v(p)", "v(n)", "v(lxf)", "i(vlf)"]
    times, columns = wrdata(os.path.join(folder, "flip.dat"), names)
    start = measured(os.path.join(folder, "run.log"), "t_start")
    end = measured(os.path.join(folder, "run.log"), "t_end")
    times, columns = window(times, columns, start - 0.5e-6, end + 1.0e-6)
    micro = [(t - start) * 1e6 for t in times]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    for name, label in (("v(p)", "P"), ("v(n)", "N"), ("v(lxf)", "LXF")):
        upper.plot(micro, columns[name], label=label)
    upper.set_ylabel("V")
    upper.set_title("P_FLIP at tt (flip bench, vflip 3.3)")
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.plot(micro, [value * 1e3 for value in columns["i(vlf)"]], color="k")
    lower.set_ylabel("LF current (mA)")
    lower.set_xlabel("time from flip start (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def convert_plot(run, path):
    folder = os.path.join(run, "spec", "convert", "tt")
    names = ["v(p)", "v(n)", "v(bat_cell)", "i(vbat)", "i(vvdd)", "i(vcp)", "i(vlb)", "vsg_high", "vgs_low"]
    times, columns = wrdata(os.path.join(folder, "convert.dat"), names)
    with open(os.path.join(folder, "convert_window.txt")) as handle:
        fields = handle.read().split()
    if len(fields) != 3 or fields[0] != "convert_window":
        fail(f"{folder}/convert_window.txt is garbled")
    start, end = float(fields[1]), float(fields[2])
    times, columns = window(times, columns, start - 0.2e-6, end + 0.2e-6)
    micro = [(t - start) * 1e6 for t in times]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.6), dpi=100, sharex=True)
    upper.plot(micro, columns["v(p)"], label="P")
    upper.plot(micro, columns["v(bat_cell)"], label="battery")
    upper.set_ylabel("V")
    upper.set_title("P_CONVERT at tt (convert bench)")
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.plot(micro, [value * 1e3 for value in columns["i(vlb)"]], color="k")
    lower.set_ylabel("LB current (mA)")
    lower.set_xlabel("time from convert start (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def energy_plot(frequencies, table, power_tt, path):
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    levels = sorted(table)
    for column, frequency in enumerate(frequencies):
        axes.plot(levels, [table[level][column] for level in levels], marker=".", label=f"{frequency:.0f} Hz")
    axes.plot([LEVEL_RATIO], [power_tt / FREQUENCY_HZ * 1e3], "k*", markersize=11,
              label="transistors, tt, 224 Hz")
    axes.set_xlabel("conversion level (of VBAT)")
    axes.set_ylabel("net energy per cycle (nJ)")
    axes.set_title("Energy per vibration cycle, model at typical parameters")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def zcd_plot(samples, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    numbers = list(range(1, len(samples) + 1))
    axes.plot(numbers, [s["zcd_untrimmed_pct"] for s in samples], "o", fillstyle="none",
              label="untrimmed (PHASE 6, TRIM 8/8)")
    axes.plot(numbers, [s["zcd_error_pct"] for s in samples], "s", label="after trim")
    axes.axhline(10.0, color="r", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("worst edge error (% of half period)")
    axes.set_title("ZCD timing error over mismatch, extracted, tt")
    axes.set_xticks(numbers)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/sliph"
    if not os.path.isdir(run):
        fail(f"{run} is not a sign-off run folder")
    print(f"plots: reading the sign-off run in {run}")

    # Run the model's sweep
    if not os.path.exists(SWEEP_IMAGE):
        fail(f"{SWEEP_IMAGE} is missing, run make model-sweep")
    result = subprocess.run(["vvp", "-n", SWEEP_IMAGE, f"+params={PARAMETERS}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        fail(f"the sweep failed: {result.stderr.strip()}")
    frequencies, energy = sweep_table(result.stdout, "Net energy into the battery per vibration cycle")

    # Write the curves
    energy_plot(frequencies, energy, row_value(run, "power", "tt"), "doc/datasheet_energy.png")
    print("plots: wrote doc/datasheet_energy.png")
    samples = trim_samples(run)
    zcd_plot(samples, "doc/datasheet_zcd_error.png")
    print(f"plots: wrote doc/datasheet_zcd_error.png from {len(samples)} samples")
    flip_plot(run, "doc/datasheet_flip.png")
    print("plots: wrote doc/datasheet_flip.png")
    convert_plot(run, "doc/datasheet_convert.png")
    print("plots: wrote doc/datasheet_convert.png")


if __name__ == "__main__":
    main()
