#!/usr/bin/env python3
"""Datasheet plots of WHELO, drawn from the runs that make datasheet-plots leaves in its folder."""
import csv
import io
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np
from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
RECORD = ROOT / "runs" / "datasheet_plots.md"

DCO_RUNS = {"tt": "dco_tt", "ss_cold": "dco_ss_cold", "ff_hot": "dco_ff_hot"}
IQ_RUN = "iq_tt"
IQ_SAMPLES = 20
LO_RUN = "lo_ss_cold"
LO_CORNER = "ss_cold"

# the lo bench's late window, read from the bench itself, and measure::wake's settings
LO_BENCH = Path(__file__).parent.parent / "bench" / "lo.tcl"
_late = re.search(r"(?m)^set lateFrom (\S+)$", LO_BENCH.read_text())
if not _late:
    sys.exit(f"plots.py: {LO_BENCH} sets no lateFrom")
LATE_FROM = float(_late[1])
HYSTERESIS = 0.1
TOLERANCE = 0.01
LATE_CYCLES = 50

TARGET_MHZ = 1000.0
COLOURS = {"ss_cold": "tab:blue", "tt": "black", "ff_hot": "tab:red"}
OUTPUTS = ["doc/frequency_code.png", "doc/frequency_code.txt", "doc/iq_histogram.png", "doc/iq_histogram.txt",
           "doc/wake_ss_cold.png", "doc/wake_ss_cold.txt", "runs/datasheet_plots.md"]

plt.switch_backend("Agg")
plt.rcParams.update({"font.size": 10, "axes.titlesize": 10, "axes.labelsize": 10, "xtick.labelsize": 10,
                     "ytick.labelsize": 10, "legend.fontsize": 10, "figure.dpi": 100, "savefig.dpi": 100})


class PlotError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


def read_text(path):
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    if not text.strip():
        raise PlotError(f"{path} is empty")
    return text


def only_folder(path):
    folders = sorted(entry for entry in path.glob("*") if entry.is_dir()) if path.is_dir() else []
    if len(folders) != 1:
        raise PlotError(f"{path} holds {len(folders)} run folders, not one")
    return folders[0]


def show(path):
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# signoff sim's printout
class Simulation:
    """One signoff sim of the make target: its command, exit status, seconds and printout."""

    def __init__(self, plots, name, bench):
        self.name, self.bench, self.out = name, bench, plots / name
        self.command = read_text(plots / f"{name}.command").strip()
        status = read_text(plots / f"{name}.status").split()
        if len(status) != 2:
            raise PlotError(f"{name}.status holds '{' '.join(status)}', not the exit status and seconds")
        self.exit, self.seconds = int(number(status[0], f"{name}.status")), number(status[1], f"{name}.status")
        self.printout = read_text(plots / f"{name}.out")
        lines = self.printout.splitlines()

        summaries = [match[1] for line in lines if (match := re.match(rf"{bench} [^:]*: (.*)$", line))]
        if not summaries:
            raise PlotError(f"{name}: signoff sim printed no summary of bench {bench} (exit {self.exit}); "
                            f"see {show(plots / name)}.out")
        self.figures = {}
        for summary in summaries:
            if not re.match(r"\w+=", summary):
                raise PlotError(f"{name}: a run of {bench} failed: {summary}")
            for word in summary.split(", "):
                key, _, value = word.partition("=")
                self.figures[key] = value

        self.rows = [(match[1], match[2]) for line in lines if (match := re.match(r"row (\S+), ([^:]+):", line))]
        self.unmet = [(row, status) for row, status in self.rows if not status.startswith("met")]
        plain = [match[1] for line in lines if (match := re.match(r"Not a sign-off\. Schematic of (.*); runs in ", line))]
        if len(plain) != 1 or "whelo_core" in plain[0].split(", "):
            raise PlotError(f"{name}: signoff sim does not say that whelo_core came from its layout")
        self.netlists = f"whelo_core extracted from its layout (capacitance only), schematics of {plain[0]}"
        if self.exit not in (0, 1) or self.exit == 1 and not self.unmet:
            raise PlotError(f"{name}: signoff sim exited {self.exit}, and no row explains it; see {show(plots / name)}.out")

    def figure(self, key):
        if key not in self.figures:
            raise PlotError(f"{self.name}: bench {self.bench} printed no {key}")
        return number(self.figures[key], f"{self.name} figure {key}")

    def check(self, key, value):
        printed = self.figure(key)
        if abs(printed - value) > 1e-4 * max(abs(value), 1e-12):
            raise PlotError(f"{self.name}: {key} is {printed:g} in signoff's printout, but {value:g} from the run's files")


