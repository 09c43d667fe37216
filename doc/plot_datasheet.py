# ============================================================================
# plot_datasheet.py         Datasheet plots from a sign-off run's results
# ============================================================================
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from filca import sndr  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def model_table(path):
    """The V-to-f table that the sndr bench handed the model (volts, Hz)."""
    lines = path.read_text().splitlines()
    header = [i for i, line in enumerate(lines) if line.startswith("table ")]
    if not header:
        raise ValueError(f"{path}: no table")
    count = int(lines[header[0]].split()[1])
    rows = [line.split() for line in lines[header[0] + 1:header[0] + 1 + count]]
    if len(rows) != count or any(len(row) != 2 for row in rows):
        raise ValueError(f"{path}: table shorter than its count")
    return np.array([[float(value) for value in row] for row in rows])


def sndr_figures(values):
    """sndr_db per corner from signoff's values.csv."""
    found = {}
    with open(values) as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "sndr" and record["value"]:
                found[record["where"].split()[0]] = float(record["value"])
    if not found:
        raise ValueError(f"{values}: no sndr figure")
    return found


def plot_vtof(results, out):
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for corner in CORNERS:
        table = model_table(results / "sndr" / corner / "model" / "model.txt")
        axes.plot(table[:, 0], table[:, 1] / 1e6, "o-", markersize=3, color=COLOURS[corner], label=corner)
    axes.axvspan(0.65, 0.95, color="0.9", zorder=0)
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.set_title("Ring frequency against input, CLK running", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def plot_spectrum(results, corner, figure_db, out):
    codes = np.loadtxt(results / "sndr" / corner / "codes.txt")
    values = sndr.record(codes)
    weights = sndr.window(values.size)
    spectrum = np.abs(np.fft.rfft((values - values.mean()) * weights)) ** 2
    spectrum /= spectrum.max()
    frequency = np.arange(spectrum.size) / values.size * 1e6
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.semilogx(frequency[1:] / 1e3, 10 * np.log10(np.maximum(spectrum[1:], 1e-16)), linewidth=0.5)
    axes.axvline(10.0, color="0.5", linewidth=0.8, linestyle="--")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("power (dB, tone at 0)")
    axes.set_title(f"Model output, -6 dBFS sine, {corner}: SNDR {figure_db:.2f} dB in 10 kHz", fontsize=10)
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", type=Path, help="spec/ folder of a sign-off run of signoff/filca.toml")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    figures = sndr_figures(args.results / "values.csv")
    worst = min(figures, key=figures.get)
    plot_vtof(args.results, args.out / "ring_frequency.png")
    plot_spectrum(args.results, worst, figures[worst], args.out / "output_spectrum.png")


if __name__ == "__main__":
    main()
