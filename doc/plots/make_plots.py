#!/usr/bin/env python3
"""Datasheet plots.

Makes the datasheet's PNG plots in doc/plots/ from runs of `signoff sim signoff/mulra.toml BENCH --corner CORNER
--samples 0`: the ac, noise, sparam, bypass and model benches at tt, slow, fast and slow_cold, and the whole and
modes benches at tt. The decks of every run but the model bench's are copied to build/plots/ and run again by
ngspice with a frequency sweep or a waveform dump added. Arguments (rf, calibration, model, modes) choose the
plots; none makes all.
"""

import csv
import io
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
from PIL import Image

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/mulra.toml"
SCRATCH = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
CORNERS = ["tt", "slow", "fast", "slow_cold"]
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green", "slow_cold": "tab:purple"}

# Sweep of 5 MHz steps, so that 2.44 GHz and the in-band points of the sparam bench are on the grid
SWEEP = "lin 401 1.5G 3.5G"
CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
AGREEMENT_DB = 0.01

# Added to a copy of each bench's deck, after the bench's own control blocks
CURVE_BLOCKS = {
    "ac": f"""
ac {SWEEP}
let curve_gain_db = db(v(mix_gate) / v(rf_in))
set wr_singlescale
set wr_vecnames
wrdata curve.txt curve_gain_db
""",
    # The spectrum is the plot before the integrated noise that .noise leaves current.
    "noise": f"""
op
let curve_kelvin = v(temperature) + 273.15
set curve_kelvin = "$&curve_kelvin"
noise v(mix_gate) vsource {SWEEP}
setplot previous
let curve_boltzmann = 1.380649e-23
let curve_excess = inoise_spectrum^2 - 4 * curve_boltzmann * $curve_kelvin * 50
let curve_nf_db = 10 * log10(1 + curve_excess / (4 * curve_boltzmann * 290 * 50))
set wr_singlescale
set wr_vecnames
wrdata curve.txt curve_nf_db
""",
    "sparam": f"""
sp {SWEEP}
let curve_s11_db = db(s_1_1)
set wr_singlescale
set wr_vecnames
wrdata curve.txt curve_s11_db
""",
    "whole": """
set wr_singlescale
set wr_vecnames
wrdata curve.txt sig_vdd sig_idd sig_rst sig_done sig_code4 sig_code3 sig_code2 sig_code1 sig_code0
""",
    "bypass": f"""
alterparam stage = 1
reset
op
sp {SWEEP}
let curve_s11_db = db(s_1_1)
set wr_singlescale
set wr_vecnames
wrdata curve_s11.txt curve_s11_db
alterparam stage = 3
reset
op
ac {SWEEP}
let curve_gain_db = db(v(mix_gate) / v(rf_in))
wrdata curve.txt curve_gain_db
""",
    # The window vectors have no scale of their own in the transient's plot, so echo them
    "modes": """
let curve_index = 0
while curve_index < length(gain_db)
  let curve_start_us = window_start[curve_index] * 1e6
  let curve_window_db = gain_db[curve_index]
  echo curve_window $&curve_start_us $&curve_window_db
  let curve_index = curve_index + 1
end
set wr_singlescale
set wr_vecnames
wrdata curve.txt sig_idd sig_vdd
""",
}

# Row of signoff/mulra.toml that each curve is checked against at 2.44 GHz
RF_ROWS = {"ac": "gain", "noise": "noise_figure", "sparam": "s11"}

# Timeline of the modes bench (us) and its tone windows' changes: first window after the
# change, window of the reference gain, tolerance (dB) and the row that reads the settling
BYPASS_RISE, BYPASS_FALL, PD_RISE, PD_FALL = 1.0, 4.0, 8.0, 10.0
MODE_CHANGES = [(1, 5, 1.0, "bypass_enter"), (6, 0, 0.5, "bypass_exit"), (11, 0, 0.5, "wake")]


class PlotError(Exception):
    pass


def run(command, log, cwd=ROOT, env=None):
    """Run one command with its output in log, and stop on a non-zero exit."""
    where = "" if cwd == ROOT else f" in {Path(cwd).relative_to(ROOT)}"
    print(f"running {' '.join(command)}{where}", flush=True)
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise PlotError(f"{' '.join(command)} exited with {status}, see {log}")


def signoff(benches, corners, out):
    """Run benches at corners through signoff, one at a time; returns the folder of the runs."""
    out = SCRATCH / out
    run(["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners), "--samples", "0", "-j", "1",
         "--out", str(out.relative_to(ROOT))], SCRATCH / f"{out.name}.log")
    return out / "spec"


