import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from ginra import measure, model
from ginra.measure import MeasureError
from ginra.post import number, read_table

CELLS = {"ladder": "ladder", "bitswitch": "switches", "buffer": "buffer", "bias": "bias"}
LOOP_CODES = (8, 128, 255)
CURRENT_CODES = range(256)
MAX_BYTES = 150_000

DATA = {
    "transfer": ("linearity.dat",),
    "step_glitch": ("settling.dat",),
    "loop_gain": tuple(f"stability_{code}.dat" for code in LOOP_CODES),
    "startup": ("startup.dat",),
    "supply_current": ("current_code.dat",),
    "model_step": ("parameters.spice",),
}


class Run(NamedTuple):
    folder: Path
    corner: str  # as the deck's first line gives it
    kind: str
    sample: str
    vref: float

    def caption(self):
        process, _, details = self.corner.partition(", ")
        corner = f"corner {process} ({details})" if details else f"corner {process}"
        return f"{corner}, {self.sample}\n{self.kind[0].upper()}{self.kind[1:]}"


# RUN FOLDERS

def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def spoken_list(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def header_corner(path, header):
    """Corner of a command bench's header, which names the corner alone, with its supply and temperature."""
    name = re.match(r"\* (\w+)", header)
    vdd = re.search(r"^\.param vdd=(\S+)\s*$", header, re.MULTILINE)
    temperature = re.search(r"^\.temp (\S+)\s*$", header, re.MULTILINE)
    if not (name and vdd and temperature):
        raise MeasureError(f"{path} does not name its corner, supply and temperature")
    return f"{name.group(1)}, {number(vdd.group(1)):g} V, {number(temperature.group(1)):g} C"


def describe(folder):
    """Corner, netlist kind, mismatch sample and vref of one signoff run folder, deck or command."""
    folder = Path(folder)
    command = not (folder / "run.sp").exists() and (folder / "header.spice").exists()
    path = folder / ("header.spice" if command else "run.sp")
    deck = read_text(path)
    cells = read_text(folder / "cells.spice")

    # corner and reference
    if command:
        corner = header_corner(path, deck)
    else:
        found = re.match(r"\* run at (.+)", deck)
        if not found:
            raise MeasureError(f"{path} does not begin with '* run at CORNER'")
        corner = found.group(1).strip()
    vref = re.search(r"^\.param vref=(\S+)\s*$", deck, re.MULTILINE)
    if not vref:
        raise MeasureError(f"{path} sets no vref")

    # mismatch
    if re.search(r"^\.lib \S+ \w+_mismatch\s*$", deck, re.MULTILINE):
        sample = re.search(r"_sample_(\d+)$", folder.name)
        seed = re.search(r"^\.option seed=(\d+)", deck, re.MULTILINE)
        if sample:
            mismatch = f"mismatch sample {sample.group(1)}"
        elif seed:
            mismatch = f"mismatch seed {seed.group(1)}"
        else:
            raise MeasureError(f"{folder} simulates mismatch but names neither its sample nor its seed")
    else:
        mismatch = "no mismatch (nominal)"

    # netlist: the macro as one cell, or each block
    macro = re.search(r"^\* ginra, extracted by \w+\n\.subckt ginra\s", cells, re.MULTILINE)
    if macro:
        return Run(folder, corner, "extracted macro", mismatch, number(vref.group(1)))
    extracted, schematic = [], []
    for cell, word in CELLS.items():
        header = re.search(rf"^\* {cell}(, extracted by \w+)?\n\.subckt {cell}\s", cells, re.MULTILINE)
        if not header:
            raise MeasureError(f"{folder / 'cells.spice'} holds no cell {cell}")
        (extracted if header.group(1) else schematic).append(word)
    if not extracted:
        kind = "schematic"
    elif not schematic:
        kind = f"extracted {spoken_list(extracted)}"
    else:
        kind = f"extracted {spoken_list(extracted)} with schematic {spoken_list(schematic)}"

    return Run(folder, corner, kind, mismatch, number(vref.group(1)))


def find(paths, name):
    """The one run folder that holds name.

    A path that holds name itself wins over the runs (spec/BENCH/RUN) of signoff output folders, so
    one sample can be picked out of a sampled bench.
    """
    paths = [Path(path) for path in paths]
    for path in paths:
        if not path.is_dir():
            raise MeasureError(f"{path} is not a folder")
    found = [path for path in paths if (path / name).is_file()]
    if not found:
        found = sorted({run.parent for path in paths for run in path.glob(f"spec/*/*/{name}")})
    if not found:
        raise MeasureError(f"no run folder in {', '.join(map(str, paths))} holds {name}")
    if len(found) > 1:
        raise MeasureError(f"{name} is in {len(found)} run folders ({', '.join(map(str, found))}), give one of them")
    return found[0]


# DATA

def current_by_code(code, itotal, alive):
    """Supply plus reference current at each code 0 to 255, with its worst, least and spread in uA."""
    rows = {}
    for k, (current, flag) in measure.by_code(code, itotal, alive, codes=CURRENT_CODES).items():
        if abs(flag - 1) > 1e-6:
            raise MeasureError(f"bias not alive at code {k} (alive flag {flag:g})")
        if current <= 0:
            raise MeasureError(f"current {current:.6g} A at code {k} is not positive")
        rows[k] = current
    worst = max(rows, key=rows.get)
    least = min(rows, key=rows.get)
    return {
        "current_ua": [rows[k] * 1e6 for k in CURRENT_CODES],
        "worst_ua": rows[worst] * 1e6,
        "worst_code": worst,
        "least_ua": rows[least] * 1e6,
        "least_code": least,
        "spread_ua": (rows[worst] - rows[least]) * 1e6,
    }


def loop_table(path):
    """Frequency, loop gain and phase of one code, frequency positive and rising."""
    data = read_table(path, ("frequency", "loop_db", "loop_phase"))
    frequency = data["frequency"]
    if frequency[0] <= 0:
        raise MeasureError(f"{path} starts at {frequency[0]:g} Hz")
    for lower, upper in zip(frequency, frequency[1:]):
        if upper <= lower:
            raise MeasureError(f"{path} frequency does not rise at {upper:g} Hz")
    return data


def load(paths):
    """Every plot's run and data, checked before the first plot is drawn."""
    runs = {}
    for plot, names in DATA.items():
        folders = {find(paths, name) for name in names}
        if len(folders) > 1:
            raise MeasureError(f"{', '.join(names)} lie in different run folders")
        runs[plot] = describe(folders.pop())

    # transfer
    run = runs["transfer"]
    table = read_table(run.folder / "linearity.dat", ("code", "out", "lad", "alive"))
    figures = measure.linearity(table["code"], table["out"], table["lad"], table["alive"], run.vref)
    rows = measure.by_code(table["code"], table["out"])
    levels = {k: rows[k][0] for k in measure.CODES}
    _, dnl, inl = measure.transfer_errors(levels)
    transfer = {"levels": levels, "dnl": dnl, "inl": inl, "figures": figures}

    # step and glitch
    run = runs["step_glitch"]
    table = read_table(run.folder / "settling.dat", ("time", "code", "out", "alive"))
    step = (table["time"], table["code"], table["out"], table["alive"], run.vref)
    glitch = {"table": table, "marks": measure.step_glitch(*step), "figures": measure.glitch(*step)}

    # loop gain
    run = runs["loop_gain"]
    loops = {code: loop_table(run.folder / f"stability_{code}.dat") for code in LOOP_CODES}

    # start-up
    run = runs["startup"]
    table = read_table(run.folder / "startup.dat", ("time", "vdd", "code", "out", "alive"))
    figures = measure.startup(table["time"], table["vdd"], table["code"], table["out"], table["alive"], run.vref)
    ramp = max(t for t, v in zip(table["time"], table["vdd"]) if v <= measure.VDD_OFF)
    startup = {"table": table, "ramp": ramp, "time_us": figures["time_us"]}

    # supply current
    run = runs["supply_current"]
    table = read_table(run.folder / "current_code.dat", ("code", "itotal", "alive"))
    current = current_by_code(table["code"], table["itotal"], table["alive"])

    # model step against the transistors' at the same seed
    run = runs["model_step"]
    table = read_table(run.folder / "steps" / "steps.dat", ("time", "code", "out", "alive"))
    transistors = model.major_step(table["time"], table["code"], table["out"], table["alive"])
    table = read_table(run.folder / "step" / "step.dat", ("time", "code", "out"))
    modelled = model.major_step(table["time"], table["code"], table["out"], [1.0] * len(table["time"]))
    steps = {name: {"table": step, "marks": measure.step_glitch(*step, run.vref)}
             for name, step in (("transistors", transistors), ("model", modelled))}

    data = {"transfer": transfer, "step_glitch": glitch, "loop_gain": loops, "startup": startup,
            "supply_current": current, "model_step": steps}
    return runs, data


# PLOTS

def titled(figure, title, run):
    figure.suptitle(f"{title}\n{run.caption()}", fontsize=9)


def plot_transfer(run, data):
    levels, dnl, inl, figures = data["levels"], data["dnl"], data["inl"], data["figures"]
    step = measure.lsb(run.vref)
    codes = list(measure.CODES)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6.4), sharex=True)
    titled(figure, "Transfer, DNL and INL over codes 8 to 255", run)

    top.plot(codes, [levels[k] * 1e3 for k in codes], lw=1.2, label="out")
    top.plot(codes, [k * step * 1e3 for k in codes], "k:", lw=0.8, label="code x LSB")
    top.set_ylabel("out (mV)")
    top.legend(loc="upper left", fontsize=8)

    middle.bar(codes[1:], [dnl[k] for k in codes[1:]], width=1.0, color="tab:blue")
    middle.set_ylabel("DNL (LSB)")
    middle.set_title(f"worst |DNL| {figures['dnl_lsb']:.3f} LSB at code {figures['dnl_code']}", fontsize=8)

    bottom.plot(codes, [inl[k] for k in codes], color="tab:red", lw=1.0)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    bottom.set_title(f"worst |INL| {figures['inl_lsb']:.3f} LSB at code {figures['inl_code']}, "
                     "endpoint line of codes 8 and 255", fontsize=8)
    for axes in (top, middle, bottom):
        axes.grid(alpha=0.3)
    bottom.set_xlim(0, 256)
    return figure


