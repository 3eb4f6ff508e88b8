"""Datasheet curves from a finished `signoff run signoff/guavox.toml` (make datasheet).

Generates doc/ac_response.png, doc/fc_drift.png, doc/thd_level.png, doc/noise_density.png,
doc/bank_placement.png and doc/tuning_curve.png; edit this script, not the pictures.
"""
import argparse
import io
import math
import os
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image
from PIL.PngImagePlugin import PngInfo

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.bank import PLACED_HIGH_HZ, PLACED_LOW_HZ, bank_centres, placement, read_centres
from measure.errors import MeasureError
from measure.noise import integrated_noise
from measure.post import drift_figures, drift_points, measure_ac, measure_thd, noise_density, read_ladder
from measure.raw import read_traces
from measure.thd import level_at
from model.params import read_params

LIMITS = ROOT / "signoff" / "guavox.limits.toml"
GENERATOR = "doc/curves.py (make datasheet)"
COLOURS = {"tt": "black", "slow": "tab:blue", "fast": "tab:red"}
SUPPLY_STYLES = ["--", "-", ":"]
WIDTH_IN = 6.4
DPI = 120
PALETTE_COLOURS = 64

# thd.sp drives 21.21 mV peak, the specification's 15 mV rms
THD_BENCH_MV = 15.0


class Corner:
    def __init__(self, entry: dict):
        self.name = entry["name"]
        self.process = entry["process"]
        self.vdd = entry["vdd"]
        self.temp = entry["temp"]
        self.colour = COLOURS.get(self.name, "tab:gray")

    @property
    def label(self) -> str:
        process = "" if self.process == self.name else f"{self.process}, "
        return f"{self.name} ({process}{self.temp:g} C, {self.vdd:g} V)"

    @property
    def short(self) -> str:
        return self.name if self.process == self.name else f"{self.name} ({self.process})"


def read_limits(path: Path = LIMITS) -> tuple[list[Corner], dict[str, dict]]:
    table = tomllib.loads(path.read_text())
    corners = [Corner(entry) for entry in table.get("corner", [])]
    if not corners:
        raise SystemExit(f"{path}: no [[corner]]")
    return corners, {row["name"]: row for row in table.get("spec", [])}


def run_folder(run: Path, bench: str, corner: Corner) -> Path:
    folder = run / "spec" / bench / corner.name
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run folder for {bench} at {corner.name}")
    return folder


def trimmed_code(folder: Path) -> int:
    """The 1 kHz code that trim.ctl echoed into the run's log."""
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log}: no such log")
    codes = set(re.findall(r"^code = (\d+)\s*$", log.read_text(errors="replace"), re.MULTILINE))
    if len(codes) != 1:
        raise MeasureError(f"{log}: {len(codes)} distinct trim codes, not one")
    return int(codes.pop())


def figure(height_in: float, columns: int = 1, **options):
    return plt.subplots(1, columns, figsize=(WIDTH_IN, height_in), dpi=DPI, layout="constrained", **options)


def save(fig, path: Path) -> None:
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    plt.close(fig)

    # a 64-colour palette keeps each picture near a quarter of its full-colour size, with no visible loss
    picture = Image.open(buffer).convert("RGB").quantize(colors=PALETTE_COLOURS)
    info = PngInfo()
    info.add_text("Software", GENERATOR)

    # write beside the target and rename, so a failed save never leaves a half-written picture
    partial = path.with_name(path.stem + ".partial.png")
    try:
        picture.save(partial, optimize=True, pnginfo=info)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)


# ac response

def ac_response(run: Path, corners: list[Corner], rows: dict, path: Path) -> None:
    curves = []
    for corner in corners:
        folder = run_folder(run, "ac", corner)
        fitted = measure_ac(folder)
        traces = read_traces(folder / "ac.raw", ["frequency", "v(bp)", "v(lp)", "v(vin)"])
        curves.append((corner, trimmed_code(folder), fitted, traces))

    fig, axis = figure(3.4)
    for corner, code, fitted, traces in curves:
        freq, vin = traces["frequency"], traces["v(vin)"]
        label = f"{corner.label}, code {code}: fc {fitted['fc_hz']:.0f} Hz, Q3 {fitted['q3']:.2f}, lp {fitted['lp_fc_hz']:.0f} Hz"
        axis.semilogx(freq, 20 * np.log10(np.abs(traces["v(bp)"] / vin)), color=corner.colour, label=label)
        axis.semilogx(freq, 20 * np.log10(np.abs(traces["v(lp)"] / vin)), color=corner.colour, linestyle="--")
    axis.plot([], [], color="gray", label="bp solid, lp dashed")
    axis.set_xlim(100, 10e3)
    axis.set_ylim(-30, 3)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Gain from vin (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7.5, loc="lower center")
    save(fig, path)


# centre frequency over temperature and supply

