# ------------------------------------------------------------------------------------------
# test_probes.py  probes of the core against the netlist that ran
# ------------------------------------------------------------------------------------------
import pytest

from orange_lift import bench, measure, nodes

NETLIST = """* cells
.subckt power_core VIN VOUT GND
XM0 c1t g1aa vin gnd sg13_hv_nmos w=10u l=0.45u ng=2
XC0 c1t c1b cap_cmim w=73u l=73u m=25
CP0 c1b GND 1e-12
.ends power_core
"""


def test_probes_found():
    probed = {"xdut.xcore.c1t", "xdut.xcore.c1b", "xdut.xcore.g1aa", "xdut.vboot", "vout"}
    assert nodes.check_core_probes(probed, NETLIST) == 3


def test_probe_of_a_lost_net_fails():
    with pytest.raises(measure.MeasureError, match="xdut.xcore.g2ca"):
        nodes.check_core_probes({"xdut.xcore.c1t", "xdut.xcore.g2ca"}, NETLIST)


def test_netlist_without_core_fails():
    with pytest.raises(measure.MeasureError):
        nodes.check_core_probes({"xdut.xcore.c1t"}, ".subckt boot A B\n.ends boot\n")


def test_schematic_probes_are_nets_of_the_schematic():
    probed = {node for _, terminals in nodes.devices() for node in terminals}
    schematic = (nodes.ROOT / "spice" / "power_core.spice").read_text()
    assert nodes.check_core_probes(probed, schematic) > 50


def test_simulated_netlist_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(measure.MeasureError):
        bench.simulated_netlist()
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert "power_core" in bench.simulated_netlist()