def save(figure, name):
    """PNG in a palette of 256 colours, which keeps the LO edges of the wake-up diagram under 100 kB."""
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=256).save(DOC / name, optimize=True)


def corners():
    limits = tomllib.loads((ROOT / "signoff" / "whelo.limits.toml").read_text())
    return {corner["name"]: f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C" for corner in limits["corner"]}


def pending_rows():
    rows = set()
    for line in read_text(ROOT / "signoff" / "pending").splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith("whelo:spec:"):
            rows.add(key.removeprefix("whelo:spec:"))
    return rows


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.rstrip("\n")


def tree(commit, changes):
    return f"commit {commit}, a clean tree" if not changes else f"commit {commit}, with changes not committed ({', '.join(changes)})"


# LO frequency against code
def read_codes(path):
    rows = list(csv.reader(read_text(path).splitlines()))
    header = [word.strip() for word in rows[0]]
    if header == ["code", "mhz"]:
        width = 2
    elif header == ["code", "transistor_mhz", "model_mhz"]:
        width = 3
    else:
        raise PlotError(f"{path}: header {','.join(header)} is neither code,mhz nor code,transistor_mhz,model_mhz")
    if len(rows) != 129:
        raise PlotError(f"{path} holds {len(rows) - 1} codes, not 128")
    table = []
    for index, row in enumerate(rows[1:]):
        if len(row) != width:
            raise PlotError(f"{path} line {index + 2} has {len(row)} fields, not {width}")
        if row[0].strip() != str(index):
            raise PlotError(f"{path} line {index + 2} is code {row[0]}, not {index}")
        table.append([number(field, f"{path} line {index + 2}") for field in row[1:]])
    table = np.array(table)
    return table[:, 0], table[:, 1] if width == 3 else None


def frequency_code(plots, names):
    lines, table, runs = {}, [], []
    figure, axes = plt.subplots(figsize=(8, 5))
    for corner, run in DCO_RUNS.items():
        simulation = Simulation(plots, run, "dco")
        folder = only_folder(simulation.out / "spec" / "dco")
        transistor, model = read_codes(folder / "dco_codes.csv")
        simulation.check("f_code0_mhz", transistor[0])
        simulation.check("f_code127_mhz", transistor[-1])
        runs.append((simulation, folder))

        codes = np.arange(128)
        axes.plot(codes, transistor, color=COLOURS[corner], label=f"{corner}, transistors")
        if model is not None:
            axes.plot(codes, model, color=COLOURS[corner], linestyle="--", label=f"{corner}, model")
        steps = np.abs(np.diff(transistor))
        nearest = int(np.argmin(np.abs(transistor - TARGET_MHZ)))
        lines[corner] = (f"{corner} ({names[corner]}): {transistor[0]:.1f} MHz at code 0, {transistor[-1]:.1f} MHz at "
                         f"code 127, largest step {steps.max():.1f} MHz (code {int(steps.argmax())} to "
                         f"{int(steps.argmax()) + 1}), code {nearest} nearest to 1.00 GHz at {transistor[nearest]:.1f} MHz")
        if model is not None:
            error = np.max(np.abs(model - transistor) / transistor) * 100
            lines[corner] += f", model within {error:.2f}% of the transistors"
        table.append((corner, names[corner], transistor[0], transistor[-1], steps.max(), int(steps.argmax()), nearest,
                      transistor[nearest]))

    axes.axhline(TARGET_MHZ, color="tab:green", linewidth=1.0, linestyle="-.", label="1.00 GHz")
    axes.set_xlim(0, 127)
    axes.set_xlabel("CODE")
    axes.set_ylabel("LO frequency (MHz)")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper left")
    save(figure, "frequency_code.png")
    return runs, lines, table


# I/Q phase error over the mismatch run
def logged_figure(folder, key):
    logs = [folder / name for name in ("post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise PlotError(f"{folder} has neither post.log nor command.log")
    found = re.findall(rf"(?m)^{key} = (\S+)$", read_text(logs[0]))
    if len(found) != 1:
        raise PlotError(f"{logs[0]} prints {key} {len(found)} times, not once")
    return number(found[0], f"{logs[0]} {key}")


def signoff_value(folder, row):
    with open(folder / "spec" / "values.csv", newline="") as stream:
        found = [line for line in csv.DictReader(stream) if line["row"] == row]
    if len(found) != 1:
        raise PlotError(f"{folder}/spec/values.csv holds {len(found)} values of {row}, not one")
    if f"of {IQ_SAMPLES} samples" not in found[0]["where"]:
        raise PlotError(f"{folder}/spec/values.csv gives {row} {found[0]['where']}, not of {IQ_SAMPLES} samples")
    return number(found[0]["value"], f"values.csv {row}")


def iq_histogram(plots):
    simulation = Simulation(plots, IQ_RUN, "iq")
    base = simulation.out / "spec" / "iq"
    folders = sorted(base.glob("tt_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    numbers = [int(folder.name.rpartition("_")[2]) for folder in folders]
    if numbers != list(range(1, IQ_SAMPLES + 1)):
        raise PlotError(f"{base} holds samples {numbers}, not 1 to {IQ_SAMPLES}")
    errors = np.array([logged_figure(folder, "phase_error_deg") for folder in folders])
    seeds = []
    for folder in folders:
        seed = re.findall(r"(?m)^\.option seed=(\d+)", read_text(folder / "run.sp"))
        if len(seed) != 1:
            raise PlotError(f"{folder}/run.sp sets no single seed")
        seeds.append(int(seed[0]))
    codes = re.findall(r"(?m)^\.param code=(\d+)\s*$", read_text(folders[0] / "run.sp"))
    if not codes:
        raise PlotError(f"{folders[0]}/run.sp sets no code")

    mean, sigma = errors.mean(), errors.std(ddof=1)
    for row, value in (("iq_mean", mean), ("iq_sigma", sigma)):
        if abs(signoff_value(simulation.out, row) - value) > 1e-4:
            raise PlotError(f"{row} is {signoff_value(simulation.out, row):g} in signoff's values, but {value:g} "
                            "from the samples' logs")

    figure, axes = plt.subplots(figsize=(8, 5))
    low = math.floor(min(errors.min(), mean - 3 * sigma) * 4) / 4 - 0.25
    high = math.ceil(max(errors.max(), mean + 3 * sigma) * 4) / 4 + 0.25
    axes.hist(errors, bins=np.arange(math.floor(errors.min() * 4) / 4, errors.max() + 0.25, 0.25),
              color="tab:gray", edgecolor="black", linewidth=0.6, label=f"{IQ_SAMPLES} mismatch samples")
    axes.axvline(mean, color="black", linewidth=1.2, label=f"mean {mean:.2f} deg")
    axes.axvline(mean - 3 * sigma, color="tab:red", linestyle="--", linewidth=1.2,
                 label=f"mean - 3 sigma {mean - 3 * sigma:.2f} deg")
    axes.axvline(mean + 3 * sigma, color="tab:red", linestyle="-.", linewidth=1.2,
                 label=f"mean + 3 sigma {mean + 3 * sigma:.2f} deg")
    axes.set_xlim(low, high)
    axes.set_ylim(0, axes.get_ylim()[1] + 2)
    axes.yaxis.get_major_locator().set_params(integer=True)
    axes.set_xlabel("I/Q phase error (deg)")
    axes.set_ylabel("samples")
    axes.grid(True, linewidth=0.4)
    axes.legend(loc="upper right")
    save(figure, "iq_histogram.png")
    return simulation, base, errors, seeds, int(codes[-1]), mean, sigma


# wake-up timing at ss_cold
def spice_number(text, where):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise PlotError(f"{where}: '{text}' is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}[match[2]]
    return number(match[1], where) * scale


def read_wave(path, stop):
    lines = read_text(path).splitlines()
    names = lines[0].split()
    if len(names) < 2 or names[0].lower() != "time":
        raise PlotError(f"{path} has no header of vector names")
    rows = []
    for index, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path} row {index + 2} has {len(fields)} fields, not {len(names)}")
        rows.append([number(field, f"{path} row {index + 2}") for field in fields])
    data = np.array(rows)
    if len(data) < 2 or np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path} has too few rows, or time goes back")
    if data[-1, 0] < stop * (1 - 1e-6):
        raise PlotError(f"{path} stops at {data[-1, 0]:g} s, before the run's end at {stop:g} s")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def column(wave, name, path):
    if name not in wave:
        raise PlotError(f"{path} has no vector {name}")
    return wave[name]


def crossings(time, values, level=0.0):
    """The measure package's edges: a level crossing that a swing past level +- the hysteresis confirms."""
    edges, state, pending, last = [], 0, None, None
    for t, v in zip(time, values):
        if last is not None and ((last[1] - level) * (v - level) < 0 or v == level):
            pending = t if v == last[1] else last[0] + (level - last[1]) * (t - last[0]) / (v - last[1])
        if v > level + HYSTERESIS:
            if state == -1 and pending is not None:
                edges.append((pending, 1))
            state, pending = 1, None
        elif v < level - HYSTERESIS:
            if state == 1 and pending is not None:
                edges.append((pending, -1))
            state, pending = -1, None
        last = (t, v)
    return edges


def wake_timing(time, pd, difference):
    """PD release, rising edges after it, settled frequency and wake-up time, as measure::wake takes them."""
    if pd.max() - pd.min() < 0.5:
        raise PlotError("PD never switches")
    falls = [t for t, direction in crossings(time, pd, (pd.max() + pd.min()) / 2) if direction == -1]
    if not falls:
        raise PlotError("PD is never released")
    release = falls[0]
    edges = crossings(time, difference)
    if any(t < release for t, _ in edges):
        raise PlotError("LOIP - LOIN crosses while PD is high")
    rising = np.array([t for t, direction in edges if direction == 1])
    late = rising[rising >= LATE_FROM]
    if len(late) < LATE_CYCLES + 1:
        raise PlotError(f"the late window holds {max(len(late) - 1, 0)} cycles, fewer than {LATE_CYCLES}")
    settled = (len(late) - 1) / (late[-1] - late[0])
    cycles = 1 / np.diff(rising)
    wake_end = rising[0]
    for end, cycle in zip(rising[1:], cycles):
        if abs(cycle - settled) > TOLERANCE * settled and end > wake_end:
            wake_end = end
    return release, rising, cycles, settled, wake_end - release


def wake_diagram(plots):
    simulation = Simulation(plots, LO_RUN, "lo")
    folder = only_folder(simulation.out / "spec" / "lo")
    deck = read_text(folder / "final.sp")
    stop = re.findall(r"(?m)^tran\s+\S+\s+(\S+)", deck)
    if len(stop) != 1:
        raise PlotError(f"{folder}/final.sp has no single tran line")
    path = folder / "final.dat"
    wave = read_wave(path, spice_number(stop[0], f"{folder}/final.sp"))
    time = column(wave, "time", path)
    pd = column(wave, "v(xb.pd)", path)
    loip, loin = column(wave, "v(loip)", path), column(wave, "v(loin)", path)
    release, rising, cycles, settled, wake = wake_timing(time, pd, loip - loin)
    simulation.check("wake_ns", wake * 1e9)
    simulation.check("lo_mhz", settled / 1e6)

    nanoseconds = time * 1e9
    wake_at = (release + wake) * 1e9
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(8, 5),
                                                 gridspec_kw={"height_ratios": [1, 1.6, 1.6]})
    top.plot(nanoseconds, pd, color="black")
    top.set_ylabel("PD (V)")
    middle.plot(nanoseconds, loip, color="tab:blue", linewidth=0.6, label="LOIP")
    middle.plot(nanoseconds, loin, color="tab:orange", linewidth=0.6, label="LOIN")
    middle.set_ylabel("LO (V)")
    band = (settled * (1 - TOLERANCE) / 1e6, settled * (1 + TOLERANCE) / 1e6)
    bottom.axhspan(*band, color="tab:green", alpha=0.25, linewidth=0,
                   label=f"settled {settled / 1e6:.1f} MHz ± 1%")
    bottom.plot(rising[1:] * 1e9, cycles / 1e6, color="black", marker=".", markersize=3, linewidth=0.6,
                label="each cycle")
    bottom.set_ylabel("f (MHz)")
    bottom.set_xlabel("time (ns)")
    for axes in (top, middle, bottom):
        axes.axvline(release * 1e9, color="gray", linestyle=":", linewidth=1.0)
        axes.axvline(wake_at, color="tab:red", linestyle="--", linewidth=1.0)
        axes.grid(True, linewidth=0.4)
    bottom.plot([], [], color="gray", linestyle=":", label="PD release")
    bottom.plot([], [], color="tab:red", linestyle="--", label=f"within 1%, {wake * 1e9:.1f} ns after release")
    middle.legend(loc="center left", framealpha=1)
    bottom.legend(loc="center right", framealpha=1)
    # the late window and the cycles after wake-up add nothing but a solid band of LO edges
    bottom.set_xlim(0, max(100.0, math.ceil(wake_at / 20) * 20 + 40))
    save(figure, "wake_ss_cold.png")
    return simulation, folder, release, settled, wake


# caption records and the run record
def caption(name, lines):
    text = [f"Caption data of doc/{name}.png, written by doc/plots.py (make datasheet-plots); do not edit."]
    (DOC / f"{name}.txt").write_text("\n".join(text + lines) + "\n")


def printout(simulation):
    return ["```", *simulation.printout.rstrip("\n").splitlines(), "```"]


def main():
    if len(sys.argv) != 2 or not Path(sys.argv[1]).is_dir():
        sys.exit("usage: python3 doc/plots.py FOLDER, the folder of make datasheet-plots (build/plots)")
    plots = Path(sys.argv[1]).resolve()
    names = corners()
    commit = read_text(plots / "commit").strip()
    changes = [line[3:] for line in (plots / "changes").read_text().splitlines() if line.strip()]
    simulated = tree(commit, changes)
    drawn_commit = git("rev-parse", "--short", "HEAD")
    drawn_changes = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
                     if line[3:] not in OUTPUTS]

    dco, dco_lines, dco_table = frequency_code(plots, names)
    iq, iq_folder, errors, seeds, iq_code, mean, sigma = iq_histogram(plots)
    lo, lo_folder, release, settled, wake = wake_diagram(plots)
    duty = lo.figure("duty_pct")
    code = int(lo.figure("code"))

    # captions
    caption("frequency_code", [
        f"source: {simulated}",
        *[f"command: {simulation.command}" for simulation, _ in dco],
        *[f"run folder: {show(folder)}" for _, folder in dco],
        f"netlists: {dco[0][0].netlists}",
        "each corner at its own supply; the curves are the transistor sweep of the dco bench, 28 ns a code read from 22 ns",
        *dco_lines.values(),
    ])
    caption("iq_histogram", [
        f"source: {simulated}",
        f"command: {iq.command}",
        f"run folder: {show(iq_folder)}",
        f"netlists: {iq.netlists}",
        f"corner: tt ({names['tt']}), code {iq_code}, seeds {min(seeds)} to {max(seeds)}",
        f"I/Q phase error over {IQ_SAMPLES} samples: mean {mean:.3f} deg, sigma {sigma:.3f} deg, "
        f"mean - 3 sigma {mean - 3 * sigma:.2f} deg, mean + 3 sigma {mean + 3 * sigma:.2f} deg, "
        f"least {errors.min():.3f} deg, greatest {errors.max():.3f} deg",
    ])
    caption("wake_ss_cold", [
        f"source: {simulated}",
        f"command: {lo.command}",
        f"run folder: {show(lo_folder)}, the lo bench's final run (final.dat)",
        f"netlists: {lo.netlists}",
        f"corner: {LO_CORNER} ({names[LO_CORNER]}), code {code} from the bench's own search",
        f"PD release (50% of v(xb.pd)) at {release * 1e9:.2f} ns, settled frequency {settled / 1e6:.1f} MHz "
        f"over {LATE_FROM * 1e9:.0f} ns to the end, within 1% from {wake * 1e9:.1f} ns after release",
        f"LOIP above VDD/2 for {duty:.1f}% of each period over the same late window",
    ])

    # record
    simulations = [simulation for simulation, _ in dco] + [iq, lo]
    drawn = "" if (drawn_commit, drawn_changes) == (commit, changes) else \
        f" The pictures were drawn again from the same runs at {tree(drawn_commit, drawn_changes)}."
    pending = pending_rows()
    unmet = sorted({f"`{row}` ({status}{', pending' if row in pending else ', not on the pending list'})"
                    for simulation in simulations for row, status in simulation.unmet})
    text = [
        "# Datasheet plots", "",
        "The datasheet's plots in `doc/` (`frequency_code.png`, `iq_histogram.png` and `wake_ss_cold.png`, each with",
        "its caption data in a `.txt` of the same name) are drawn by `doc/plots.py` from the five simulations below,",
        f"which `make datasheet-plots` ran on {simulated}.{drawn}",
        "",
        "| Simulation | Command | Minutes |", "|---|---|---|",
        *[f"| {simulation.name} | `{simulation.command}` | {simulation.seconds / 60:.1f} |" for simulation in simulations],
        "",
        "Every run gave its figures. signoff judges each run against every row of its bench at that corner, and",
        "the rows not met were " + (", ".join(unmet) if unmet else "none") + ".",
        "",
        "## LO frequency against code", "",
        "Transistor sweep of the `dco` bench (bias, DAC and the extracted core, 28 ns a code read from 22 ns).", "",
        "| Corner | Conditions | Code 0 (MHz) | Code 127 (MHz) | Largest step (MHz) | Step at code | Code nearest 1.00 GHz | its frequency (MHz) |",
        "|---|---|---|---|---|---|---|---|",
        *[f"| {row[0]} | {row[1]} | {row[2]:.1f} | {row[3]:.1f} | {row[4]:.1f} | {row[5]} to {row[5] + 1} | {row[6]} | {row[7]:.1f} |"
          for row in dco_table],
        "",
        "## I/Q phase error", "",
        f"`iq` at tt, code {iq_code}, {IQ_SAMPLES} mismatch samples (seeds {min(seeds)} to {max(seeds)}), sigma as the sample "
        "standard deviation.", "",
        "| Mean (deg) | Sigma (deg) | Mean - 3 sigma (deg) | Mean + 3 sigma (deg) | Least (deg) | Greatest (deg) |",
        "|---|---|---|---|---|---|",
        f"| {mean:.3f} | {sigma:.3f} | {mean - 3 * sigma:.2f} | {mean + 3 * sigma:.2f} | {errors.min():.3f} | {errors.max():.3f} |",
        "",
        "## Wake-up at ss_cold", "",
        f"Final run of the `lo` bench at ss_cold ({names[LO_CORNER]}), at the code of its own search. The settled",
        f"frequency is the mean over {LATE_FROM * 1e9:.0f} ns to the end of the run, and the duty cycle is LOIP's time above",
        "VDD/2 over whole periods of the same window.", "",
        "| Code | PD release (ns) | Settled (MHz) | Wake-up to 1% (ns) | LOIP duty cycle (%) | Q behind I (deg) |",
        "|---|---|---|---|---|---|",
        f"| {code} | {release * 1e9:.2f} | {settled / 1e6:.1f} | {wake * 1e9:.1f} | {duty:.1f} | {lo.figure('lag_deg'):.2f} |",
        "",
        "## signoff's printout", "",
    ]
    for simulation in simulations:
        text += [f"### {simulation.name}", "", *printout(simulation), ""]
    RECORD.write_text("\n".join(text).rstrip("\n") + "\n")
    for path in ("frequency_code.png", "iq_histogram.png", "wake_ss_cold.png"):
        print(f"plots.py: doc/{path}, {(DOC / path).stat().st_size / 1000:.0f} kB")
    print(f"plots.py: {show(RECORD)} written")


if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"plots.py: {error}")
