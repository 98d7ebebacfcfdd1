"""Mean, sigma and worst of the pre-trim offset over the mismatch samples of one start-up run.

Usage: samples.py RUN_FOLDER CORNER
RUN_FOLDER is a `signoff sim ... startup --samples N --out RUN_FOLDER`; each sample's
run.log under spec/startup/CORNER_sample_K holds the line 'before = value'.
"""

import math
import re
import sys
from pathlib import Path

BEFORE = re.compile(r"^before\s*=\s*(\S+)")


class SamplesError(Exception):
    pass


def read_before(log):
    values = [match[1] for line in Path(log).read_text().splitlines() if (match := BEFORE.match(line))]
    if len(values) != 1:
        raise SamplesError(f"{log}: {len(values)} 'before' lines, expected one")
    value = float(values[0])
    if not math.isfinite(value):
        raise SamplesError(f"{log}: before is not finite")
    return value


def collect(folder, corner):
    logs = sorted(Path(folder, "spec", "startup").glob(f"{corner}_sample_*/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) < 2:
        raise SamplesError(f"{folder}: fewer than two samples at {corner}")
    return [read_before(log) for log in logs]


def summary(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    worst = max(values, key=abs)
    return {"samples": count, "mean_ua": mean * 1e6, "sigma_ua": sigma * 1e6, "worst_ua": worst * 1e6}


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n")[2], file=sys.stderr)
        return 1
    try:
        figures = summary(collect(argv[1], argv[2]))
    except (SamplesError, OSError, ValueError) as error:
        print(f"samples.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
