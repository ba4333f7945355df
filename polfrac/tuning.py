import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def band_edges(log):
    """Each band's frequencies at the bottom and top of the tuning window, from the vco bench's log."""
    values = dict(re.findall(r"(?m)^(f_(?:lo|hi)_b\d+)\s*=\s*(\S+)", Path(log).read_text()))
    bands = sorted({int(name.rsplit("b", 1)[1]) for name in values})
    if not bands:
        raise ValueError(f"{log}: no band frequencies")
    return bands, [float(values[f"f_lo_b{band}"]) for band in bands], [float(values[f"f_hi_b{band}"]) for band in bands]


def main(folder, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=90)
    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        bands, low, high = band_edges(Path(folder) / "vco" / corner / "run.log")
        axes.vlines([band + offset for band in bands], low, high, linewidth=3, label=corner,
                    color=COLOURS[corner])
    axes.axhspan(4.35, 4.56, color="0.85", zorder=0)
    axes.set_xlabel("band")
    axes.set_ylabel("frequency (GHz), vctrl 0.30 to 0.85 V")
    axes.legend(fontsize=8)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:3])
