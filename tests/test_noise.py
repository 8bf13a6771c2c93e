import math
import os

import pytest

import measure
import post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
KNOWN = os.path.join(CASES, "noise_devices.txt")


def test_routes_of_a_known_file():
    values = measure.read_noise_contributions(KNOWN)
    totals = measure.device_totals(values)
    assert totals["xdac.xmp0"] == pytest.approx(30e-6)
    assert totals["xsabnet.xr1p"] == pytest.approx(20e-6)
    assert totals["xamp.xccn"] == pytest.approx(10e-6)
    assert set(totals) == {"xdac.xmp0", "xdac.xpp1", "xdac.xcn2", "xsabnet.xr1p", "xamp.xccn",
                           "xbias.xmp1", "rref", "rinp", "ren"}

    routes = measure.noise_routes(values)
    # dac sources and cascodes, network, amplifier and source resistor against the reference side
    assert routes["additive"] == pytest.approx(math.sqrt(20**2 + 10**2 + 20**2 + 10**2 + 5**2) * 1e-6)
    assert routes["reference"] == pytest.approx(math.sqrt(30**2 + 10**2 + 10**2) * 1e-6)
    assert routes["bench"] == 0.0


def test_post_prints_both_routes(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert post.main(["noise", "noise_devices.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["additive_uvrms"]) == pytest.approx(32.02, abs=0.01)
    assert float(printed["reference_uvrms"]) == pytest.approx(33.17, abs=0.01)


def test_a_device_in_no_route_fails(tmp_path):
    text = open(KNOWN).read().replace("xbias.xmp1", "xspare.xmp1")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="xspare.xmp1 is in no noise route"):
        measure.noise_routes(measure.read_noise_contributions(path))


def test_a_missing_device_fails_the_sum(tmp_path):
    text = open(KNOWN).read().replace("inoise_total_n.xdac.xmp0.nsg13_lv_pmos = 3.0", "inoise_total_n.xdac.xmp0.nsg13_lv_pmos = 1.0")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match="do not add up"):
        measure.noise_routes(measure.read_noise_contributions(path))


@pytest.mark.parametrize("line", ["inoise_total_n.xdac.xmp0.nsg13_lv_pmos = nan",
                                  "inoise_total_n.xdac.xmp0.nsg13_lv_pmos 3e-5",
                                  "Error: no such vector"])
def test_a_garbled_line_fails(tmp_path, line):
    path = tmp_path / "noise.txt"
    path.write_text(open(KNOWN).read() + line + "\n")
    with pytest.raises(measure.MeasureError, match="not a 'name = value' line"):
        measure.read_noise_contributions(path)


def test_missing_file_and_total_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise", "absent.txt"]) == 1
    path = tmp_path / "noise.txt"
    path.write_text("inoise_total_rinp = 1e-5\n")
    with pytest.raises(measure.MeasureError, match="no inoise_total"):
        measure.read_noise_contributions(path)


def test_an_extraction_resistor_falls_in_its_cell_route():
    # an extracted cell holds its own 1e15 ohm resistors on nets that only capacitors reach
    values = {"inoise_total": 1e-6, "inoise_total_r.xamp.rfloat0": 1e-6,
              "inoise_total_r.xamp.rfloat0_thermal": 1e-6}
    assert measure.device_totals(values) == {"xamp": 1e-6}
    assert measure.noise_routes(values) == {"additive": pytest.approx(1e-6)}


def test_post_prints_the_reference_density_near_fs_over_2(monkeypatch, capsys):
    # the known file read as the second band too: 33.17 uV over 10 to 25 MHz
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    assert post.main(["noise", "noise_devices.txt", "--high", "noise_devices.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reference_hf_nv"]) == pytest.approx(33.17e-6 / math.sqrt(15e6) * 1e9, abs=0.01)


def test_a_second_band_without_the_reference_route_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_devices.txt").write_text(open(KNOWN).read())
    (tmp_path / "noise_devices_hf.txt").write_text(
        "inoise_total = 2.0000000000e-05\ninoise_total_n.xsabnet.xr1p.nr1 = 2.0000000000e-05\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["noise", "noise_devices.txt", "--high", "noise_devices_hf.txt"]) != 0
    assert "reference_hf_nv" not in capsys.readouterr().out
