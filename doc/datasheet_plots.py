#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py  Datasheet curves from the model's states
# ============================================================================

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lilstep.rfmeasure import BAND_HIGH_HZ, EDGE_TOLERANCE_HZ

HEADER = ["state", "trim", "freq_hz", "s21_db", "s21_deg", "s11_db", "s22_db", "error_db", "phase_error_deg"]
QUANTITIES = HEADER[3:]
TRIMS      = ["before", "after"]
STATES     = 128
LIMITS     = Path("signoff/lilstep.limits.toml")
OUT        = Path("doc")

S21_PNG          = "datasheet_s21.png"
ERROR_PNG        = "datasheet_error_6g.png"
RETURN_LOSS_PNG  = "datasheet_return_loss.png"

SIZE_IN = (6.4, 4.0)
DPI     = 100
GHZ     = 1e9


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input
# ----------------------------------------------------------------------------

def read_states(path):
    """(states, frequencies, {trim: {quantity: array[state, frequency]}}) from model_states.csv."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file; the model bench writes model_states.csv")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines:
        raise PlotError(f"{path}: empty file, with no header")
    if lines[0] != HEADER:
        missing = [name for name in HEADER if name not in lines[0]]
        said = f"it lacks {', '.join(missing)}" if missing else f"it reads {','.join(lines[0])}"
        raise PlotError(f"{path}: the header must be {','.join(HEADER)}; {said}")

    points = {}
    for number, fields in enumerate(lines[1:], start=2):
        where = f"{path} line {number}"
        if len(fields) != len(HEADER):
            raise PlotError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        try:
            state = int(fields[0])
        except ValueError:
            raise PlotError(f"{where}: state {fields[0]!r} is not a whole number") from None
        if not 0 <= state < STATES:
            raise PlotError(f"{where}: state {state} is outside 0 to {STATES - 1}")
        if fields[1] not in TRIMS:
            raise PlotError(f"{where}: trim {fields[1]!r} is neither before nor after")
        numbers = []
        for name, text in zip(HEADER[2:], fields[2:]):
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PlotError(f"{where}: {name} {text!r} is not a finite number")
            numbers.append(value)
        key = (state, fields[1], numbers[0])
        if key in points:
            raise PlotError(f"{where}: state {state}, trim {fields[1]} at {numbers[0]:g} Hz is given twice")
        points[key] = numbers[1:]

    if not points:
        raise PlotError(f"{path}: no data below the header")
    states = sorted({state for state, _, _ in points})
    frequencies = sorted({frequency for _, _, frequency in points})
    if states[0] != 0:
        raise PlotError(f"{path}: state 0, the reference of every error, is missing")
    table = {trim: np.empty((len(states), len(frequencies), len(QUANTITIES))) for trim in TRIMS}
    for trim in TRIMS:
        for row, state in enumerate(states):
            for column, frequency in enumerate(frequencies):
                if (state, trim, frequency) not in points:
                    raise PlotError(f"{path}: state {state}, trim {trim} has no point at {frequency:g} Hz")
                table[trim][row, column] = points[(state, trim, frequency)]
    arrays = {trim: {name: table[trim][:, :, index] for index, name in enumerate(QUANTITIES)} for trim in TRIMS}
    return np.array(states), np.array(frequencies), arrays


def return_loss_limits(path):
    """Limits of the input and output return loss rows, in dB."""
    path = Path(path)
    try:
        with open(path, "rb") as stream:
            rows = {row.get("name"): row for row in tomllib.load(stream).get("spec", [])}
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: not readable as TOML ({error})") from None
    limits = []
    for name in ("return_loss_in", "return_loss_out"):
        if "max" not in rows.get(name, {}):
            raise PlotError(f"{path}: no row {name} with a max")
        limits.append(rows[name]["max"])
    return limits


def band_edge_index(frequencies):
    index = int(np.argmin(abs(frequencies - BAND_HIGH_HZ)))
    if abs(frequencies[index] - BAND_HIGH_HZ) > EDGE_TOLERANCE_HZ:
        raise PlotError(f"no point at {BAND_HIGH_HZ / GHZ:g} GHz; the nearest is {frequencies[index] / GHZ:g} GHz")
    return index


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def state_colours(states):
    colourmap = plt.get_cmap("viridis")
    norm = matplotlib.colors.Normalize(vmin=0, vmax=STATES - 1)
    return [colourmap(norm(state)) for state in states], matplotlib.cm.ScalarMappable(norm=norm, cmap=colourmap)


def save(figure, path):
    figure.savefig(path, metadata={"Description": "Generated by doc/datasheet_plots.py from model_states.csv"})
    plt.close(figure)


def plot_s21(states, frequencies, arrays, path):
    figure, axes = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    colours, scale = state_colours(states)
    for index, colour in enumerate(colours):
        axes.plot(frequencies / GHZ, arrays["after"]["s21_db"][index], color=colour, linewidth=0.6)
    axes.axvline(BAND_HIGH_HZ / GHZ, color="black", linestyle="--", linewidth=1.0, label=f"{BAND_HIGH_HZ / GHZ:g} GHz band edge")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_title("S21 of every state after trim")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.colorbar(scale, ax=axes, label="State")
    figure.tight_layout()
    save(figure, path)


def plot_error(states, frequencies, arrays, path):
    edge = band_edge_index(frequencies)
    figure, (amplitude, phase) = plt.subplots(2, 1, figsize=SIZE_IN, dpi=DPI, sharex=True)
    styles = {"before": dict(color="tab:gray", marker="o", markersize=2.5, linewidth=0.6),
              "after":  dict(color="tab:blue", marker="o", markersize=2.5, linewidth=0.8)}
    for trim in TRIMS:
        amplitude.plot(states, arrays[trim]["error_db"][:, edge], label=f"{trim} trim", **styles[trim])
        phase.plot(states, arrays[trim]["phase_error_deg"][:, edge], label=f"{trim} trim", **styles[trim])
    amplitude.set_ylabel("Error (dB)")
    phase.set_ylabel("Phase error (deg)")
    phase.set_xlabel("State")
    amplitude.set_title(f"Amplitude and phase error at {BAND_HIGH_HZ / GHZ:g} GHz")
    for axes in (amplitude, phase):
        axes.axhline(0, color="black", linewidth=0.6)
        axes.grid(True, alpha=0.3)
    amplitude.legend(loc="best", fontsize=8)
    phase.set_xlim(-2, STATES + 1)
    figure.tight_layout()
    save(figure, path)


def plot_return_loss(states, frequencies, arrays, limits, path):
    figure, panels = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, sharey=True, layout="constrained")
    colours, scale = state_colours(states)
    for axes, quantity, title, limit in zip(panels, ("s11_db", "s22_db"), ("S11", "S22"), limits):
        for index, colour in enumerate(colours):
            axes.plot(frequencies / GHZ, arrays["after"][quantity][index], color=colour, linewidth=0.6)
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=1.0, label=f"limit {limit:g} dB")
        axes.axvline(BAND_HIGH_HZ / GHZ, color="black", linestyle=":", linewidth=0.8)
        axes.set_title(title)
        axes.set_xlabel("Frequency (GHz)")
        axes.grid(True, alpha=0.3)
        axes.legend(loc="lower right", fontsize=8)
    panels[0].set_ylabel("Return loss (dB)")
    figure.colorbar(scale, ax=panels, label="State")
    save(figure, path)


def write_plots(states_path, out, limits_path=LIMITS):
    states, frequencies, arrays = read_states(states_path)
    limits = return_loss_limits(limits_path)
    band_edge_index(frequencies)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    paths = [out / S21_PNG, out / ERROR_PNG, out / RETURN_LOSS_PNG]
    plot_s21(states, frequencies, arrays, paths[0])
    plot_error(states, frequencies, arrays, paths[1])
    plot_return_loss(states, frequencies, arrays, limits, paths[2])
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's curves from model_states.csv")
    parser.add_argument("states", type=Path, help="model_states.csv of the model bench")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the PNG files")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the return loss rows")
    args = parser.parse_args(argv)

    try:
        paths = write_plots(args.states, args.out, args.limits)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"datasheet_plots: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
