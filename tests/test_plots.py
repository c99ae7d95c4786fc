import importlib.util
import struct
from pathlib import Path

import numpy as np
import pytest

from hokdroop.record import RecordError

ROOT = Path(__file__).resolve().parents[1]
SWEEP = ROOT / "tests/cases/sweep_tt.txt"


@pytest.fixture(scope="module")
def plots():
    spec = importlib.util.spec_from_file_location("plots", ROOT / "scripts/plots.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def synthetic(span, end, index):
    return 0.560 + 0.014 * index + 0.003 * (span - 1) * (index - 8) / 7 + (end == "b") * 0.02 * index / 15


def edited(tmp_path, old, new):
    text = SWEEP.read_text()
    assert old in text
    path = tmp_path / "sweep_tt.txt"
    path.write_text(text.replace(old, new))
    return path


def test_sweep_is_read_by_span_end_and_comparator(plots):
    rails, thresholds = plots.read_sweep(SWEEP)
    assert rails.tolist() == [1.3, 1.5]
    assert thresholds.shape == (4, 2, 15)
    for span, end, index in [(0, "a", 1), (3, "a", 15), (2, "b", 15), (1, "b", 4), (3, "b", 1)]:
        assert thresholds[span, "ab".index(end), index - 1] == pytest.approx(synthetic(span, end, index), abs=1e-6)


@pytest.mark.parametrize("old, new", [
    ("threshold_s2_b_k7 = ", "threshold_s2_b_k77 = "),
    ("vcmp_b = 1.5", "vcmp_c = 1.5"),
    ("threshold_s1_a_k3 = 0.", "threshold_s1_a_k3 = x0."),
    ("threshold_s1_a_k3 = 0.", "threshold_s1_a_k3 = nan0."),
    ("vcmp_b = 1.5", "vcmp_b = 1.3"),
    ("divider_ratio = 0.4", "threshold_s0_a_k1 = 0.5"),
])
def test_garbled_sweep_fails(plots, tmp_path, old, new):
    with pytest.raises(RecordError):
        plots.read_sweep(edited(tmp_path, old, new))


def test_missing_sweep_fails(plots, tmp_path):
    with pytest.raises(RecordError):
        plots.read_sweep(tmp_path / "none.txt")


def test_sweep_plot_is_small(plots, tmp_path):
    rails, thresholds = plots.read_sweep(SWEEP)
    path = tmp_path / "thresholds.png"
    plots.thresholds_against_vcmp(rails, thresholds, path, "Thresholds against vcmp, tt", "synthetic sweep")
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (500, 340)
    assert path.stat().st_size < 60_000


def test_sample_dnl_against_the_end_point_step(plots):
    levels = 1.4 + 0.035 * np.arange(1, 16)
    levels[7] += 0.35 * 0.035
    dnl = plots.sample_dnl(levels)
    assert dnl[6] == pytest.approx(0.35)
    assert dnl[7] == pytest.approx(-0.35)
    assert np.delete(dnl, [6, 7]) == pytest.approx(0, abs=1e-12)