def rerun(runs, bench, corner):
    """Run a copy of signoff's deck for bench at corner with its curve block; returns the folder."""
    source = runs / bench / corner
    target = SCRATCH / "curves" / bench / corner
    if target.exists():
        shutil.rmtree(target)
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise PlotError(f"signoff left no {source / name}")

    # copy the deck with what it reads beside it (the whole bench's compiled logic), not signoff's log
    shutil.copytree(source, target, ignore=shutil.ignore_patterns("run.log*"))

    # kit's ngspice start-up file, one thread
    kit_init = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(kit_init, target / ".spiceinit")
    with open(target / ".spiceinit", "a") as stream:
        stream.write("\nset num_threads=1\n")

    # insert the curve block before the deck's .end
    lines = (target / "run.sp").read_text().rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise PlotError(f"{source / 'run.sp'} does not end with .end")
    lines[-1:] = [".control", CURVE_BLOCKS[bench].strip("\n"), ".endc", ".end"]
    (target / "run.sp").write_text("\n".join(lines) + "\n")

    env = dict(os.environ, PDK="ihp-sg13g2")
    run(["ngspice", "-b", "run.sp"], target / "run.log", cwd=target, env=env)
    return target


def read_curve(folder, rows=None, name="curve.txt"):
    """Read the columns that wrdata wrote; rows, when given, is the number of points expected."""
    path = folder / name
    if not path.is_file():
        raise PlotError(f"ngspice wrote no {path}, see {folder / 'run.log'}")
    with open(path) as stream:
        names = stream.readline().split()
        data = numpy.loadtxt(stream, ndmin=2)
    if data.shape[1] != len(names) or (rows is not None and data.shape[0] != rows):
        raise PlotError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not as expected")
    if not numpy.all(numpy.isfinite(data)):
        raise PlotError(f"{path} holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def corner_label(deck, corner):
    """Corner name with the MOS section, supply and temperature that signoff's deck sets."""
    process = supply = temperature = None
    for line in deck.read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == ".lib" and words[1].endswith("cornerMOSlv.lib"):
            process = words[2].removeprefix("mos_")
        elif len(words) == 2 and words[0] == ".temp":
            temperature = words[1]
        elif len(words) == 2 and words[0] == ".param" and words[1].startswith("vdd="):
            supply = words[1].removeprefix("vdd=")
    if None in (process, supply, temperature):
        raise PlotError(f"{deck} sets no MOS corner, supply or temperature")
    return f"{corner} ({process}, {supply} V, {temperature} C)"


def row_values(runs):
    table = runs / "values.csv"
    if not table.is_file():
        raise PlotError(f"signoff wrote no {table}")
    with open(table) as stream:
        return {(line["row"], line["where"]): float(line["value"]) for line in csv.DictReader(stream)}


def new_figure(rows=1, heights=None):
    figure, axes = pyplot.subplots(rows, 1, figsize=(6.4, 4.2), dpi=100, sharex=True,
                                   gridspec_kw={"height_ratios": heights} if heights else None)
    return figure, axes


def finish(figure, source, **layout):
    """Name the run under the plot and fit the axes above it."""
    figure.text(0.99, 0.01, source, fontsize=6.5, color="0.35", ha="right", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1), **layout)


def save(figure, name):
    """Write the figure as a PNG of 64 colours, which keeps it near 20 kB."""
    path = PLOTS / name
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=100, format="png")
    pyplot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    size = path.stat().st_size
    if size > 100_000:
        raise PlotError(f"{path} is {size} bytes, over 100 kB")
    print(f"wrote {path.relative_to(ROOT)} ({size // 1000} kB)", flush=True)


def read_marked(hertz, decibels, in_band):
    """Frequency and value of the curve at 2.44 GHz, or at its greatest of the sparam bench's 17 points in band."""
    if in_band:
        inside = numpy.nonzero((hertz > BAND[0] - 1e3) & (hertz < BAND[1] + 1e3))[0]
        if len(inside) != 17:
            raise PlotError("the sweep does not hold the sparam bench's 17 in-band points")
        index = inside[numpy.argmax(decibels[inside])]
    else:
        centre = numpy.nonzero(numpy.abs(hertz - CENTRE) < 1e3)[0]
        if len(centre) != 1:
            raise PlotError("the sweep holds no point at 2.44 GHz")
        index = centre[0]
    return hertz[index], decibels[index]


