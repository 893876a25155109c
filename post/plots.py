"""Datasheet plots from the runs of make plots, written as small PNGs.

Usage: plots.py RUNS DOC
"""

import argparse
import io
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

import linearity  # noqa: E402
import loop  # noqa: E402
import step  # noqa: E402
import table  # noqa: E402
import wake  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "#1f77b4", "slow": "#d62728", "fast": "#2ca02c"}
SIZE = (8.0, 5.0)    # inches at 100 dpi
DPI = 100
N_BIAS = 8           # CLK cycles in BIAS
N_SETTLE = 18        # CLK cycles in SETTLE
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


# RUN FOLDERS

def run_folder(runs, bench, corner):
    """The folder of one bench run, as signoff sim --out RUNS/BENCH_CORNER leaves it."""
    folder = Path(runs) / f"{bench}_{corner}" / "spec" / bench / corner
    if not folder.is_dir():
        table.fail(f"no run folder {folder} (make plots runs {bench} at {corner})")
    return folder


def corner_params(folder):
    """The .param values of a run's corner (vdd, vref, ...).

    A command bench's run has them in header.spice; a deck's run has them at the head of run.sp,
    ahead of its cells.
    """
    header = Path(folder) / "header.spice"
    deck = Path(folder) / "run.sp"
    if header.is_file():
        path, lines = header, header.read_text().splitlines()
    elif deck.is_file():
        path, lines = deck, deck.read_text().splitlines()
        ends = [n for n, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
        if not ends:
            table.fail(f"{deck}: no '.include cells.spice' after the corner's lines")
        lines = lines[:ends[0]]
    else:
        table.fail(f"missing corner header: neither {header} nor {deck}")
    params = {}
    for line in lines:
        match = PARAM.match(line.strip())
        if match:
            try:
                params[match[1].lower()] = float(match[2])
            except ValueError:
                table.fail(f"{path}: .param {match[1]} = '{match[2]}' is not a number")
    for name in ("vdd", "vref"):
        if name not in params:
            table.fail(f"{path}: no .param {name}")
    return params


def netlist_kind(folder):
    """'extracted' when the run's buf_in and buf_out are Magic extractions, else 'schematic'."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        table.fail(f"missing cell netlist {path}")
    labels = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\*\s+(buf_in|buf_out)(, extracted by \w+)?\s*$", line)
        if match:
            labels[match[1]] = bool(match[2])
    missing = [cell for cell in ("buf_in", "buf_out") if cell not in labels]
    if missing:
        table.fail(f"{path}: no {' or '.join(missing)} among the cells")
    if labels["buf_in"] != labels["buf_out"]:
        table.fail(f"{path}: buf_in and buf_out are not both extracted or both schematics")
    return "extracted" if labels["buf_in"] else "schematic"


def run_commit(runs, bench, corner):
    path = Path(runs) / f"{bench}_{corner}.commit"
    if not path.is_file():
        table.fail(f"missing {path} (written by make plots beside each run)")
    words = path.read_text().split()
    if len(words) != 1 or not re.fullmatch(r"[0-9a-f]{7,40}(\+changes)?", words[0]):
        table.fail(f"{path}: not a commit: '{path.read_text().strip()}'")
    return words[0]


def printed_figures(path):
    """The 'name = number' lines of a run's log."""
    path = Path(path)
    if not path.is_file():
        table.fail(f"missing log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                table.fail(f"{path.name}: '{line.strip()}' is not a number")
    return figures


def need(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        table.fail(f"{what}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def caption(runs, bench, corners):
    """The run line under each plot: target, commit of the sources, netlists."""
    commits = sorted({run_commit(runs, bench, c) for c in corners})
    kinds = sorted({netlist_kind(run_folder(runs, bench, c)) for c in corners})
    netlists = ("buf_in and buf_out extracted, other blocks schematic" if kinds == ["extracted"]
                else " and ".join(kinds))
    return (f"make plots: {bench} bench at {', '.join(corners)}, sources at "
            f"{', '.join(commits)}, {netlists}")


# MEASURES OFF THE RECORDS

def loop_levels(folder):
    """UGF (Hz) and phase margin (deg) at each level of loop.dat, levels ascending (V)."""
    data = table.read_table(Path(folder) / "loop.dat")
    freq = data.column("frequency")
    vin = data.column("vin")
    t = data.column("tre") + 1j * data.column("tim")
    units = np.rint(vin / loop.UNIT).astype(np.int64)
    levels = np.unique(units)
    results = np.array([loop.one_level(freq[units == u], t[units == u], u * loop.UNIT)[:2]
                        for u in levels])
    return levels * loop.UNIT, results[:, 0], results[:, 1]


def mode_windows(t, pd, ready, period, name):
    """Start and end of OFF, BIAS, SETTLE and ON in a wake record.

    READY's rise (ON) is in the record. BIAS and SETTLE start N_BIAS + N_SETTLE and N_SETTLE
    clock periods before it, because every transition is on a rising CLK edge.
    """
    pd_level = 0.5 * float(np.max(pd))
    falls = [when for when, sense in table.crossings(t, pd, pd_level) if sense < 0]
    if len(falls) != 1:
        table.fail(f"{name}: PD falls {len(falls)} times (once expected)")
    high = float(np.max(ready))
    if high < pd_level:
        table.fail(f"{name}: READY never rises (highest {high:.4g} V)")
    rises = [when for when, sense in table.crossings(t, ready, 0.5 * high)
             if sense > 0 and when > falls[0]]
    if not rises:
        table.fail(f"{name}: READY never rises after PD falls")
    on = rises[0]
    settle = on - N_SETTLE * period
    bias = settle - N_BIAS * period
    if bias <= falls[0]:
        table.fail(f"{name}: READY rises {(on - falls[0]) * 1e6:.4g} us after PD falls, before "
                   f"{N_BIAS + N_SETTLE} clock periods")
    return {"OFF": (float(t[0]), bias), "BIAS": (bias, settle), "SETTLE": (settle, on),
            "ON": (on, float(t[-1]))}


def window_average(t, y, start, end, what):
    """Time-weighted mean of y from start to end, the ends interpolated."""
    if not t[0] <= start < end <= t[-1]:
        table.fail(f"{what}: the window {start:.6g} .. {end:.6g} s is not inside the record")
    inside = (t > start) & (t < end)
    if np.count_nonzero(inside) < 3:
        table.fail(f"{what}: fewer than 3 samples from {start:.6g} to {end:.6g} s")
    tw = np.concatenate([[start], t[inside], [end]])
    yw = np.concatenate([[np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]])
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / (2.0 * (end - start)))


def supply_current(data, name, *sources):
    """Current delivered by the named supplies (positive out of each source's + pin)."""
    total = np.zeros(len(data))
    for source in sources:
        total -= column_of(data, (f"i({source})", f"{source}#branch"), name)
    return total


def column_of(data, names, what):
    lower = [n.lower() for n in data.names]
    for name in names:
        if name.lower() in lower:
            return data.column(name)
    table.fail(f"{what}: no column {' or '.join(names)} (columns: {' '.join(data.names)})")


# FIGURES

def new_figure(rows, title, heights=None):
    fig, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=True, squeeze=False,
                             gridspec_kw={"height_ratios": heights} if heights else None)
    fig.suptitle(title, fontsize=11)
    return fig, axes[:, 0]


def finish(fig, line):
    fig.text(0.01, 0.01, line, fontsize=7.5, color="#444444")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    for ax in fig.axes:
        ax.grid(True, color="#dddddd", linewidth=0.6)


def png(fig):
    """The figure as a palette PNG, small enough to commit."""
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, metadata={"Software": None})
    plt.close(fig)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    out = io.BytesIO()
    image.save(out, format="png", optimize=True)
    return out.getvalue()


def plot_linearity(runs):
    fig, (ax_inl, ax_dnl) = new_figure(2, "INL and DNL against code (linearity bench)")
    for corner in CORNERS:
        folder = run_folder(runs, "linearity", corner)
        vref = corner_params(folder)["vref"]
        sweep, vout, _ = linearity.compose(folder)
        codes, _, _, inl, dnl = linearity.endpoint(sweep, vout, "lin_tap.dat")
        figures = dict(linearity.measure(argparse.Namespace(dir=folder, vref=vref), True))
        ax_inl.plot(codes, inl, color=COLOURS[corner], linewidth=1.0,
                    label=f"{corner}: INL {figures['inl_lsb']:.3f} LSB at code {figures['inl_code']:.0f}")
        ax_dnl.plot(codes[1:], dnl, color=COLOURS[corner], linewidth=0.8,
                    label=f"{corner}: DNL {figures['dnl_lsb']:.3f} LSB")
    ax_inl.set_ylabel("INL (LSB)")
    ax_dnl.set_ylabel("DNL (LSB)")
    ax_dnl.set_xlabel("code (endpoint line through codes 8 and 255)")
    ax_dnl.set_xlim(0, 256)
    for ax in (ax_inl, ax_dnl):
        ax.legend(fontsize=8, loc="best")
    finish(fig, caption(runs, "linearity", CORNERS))
    return fig


def plot_loop(runs):
    fig, (ax_ugf, ax_pm) = new_figure(2, "Buffer loop gain across the input range (loop bench)")
    for corner in CORNERS:
        folder = run_folder(runs, "loop", corner)
        vdd = corner_params(folder)["vdd"]
        levels, ugf, pm = loop_levels(folder)
        figures = dict(loop.measure(argparse.Namespace(dir=folder, vdd=vdd)))
        centre = figures["ugf_khz"] * 1e3
        ax_ugf.plot(levels, (ugf / centre - 1.0) * 100.0, color=COLOURS[corner], linewidth=1.2,
                    label=f"{corner}: UGF {figures['ugf_khz']:.0f} kHz at 0.5 V, "
                          f"worst {figures['ugf_dev_pct']:.1f} %")
        ax_pm.plot(levels, pm, color=COLOURS[corner], linewidth=1.2,
                   label=f"{corner} (VDD {vdd:g} V): least {figures['pm_deg']:.1f} deg")
    for limit in (-20.0, 20.0):
        ax_ugf.axhline(limit, color="#888888", linestyle="--", linewidth=0.8)
    ax_pm.axhline(55.0, color="#888888", linestyle="--", linewidth=0.8)
    ax_ugf.set_ylabel("UGF / UGF(0.5 V) - 1 (%)")
    ax_pm.set_ylabel("phase margin (deg)")
    ax_pm.set_xlabel("input level (V)")
    ax_ugf.legend(fontsize=8, loc="best")
    ax_pm.legend(fontsize=8, loc="best")
    finish(fig, caption(runs, "loop", CORNERS) + "; dashed: limits")
    return fig


def plot_step(runs):
    fig, (ax_v, ax_e) = new_figure(2, "Code step 64 to 192 (step bench, 5 pF || 1 MOhm)")
    for corner in CORNERS:
        folder = run_folder(runs, "step", corner)
        vref = corner_params(folder)["vref"]
        data = table.read_table(folder / "step.dat")
        t = data.column("time")
        vout = data.column("v(vout)")
        figures = dict(step.measure(argparse.Namespace(dir=folder, vref=vref)))
        lsb = vref / 256.0
        final = figures["final_mv"] * 1e-3
        ax_v.plot(t * 1e6, vout * 1e3, color=COLOURS[corner], linewidth=1.2, label=corner)
        ax_e.plot(t * 1e6, (vout - final) / lsb, color=COLOURS[corner], linewidth=1.2,
                  label=f"{corner}: settled in {figures['settle_us']:.2f} us")
    for edge in (-0.5, 0.5):
        ax_e.axhline(edge, color="#888888", linestyle="--", linewidth=0.8)
    ax_e.set_ylim(-4, 4)
    ax_e.set_xlim(4, 16)
    ax_v.set_ylabel("VOUT (mV)")
    ax_e.set_ylabel("VOUT - final (LSB)")
    ax_e.set_xlabel("time (us); D7 rises at 5 us")
    ax_v.legend(fontsize=8, loc="lower right")
    ax_e.legend(fontsize=8, loc="upper right")
    finish(fig, caption(runs, "step", CORNERS) + "; dashed: 0.5 LSB")
    return fig


def plot_wake(runs):
    folder = run_folder(runs, "wake", "typ")
    vref = corner_params(folder)["vref"]
    fig, axes = new_figure(2, "Wake-up from power-down at typ (wake bench)")
    for ax, code in zip(axes, (255, 8)):
        path = folder / f"wake_{code}.dat"
        data = table.read_table(path)
        t = data.column("time") * 1e6
        figures = wake.one_file(path, vref / 256.0)
        ax.plot(t, data.column("v(vout)") * 1e3, color=COLOURS["typ"], linewidth=1.2,
                label=f"VOUT, typ, code {code}: wake-up {figures['wake_us']:.1f} us, "
                      f"overshoot {figures['overshoot_lsb']:.2f} LSB")
        ready_axis = ax.twinx()
        ready_axis.plot(t, data.column("v(ready)"), color="#ff7f0e", linewidth=0.9,
                        linestyle="--", label="READY")
        ready_axis.plot(t, data.column("v(pd)"), color="#7f7f7f", linewidth=0.9,
                        linestyle=":", label="PD")
        ready_axis.set_ylabel("PD, READY (V)")
        ax.set_ylabel("VOUT (mV)")
        lines = ax.get_legend_handles_labels()
        more = ready_axis.get_legend_handles_labels()
        ax.legend(lines[0] + more[0], lines[1] + more[1], fontsize=8, loc="lower right")
    axes[-1].set_xlabel("time (us)")
    finish(fig, caption(runs, "wake", ("typ",)))
    return fig


def current_text(value):
    return f"{value * 1e9:.1f} nA" if abs(value) < 1e-6 else f"{value * 1e6:.2f} uA"


def plot_current(runs):
    folder = run_folder(runs, "wake", "typ")
    params = corner_params(folder)
    if "fclk" not in params:
        table.fail(f"{folder}: no .param fclk among the corner's")
    period = 1.0 / params["fclk"]
    fig, (ax, ax_dig) = new_figure(2, "Supply current through the modes at typ (wake bench)",
                                   heights=(3, 1))
    windows = None
    notes = []
    for code, colour in ((255, COLOURS["typ"]), (8, "#ff7f0e")):
        path = folder / f"wake_{code}.dat"
        data = table.read_table(path)
        t = data.column("time")
        analog = supply_current(data, path.name, "vdd", "vref")
        digital = supply_current(data, path.name, "vdvdd")
        windows = mode_windows(t, data.column("v(pd)"), data.column("v(ready)"), period, path.name)
        ax.plot(t * 1e6, analog * 1e6, color=colour, linewidth=1.0,
                label=f"VDD + VREF, typ, code {code}")
        for supply, current in (("VDD + VREF", analog), ("DVDD", digital)):
            means = [window_average(t, current, *windows[m], f"{path.name}, {m}") for m in windows]
            note = f"{supply}, code {code}: " + ", ".join(
                f"{m} {current_text(value)}" for m, value in zip(windows, means))
            notes.append(note)
            print(f"wake_current: {note}")
        if code == 255:
            ax_dig.plot(t * 1e6, digital * 1e6, color="#8c564b", linewidth=0.7,
                        label="DVDD, typ, code 255")
    shades = {"OFF": "#eeeeee", "BIAS": "#fff2cc", "SETTLE": "#dbe9f6", "ON": "#e2f0d9"}
    top = 12.0
    for mode, (start, end) in windows.items():
        for axis in (ax, ax_dig):
            axis.axvspan(start * 1e6, end * 1e6, color=shades[mode], zorder=0)
        ax.text(0.5 * (start + end) * 1e6, 0.92 * top, mode, ha="center", fontsize=9)
    ax.set_ylim(-1.0, top)
    ax.set_xlim(0, windows["ON"][1] * 1e6)
    ax.set_ylabel("VDD + VREF (uA)")
    ax_dig.set_ylim(-5.0, 50.0)
    ax_dig.set_ylabel("DVDD (uA)")
    ax_dig.set_xlabel("time (us); PD falls at 2 us; modes from READY's rise and the CLK count")
    ax.legend(fontsize=8, loc="center left")
    ax_dig.legend(fontsize=8, loc="upper right")
    ax.text(0.99, 0.03, "mean per mode (both axes clipped at the top)\n" + "\n".join(notes),
            transform=ax.transAxes, ha="right", va="bottom", fontsize=7,
            bbox={"facecolor": "white", "edgecolor": "#cccccc"})
    finish(fig, caption(runs, "wake", ("typ",)))
    return fig


def plot_noise(runs):
    folder = run_folder(runs, "noise", "typ")
    figures = printed_figures(folder / "run.log")
    vn_1k, vn_rms, ratio = need(figures, ("vn_nv_rthz_1k", "vn_uv_rms", "tap_thermal_ratio"),
                                str(folder / "run.log"))
    out = table.read_table(folder / "noise.dat")
    tap = table.read_table(folder / "noise_tap.dat")
    thermal = table.read_table(folder / "noise_4ktr.dat")
    fig, (ax,) = new_figure(1, "Output noise density at code 128, typ (noise bench, .noise estimate)")
    ax.loglog(out.scale(), out.column("vout_nv"), color=COLOURS["typ"], linewidth=1.4,
              label=f"VOUT, typ: {vn_1k:.0f} nV/rtHz at 1 kHz, {vn_rms:.1f} uV rms 10 Hz to 1 MHz")
    ax.loglog(tap.scale(), tap.column("tap_nv"), color="#ff7f0e", linewidth=1.0,
              label="tap (buffer input), typ")
    ax.loglog(thermal.scale(), thermal.column("thermal"), color="#7f7f7f", linewidth=1.0,
              linestyle="--", label=f"sqrt(4kT Re Z) of the tap, typ (tap / this at 100 kHz: {ratio:.3f})")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("noise density (nV/rtHz)")
    ax.legend(fontsize=8, loc="best")
    finish(fig, caption(runs, "noise", ("typ",)) + "; small-signal .noise, no periodic noise")
    return fig


PLOTS = {
    "inl_dnl.png": plot_linearity,
    "loop_ugf_pm.png": plot_loop,
    "step.png": plot_step,
    "wake.png": plot_wake,
    "wake_current.png": plot_current,
    "noise.png": plot_noise,
}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", type=Path, help="folder of the runs (build/plots)")
    parser.add_argument("doc", type=Path, help="folder for the PNGs")
    args = parser.parse_args(argv)
    try:
        if not args.runs.is_dir():
            table.fail(f"no folder {args.runs}")
        images = {name: png(draw(args.runs)) for name, draw in PLOTS.items()}
    except table.PostError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    args.doc.mkdir(parents=True, exist_ok=True)
    for name, image in images.items():
        (args.doc / name).write_bytes(image)
        print(f"{args.doc / name}: {len(image) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
