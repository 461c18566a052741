"""Draws the datasheet's curves to small PNGs in doc/ from design-time runs and the model's long runs."""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
RUNS = ROOT / "build" / "plots"
CORNERS = ("typical", "slow", "fast")
CORNER_LABELS = {"typical": "typical (tt, 27 C)", "slow": "slow (ss, -20 C)", "fast": "fast (ff, 85 C)"}
SUPPLIES = ("1.6", "1.7", "1.8", "1.9", "1.98")


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    axes.grid(True, linewidth=0.4, alpha=0.6)
    return fig, axes


def save(fig, name):
    fig.tight_layout()
    fig.savefig(DOC / name)
    plt.close(fig)
    print(f"wrote doc/{name}")


def read_columns(path, count):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make plots")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#") or line[0].isalpha():
            continue
        fields = line.split(",") if "," in line else line.split()
        try:
            rows.append([float(field) for field in fields[:count]])
        except ValueError:
            raise SystemExit(f"{path}: unreadable line {line!r}")
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return list(zip(*rows))


def figure_from_log(path, name):
    if not path.exists():
        raise SystemExit(f"{path} is missing: run make plots")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise SystemExit(f"{path} does not hold one {name}")
    return float(found[0])


def lattice_lag():
    fig, axes = figure()
    folder = RUNS / "lag" / "spec" / "lag_sweep" / "typical"
    for code in range(8):
        frequency, lag = read_columns(folder / f"lag_code{code}", 2)
        axes.plot([f / 1e6 for f in frequency], lag, linewidth=1.0, label=f"code {code}")
    axes.axhline(90, color="black", linewidth=0.6)
    axes.axvline(80, color="black", linewidth=0.6)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("lattice lag (deg)")
    axes.set_title("lattice lag, extracted core, typical", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    save(fig, "lattice_lag.png")


def supply_current():
    fig, axes = figure()
    for corner in CORNERS:
        folder = RUNS / "supply" / "spec" / "supply_sweep"
        current = [figure_from_log(folder / f"{corner}_vdd_{vdd}" / "command.log", "supply_ma") for vdd in SUPPLIES]
        axes.plot([float(vdd) for vdd in SUPPLIES], current, marker="o", markersize=3, label=CORNER_LABELS[corner])
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("supply current (mA)")
    axes.set_ylim(0.70, 0.85)
    axes.set_title("supply current, 16 bits of alternating tones at 10 mV", fontsize=9)
    axes.legend(fontsize=7)
    save(fig, "supply_current.png")


def discriminator_output():
    fig, axes = figure()
    frequency, *levels = read_columns(DOC / "model_sweep.csv", 1 + len(CORNERS))
    for corner, level in zip(CORNERS, levels):
        axes.plot(frequency, level, linewidth=1.2, label=CORNER_LABELS[corner])
    axes.axhline(0, color="black", linewidth=0.6)
    for tone in (60, 100):
        axes.axvline(tone, color="grey", linewidth=0.6, linestyle="--")
    axes.set_xlabel("input frequency (MHz)")
    axes.set_ylabel("filter output BBP - BBN (mV)")
    axes.set_title("discriminator output at 20 mV, real-number model", fontsize=9)
    axes.legend(fontsize=7)
    save(fig, "discriminator_output.png")


def bit_errors():
    rows = [line.split(",") for line in (DOC / "model_ber.csv").read_text().splitlines()
            if line and not line.startswith(("#", "corner"))]
    if not rows:
        raise SystemExit("doc/model_ber.csv holds no rows")
    fig, axes = figure()
    for corner in CORNERS:
        points = sorted((float(row[1]), int(row[2]), int(row[3])) for row in rows if row[0] == corner)
        measured = [(amplitude, errors / bits) for amplitude, bits, errors in points if errors > 0]
        bounds = [(amplitude, 3.0 / bits) for amplitude, bits, errors in points if errors == 0 and bits >= 100000]
        line, = axes.semilogy([a for a, _ in measured], [b for _, b in measured], marker="o", markersize=3,
                              label=CORNER_LABELS[corner])
        # no error in 1e5 bits: the 95% upper bound, 3 over the bits run
        axes.semilogy([a for a, _ in bounds], [b for _, b in bounds], marker="v", markersize=4, linestyle="none",
                      color=line.get_color())
    axes.set_xlabel("input amplitude (mV peak differential)")
    axes.set_ylabel("bit-error ratio")
    axes.set_title("bit errors with the .noise estimate, real-number model\n(triangles: no error in 1e5 bits, 95% bound)", fontsize=8)
    axes.legend(fontsize=7)
    save(fig, "ber.png")


def main(argv):
    plots = {"lag": lattice_lag, "supply": supply_current, "discriminator": discriminator_output, "ber": bit_errors}
    chosen = argv[1:] or list(plots)
    for name in chosen:
        if name not in plots:
            raise SystemExit(f"unknown plot {name}; choose from {', '.join(plots)}")
        plots[name]()


if __name__ == "__main__":
    main(sys.argv)