def fc_drift(run: Path, corners: list[Corner], rows: dict, path: Path) -> None:
    panels = []
    for corner in corners:
        folder = run_folder(run, "drift", corner)
        points = drift_points(folder)
        worst = drift_figures(points)["drift_pct"]
        centre = next(fc for temp, vdd, fc in points if temp == 27 and abs(vdd - 1.2) < 1e-6)
        panels.append((corner, trimmed_code(folder), points, centre, worst))

    supplies = {vdd for _, _, points, _, _ in panels for _, vdd, _ in points}
    if len(supplies) > len(SUPPLY_STYLES):
        raise MeasureError(f"{len(supplies)} supplies in the drift runs, more than the {len(SUPPLY_STYLES)} line styles")

    limit = rows["fc_drift"]["max"]
    stretch = rows["fc_drift_stretch"]["max"]
    fig, axes = figure(3.0, len(panels), sharey=True)
    for axis, (corner, code, points, centre, worst) in zip(axes, panels):
        for style, supply in zip(SUPPLY_STYLES, sorted({vdd for _, vdd, _ in points})):
            series = sorted((temp, fc) for temp, vdd, fc in points if vdd == supply)
            temps = [temp for temp, _ in series]
            moves = [100 * (fc / centre - 1) for _, fc in series]
            axis.plot(temps, moves, style, marker="o", markersize=3.5, color=corner.colour, label=f"{supply:g} V")
        for level, line in ((limit, "-"), (stretch, ":")):
            axis.axhline(level, color="gray", linestyle=line, linewidth=0.8)
            axis.axhline(-level, color="gray", linestyle=line, linewidth=0.8)
        axis.set_title(f"{corner.short}, code {code}, worst {worst:.2f}%\n{centre:.0f} Hz at 27 C and 1.2 V", fontsize=8)
        axis.set_xlabel("Temperature (C)")
        axis.set_xticks([-20, 27, 70])
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7, loc="lower left")
    axes[0].set_ylabel("fc from 27 C, 1.2 V (%)")
    axes[0].set_ylim(-1.1 * limit, 1.1 * limit)
    save(fig, path)


# thd against input level

