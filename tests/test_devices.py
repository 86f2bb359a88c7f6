from pathlib import Path

import pytest

from unripple import devices


def test_narrow_device_gets_one_contact_a_side():
    assert devices.contacts_across(0.42) == 1
    assert len(devices.contact_column(0, 400, 820)) == 1


def test_wide_device_gets_two_contacts_a_side():
    assert devices.contacts_across(0.84) == 2
    cuts = devices.contact_column(0, 400, 1240)
    assert len(cuts) == 2
    assert cuts[1].y0 - cuts[0].y1 >= 190


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("width", [0.41, 0.30])
def test_width_under_the_least_bin_fails(kind, width):
    least = devices.least_width(kind)
    with pytest.raises(devices.SizeError, match=rf"W = {width:.2f} um is under the least width {least:.2f} um at L = 0\.15 um"):
        devices.check_size(kind, width)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_least_width_comes_from_the_kit_bins(kind):
    least = devices.least_width(kind)
    print(kind, least)
    assert least == 0.42
    devices.check_size(kind, least)


@pytest.mark.parametrize("name", ["bins_narrow_first.spice", "bins_wide_first.spice"])
def test_least_width_is_the_least_bin_at_the_length_in_either_order(name):
    path = Path(__file__).parent / "cases" / "models" / name
    assert devices.least_width("nfet", path=path) == 0.36
    assert devices.least_width("nfet", 0.5, path) == 0.30
    with pytest.raises(devices.DeviceError, match=r"no model bin for L = 0\.10 um"):
        devices.least_width("nfet", 0.10, path)


def test_width_off_the_grid_fails():
    devices.check_size("nfet", 0.65)
    with pytest.raises(devices.SizeError, match=r"W = 0\.655 um is not on the 0\.01 um grid"):
        devices.check_size("nfet", 0.655)
    with pytest.raises(devices.SizeError, match="not on the 0.01 um grid"):
        devices.fold("nfet", 0.655)


@pytest.mark.parametrize("width", [0, -0.65])
def test_zero_or_negative_width_fails(width):
    with pytest.raises(devices.SizeError, match="is not a width"):
        devices.fold("pfet", width)
    with pytest.raises(devices.SizeError, match="is not a width"):
        devices.check_size("pfet", width)


def test_width_beyond_every_bin_fails():
    with pytest.raises(devices.SizeError, match="lies in no model bin"):
        devices.check_size("nfet", 1010.0)


def test_bin_edges():
    devices.check_size("nfet", 0.42)
    devices.check_size("pfet", 1.15)


def test_wrong_kit_name_fails(tmp_path, monkeypatch):
    with pytest.raises(devices.DeviceError, match="unknown device kind"):
        devices.check_size("nokit", 0.42)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    devices.model_bins.cache_clear()
    try:
        with pytest.raises(devices.DeviceError, match="missing"):
            devices.model_bins("sky130_fd_pr__nfet_01v8")
    finally:
        monkeypatch.undo()
        devices.model_bins.cache_clear()


def test_garbled_model_file_fails(tmp_path):
    path = tmp_path / "models.spice"
    path.write_text(".subckt sky130_fd_pr__nfet_01v8 d g s b\n.ends\n")
    with pytest.raises(devices.DeviceError, match="no bins"):
        devices.model_bins("sky130_fd_pr__nfet_01v8", path)


def test_folding():
    assert devices.fold("nfet", 0.65) == (1, 0.65)
    assert devices.fold("nfet", 2.60, 4) == (4, 0.65)
    assert devices.fold("pfet", 2.30) == (2, 1.15)
    assert devices.fold("nfet", 1.50) == (2, 0.75)
    with pytest.raises(devices.SizeError, match="under the least width"):
        devices.fold("nfet", 0.40)
    with pytest.raises(devices.SizeError, match=r"W = 1\.64 um in 4 fingers: a finger's W = 0\.41 um is under"):
        devices.fold("nfet", 1.64, 4)
    with pytest.raises(devices.SizeError, match="wider than one finger"):
        devices.fold("nfet", 1.20, 1)
