import jinja2
import pytest

from conftest import CASES, ROOT, run_build
from twinpump import netlist
from twinpump.records import load


def test_template_with_missing_key_raises():
    env = netlist.environment(CASES)
    with pytest.raises(jinja2.UndefinedError, match="ports"):
        netlist.render("missing_key.spice.j2", env, cell={"name": "x"})


def test_shipped_template_with_missing_key_raises():
    with pytest.raises(jinja2.UndefinedError):
        netlist.render("subckt.spice.j2", cell={"name": "x", "primitive": "current_mirror",
                                                "kind": {"model": "sg13_lv_nmos"}, "path": "x.yaml",
                                                "ports": ["A"]})


def test_same_yaml_twice_gives_identical_views(tmp_path):
    names = ("spice/mirror_p.spice", "spice/mirror_n.spice", "magic/mirror_p.tcl", "magic/mirror_n.tcl")
    built = []
    for _ in range(2):
        result = run_build("--out", tmp_path / "build", "cells/mirror_p.yaml", "cells/mirror_n.yaml")
        assert result.returncode == 0, result.stderr
        built.append([(tmp_path / "build" / name).read_bytes() for name in names])
    assert built[0] == built[1]


def test_netlist_uses_kit_devices_and_no_multiplier(tmp_path):
    assert run_build("--out", tmp_path, CASES / "small_mirror.yaml").returncode == 0
    lines = (tmp_path / "spice" / "small_mirror.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("X")]
    assert devices and all(" sg13_lv_nmos " in line for line in devices)
    assert not any(" m=" in line for line in lines)
    assert lines[1] == ".subckt small_mirror VBN OUT VSS"
    assert "Xsink_0_1 OUT VBN VSS VSS sg13_lv_nmos w=10u l=3u ng=2" in lines
    assert "* dummy_0_left0: dummy with every terminal on VSS, w=5u l=3u ng=1" in lines


def test_every_port_is_labelled_on_metal(tmp_path):
    for cell in ("mirror_p", "steer_n"):
        assert run_build("--out", tmp_path, f"cells/{cell}.yaml").returncode == 0
        script = (tmp_path / "magic" / f"{cell}.tcl").read_text()
        ports = load(ROOT / "cells" / f"{cell}.yaml").ports
        for port in ports:
            assert f"label {port} c m3" in script or f"label {port} c m1" in script
