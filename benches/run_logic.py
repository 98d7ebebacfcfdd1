"""Logic bench of zw_logic: the self-checking benches and the reset test, in Icarus Verilog.

Compiles and runs each test with iverilog -g2012 and prints the figures failures (the sum over
the benches of zw_sar and zw_avg) and unknown_outputs. Exits non-zero when a tool is missing, a
compile or run fails, or a test's summary line is missing or garbled.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL_DIR = ROOT / "rtl"
RTL_FILES = ("zw_sar.sv", "zw_avg.sv", "zw_logic.sv")
BENCHES = ROOT / "benches" / "logic"
# name, bench, figure, RTL files it needs
TESTS = (
    ("zw_sar_bench", BENCHES / "zw_sar_bench.sv", "failures", ("zw_sar.sv",)),
    ("zw_avg_bench", BENCHES / "zw_avg_bench.sv", "failures", RTL_FILES),
    ("zw_logic_reset", BENCHES / "zw_logic_reset.sv", "unknown_outputs", RTL_FILES),
)
FIGURES = ("failures", "unknown_outputs")
RUN_TIMEOUT_S = 300


class LogicError(Exception):
    pass


def summary(text, figure):
    """The count N of the one line 'FIGURE = N' in a test's output."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(figure)]
    if not lines:
        raise LogicError(f"no line '{figure} = N'")
    if len(lines) > 1:
        raise LogicError(f"{len(lines)} lines start with '{figure}'")
    match = re.fullmatch(rf"{re.escape(figure)} = (\d+)", lines[0])
    if not match:
        raise LogicError(f"garbled summary: {lines[0]!r}")
    return int(match.group(1))


def run(command, what, timeout=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what}: timed out after {timeout} s")
    if result.returncode != 0:
        raise LogicError(f"{what}: exit {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def logic_test(name, bench, figure, sources, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")
    for source in sources:
        if not source.is_file():
            raise LogicError(f"missing RTL: {source}")
    compiled = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), *map(str, sources), str(bench)], "compile")
    output = run(["vvp", "-n", str(compiled)], "run", timeout=RUN_TIMEOUT_S)
    (work / f"{name}.log").write_text(output)
    count = summary(output, figure)
    for line in output.splitlines():
        if not line.strip().startswith(figure) and "$finish called" not in line:
            print(f"{name}: {line}")
    return count


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=RTL_DIR, help="folder holding " + ", ".join(RTL_FILES))
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)
    figures = {}
    errors = []
    for name, bench, figure, files in TESTS:
        try:
            count = logic_test(name, bench, figure, [args.rtl / file for file in files], args.work)
        except LogicError as error:
            errors.append(f"{name}: {error}")
            continue
        figures[figure] = figures.get(figure, 0) + count
    # a figure is printed only when every test behind it ran
    failed = {figure for name, _, figure, _ in TESTS if any(error.startswith(f"{name}:") for error in errors)}
    for figure in FIGURES:
        if figure in figures and figure not in failed:
            print(f"{figure} = {figures[figure]}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
