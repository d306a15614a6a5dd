# ============================================================================
# plot_noise.py  draws the closed-loop phase noise by source
# ============================================================================
"""Usage: build/venv/bin/python benches/plot_noise.py RUN_FOLDER_OR_CSV [OUTPUT.png]

Reads noise_by_source.csv, which benches/noise.py writes into its run folder:
L(f) of each source in closed loop and their sum at the 3.60 GHz lock point, a
model estimate from impulse sensitivity and .noise. The default output is
doc/img/noise_slow.png."""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
DEFAULT = ROOT / "doc" / "img" / "noise_slow.png"
SUFFIX  = "_dbc_hz"


def read(path):
    path = Path(path)
    if path.is_dir():
        path = path / "noise_by_source.csv"
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        columns = {name: [] for name in reader.fieldnames}
        for row in reader:
            for name in columns:
                columns[name].append(float(row[name]))
    if "offset_hz" not in columns or "total" + SUFFIX not in columns or len(columns["offset_hz"]) < 16:
        raise ValueError(f"{path} lacks the offsets, the total or enough rows")
    return columns, path


def draw(columns, source, output):
    offsets = columns["offset_hz"]
    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=110)
    for name, values in columns.items():
        if name in ("offset_hz", "total" + SUFFIX):
            continue
        axes.semilogx(offsets, values, lw=0.9, label=name[:-len(SUFFIX)])
    axes.semilogx(offsets, columns["total" + SUFFIX], lw=1.8, color="black", label="sum")
    top = max(columns["total" + SUFFIX])
    axes.set_ylim(top - 80, top + 10)
    axes.axvline(62.5e6, color="0.6", lw=0.6, ls="--")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Closed-loop phase noise at 3.60 GHz, slow corner (model estimate)", fontsize=9)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    axes.grid(lw=0.3, which="both")
    figure.text(0.01, 0.005, f"noise bench on the schematic blocks: {source}", fontsize=5, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(output)


def main(arguments):
    if not 1 <= len(arguments) <= 2:
        raise SystemExit(__doc__)
    columns, source = read(arguments[0])
    draw(columns, source, Path(arguments[1]) if len(arguments) > 1 else DEFAULT)


if __name__ == "__main__":
    main(sys.argv[1:])