def check_row(values, row, corner, read, what, tolerance=AGREEMENT_DB):
    """Stop unless a value read from a curve is within tolerance of signoff's row."""
    if (row, corner) not in values:
        raise PlotError(f"signoff printed no row {row} at {corner}")
    printed = values[(row, corner)]
    print(f"{what} {corner}: curve {read:.4f}, signoff's {row} {printed:.4f}", flush=True)
    if abs(read - printed) > tolerance:
        raise PlotError(f"{what} at {corner}: the curve reads {read:.4f}, signoff printed {printed:.4f} for {row}")


def rf_plots(runs, curves):
    """Gain, noise figure and S11 against frequency at the four corners."""
    values = row_values(runs)
    settings = {
        "ac": ("gain.png", "curve_gain_db", "Gain, input pin to mixer gate (dB)", 14, "at least 14 dB at 2.44 GHz"),
        "noise": ("noise_figure.png", "curve_nf_db", "Noise figure (dB)", 3.5, "at most 3.5 dB at 2.44 GHz"),
        "sparam": ("s11.png", "curve_s11_db", "S11 (dB)", -8, "at most -8 dB, 2.40 to 2.48 GHz"),
    }
    print("bench corner: curve at 2.44 GHz (worst in band for S11) against signoff's row", flush=True)
    for bench, (name, column, axis_label, limit, limit_text) in settings.items():
        figure, axes = new_figure()
        axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85", label="2.40 to 2.48 GHz")
        axes.axvline(CENTRE / 1e9, color="0.4", linestyle=":", linewidth=1, label="2.44 GHz")
        for corner in CORNERS:
            curve = curves[(bench, corner)]
            hertz = curve["frequency"]
            decibels = curve[column]

            # compare the curve with the row that signoff printed
            read = read_marked(hertz, decibels, bench == "sparam")[1]
            check_row(values, RF_ROWS[bench], corner, read, bench)

            label = corner_label(runs / bench / corner / "run.sp", corner)
            axes.plot(hertz / 1e9, decibels, color=COLOURS[corner], label=label)
        axes.axhline(limit, color="black", linestyle="--", linewidth=1, label=f"limit, {limit_text}")
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(axis_label)
        axes.set_xlim(1.5, 3.5)
        axes.grid(True, linewidth=0.4)
        axes.legend(fontsize=7.5, loc="best")
        axes.set_title("Extracted lna_core and replica_pair, after the trim search", fontsize=9)
        finish(figure, f"signoff sim {CONFIG} {bench} --corner {','.join(CORNERS)} --samples 0, deck swept {SWEEP}")
        save(figure, name)


