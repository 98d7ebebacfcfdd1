"""Tests of benches/samples.py on sample folders with known statistics."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import samples  # noqa: E402
from samples import SamplesError  # noqa: E402


def write_run(folder, corner, values):
    for index, value in enumerate(values, 1):
        log = folder / "spec" / "startup" / f"{corner}_sample_{index}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"decision = 1.8\nbefore              =  {value!r} from=  1.5e-06 to=  2e-06\nafter = 1e-9\n")


def test_known_mean_sigma_and_worst(tmp_path):
    write_run(tmp_path, "tt", [1e-7, 3e-7, -2e-7, 2e-7])
    figures = samples.summary(samples.collect(tmp_path, "tt"))
    assert figures["samples"] == 4
    assert figures["mean_ua"] == pytest.approx(0.1)
    assert figures["sigma_ua"] == pytest.approx(0.216025, rel=1e-5)
    assert figures["worst_ua"] == pytest.approx(0.3)


@pytest.mark.parametrize("values, worst", [([4e-7, -5e-7], -0.5), ([-5e-7, 4e-7], -0.5), ([5e-7, -4e-7], 0.5)])
def test_worst_is_largest_magnitude_in_either_order(tmp_path, values, worst):
    write_run(tmp_path, "ss_cold", values)
    assert samples.summary(samples.collect(tmp_path, "ss_cold"))["worst_ua"] == pytest.approx(worst)


def test_other_corner_is_not_read(tmp_path):
    write_run(tmp_path, "tt", [1e-7, 2e-7])
    with pytest.raises(SamplesError, match="fewer than two"):
        samples.collect(tmp_path, "ss_cold")


def test_garbled_log_fails(tmp_path):
    write_run(tmp_path, "tt", [1e-7, 2e-7])
    (tmp_path / "spec" / "startup" / "tt_sample_2" / "run.log").write_text("before = oops\n")
    assert samples.main(["samples.py", str(tmp_path), "tt"]) == 1


def test_missing_before_fails(tmp_path):
    write_run(tmp_path, "tt", [1e-7, 2e-7])
    (tmp_path / "spec" / "startup" / "tt_sample_1" / "run.log").write_text("after = 1e-9\n")
    with pytest.raises(SamplesError, match="0 'before' lines"):
        samples.collect(tmp_path, "tt")
