"""Benches with the logic: the dc trim search, then one co-simulated deck (wake.sp unless named),
for one corner and sample.

Both decks run from the corner's header and the cells that sign-off supplies, so the two
trim codes come from the same devices and the same mismatch draw.
"""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(?mi)^\s*error|is not available|no such vector|timestep too small|aborted|invalid")
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", re.I)
REQUIRED = {
    "wake.sp": ("vout_mv", "vout_error_mv", "settle_mv", "t_ready_us", "peak_supply_ma", "trim_code",
                "rewake_code", "rewake_error_mv", "rewake_peak_mv", "rewake_time_us", "rewake_peak_ma", "slope_mv_us"),
    "modes.sp": ("mode_error_mv", "mode_time_us", "mode_settle_mv", "overload_overshoot_mv", "powerup_fast_code",
                 "powerup_slow_code", "peak_supply_ma", "excess_ma", "slope_mv_us"),
    "powerup.sp": ("powerup_error_mv", "powerup_time_us", "powerup_300us_code", "powerup_1ms_code",
                   "peak_supply_ma", "slope_mv_us"),
}


def inline(path, vvp, seen=()):
    """The deck's lines with the project's own includes read in and the logic's build linked."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (Path(path).parent / match[1]).resolve()
            if target in seen:
                raise ValueError(f"{path}: {target} includes itself")
            lines += inline(target, vvp, (*seen, target))
        else:
            lines.append(line.replace("$ROOT/build/ctrl/kalstart_ctrl.vvp", vvp))
    return lines


def deck(name, header, netlist, vvp):
    """A whole deck: title, the corner's header, the cells, then the bench without its title and
    without the defaults that the header sets (ngspice can lose a parameter that is defined twice)."""
    lines = inline(BENCHES / name, vvp)
    if not lines or not lines[0].startswith("*"):
        raise ValueError(f"{name}: the first line must be the deck's title")
    given = {match[1].lower() for match in re.finditer(r"(?im)^\.param\s+(\w+)\s*=", header)}
    body = [line for line in lines[1:] if not (PARAMETER.match(line) and PARAMETER.match(line)[1].lower() in given)]
    return "\n".join([lines[0], header, netlist, *body]) + "\n"


def figures(text):
    """{name: value} of the 'name = number' lines that the deck printed, names in lower case."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise ValueError(f"unreadable figure line: {line.strip()}") from None
    return found


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def simulate(folder, name, text):
    path = Path(folder, name)
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    Path(folder, path.stem + ".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name}; see {path.stem}.log")
    return figures(done.stdout)


def main(argv=("wake.py",)):
    name = argv[1] if len(argv) > 1 else "wake.sp"
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    built = BENCHES.parent / "build" / "ctrl" / "kalstart_ctrl.vvp"
    if not built.exists():
        raise SystemExit(f"{built} is missing: run 'make ctrl' first")

    # ngspice lowers the case of sim_args, so the build is linked under a plain name
    link = folder / "kalstart_ctrl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(built)

    search = simulate(folder, "trim_search.sp", deck("trim.sp", header, netlist, "./kalstart_ctrl.vvp"))
    before = cpu_seconds()
    run = simulate(folder, Path(name).stem + "_run.sp", deck(name, header, netlist, "./kalstart_ctrl.vvp"))
    spent = cpu_seconds() - before
    for key in ("dc_code", "raw_offset_mv"):
        if key not in search:
            raise SystemExit(f"the trim search printed no {key}")
    codes = {key: value for key, value in run.items() if key.endswith("_code")}
    if not codes:
        raise SystemExit(f"{name} printed no trim code")
    for key in REQUIRED.get(name, ()):
        if key not in run:
            raise SystemExit(f"{name} printed no {key}")

    for key, value in run.items():
        print(f"{key} = {value:.6g}")
    print(f"dc_code = {search['dc_code']:.0f}")
    print(f"raw_offset_mV = {search['raw_offset_mv']:.4g}")
    for key, value in codes.items():
        if key == "trim_code":
            print(f"code_diff = {abs(value - search['dc_code']):.0f}")
        elif key == "rewake_code":
            print(f"rewake_diff = {abs(run['trim_code'] - value):.0f}")
        else:
            print(f"{key[:-5]}_code_diff = {abs(value - search['dc_code']):.0f}")
    print(f"code_from_edge = {min(min(value, 63 - value) for value in codes.values()):.0f}")
    print(f"cpu_s = {spent:.1f}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
