import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import noise_share  # noqa: E402


def write(folder, columns):
    names = " ".join(f"frequency {name}" for name, _ in columns)
    values = " ".join(f"1e6 {value!r}" for _, value in columns)
    path = folder / "noise_contrib.txt"
    path.write_text(f" {names}\n {values}\n")
    return path


AMP = "onoise.m.xdut.xamp3.xmin1.msky130_fd_pr__nfet_01v8_lvt"
LADDER = "onoise.xdut.xlad12.xrlegp7.rbody"
SUB = AMP + ".id"


@pytest.mark.parametrize("order", [1, -1])
def test_share_of_known_contributions(tmp_path, order):
    # 3 and 4 nV make 5 nV, so the op-amp holds 9/25 of the power
    columns = [("onoise_spectrum", 5e-9), (AMP, 3e-9), (SUB, 2.9e-9), (LADDER, 4e-9)]
    path = write(tmp_path, columns[:1] + columns[1:][::order])
    share = noise_share.opamp_share(noise_share.read_contributions(path))
    assert share == pytest.approx(36.0, rel=1e-6)


def test_share_without_opamp(tmp_path):
    path = write(tmp_path, [("onoise_spectrum", 4e-9), (LADDER, 4e-9)])
    assert noise_share.opamp_share(noise_share.read_contributions(path)) == 0


def test_contributions_that_miss_the_total_fail(tmp_path):
    path = write(tmp_path, [("onoise_spectrum", 6e-9), (AMP, 3e-9), (LADDER, 4e-9)])
    with pytest.raises(ValueError):
        noise_share.opamp_share(noise_share.read_contributions(path))


def test_missing_total_fails(tmp_path):
    path = write(tmp_path, [(AMP, 3e-9), (LADDER, 4e-9)])
    with pytest.raises(ValueError):
        noise_share.opamp_share(noise_share.read_contributions(path))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "noise_contrib.txt"
    path.write_text(" frequency onoise_spectrum\n 1e6\n")
    with pytest.raises(ValueError):
        noise_share.read_contributions(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise_share.read_contributions(tmp_path / "noise_contrib.txt")