def crossing(time, signal, level):
    """First time that signal rises through level."""
    above = signal > level
    rising = numpy.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) == 0:
        raise PlotError("a signal of the whole bench never rises through mid supply")
    index = rising[0]
    slope = (signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
    return time[index] + (level - signal[index]) / slope


def calibration_plot(runs, curve):
    """Code, reset, done and supply current at tt, from reset release to a little after done."""
    values = row_values(runs)
    time = curve["time"]
    half = curve["sig_vdd"][-1] / 2
    current_ma = -curve["sig_idd"] * 1e3

    # Decode the code on a 1 ns grid and drop values shorter than 3 ns. The bits' output buffers
    # cross mid supply some 100 ps apart, so a step from 16 to 8 would show a spike to 24.
    grid = numpy.arange(time[0], time[-1], 1e-9)
    code = numpy.zeros(len(grid), dtype=int)
    for bit in range(5):
        code += (numpy.interp(grid, time, curve[f"sig_code{bit}"]) > half).astype(int) << bit
    changes = numpy.concatenate(([0], numpy.nonzero(numpy.diff(code))[0] + 1, [len(code)]))
    for first, last in zip(changes[:-1], changes[1:]):
        if last - first < 3 and first > 0:
            code[first:last] = code[first - 1]

    # compare the cycles to done and the held code with signoff's rows
    released = crossing(time, curve["sig_rst"], half)
    done = crossing(time, curve["sig_done"], half)
    cycles = (done - released) / 100e-9
    held = int(code[-1])
    code_time = grid
    for row, read in (("done", cycles), ("code_range", held)):
        if (row, "tt") not in values:
            raise PlotError(f"signoff printed no row {row} at tt")
        printed = values[(row, "tt")]
        print(f"whole tt: {row} from the waveforms {read:.2f}, signoff {printed:.2f}", flush=True)
        if abs(read - printed) > 0.05:
            raise PlotError(f"whole at tt: {row} reads {read:.2f} from the waveforms, signoff printed {printed:.2f}")

    # 100 ns running mean of the supply current on the same grid
    charge = numpy.concatenate(([0], numpy.cumsum(numpy.diff(time) * (current_ma[1:] + current_ma[:-1]) / 2)))
    charge_grid = numpy.interp(grid, time, charge)
    mean_ma = (charge_grid[100:] - charge_grid[:-100]) / 100e-9
    mean_time = grid[100:] - 50e-9

    # compare the greatest 100 ns mean power during calibration, which the bench takes in 20 ns steps
    during = (grid[:-100] >= released) & (grid[100:] <= done)
    power_mw = (mean_ma[during] * numpy.interp(mean_time[during], time, curve["sig_vdd"])).max()
    printed = values.get(("calibration_power_mw", "tt"))
    if printed is None:
        raise PlotError("signoff printed no row calibration_power_mw at tt")
    print(f"whole tt: calibration_power_mw from the waveforms {power_mw:.3f}, signoff {printed:.3f}", flush=True)
    if abs(power_mw - printed) > 0.02 * printed:
        raise PlotError(f"whole at tt: the calibration power reads {power_mw:.3f} mW from the waveforms, "
                        f"signoff printed {printed:.3f} mW")

    start = released - 0.3e-6
    stop = min(done + 1.2e-6, time[-1])
    shown = (time >= start) & (time <= stop)
    code_shown = (code_time >= start) & (code_time <= stop)
    mean_shown = (mean_time >= start) & (mean_time <= stop)
    label = corner_label(runs / "whole" / "tt" / "run.sp", "tt")

    figure, (code_axes, logic_axes, current_axes) = new_figure(3, [1.2, 0.8, 1.3])
    code_axes.plot(code_time[code_shown] * 1e6, code[code_shown], color="tab:blue", label="code[4:0] at tt")
    code_axes.set_ylabel("Code")
    code_axes.set_ylim(-1, 32)
    code_axes.set_yticks([0, 8, 16, 24, 31])
    code_axes.annotate(f"held {held}", (done * 1e6, held), textcoords="offset points", xytext=(6, 6), fontsize=8)

    logic_axes.plot(time[shown] * 1e6, curve["sig_rst"][shown], color="tab:orange", label="rst_n")
    logic_axes.plot(time[shown] * 1e6, curve["sig_done"][shown], color="tab:green", label="done")
    logic_axes.set_ylabel("Level (V)")
    logic_axes.set_ylim(-0.15, 1.45)

    current_axes.plot(time[shown] * 1e6, current_ma[shown], color="0.7", linewidth=0.5, label="supply current")
    current_axes.plot(mean_time[mean_shown] * 1e6, mean_ma[mean_shown], color="tab:red", label="100 ns mean")
    current_axes.set_ylabel("Current (mA)")
    current_axes.set_xlabel("Time (us)")
    current_axes.set_xlim(start * 1e6, stop * 1e6)
    mean_range = mean_ma[mean_shown]
    current_axes.set_ylim(0, 1.6 * mean_range.max())

    for axes in (code_axes, logic_axes, current_axes):
        axes.grid(True, linewidth=0.4)
        axes.axvline(released * 1e6, color="0.4", linestyle=":", linewidth=1)
        axes.axvline(done * 1e6, color="0.4", linestyle=":", linewidth=1)
        axes.legend(fontsize=7, loc="upper left", ncol=2)
    code_axes.set_title(f"Whole bench at {label}: {cycles:.1f} cycles from reset release to done", fontsize=9)
    finish(figure, f"signoff sim {CONFIG} whole --corner tt --samples 0, deck rerun with its waveforms written",
           h_pad=0.3)
    save(figure, "calibration.png")


def mode_rf_plots(rf_runs, rf_curves, bypass_runs, bypass_curves):
    """Gain and S11 against frequency in both modes at the four corners."""
    rf_values = row_values(rf_runs)
    bypass_values = row_values(bypass_runs)
    settings = [
        ("gain_modes.png", "Gain (dB)", False, [
            ("Amplifying, input pin to mixer gate", "ac", "curve_gain_db", "gain", rf_values,
             [(14, "at least 14 dB at 2.44 GHz")]),
            ("Bypass, input pin to mixer gate", "bypass", "curve_gain_db", "bypass_gain", bypass_values,
             [(0, "0 to 6 dB at 2.44 GHz"), (6, None)]),
        ]),
        ("s11_modes.png", "S11 (dB)", True, [
            ("Amplifying, 50 ohm two-port", "sparam", "curve_s11_db", "s11", rf_values,
             [(-8, "at most -8 dB, 2.40 to 2.48 GHz")]),
            ("Bypass, one port, mixer model as the only load", "bypass_s11", "curve_s11_db", "bypass_s11",
             bypass_values, [(-10, "at most -10 dB, 2.40 to 2.48 GHz")]),
        ]),
    ]
    for name, axis_label, in_band, panels in settings:
        figure, all_axes = new_figure(2)
        figure.set_size_inches(6.4, 5.6)
        mark = "worst point in band" if in_band else "2.44 GHz point"
        for axes, (title, source, column, row, values, limits) in zip(all_axes, panels):
            axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
            axes.axvline(CENTRE / 1e9, color="0.4", linestyle=":", linewidth=1)
            for corner in CORNERS:
                if source in ("bypass", "bypass_s11"):
                    curve = bypass_curves[(source, corner)]
                    deck = bypass_runs / "bypass" / corner / "run.sp"
                else:
                    curve = rf_curves[(source, corner)]
                    deck = rf_runs / source / corner / "run.sp"
                hertz = curve["frequency"]
                decibels = curve[column]

                # compare the marked point with the row that signoff printed
                marked_hertz, read = read_marked(hertz, decibels, in_band)
                check_row(values, row, corner, read, title.split(",")[0].lower())

                axes.plot(hertz / 1e9, decibels, color=COLOURS[corner], label=corner_label(deck, corner))
                axes.plot(marked_hertz / 1e9, read, marker="o", markersize=4, color=COLOURS[corner])
            for level, text in limits:
                axes.axhline(level, color="black", linestyle="--", linewidth=1,
                             label=f"limit, {text}" if text else None)
            axes.set_ylabel(axis_label)
            axes.set_title(f"{title}, dots at the {mark}", fontsize=9)
            axes.grid(True, linewidth=0.4)
        all_axes[0].legend(fontsize=7, loc="lower left" if in_band else "lower center")
        all_axes[1].legend(handles=all_axes[1].get_legend_handles_labels()[0][-1:], fontsize=7,
                           loc="lower right" if in_band else "lower center")
        all_axes[1].set_xlabel("Frequency (GHz)")
        all_axes[1].set_xlim(1.5, 3.5)
        benches = "sparam, bypass" if in_band else "ac, bypass"
        finish(figure, f"signoff sim {CONFIG} {benches} --corner {','.join(CORNERS)} --samples 0, "
               f"decks swept {SWEEP}", h_pad=0.5)
        save(figure, name)


def printed_figures(log, bench, corner):
    """Figures from signoff's line "BENCH CORNER: name=value, ..."."""
    if not log.is_file():
        raise PlotError(f"signoff left no {log}")
    for line in log.read_text().split("\n"):
        if line.startswith(f"{bench} {corner}: "):
            # a figure measured more than once is printed as a range, and is not wanted here
            pairs = [item.split("=") for item in line.split(": ", 1)[1].split(", ")]
            return {pair[0]: float(pair[1]) for pair in pairs if len(pair) == 2 and ".." not in pair[1]}
    raise PlotError(f"{log} holds no figures of {bench} at {corner}")


def mode_change_plot(runs, folder):
    """Gain of each tone window and supply current against time at tt, with the mode changes marked."""
    values = row_values(runs)
    figures = printed_figures(SCRATCH / f"{runs.parent.name}.log", "modes", "tt")

    # window starts (us) and gains that the rerun echoed
    windows = []
    for line in (folder / "run.log").read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[0] == "curve_window":
            windows.append((float(words[1]), float(words[2])))
    if len(windows) != 16:
        raise PlotError(f"{folder / 'run.log'} holds {len(windows)} tone windows, not 16")
    start_us = numpy.array([window[0] for window in windows])
    gain_db = numpy.array([window[1] for window in windows])

    # each window's mode and its delay after the last change
    changes = [(0.0, "amplifying"), (BYPASS_RISE, "after bypass rises"), (BYPASS_FALL, "after bypass falls"),
               (PD_FALL, "after pd falls")]
    print("modes tt: gain of each tone window from the plotted run", flush=True)
    delay_us = []
    for start, gain in zip(start_us, gain_db):
        change, phase = [item for item in changes if item[0] < start][-1]
        delay_us.append(start - change)
        when = phase if change == 0 else f"{start - change:.2f} us {phase}"
        print(f"  window at {start:5.2f} us ({when}): {gain:.3f} dB", flush=True)

    # the gains that signoff printed, and the settling that its rows read
    for index, figure in ((0, "amplifying_gain_db"), (5, "bypass_mode_gain_db")):
        print(f"modes tt: window {index} {gain_db[index]:.4f} dB, signoff's {figure} {figures[figure]:.4f} dB",
              flush=True)
        if abs(gain_db[index] - figures[figure]) > AGREEMENT_DB:
            raise PlotError(f"modes at tt: window {index} reads {gain_db[index]:.4f} dB, "
                            f"signoff printed {figures[figure]:.4f} dB")
    settled = {}
    for first, reference, tolerance, row in MODE_CHANGES:
        steady = numpy.abs(gain_db[first:first + 5] - gain_db[reference]) <= tolerance
        if not steady[-1]:
            raise PlotError(f"modes at tt: the last window of {row} is not within {tolerance} dB")
        since = len(steady) - numpy.argmin(steady[::-1]) if not steady.all() else 0
        settled[row] = delay_us[first + since]
        check_row(values, row, "tt", settled[row], "modes settling (us)", tolerance=1e-6)

    # supply current, and its means in bypass and power-down against the rows
    curve = read_curve(folder)
    time_us = curve["time"] * 1e6
    current_ma = -curve["sig_idd"] * 1e3

    def mean(first, last, signal):
        inside = (time_us >= first) & (time_us <= last)
        return numpy.trapezoid(signal[inside], time_us[inside]) / (time_us[inside][-1] - time_us[inside][0])

    bypass_ma = mean(2.1, 3.4, current_ma)
    bypass_mw = mean(2.1, 3.4, current_ma * curve["sig_vdd"])
    pd_ua = mean(9.0, 10.0, current_ma) * 1e3
    amplifying_ma = mean(0.1, 0.55, current_ma)
    check_row(values, "bypass_power", "tt", bypass_mw, "modes bypass power (mW)", tolerance=0.01 * bypass_mw)
    check_row(values, "pd_current", "tt", pd_ua, "modes power-down current (uA)", tolerance=0.01 * pd_ua)

    figure, (gain_axes, current_axes) = new_figure(2, [1.2, 1])
    figure.set_size_inches(6.4, 5.2)
    for axes in (gain_axes, current_axes):
        axes.axvspan(BYPASS_RISE, BYPASS_FALL, color="tab:orange", alpha=0.12, linewidth=0)
        axes.axvspan(PD_RISE, PD_FALL, color="0.6", alpha=0.25, linewidth=0)
        for moment in (BYPASS_RISE, BYPASS_FALL, PD_RISE, PD_FALL):
            axes.axvline(moment, color="0.4", linestyle=":", linewidth=1)
        axes.grid(True, linewidth=0.4)
    for moment, text in ((BYPASS_RISE, "bypass rises"), (BYPASS_FALL, "bypass falls"), (PD_RISE, "pd rises"),
                         (PD_FALL, "pd falls")):
        gain_axes.text(moment + 0.08, 12.5, text, rotation=90, fontsize=7, va="center", color="0.3")

    # tolerance bands of the settling rows, over the times that each applies to
    for first, last, label in ((0, BYPASS_RISE, "amplifying gain +/-0.5 dB"), (BYPASS_FALL, PD_RISE, None),
                               (PD_FALL, 15.1, None)):
        gain_axes.fill_between([first, last], gain_db[0] - 0.5, gain_db[0] + 0.5, color="tab:blue", alpha=0.2,
                               linewidth=0, label=label)
    gain_axes.fill_between([BYPASS_RISE, BYPASS_FALL], gain_db[5] - 1, gain_db[5] + 1, color="tab:orange",
                           alpha=0.35, linewidth=0, label="bypass gain +/-1 dB")

    # join the windows of one mode only
    for first, last, label in ((0, 1, "tone window gain"), (1, 6, None), (6, 11, None), (11, 16, None)):
        gain_axes.plot(start_us[first:last], gain_db[first:last], color="tab:blue", marker="o", markersize=4,
                       linewidth=0.8, label=label)
    gain_axes.set_ylim(0, 25)
    gain_axes.set_ylabel("Gain (dB)")
    gain_axes.legend(fontsize=7, loc="center right")
    gain_axes.set_title(f"Mode changes at {corner_label(runs / 'modes' / 'tt' / 'run.sp', 'tt')}: settled "
                        f"{settled['bypass_enter']:g}, {settled['bypass_exit']:g} and {settled['wake']:g} us "
                        f"after each change", fontsize=9)

    positive = numpy.where(current_ma > 0, current_ma, numpy.nan)
    current_axes.plot(time_us, positive, color="tab:red", linewidth=0.7, label="supply current of the macro")
    current_axes.set_yscale("log")
    current_axes.set_ylim(1e-5, 30)
    current_axes.set_ylabel("Current (mA)")
    current_axes.set_xlabel("Time (us)")
    current_axes.set_xlim(0, 15.1)
    for place, level, text in ((0.15, amplifying_ma, f"{amplifying_ma:.2f} mA"),
                               (1.9, bypass_ma, f"{bypass_ma:.3f} mA"),
                               (8.6, pd_ua / 1e3, f"{pd_ua * 1e3:.0f} nA")):
        current_axes.annotate(text, (place, level), textcoords="offset points", xytext=(0, 5), fontsize=7.5)
    current_axes.legend(fontsize=7, loc="lower left")
    finish(figure, f"signoff sim {CONFIG} modes --corner tt --samples 0, deck rerun with its waveforms written",
           h_pad=0.3)
    save(figure, "mode_changes.png")


def read_figures(log):
    """Read the "name = value" lines that the model bench prints."""
    if not log.is_file():
        raise PlotError(f"signoff left no {log}")
    figures = {}
    for line in log.read_text().split("\n"):
        words = line.split()
        if len(words) == 3 and words[1] == "=":
            figures[words[0]] = float(words[2])
    return figures


def model_plot(runs, rf_runs=None):
    """Gain at 2.44 GHz from the model and from the transistors at the four corners."""
    values = row_values(runs)
    rf_values = row_values(rf_runs) if rf_runs else {}
    model_db, transistor_db, labels = [], [], []
    for corner in CORNERS:
        figures = read_figures(runs / "model" / corner / "command.log")
        if "model_gain_db" not in figures or "transistor_gain_db" not in figures:
            raise PlotError(f"the model bench printed no model_gain_db or transistor_gain_db at {corner}")
        model_db.append(figures["model_gain_db"])
        transistor_db.append(figures["transistor_gain_db"])
        labels.append(corner_label(runs / "model" / corner / "header.spice", corner).replace(" (", "\n("))

        # compare the difference with signoff's row, and the transistor gain with the ac bench's
        if ("model_gain", corner) not in values:
            raise PlotError(f"signoff printed no row model_gain at {corner}")
        difference = abs(model_db[-1] - transistor_db[-1])
        print(f"model {corner}: model {model_db[-1]:.4f} dB, transistors {transistor_db[-1]:.4f} dB, "
              f"difference {difference:.4f} dB, signoff's model_gain {values[('model_gain', corner)]:.4f} dB",
              flush=True)
        if abs(difference - values[("model_gain", corner)]) > 1e-3:
            raise PlotError(f"model at {corner}: the printed gains differ by {difference:.4f} dB, "
                            f"signoff printed {values[('model_gain', corner)]:.4f} dB")
        if ("gain", corner) in rf_values:
            print(f"model {corner}: transistors {transistor_db[-1]:.4f} dB, "
                  f"ac bench {rf_values[('gain', corner)]:.4f} dB", flush=True)
            if abs(transistor_db[-1] - rf_values[("gain", corner)]) > AGREEMENT_DB:
                raise PlotError(f"model at {corner}: the transistor gain differs from the ac bench's row")

    figure, (gain_axes, error_axes) = new_figure(2, [1.6, 1])
    place = numpy.arange(len(CORNERS))
    gain_axes.bar(place - 0.18, transistor_db, width=0.36, color="tab:blue", label="transistors (extracted core)")
    gain_axes.bar(place + 0.18, model_db, width=0.36, color="tab:orange", label="real-number model")
    for index in range(len(CORNERS)):
        gain_axes.text(place[index] - 0.18, transistor_db[index] + 0.05, f"{transistor_db[index]:.2f}",
                       ha="center", va="bottom", fontsize=7.5)
        gain_axes.text(place[index] + 0.18, model_db[index] + 0.05, f"{model_db[index]:.2f}",
                       ha="center", va="bottom", fontsize=7.5)
    gain_axes.axhline(14, color="black", linestyle="--", linewidth=1, label="gain limit, at least 14 dB")
    gain_axes.set_ylim(12, 26)
    gain_axes.set_ylabel("Gain at 2.44 GHz (dB)")
    gain_axes.legend(fontsize=7.5, loc="upper center", ncol=3)

    error = numpy.array(model_db) - numpy.array(transistor_db)
    error_axes.bar(place, error, width=0.36, color="tab:gray", label="model less transistors")
    error_axes.axhline(0.5, color="black", linestyle="--", linewidth=1, label="limit, within 0.5 dB")
    error_axes.axhline(-0.5, color="black", linestyle="--", linewidth=1)
    error_axes.axhline(0, color="black", linewidth=0.5)
    error_axes.set_ylim(-0.7, 0.7)
    error_axes.set_ylabel("Difference (dB)")
    error_axes.set_xticks(place, labels, fontsize=8)
    error_axes.legend(fontsize=7.5, loc="upper right", ncol=2)
    for axes in (gain_axes, error_axes):
        axes.grid(True, axis="y", linewidth=0.4)
    gain_axes.set_title("Model against transistors after calibration, at the four corners", fontsize=9)
    finish(figure, f"signoff sim {CONFIG} model --corner {','.join(CORNERS)} --samples 0", h_pad=0.3)
    save(figure, "model_gain.png")


def timed(name, lane):
    """Run one lane and print its wall time."""
    start = time.monotonic()
    result = lane()
    print(f"lane {name} took {time.monotonic() - start:.0f} s", flush=True)
    return result


def main():
    if "PDK_ROOT" not in os.environ:
        raise PlotError("PDK_ROOT is not set")
    PLOTS.mkdir(parents=True, exist_ok=True)
    SCRATCH.mkdir(parents=True, exist_ok=True)

    # Three ngspice processes at most: three lanes at a time, each running one simulation at a time
    def whole_lane():
        runs = signoff(["whole"], ["tt"], "signoff_whole")
        return runs, read_curve(rerun(runs, "whole", "tt"))

    def rf_lane():
        benches = [bench for bench in RF_ROWS if bench != "noise" or "rf" in chosen]
        runs = signoff(benches, CORNERS, "signoff_rf")
        curves = {}
        for bench in benches:
            for corner in CORNERS:
                curves[(bench, corner)] = read_curve(rerun(runs, bench, corner), rows=401)
        return runs, curves

    def model_lane():
        return signoff(["model"], CORNERS, "signoff_model")

    def bypass_lane():
        runs = signoff(["bypass"], CORNERS, "signoff_bypass")
        curves = {}
        for corner in CORNERS:
            folder = rerun(runs, "bypass", corner)
            curves[("bypass", corner)] = read_curve(folder, rows=401)
            curves[("bypass_s11", corner)] = read_curve(folder, rows=401, name="curve_s11.txt")
        return runs, curves

    def modes_lane():
        runs = signoff(["modes"], ["tt"], "signoff_modes")
        return runs, rerun(runs, "modes", "tt")

    # lanes of each plot, the longest first
    lanes = {"bypass": bypass_lane, "rf": rf_lane, "whole": whole_lane, "model": model_lane, "modes": modes_lane}
    plots = {"rf": ["rf"], "calibration": ["whole"], "model": ["model"], "modes": ["bypass", "rf", "modes"]}
    chosen = sys.argv[1:] or list(plots)
    unknown = [name for name in chosen if name not in plots]
    if unknown:
        raise PlotError(f"unknown plot {' '.join(unknown)}, choose from {' '.join(plots)}")
    needed = [lane for lane in lanes if any(lane in plots[name] for name in chosen)]
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {lane: pool.submit(timed, lane, lanes[lane]) for lane in needed}
        results = {lane: future.result() for lane, future in futures.items()}

    if "rf" in chosen:
        rf_plots(*results["rf"])
    if "calibration" in chosen:
        calibration_plot(*results["whole"])
    if "model" in chosen:
        model_plot(results["model"], results["rf"][0] if "rf" in results else None)
    if "modes" in chosen:
        mode_rf_plots(*results["rf"], *results["bypass"])
        mode_change_plot(*results["modes"])

if __name__ == "__main__":
    try:
        main()
    except (PlotError, OSError, ValueError, KeyError) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        sys.exit(1)
