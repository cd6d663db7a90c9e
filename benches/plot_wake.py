"""Plot of one wake-up run: VOUT, the pass gate, the soft-start node and the trim code."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_waves(path):
    """Columns of the wake deck's wrdata file: time, then one value column per vector."""
    rows = [list(map(float, line.split())) for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 18 for row in rows):
        raise ValueError(f"{path}: expected 18 columns of nine waveforms")
    time = [row[0] * 1e6 for row in rows]
    waves = [[row[2 * k + 1] for row in rows] for k in range(9)]
    return time, waves


def main(source, target):
    time, (vout, gate, ss, *bits) = read_waves(source)
    threshold = 0.5 * max(max(bit) for bit in bits)
    code = [sum(32 >> k for k, bit in enumerate(bits) if bit[n] > threshold) for n in range(len(time))]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), height_ratios=(3, 1))
    top.plot(time, vout, label="VOUT")
    top.plot(time, gate, label="pass gate")
    top.plot(time, ss, label="ss")
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.grid(True, alpha=0.3)
    bottom.step(time, code, where="post", color="k")
    bottom.set_ylabel("trim code")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_wake.py WAVES.txt PLOT.png")
    main(*sys.argv[1:])
