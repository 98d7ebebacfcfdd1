"""Tests of benches/run_logic.py: summary parsing, and runs that must fail or give a known count."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "run_logic.py"
sys.path.insert(0, str(ROOT / "benches"))

import run_logic  # noqa: E402
from run_logic import LogicError, summary  # noqa: E402

DONE_UNKNOWN = 5


@pytest.mark.parametrize("count", [0, 2, 4, 17])
def test_known_count(count):
    text = f"491 calibrations\nFAIL at 12 ns, case: code 110000\nfailures = {count}\n"
    assert summary(text, "failures") == count


def test_other_figure_not_read():
    text = "unknown_outputs = 5\nfailures = 1\n"
    assert summary(text, "failures") == 1
    assert summary(text, "unknown_outputs") == 5


@pytest.mark.parametrize("text", ["", "491 calibrations\n", "failure = 0\n", "unknown_outputs = 0\n"])
def test_missing_summary_fails(text):
    with pytest.raises(LogicError, match="no line"):
        summary(text, "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 3 of 5", "failures 3",
                                  "failures = 1.5", "failures =", "failures_count = 0"])
def test_garbled_summary_fails(line):
    with pytest.raises(LogicError, match="garbled"):
        summary(f"491 calibrations\n{line}\n", "failures")


@pytest.mark.parametrize("text", ["failures = 0\nfailures = 3\n", "failures = 3\nfailures = 0\n"])
def test_repeated_summary_fails(text):
    with pytest.raises(LogicError, match="2 lines"):
        summary(text, "failures")


def run_script(tmp_path, *args, path=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(tmp_path / "work"), *args],
                          capture_output=True, text=True, env=environment, timeout=300)


def test_missing_tool_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(tmp_path, path=str(empty))
    assert result.returncode != 0
    assert "missing tool: iverilog" in result.stderr
    assert "failures =" not in result.stdout


def rtl_copy(tmp_path, file=None, old=None, new=None):
    """The RTL folder copied, with one edit to one file."""
    folder = tmp_path / "rtl"
    folder.mkdir()
    for name in run_logic.RTL_FILES:
        shutil.copy(run_logic.RTL_DIR / name, folder / name)
    if file is not None:
        source = (folder / file).read_text()
        assert source.count(old) == 1
        (folder / file).write_text(source.replace(old, new))
    return folder


def test_missing_rtl_fails(tmp_path):
    result = run_script(tmp_path, "--rtl", str(tmp_path / "absent"))
    assert result.returncode != 0
    assert "missing RTL" in result.stderr
    assert "failures =" not in result.stdout


def test_one_missing_rtl_file_fails(tmp_path):
    folder = rtl_copy(tmp_path)
    (folder / "zw_avg.sv").unlink()
    result = run_script(tmp_path, "--rtl", str(folder))
    assert result.returncode != 0
    assert "missing RTL" in result.stderr
    # zw_sar's bench ran, but failures is no longer the whole sum
    assert "failures =" not in result.stdout
    assert "unknown_outputs =" not in result.stdout


def test_compile_error_fails(tmp_path):
    folder = rtl_copy(tmp_path, "zw_sar.sv", "endmodule", "")
    result = run_script(tmp_path, "--rtl", str(folder))
    assert result.returncode != 0
    assert "compile: exit" in result.stderr
    assert "failures =" not in result.stdout


def test_done_without_reset_gives_known_counts(tmp_path):
    # done left out of zw_sar's reset: done, saturated and every averaging output that follows done
    folder = rtl_copy(tmp_path, "zw_sar.sv", "      done      <= 1'b0;\n    end else", "    end else")
    result = run_script(tmp_path, "--rtl", str(folder))
    assert result.returncode == 0, result.stderr
    assert summary(result.stdout, "unknown_outputs") == DONE_UNKNOWN
    assert summary(result.stdout, "failures") > 0


def test_over_without_reset_gives_known_counts(tmp_path):
    # over left out of zw_avg's reset: unknown in the four reset phases and until the synchroniser
    # lets zw_avg's own clear run in the calibration
    folder = rtl_copy(tmp_path, "zw_avg.sv", "      over    <= 1'b0;\n    end else if (!active) begin",
                      "    end else if (!active) begin")
    result = run_script(tmp_path, "--rtl", str(folder))
    assert result.returncode == 0, result.stderr
    assert summary(result.stdout, "unknown_outputs") == 5
    assert summary(result.stdout, "failures") > 0


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copytree(ROOT / "benches", copy / "benches")
    patch = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "avg_d_polarity.patch")],
                           cwd=copy, capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    result = subprocess.run([sys.executable, str(copy / "benches" / "run_logic.py"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    assert summary(result.stdout, "failures") > 0
    assert summary(result.stdout, "unknown_outputs") == 0
