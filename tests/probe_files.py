"""wrdata probe files of a known loop gain, for the tests of the margin and pole scripts."""

from pathlib import Path


def row(frequency, *values):
    words = []
    for value in values:
        value = complex(value)
        words += [f"{frequency:.9e}", f"{value.real:.12e}", f"{value.imag:.12e}"]
    return " ".join(words)


def write_probe_files(folder, probe, gain_of, frequencies):
    """wrdata files whose double injection gives back gain_of exactly.

    Tv = Ti = 2 T + 1 makes Middlebrook's (Tv Ti - 1) / (Tv + Ti + 2) equal to T.
    """
    voltage_lines, current_lines = [], []
    for frequency in frequencies:
        each = 2 * gain_of(frequency) + 1
        vx, vy, probe_current = -each, 1, -1 / (1 + each)
        voltage_lines.append(row(frequency, vx, vy, 0))
        current_lines.append(row(frequency, 0, 1, probe_current))
    Path(folder, f"loop_{probe}_v.txt").write_text("\n".join(voltage_lines) + "\n")
    Path(folder, f"loop_{probe}_i.txt").write_text("\n".join(current_lines) + "\n")
