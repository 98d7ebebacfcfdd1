"""The kit's functional sky130_fd_sc_hd models, as the Makefile compiles them for zw_logic."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def model_flags():
    """iverilog's defines and model files, read from the Makefile's SC_MODELS."""
    text = (ROOT / "Makefile").read_text()
    line = re.search(r"^SC_MODELS := (.+)$", text, re.M).group(1)
    verilog = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    flags = line.replace("$(SC_VERILOG)", str(verilog)).replace("'", "").replace("\\#", "#").split()
    assert "-DFUNCTIONAL" in flags and all(Path(f).is_file() for f in flags if f.endswith(".v"))
    return flags


def test_physical_only_cells_compile_and_logic_runs(tmp_path):
    vvp = tmp_path / "cells.vvp"
    subprocess.run(["iverilog", "-g2012", *model_flags(), "-s", "physical_cells_check", "-o", str(vvp),
                    str(CASES / "physical_cells.v")], check=True)
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    assert [line for line in run.stdout.splitlines() if line.startswith("y =")] == ["y = 1", "y = 0"]
