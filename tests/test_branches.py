import numpy as np
import pytest

from measure import branches
from measure.waveform import MeasurementError

HEADER = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 5
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\ti(vddd)\tcurrent
\t2\ti(@m.xdut.xa.msky130_fd_pr__nfet_01v8[id])\tcurrent
\t3\ti(@m.xdut.xb.msky130_fd_pr__pfet_01v8_hvt[id])\tcurrent
\t4\ti(@m.xdut.xbias.xc.msky130_fd_pr__nfet_01v8[id])\tcurrent
Values:
"""


def write(tmp_path, rows):
    text = HEADER + "".join(f" {k}\t{row[0]:e}\n" + "".join(f"\t{v:e}\n" for v in row[1:]) + "\n"
                            for k, row in enumerate(rows))
    path = tmp_path / "branches.raw"
    path.write_text(text)
    return path


def test_largest_branch_first(tmp_path):
    rows = [(0.0, -2e-7, 1e-9, -1.8e-8, 3e-5), (1e-8, -2e-7, 1e-9, -1.8e-8, 3e-5), (2e-8, -2e-7, 1e-9, -1.8e-8, 3e-5)]
    supply, drains = branches.branches(branches.read_ascii_raw(write(tmp_path, rows)))
    assert supply == pytest.approx(2e-7)
    assert drains[0][0].startswith("i(@m.xdut.xb")
    assert drains[0][1] == pytest.approx(-1.8e-8)
    assert len(drains) == 2


def test_short_file_fails(tmp_path):
    path = write(tmp_path, [(0.0, -2e-7, 1e-9, -1.8e-8, 3e-5)])
    with pytest.raises(MeasurementError):
        branches.read_ascii_raw(path)


def test_missing_device_currents_fail():
    vectors = {"time": np.array([0.0, 1.0]), "i(vddd)": np.array([-1.0, -1.0])}
    with pytest.raises(MeasurementError):
        branches.branches(vectors)