def thd_level(run: Path, corners: list[Corner], rows: dict, path: Path) -> None:
    ladders = []
    for corner in corners:
        levels, thd, _, _ = read_ladder(run_folder(run, "dr", corner))
        single = measure_thd(run_folder(run, "thd", corner))["thd_pct"]
        ladders.append((corner, levels, thd, level_at(levels, thd), single))

    fig, axis = figure(3.4)
    for corner, levels, thd, level, single in ladders:
        axis.loglog(levels, thd, marker="o", markersize=3.5, color=corner.colour,
                    label=f"{corner.label}: 2% at {level:.0f} mV rms")
        axis.loglog([THD_BENCH_MV], [single], marker="s", markersize=5, color=corner.colour, fillstyle="none")
    axis.plot([], [], "s", color="gray", fillstyle="none", label=f"thd bench, {THD_BENCH_MV:g} mV rms")
    axis.axhline(rows["thd"]["max"], color="gray", linewidth=0.8)
    axis.set_xlim(10, 500)
    axis.set_xlabel("Input level (mV rms)")
    axis.set_ylabel("THD at bp (%)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7.5, loc="upper left")
    save(fig, path)


# output noise density

def noise(run: Path, corners: list[Corner], rows: dict, path: Path) -> None:
    spectra = []
    for corner in corners:
        freq, density = noise_density(run_folder(run, "dr", corner))
        spectra.append((corner, freq, density, integrated_noise(freq, density)))

    fig, axis = figure(3.4)
    for corner, freq, density, total in spectra:
        axis.loglog(freq, density * 1e9, color=corner.colour,
                    label=f"{corner.label}: {total * 1e6:.0f} µV rms from 100 Hz to 20 kHz")
    axis.axvspan(100, 20e3, color="gray", alpha=0.1, linewidth=0)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel(r"Noise density at bp (nV/$\sqrt{\mathrm{Hz}}$)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7.5, loc="lower left")
    save(fig, path)


# bank placement from the model

Placement = namedtuple("Placement", "centre_hz code fc_hz error_pct")


def placements(centres: dict[int, float]) -> list[Placement]:
    placed = placement(centres, bank_centres())
    return [Placement(centre, code, centres[code], 100 * (centres[code] / centre - 1)) for centre, code, _ in placed]


def bank(run: Path, corners: list[Corner], rows: dict, path: Path) -> None:
    found = []
    for corner in corners:
        source = run_folder(run, "model", corner) / "centres.txt"
        if not source.is_file():
            raise MeasureError(f"{source}: no such file; the model bench writes it, and this run has none")
        # a code whose gm the model bench read as off has no centre
        _, gm, _, _ = read_params(source.parent / "model.params")
        centres = read_centres(source, [code for code in range(1, len(gm)) if gm[code] > 0])
        found.append((corner, centres, placements(centres)))

    limit = rows["bank_placement"]["max"]
    fig, (left, right) = figure(3.2, 2, width_ratios=[3, 2])
    for centre in bank_centres(0, math.inf):
        inside = PLACED_LOW_HZ <= centre <= PLACED_HIGH_HZ
        left.axvline(centre, color="gray", linewidth=0.8 if inside else 0.5, linestyle="-" if inside else ":")
    left.axvspan(PLACED_LOW_HZ, PLACED_HIGH_HZ, color="gray", alpha=0.1, linewidth=0)
    for corner, centres, placed in found:
        left.semilogx(list(centres.values()), list(centres), color=corner.colour, linewidth=1, label=corner.name)
        left.plot([item.fc_hz for item in placed], [item.code for item in placed], "o", color=corner.colour, markersize=4)
    left.set_xlim(90, 9000)
    left.set_xlabel("Centre frequency (Hz), bank centres as lines")
    left.set_ylabel("Code")
    left.grid(True, axis="y", alpha=0.3)
    left.legend(fontsize=7.5, loc="upper left")

    offsets = np.linspace(-0.2, 0.2, len(found))
    for offset, (corner, centres, placed) in zip(offsets, found):
        positions = np.arange(len(placed)) + offset
        errors = [item.error_pct for item in placed]
        right.plot(positions, errors, "o", color=corner.colour, markersize=4)
        for position, item in zip(positions, placed):
            right.annotate(str(item.code), (position, item.error_pct), textcoords="offset points",
                           xytext=(0, 5), ha="center", fontsize=6.5, color=corner.colour)
    right.axhline(limit, color="gray", linewidth=0.8)
    right.axhline(-limit, color="gray", linewidth=0.8)
    right.axhline(0, color="gray", linewidth=0.5, linestyle=":")
    right.set_xticks(range(len(found[0][2])), [f"{item.centre_hz:.1f}" for item in found[0][2]])
    right.set_xlim(-0.6, len(found[0][2]) - 0.4)
    right.set_ylim(-1.25 * limit, 1.25 * limit)
    right.set_xlabel("Bank centre (Hz)")
    right.set_ylabel("Nearest code's error (%)")
    right.grid(True, axis="y", alpha=0.3)
    save(fig, path)


def tuning(run: Path, corners: list[Corner], rows: dict, path: Path) -> None:
    fig, axes = figure(3.0)
    for centre in bank_centres(0, math.inf):
        axes.axhline(centre, color="gray", linewidth=0.5, linestyle=":")
    for corner in corners:
        folder = run_folder(run, "model", corner)
        _, gm, _, _ = read_params(folder / "model.params")
        codes = [code for code in range(1, len(gm)) if gm[code] > 0]
        for name, style, label in (("centres.txt", "-", "1 kHz range"), ("centres_4k.txt", "--", "4 kHz range")):
            source = folder / name
            if not source.is_file():
                raise MeasureError(f"{source}: no such file; the model bench writes it, and this run has none")
            centres = read_centres(source, codes)
            axes.semilogy(list(centres), list(centres.values()), style, color=corner.colour, linewidth=1,
                          label=f"{corner.name}, {label}")
    axes.set_xlim(0, 64)
    axes.set_xlabel("Code")
    axes.set_ylabel("Centre frequency (Hz)")
    axes.grid(True, axis="x", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    save(fig, path)


PLOTS = {
    "ac": (ac_response, "ac_response.png"),
    "drift": (fc_drift, "fc_drift.png"),
    "thd": (thd_level, "thd_level.png"),
    "noise": (noise, "noise_density.png"),
    "bank": (bank, "bank_placement.png"),
    "tuning": (tuning, "tuning_curve.png"),
}


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="doc/curves.py")
    parser.add_argument("run", type=Path, help="sign-off run folder, holding spec/BENCH/CORNER/")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"of {', '.join(PLOTS)}; all by default")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the pictures")
    options = parser.parse_args(argv)
    unknown = [name for name in options.plots if name not in PLOTS]
    if unknown:
        parser.error(f"no plot {', '.join(unknown)}; choose from {', '.join(PLOTS)}")
    if not (options.run / "spec").is_dir():
        print(f"curves: {options.run}: no spec folder of a sign-off run", file=sys.stderr)
        return 1
    if not options.out.is_dir():
        print(f"curves: {options.out}: no such folder", file=sys.stderr)
        return 1

    corners, rows = read_limits()
    failed = []
    for name in options.plots or PLOTS:
        draw, file_name = PLOTS[name]
        target = options.out / file_name
        try:
            draw(options.run, corners, rows, target)
        except MeasureError as err:
            print(f"curves: {name}: {err}", file=sys.stderr)
            failed.append(name)
            continue
        print(f"{target} written, {target.stat().st_size / 1000:.0f} kB")

    if failed:
        print(f"curves: not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
