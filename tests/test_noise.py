import math
import os
import re

import pytest

import measure
import post

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
KNOWN = os.path.join(CASES, "noise_devices.txt")
NETLIST = os.path.join(CASES, "noise_cells.spice")


@pytest.fixture
def noise_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)


def test_routes_of_a_known_file():
    values = measure.read_noise_contributions(KNOWN)
    totals = measure.device_totals(values)
    assert totals["xdac.xmp0"] == pytest.approx(30e-6)
    assert totals["xsabnet.xr1p"] == pytest.approx(20e-6)
    assert totals["xamp.xccn"] == pytest.approx(10e-6)
    assert set(totals) == {"xdac.xmp0", "xdac.xpp1", "xdac.xpn2", "xsabnet.xr1p", "xamp.xccn",
                           "xbias.xmp1", "xbiasamp.xmpa", "xcmfb.xmn1", "xcmfb", "xamp", "xsabnet",
                           "xeld.xmp1", "xcomparator.xip", "rref", "rinp", "ren"}

    routes = measure.noise_routes(values)
    # dac sources, network, amplifier, common-mode loop, eld, comparator and source resistor
    assert routes["additive"] == pytest.approx(
        math.sqrt(20**2 + 10**2 + 20**2 + 10**2 + 2**2 + 1**2 + 1**2 + 5**2) * 1e-6)
    # dac reference side, bias generator, its amplifier and the reference resistor
    assert routes["reference"] == pytest.approx(math.sqrt(30**2 + 10**2 + 1**2 + 10**2) * 1e-6)
    assert routes["bench"] == 0.0


def test_post_prints_both_routes(noise_run, capsys):
    assert post.main(["noise", "noise_devices.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["additive_uvrms"]) == pytest.approx(32.11, abs=0.01)
    assert float(printed["reference_uvrms"]) == pytest.approx(33.18, abs=0.01)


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
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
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
    assert measure.noise_routes(values, required=["xamp"]) == {"additive": pytest.approx(1e-6)}


def test_post_prints_the_reference_density_near_fs_over_2(noise_run, capsys):
    # the known file read as the second band too: 33.18 uV over 10 to 25 MHz
    assert post.main(["noise", "noise_devices.txt", "--high", "noise_devices.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["reference_hf_nv"]) == pytest.approx(33.18e-6 / math.sqrt(15e6) * 1e9, abs=0.01)


def test_a_second_band_without_the_reference_route_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "noise_devices.txt").write_text(open(KNOWN).read())
    (tmp_path / "noise_devices_hf.txt").write_text(
        "inoise_total = 2.0000000000e-05\ninoise_total_n.xsabnet.xr1p.nr1 = 2.0000000000e-05\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
    assert post.main(["noise", "noise_devices.txt", "--high", "noise_devices_hf.txt"]) == 1
    assert capsys.readouterr().out == ""


# route table

def without_devices(tmp_path, *names):
    lines = [line for line in open(KNOWN).read().splitlines()
             if not any(re.search(rf"[._]{re.escape(name)}[._ ]", line) for name in names)]
    path = tmp_path / "noise_devices.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_removed_cascode_pattern_is_reported():
    # it still matches xdac.xpn2, but only after the pattern of the constant sources has taken it
    routes = list(measure.NOISE_ROUTES)
    routes.insert(1, ("additive", "xdac.x[pc][cn][0-9]"))
    values = measure.read_noise_contributions(KNOWN)
    with pytest.raises(measure.MeasureError, match=r"pattern xdac\.x\[pc\]\[cn\]\[0-9\] matches no device"):
        measure.noise_routes(values, routes)


def test_a_pattern_of_an_absent_block_fails():
    routes = [("additive", "xspare.*")] + measure.NOISE_ROUTES
    values = measure.read_noise_contributions(KNOWN)
    with pytest.raises(measure.MeasureError, match=r"xspare\.\* matches no device"):
        measure.noise_routes(values, routes)


def test_extraction_ties_are_required_only_of_extracted_cells(tmp_path):
    path = without_devices(tmp_path, "rfloat0")
    values = measure.read_noise_contributions(path)
    with pytest.raises(measure.MeasureError, match="pattern xsabnet matches no device"):
        measure.noise_routes(values, required=measure.required_patterns(NETLIST))

    schematic = tmp_path / "cells.spice"
    schematic.write_text(open(NETLIST).read().replace(", extracted by the project", ""))
    required = measure.required_patterns(str(schematic))
    assert not {"xamp", "xcmfb", "xsabnet"} & set(required)
    assert "xamp.*" in required
    assert measure.noise_routes(values, required=required)["additive"] > 0


def test_required_patterns_need_a_netlist(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.required_patterns(str(tmp_path / "absent.spice"))


def test_a_print_without_the_reference_route_fails(tmp_path, monkeypatch, capsys):
    without_devices(tmp_path, "xdac.xmp0", "xbias", "xbiasamp", "rref")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", NETLIST)
    assert post.main(["noise", "noise_devices.txt"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("route, table", [
    ("reference", [("additive", "*")]),
    ("additive", [("reference", "*")]),
])
def test_each_in_band_route_is_required(noise_run, route, table):
    with pytest.raises(measure.MeasureError, match=f"no device of the {route} route"):
        post.route_noise("noise_devices.txt", table)


def test_noise_post_needs_the_netlist(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", CASES)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert post.main(["noise", "noise_devices.txt"]) == 1
