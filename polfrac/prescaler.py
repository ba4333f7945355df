import os
import sys
from pathlib import Path

import numpy as np

from polfrac import measure
from polfrac.raw import read_raw

RAW_FILE = "prescaler.raw"
INPUT = "v(xdiv.c3)"
ENABLE = "v(en)"
OUTPUT = "v(pre)"
STATE = ("v(prescaler2)", "v(prescaler1)", "v(prescaler0)")
SUPPLY = "v(vdd)"
WINDOW = "w"
# a port reads 1 above this share of vdd and 0 below the rest; a read between breaks the rule
LEVEL = 0.8
# three full counts of eight
MIN_READS = 24
# the state that the output's rising edge leaves, since the logic's count clock rises as the state passes 3 to 4
AFTER_OUTPUT = 4
# the deck's supply is a source, so a spread beyond this is a garbled waveform
SUPPLY_SPREAD = 0.05


class FigureError(ValueError):
    pass


def waves_of(vectors):
    names = ("time", INPUT, ENABLE, OUTPUT, *STATE, SUPPLY, WINDOW)
    missing = [name for name in names if name not in vectors]
    if missing:
        raise FigureError(f"no vector {', '.join(missing)}")
    waves = {name: np.asarray(vectors[name], dtype=float) for name in names}
    if len({wave.shape for wave in waves.values()}) != 1 or waves["time"].ndim != 1:
        raise FigureError("vectors of unequal length")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise FigureError("a vector holds a value that is not finite")
    if np.any(np.diff(waves["time"]) <= 0):
        raise FigureError("time does not rise")
    window = waves[WINDOW]
    if not np.all((window == 0) | (window == 1)):
        raise FigureError("the window is not 0 or 1")
    inside = np.flatnonzero(window == 1)
    if inside.size < 2 or inside[-1] - inside[0] + 1 != inside.size:
        raise FigureError("the window is not one stretch of the run")
    supply = waves[SUPPLY][inside]
    middle = np.median(supply)
    if middle <= 0 or np.max(np.abs(supply - middle)) > SUPPLY_SPREAD * middle:
        raise FigureError("the supply is not steady in the window")
    return waves, inside


def state_check(vectors):
    """Counted edges are falling edges of the prescaler's input with en high. Each read is the state that a
    counted edge finds, read halfway from the edge to the first move of a port after it, so that a last bit
    which has passed half vdd before the edge is read at its level; each read must be the last plus one modulo
    8, and must be 4 exactly where the output rose once since the last read, never elsewhere. A ripple that
    passes half vdd only after the next counted edge shows as errors."""
    waves, inside = waves_of(vectors)
    time, supply = waves["time"], waves[SUPPLY]
    start, stop = time[inside[0]], time[inside[-1]]
    edges = measure.crossings(time, waves[INPUT] - supply / 2, 0.0, "fall")
    enabled = np.interp(edges, time, waves[ENABLE] - supply / 2) > 0
    edges = edges[enabled & (edges >= start) & (edges <= stop)]
    # the first edge only opens the first interval, and the first read is only the reference for the second
    if edges.size < MIN_READS + 2:
        raise FigureError(f"{max(edges.size - 2, 0)} reads in the window, fewer than {MIN_READS}")
    moves = np.sort(np.concatenate([measure.crossings(time, waves[name] - supply / 2, 0.0, edge)
                                    for name in STATE for edge in ("fall", "rise")]))
    found = edges[1:]
    after = np.searchsorted(moves, found, "right")
    first = np.append(moves, np.inf)[after]
    reads = found + 0.5 * (np.minimum(first, np.append(edges[2:], stop)) - found)
    levels = np.array([np.interp(reads, time, waves[name]) for name in STATE]) / np.interp(reads, time, supply)
    high, low = levels > LEVEL, levels < 1 - LEVEL
    decided = np.all(high | low, axis=0)
    state = 4 * high[0] + 2 * high[1] + high[2]
    rises = measure.crossings(time, waves[OUTPUT] - supply / 2, 0.0, "rise")
    counts = np.searchsorted(rises, reads[1:], "right") - np.searchsorted(rises, reads[:-1], "right")
    good = (decided[1:] & decided[:-1] & (state[1:] == (state[:-1] + 1) % 8)
            & (counts == np.where(state[1:] == AFTER_OUTPUT, 1, 0)))
    # the latest port crossing in each judged interval, from the counted edge that opens it and to the one
    # that closes it
    opens, closes = edges[1:-1], edges[2:]
    last = np.append(-np.inf, moves)[np.searchsorted(moves, closes)]
    settle = np.where(last > opens, last - opens, 0.0)
    return {"prescaler_state_errors": int(np.count_nonzero(~good)), "prescaler_state_reads": int(good.size),
            "prescaler_settle_ps": float(np.max(settle)) * 1e12,
            "prescaler_settle_margin_ps": float(np.min(closes - opens - settle)) * 1e12}


def main(argv):
    if len(argv) != 2 or argv[1] != "figures":
        raise SystemExit("usage: python3 -m polfrac.prescaler figures")
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise SystemExit("SIGNOFF_DIR is not set; run this through signoff") from None
    try:
        figures = state_check(read_raw(folder / RAW_FILE))
    except (OSError, ValueError) as error:
        raise SystemExit(f"prescaler state check: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
