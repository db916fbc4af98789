import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import snm  # noqa: E402

SUPPLY = 1.0
STEP = 1e-3


def inverter(x, threshold, width=2e-3):
    """Near-ideal inverter that falls from SUPPLY to 0 across width about threshold."""
    return SUPPLY * np.clip((threshold + width / 2 - x) / width, 0.0, 1.0)


def write_butterfly(folder, threshold_qb, threshold_q):
    """threshold_qb switches the inverter driving qb, threshold_q the one driving q."""
    sweep = np.arange(0.0, SUPPLY + STEP / 2, STEP)
    table = np.column_stack([sweep, inverter(sweep, threshold_qb), sweep, inverter(sweep, threshold_q)])
    np.savetxt(folder / snm.FILE_NAME, table)
    return folder / snm.FILE_NAME


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm.py"), str(folder)],
                          capture_output=True, text=True)


# with ideal inverters the eye with q low is min(threshold_qb, 1 - threshold_q)
# and the eye with q high is min(1 - threshold_qb, threshold_q)


def test_symmetric_square(tmp_path):
    path = write_butterfly(tmp_path, 0.5, 0.5)
    assert snm.snm(path) == pytest.approx(0.5, abs=3e-3)


def test_small_eye_with_q_low(tmp_path):
    path = write_butterfly(tmp_path, 0.2, 0.5)
    low, high = snm.lobes(*snm.load(path))
    assert low == pytest.approx(0.2, abs=3e-3)
    assert high == pytest.approx(0.5, abs=3e-3)
    assert snm.snm(path) == pytest.approx(0.2, abs=3e-3)


def test_small_eye_with_q_high(tmp_path):
    path = write_butterfly(tmp_path, 0.8, 0.5)
    low, high = snm.lobes(*snm.load(path))
    assert low == pytest.approx(0.5, abs=3e-3)
    assert high == pytest.approx(0.2, abs=3e-3)
    assert snm.snm(path) == pytest.approx(0.2, abs=3e-3)


def test_monostable_gives_zero(tmp_path):
    # two inverters of gain 0.5 cross once, so the cell holds no state
    sweep = np.arange(0.0, SUPPLY + STEP / 2, STEP)
    weak = 0.75 - 0.5 * sweep
    np.savetxt(tmp_path / snm.FILE_NAME, np.column_stack([sweep, weak, sweep, weak]))
    assert snm.snm(tmp_path / snm.FILE_NAME) == 0.0


def test_printed_figure(tmp_path):
    write_butterfly(tmp_path, 0.3, 0.5)
    result = run_script(tmp_path)
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == pytest.approx(300.0, abs=3.0)


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / snm.FILE_NAME).write_text("0.0 1.08\n0.1 nan oops\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def test_wrong_columns_fail(tmp_path):
    np.savetxt(tmp_path / snm.FILE_NAME, np.zeros((50, 3)))
    with pytest.raises(ValueError):
        snm.load(tmp_path / snm.FILE_NAME)
