"""Wake-up bench: the dc trim search and the co-simulated wake-up of one corner and sample.

Both decks run from the corner's header and the cells that sign-off supplies, so the two
trim codes come from the same devices and the same mismatch draw.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"(?mi)^\s*error|is not available|no such vector|timestep too small|aborted|invalid")
PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", re.I)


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


def simulate(folder, name, text):
    path = Path(folder, name)
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    Path(folder, path.stem + ".log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or FAILURE.search(done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {name}; see {path.stem}.log")
    return figures(done.stdout)


def main():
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
    wake = simulate(folder, "wake_run.sp", deck("wake.sp", header, netlist, "./kalstart_ctrl.vvp"))
    for key in ("dc_code", "raw_offset_mv"):
        if key not in search:
            raise SystemExit(f"the trim search printed no {key}")
    for key in ("vout_mv", "vout_error_mv", "t_ready_us", "trim_code", "rewake_code"):
        if key not in wake:
            raise SystemExit(f"the wake-up printed no {key}")

    for key, value in wake.items():
        print(f"{key} = {value:.6g}")
    print(f"dc_code = {search['dc_code']:.0f}")
    print(f"raw_offset_mV = {search['raw_offset_mv']:.4g}")
    print(f"code_diff = {abs(wake['trim_code'] - search['dc_code']):.0f}")
    print(f"rewake_diff = {abs(wake['trim_code'] - wake['rewake_code']):.0f}")


if __name__ == "__main__":
    sys.exit(main())
