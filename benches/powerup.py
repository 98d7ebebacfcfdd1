"""Power-up bench: benches/powerup.sp once for each supply ramp, each from 0 V in a fresh ngspice, then the figures."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

DECK = ROOT / "benches" / "powerup.sp"
# A d_cosim instance does not survive ngspice's reset, so each ramp runs in a process of its own.
RAMPS_US = tuple(round(ramp * 1e6) for ramp in measure.POWERUP_RAMPS)
# Lines of the log that void a run
FAILURE = re.compile(r"(?i)\berror\b|timestep too small|aborted|singular matrix|no such file|cannot open|"
                     r"mismatched xspice")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def deck(header, netlist, ramp_us):
    """powerup.sp behind the corner's header and netlist, with tramp set and its paths made absolute."""
    lines = DECK.read_text().splitlines(keepends=True)
    body = "".join(lines[1:]).replace("$ROOT", str(ROOT))
    body = INCLUDE.sub(lambda match: f".include {(DECK.parent / match.group(1)).resolve()}", body)
    return (f"{lines[0].rstrip()}, {ramp_us} us ramp\n.include {header}\n.include {netlist}\n"
            f".param tramp={ramp_us}u\n{body}.end\n")


def simulate(folder, header, netlist, ramp_us):
    work = folder / f"ramp_{ramp_us}"
    work.mkdir(exist_ok=True)
    (work / "powerup.sp").write_text(deck(header, netlist, ramp_us))
    result = subprocess.run(["ngspice", "-b", "powerup.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "powerup.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ramp {ramp_us} us: ngspice exit {result.returncode}")
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if bad:
        raise BenchError(f"ramp {ramp_us} us: {bad[0]}")
    return work


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    # one ngspice a ramp, side by side
    with ThreadPoolExecutor(max_workers=len(RAMPS_US)) as pool:
        works = list(pool.map(lambda ramp: simulate(folder, header, netlist, ramp), RAMPS_US))

    values = {(work / "powerup_values.txt").read_text() for work in works}
    if len(values) != 1:
        raise BenchError("the runs do not state the same wait")
    (folder / "powerup_values.txt").write_text(values.pop())
    for ramp, work in zip(RAMPS_US, works):
        (folder / f"powerup_{ramp}.txt").write_bytes((work / "powerup.txt").read_bytes())
    return measure.powerup(folder)


if __name__ == "__main__":
    try:
        figures = main()
    # Any failure must fail the bench, never leave a figure out
    except Exception as error:
        message = " ".join(str(error).split())
        print(f"powerup.py: {type(error).__name__}: {message}", file=sys.stderr)
        sys.exit(1)
    sys.exit(measure.report(figures, "powerup.py"))
