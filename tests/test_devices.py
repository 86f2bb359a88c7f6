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
def test_width_outside_the_bins_fails(kind, width):
    with pytest.raises(devices.DeviceError, match="no model bin"):
        devices.check_size(kind, width)


def test_width_off_the_grid_fails():
    with pytest.raises(devices.DeviceError, match="multiple of 0.01"):
        devices.check_size("nfet", 0.655)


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
    with pytest.raises(devices.DeviceError):
        devices.fold("nfet", 0.40)
