import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import wiring  # noqa: E402
from wiring import WiringError  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "wiring_column.spice"
SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "wiring.py"


def test_sums_of_a_known_extraction():
    totals = wiring.wiring(CASE)
    expected = {"OUT": 1.75, "MIR": 2.75, "BL": 4.5, "BLB": 2.5, "PAE": 3.25, "PRE_N": 0.75, "SAE": 0.625}
    assert set(totals) == set(expected)
    for net, value in expected.items():
        assert totals[net] == pytest.approx(value, rel=1e-6), net


def test_the_script_prints_each_net_in_femtofarads():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASE)], capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(lines) == ["out_ff", "mir_ff", "bl_ff", "blb_ff", "pae_ff", "pre_n_ff", "sae_ff", "out_mir_difference_ff"]
    assert float(lines["bl_ff"]) == pytest.approx(4.5, abs=1e-3)
    assert float(lines["out_mir_difference_ff"]) == pytest.approx(1.0, abs=1e-3)


def test_the_difference_is_a_magnitude_in_both_orders(tmp_path):
    swapped = []
    for line in CASE.read_text().splitlines():
        fields = line.split()
        if line.startswith("Cw") and len(fields) == 4:
            names = {"out": "mir", "mir": "out", "OUT": "MIR", "MIR": "OUT"}
            fields[1:3] = [names.get(name, name) for name in fields[1:3]]
            line = " ".join(fields)
        swapped.append(line)
    path = tmp_path / "swapped.spice"
    path.write_text("\n".join(swapped) + "\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, check=True)
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["out_ff"]) == pytest.approx(2.75, abs=1e-3)
    assert float(lines["out_mir_difference_ff"]) == pytest.approx(1.0, abs=1e-3)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(WiringError):
        wiring.wiring(tmp_path / "absent.spice")
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("line", ["Cw11 out mir", "Cw11 out mir 2e-15 extra", "Cw11 out mir two", "Cw11 out mir -1e-15"])
def test_a_garbled_line_fails(tmp_path, line):
    text = CASE.read_text().replace(".ends", f"{line}\n.ends")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    with pytest.raises(WiringError):
        wiring.wiring(path)


def test_a_cut_off_file_or_a_net_without_wiring_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(CASE.read_text().split(".ends")[0])
    with pytest.raises(WiringError):
        wiring.wiring(path)
    path.write_text("\n".join(line for line in CASE.read_text().splitlines() if "SAE" not in line.split()[1:3]))
    with pytest.raises(WiringError):
        wiring.wiring(path)