def plot_step_glitch(run, data):
    table, marks, figures = data["table"], data["marks"], data["figures"]
    band = measure.BAND_LSB * measure.lsb(run.vref)
    start, stop = marks.edge - 2e-6, marks.settled + 3e-6
    shown = [i for i, t in enumerate(table["time"]) if start <= t <= stop]
    time = [(table["time"][i] - marks.edge) * 1e6 for i in shown]
    out = [table["out"][i] * 1e3 for i in shown]
    inside = [marks.edge <= table["time"][i] <= marks.settled for i in shown]

    figure, axes = plt.subplots(figsize=(7, 4.6))
    titled(figure, "Code 127 to 128 step into 20 pF", run)
    axes.fill_between(time, out, marks.final * 1e3, where=inside, color="tab:orange", alpha=0.35,
                      label=f"impulse {figures['glitch_nvs']:.1f} nV·s (area of |out - final| to the settle instant)")
    axes.axhspan((marks.final - band) * 1e3, (marks.final + band) * 1e3, color="0.8", label="final ± 0.5 LSB")
    axes.plot(time, out, color="tab:blue", lw=1.2, label="out")
    peak = ((marks.peak_time - marks.edge) * 1e6, (marks.final + marks.peak) * 1e3)
    axes.plot(*peak, "v" if marks.peak < 0 else "^", color="tab:red",
              label=f"peak {figures['glitch_mv']:.1f} mV from final")
    axes.axvline(0, color="k", lw=0.8, ls=":")
    axes.axvline((marks.settled - marks.edge) * 1e6, color="k", lw=0.8, ls="--",
                 label=f"settled at {(marks.settled - marks.edge) * 1e6:.2f} us")
    axes.set_xlabel("time from the code edge (us)")
    axes.set_ylabel("out (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    return figure


def plot_loop_gain(run, loops):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    titled(figure, "Buffer loop gain into 20 pF", run)
    for code, data in loops.items():
        gain.semilogx(data["frequency"], data["loop_db"], lw=1.2, label=f"code {code}")
        phase.semilogx(data["frequency"], data["loop_phase"], lw=1.2, label=f"code {code}")
    gain.axhline(0, color="k", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    gain.legend(fontsize=8)
    phase.axhline(-180, color="k", lw=0.8)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(alpha=0.3, which="both")
    return figure


def plot_startup(run, data):
    table, ramp, settled = data["table"], data["ramp"], data["time_us"]
    time = [(t - ramp) * 1e6 for t in table["time"]]
    figure, (supply, output) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    titled(figure, "Start-up from a 20 us supply ramp at code 128", run)
    supply.plot(time, table["vdd"], color="tab:green", lw=1.2)
    supply.set_ylabel("vdd (V)")
    output.plot(time, [v * 1e3 for v in table["out"]], color="tab:blue", lw=1.2)
    output.set_ylabel("out (mV)")
    output.set_xlabel("time from the start of the ramp (us)")
    for axes in (supply, output):
        axes.axvline(settled, color="k", lw=0.8, ls="--")
        axes.grid(alpha=0.3)
    output.set_title(f"within 0.5 LSB of its final level from {settled:.1f} us", fontsize=8)
    output.set_xlim(-2, min(time[-1], settled + 40))
    return figure


def plot_supply_current(run, data):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    titled(figure, "Supply plus reference current against code", run)
    axes.axvspan(-0.5, 7.5, color="0.9", label="below the output range")
    axes.plot(list(CURRENT_CODES), data["current_ua"], lw=0.6, marker="o", markersize=2)
    axes.plot(data["worst_code"], data["worst_ua"], "^", color="tab:red",
              label=f"worst {data['worst_ua']:.3f} uA at code {data['worst_code']}")
    axes.plot(data["least_code"], data["least_ua"], "v", color="tab:green",
              label=f"least {data['least_ua']:.3f} uA at code {data['least_code']}")
    axes.set_xlim(-0.5, 255.5)
    axes.set_xlabel("code")
    axes.set_ylabel("vdd plus vref current (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")
    return figure


def plot_model_step(run, steps):
    band = measure.BAND_LSB * measure.lsb(run.vref)
    marks = steps["transistors"]["marks"]
    stop = max(step["marks"].settled - step["marks"].edge for step in steps.values()) + 3e-6
    settled = {name: (step["marks"].settled - step["marks"].edge) * 1e6 for name, step in steps.items()}

    figure, axes = plt.subplots(figsize=(7, 4.4))
    titled(figure, "Code 127 to 128 step into 20 pF, Verilog-A model against transistors", run)
    axes.axhspan((marks.final - band) * 1e3, (marks.final + band) * 1e3, color="0.85",
                 label="transistors' final level ± 0.5 LSB")
    for (name, step), color in zip(steps.items(), ("tab:blue", "tab:orange")):
        time, _, out, _ = step["table"]
        edge = step["marks"].edge
        shown = [i for i, t in enumerate(time) if -2e-6 <= t - edge <= stop]
        axes.plot([(time[i] - edge) * 1e6 for i in shown], [out[i] * 1e3 for i in shown], color=color, lw=1.2,
                  label=f"{name}, settled at {settled[name]:.2f} us")
        axes.axvline(settled[name], color=color, lw=0.8, ls="--")
    axes.axvline(0, color="k", lw=0.8, ls=":")
    axes.set_title(f"model over transistors {settled['model'] / settled['transistors']:.2f}, "
                   "lags fitted to one-hot steps at lad of this sample", fontsize=8)
    axes.set_xlabel("time from the code edge (us)")
    axes.set_ylabel("out (mV)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")
    return figure


PLOTS = {
    "transfer": plot_transfer,
    "step_glitch": plot_step_glitch,
    "loop_gain": plot_loop_gain,
    "startup": plot_startup,
    "supply_current": plot_supply_current,
    "model_step": plot_model_step,
}


def draw(out, runs, data):
    """Write every plot as OUT/NAME.png and return the paths."""
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for name, plot in PLOTS.items():
        figure = plot(runs[name], data[name])
        figure.tight_layout()
        png = out / f"{name}.png"
        figure.savefig(png, dpi=90, metadata={"Software": None})
        plt.close(figure)
        if png.stat().st_size > MAX_BYTES:
            raise MeasureError(f"{png} is {png.stat().st_size} bytes, more than {MAX_BYTES}")
        written.append(png)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ginra.datasheet",
                                     description="Draw the datasheet plots from signoff runs.")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("runs", nargs="+", help="run folders, or signoff output folders holding spec/BENCH/RUN")
    args = parser.parse_args(argv)

    # Every input is read and checked before the first PNG is written.
    try:
        runs, data = load(args.runs)
        written = draw(args.out, runs, data)
    except MeasureError as error:
        print(f"ginra.datasheet: {error}", file=sys.stderr)
        return 1

    for png in written:
        print(f"{png} ({png.stat().st_size // 1000} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
