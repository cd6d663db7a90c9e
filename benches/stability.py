"""Phase margin from the double-injection probes of the loop bench."""

import cmath
import math
import os
import sys
from pathlib import Path


class PositiveFeedback(ValueError):
    """The loop gain shows positive feedback at the sweep's first point."""


def read_probe(path):
    """Frequencies and the complex v(x), v(y), i(probe) of one ngspice wrdata file."""
    frequencies, values = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 9:
            raise ValueError(f"{path}:{number}: expected 9 columns, found {len(words)}")
        numbers = [float(word) for word in words]
        frequencies.append(numbers[0])
        values.append(tuple(complex(numbers[k + 1], numbers[k + 2]) for k in (0, 3, 6)))
    if len(frequencies) < 2:
        raise ValueError(f"{path}: no sweep in the file")
    return frequencies, values


def loop_gain(voltage_run, current_run):
    """Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2).

    In the voltage run Tv = -v(x)/v(y). In the current run 1 A enters x, i_y = -i(probe) of it
    goes on into the forward side, and Ti = (1 - i_y)/i_y.
    """
    gains = []
    for (vx, vy, _), (_, _, probe) in zip(voltage_run, current_run):
        tv = -vx / vy
        forward = -probe
        ti = (1 - forward) / forward
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return gains


def phase_margin(frequencies, gains):
    """The lowest margin over every unity crossing, with the frequency of that crossing.

    The phase is unwrapped from the first point, which must show negative feedback.
    """
    phases = [math.degrees(cmath.phase(gains[0]))]
    if abs(phases[0]) > 90:
        raise PositiveFeedback(
            f"the loop has positive feedback at {frequencies[0]:g} Hz with a gain of {abs(gains[0]):.3g}"
        )
    for gain in gains[1:]:
        step = math.degrees(cmath.phase(gain)) - phases[-1]
        phases.append(phases[-1] + step - 360 * round(step / 360))
    worst = None
    for k in range(1, len(gains)):
        low, high = abs(gains[k - 1]), abs(gains[k])
        if (low - 1) * (high - 1) > 0 or low == high:
            continue
        share = (math.log(low)) / (math.log(low) - math.log(high))
        crossing = frequencies[k - 1] * (frequencies[k] / frequencies[k - 1]) ** share
        margin = 180 + phases[k - 1] + share * (phases[k] - phases[k - 1])
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    if worst is None:
        raise ValueError("the loop gain never crosses unity in the sweep")
    return worst


def probe_gains(folder, probe):
    """Frequencies and loop gain of one probe from its two wrdata files in folder."""
    frequencies, voltage_run = read_probe(Path(folder, f"loop_{probe}_v.txt"))
    current_frequencies, current_run = read_probe(Path(folder, f"loop_{probe}_i.txt"))
    if current_frequencies != frequencies:
        raise ValueError(f"{folder}: the two runs of probe {probe} have different sweeps")
    return frequencies, loop_gain(voltage_run, current_run)


def margins(folder, probes):
    return {probe: phase_margin(*probe_gains(folder, probe)) for probe in probes}


def main(probes):
    if not probes:
        raise SystemExit("usage: stability.py PROBE... (fb, gt)")
    folder = os.environ.get("SIGNOFF_DIR", ".")

    # An operating point with positive feedback at dc has no margin. Its figures and pm_deg are
    # left out, so a row that reads them fails as unmeasured, and the deck's other figures stay.
    found = {}
    for probe in probes:
        try:
            found[probe] = phase_margin(*probe_gains(folder, probe))
        except PositiveFeedback as refused:
            print(f"probe {probe}: {refused}; no margin", file=sys.stderr)
    for probe, (margin, crossing) in found.items():
        print(f"pm_{probe}_deg = {margin:.2f}")
        print(f"fc_{probe}_kHz = {crossing / 1e3:.3f}")
    if len(found) == len(probes):
        print(f"pm_deg = {min(margin for margin, _ in found.values()):.2f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
