"""Poles and zeros of the regulation loop near its crossover, fitted to the loop bench's probes.

The loop gain of each run folder is rebuilt from its double-injection files, and a rational
function is fitted to it over a decade either side of the crossover by Sanathanan-Koerner
iteration. The lowest order that meets the fit tolerance is kept.
"""

import math
import re
import sys
from pathlib import Path

import numpy

import stability

SPAN = 10.0
ORDERS = tuple((poles, poles - 1) for poles in range(1, 9))
TOLERANCE_DB = 0.2
TOLERANCE_DEG = 1.5
RUN = re.compile(r"^(?P<corner>\w+?)_iload_(?P<load>\w+)$")


def fit(frequencies, gains, centre, poles, zeros, iterations=40):
    """Coefficients of N(s)/D(s), lowest power first, with D(0) = 1 and s = j f / centre."""
    s = 1j * numpy.asarray(frequencies) / centre
    gains = numpy.asarray(gains)
    weight = numpy.ones(len(s))
    for _ in range(iterations):
        columns = [s**k for k in range(zeros + 1)] + [-gains * s**k for k in range(1, poles + 1)]
        matrix = numpy.stack(columns, axis=1) / weight[:, None]
        target = gains / weight
        solution = numpy.linalg.lstsq(
            numpy.vstack([matrix.real, matrix.imag]), numpy.concatenate([target.real, target.imag]), rcond=None
        )[0]
        numerator = solution[: zeros + 1]
        denominator = numpy.concatenate([[1.0], solution[zeros + 1 :]])
        weight = numpy.abs(numpy.polyval(denominator[::-1], s))
    return numerator, denominator


def response(numerator, denominator, frequencies, centre):
    s = 1j * numpy.asarray(frequencies) / centre
    return numpy.polyval(numerator[::-1], s) / numpy.polyval(denominator[::-1], s)


def roots(coefficients, centre):
    """Roots in hertz, as complex frequencies s / 2 pi, of a polynomial in s = j f / centre."""
    trimmed = numpy.trim_zeros(coefficients[::-1], "f")
    if len(trimmed) < 2:
        return []
    return sorted((complex(root) * centre for root in numpy.roots(trimmed)), key=abs)


def describe(root):
    """'12.3 kHz' for a real left-half-plane root, 'RHP 12.3 kHz' for a right-half-plane one, and
    '12.3 kHz, Q 0.8' for a complex pair (given once, by the member with positive imaginary part)."""
    magnitude = abs(root) / 1e3
    if abs(root.imag) <= 1e-6 * abs(root):
        return f"{magnitude:.3g} kHz" if root.real < 0 else f"RHP {magnitude:.3g} kHz"
    quality = abs(root) / (-2 * root.real) if root.real != 0 else math.inf
    side = "" if root.real < 0 else "RHP "
    return f"{side}{magnitude:.3g} kHz, Q {quality:.2g}"


def near(roots_found, crossing):
    """Roots within the fitted span, each complex pair once."""
    kept = []
    for root in roots_found:
        if not crossing / SPAN <= abs(root) <= crossing * SPAN:
            continue
        if root.imag < -1e-6 * abs(root):
            continue
        kept.append(root)
    return kept


def analyse(frequencies, gains):
    """Crossover, margin, and the poles and zeros near the crossover of one loop gain."""
    margin, crossing = stability.phase_margin(frequencies, gains)
    window = [k for k, f in enumerate(frequencies) if crossing / SPAN <= f <= crossing * SPAN]
    if len(window) < 12:
        raise ValueError(f"only {len(window)} points lie within a decade of the {crossing:g} Hz crossover")
    span_f = [frequencies[k] for k in window]
    span_g = [gains[k] for k in window]
    for poles, zeros in ORDERS:
        numerator, denominator = fit(span_f, span_g, crossing, poles, zeros)
        fitted = response(numerator, denominator, span_f, crossing)
        error_db = numpy.max(numpy.abs(20 * numpy.log10(numpy.abs(fitted) / numpy.abs(span_g))))
        error_deg = numpy.max(numpy.abs(numpy.degrees(numpy.angle(fitted / numpy.asarray(span_g)))))
        if error_db <= TOLERANCE_DB and error_deg <= TOLERANCE_DEG:
            return {
                "crossing": crossing,
                "margin": margin,
                "poles": near(roots(denominator, crossing), crossing),
                "zeros": near(roots(numerator, crossing), crossing),
                "order": poles,
            }
    raise ValueError(f"no fit of up to {ORDERS[-1][0]} poles meets {TOLERANCE_DB} dB and {TOLERANCE_DEG} deg")


def worst_probe(folder, probes=("fb", "gt")):
    """The analysis of the probe with the lower margin, with that probe's name."""
    found = [(analyse(*stability.probe_gains(folder, probe)), probe) for probe in probes]
    return min(found, key=lambda pair: pair[0]["margin"])


def table(folders):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Load",
        "     - Crossover",
        "     - Margin",
        "     - Poles near crossover",
        "     - Zeros near crossover",
    ]
    for folder in folders:
        match = RUN.match(Path(folder).name)
        if not match:
            raise ValueError(f"{folder}: not a loop run folder (CORNER_iload_LOAD)")
        result, probe = worst_probe(folder)
        lines += [
            f"   * - {match['corner']}",
            f"     - {match['load'].replace('u', ' uA').replace('m', ' mA')}",
            f"     - {result['crossing'] / 1e3:.3g} kHz",
            f"     - {result['margin']:.1f} deg ({probe})",
            f"     - {'; '.join(describe(root) for root in result['poles']) or 'none'}",
            f"     - {'; '.join(describe(root) for root in result['zeros']) or 'none'}",
        ]
    return "\n".join(lines) + "\n"


def main(folders):
    if not folders:
        raise SystemExit("usage: poles.py LOOP_RUN_FOLDER...")
    sys.stdout.write(table(folders))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
