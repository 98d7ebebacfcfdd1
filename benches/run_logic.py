"""Logic bench of zw_sar: the self-checking bench and the reset test, in Icarus Verilog.

Compiles and runs each test with iverilog -g2012 and prints its count as the figures
failures and unknown_outputs. Exits non-zero when a tool is missing, a compile or run
fails, or a test's summary line is missing or garbled.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "zw_sar.sv"
TESTS = (
    ("zw_sar_bench", ROOT / "benches" / "logic" / "zw_sar_bench.sv", "failures"),
    ("zw_sar_reset", ROOT / "benches" / "logic" / "zw_sar_reset.sv", "unknown_outputs"),
)
RUN_TIMEOUT_S = 120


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


def logic_test(name, bench, figure, rtl, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool: {tool}")
    if not rtl.is_file():
        raise LogicError(f"missing RTL: {rtl}")
    compiled = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(compiled), str(rtl), str(bench)], "compile")
    output = run(["vvp", "-n", str(compiled)], "run", timeout=RUN_TIMEOUT_S)
    (work / f"{name}.log").write_text(output)
    count = summary(output, figure)
    for line in output.splitlines():
        if not line.strip().startswith(figure) and "$finish called" not in line:
            print(f"{name}: {line}")
    return count


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--work", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/logic")))
    args = parser.parse_args(argv)
    args.work.mkdir(parents=True, exist_ok=True)
    figures = {}
    errors = []
    for name, bench, figure in TESTS:
        try:
            figures[figure] = logic_test(name, bench, figure, args.rtl, args.work)
        except LogicError as error:
            errors.append(f"{name}: {error}")
    for figure, count in figures.items():
        print(f"{figure} = {count}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
