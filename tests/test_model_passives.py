# ------------------------------------------------------------------------------------------
# test_model_passives.py  the flying capacitors and their plates, found by net
# ------------------------------------------------------------------------------------------
import pytest

from orange_lift import model

SCHEMATIC = """
.subckt power_core VIN VOUT GND
XC1 C1T C1B cap_cmim w=73u l=73u m=25  $ flying capacitor
XC1P C1B GND cparasitic c=1.8p
XW_C1T C1T GND cparasitic c=20f
XS1 C1B g GND GND sg13_lv_nmos w=1u l=0.13u
.ends power_core
.subckt other A B
XC9 c1t c1b cap_cmim w=1u l=1u
.ends other
"""

EXTRACTED = """
.subckt power_core VIN VOUT GND
XC0 c1t c1b cap_cmim w=73u l=73u m=25
CP0 c1b c1t 4.4e-13
CP1 GND c1b 1.1e-12
CP2 c1b vin 2.0e-14
CP3 c1t GND 1.2e-13
.ends power_core
"""


def test_schematic_capacitor_and_plate():
    assert model.capacitor_lines(SCHEMATIC, "power_core", "c1t", "n1", "c1", to="c1b") == \
        "XC1_c1 n1 0 cap_cmim w=73u l=73u m=25"
    assert model.capacitor_lines(SCHEMATIC, "power_core", "c1b", "n3", "c1p", besides="c1t") == \
        "XC1P_c1p n3 0 cparasitic c=1.8p"


def test_extracted_capacitor_takes_its_fringe_and_the_plate_its_wiring():
    flying = model.capacitor_lines(EXTRACTED, "power_core", "c1t", "n1", "c1", to="c1b")
    assert flying.splitlines() == ["XC0_c1 n1 0 cap_cmim w=73u l=73u m=25", "CP0_c1 0 n1 4.4e-13"]
    plate = model.capacitor_lines(EXTRACTED, "power_core", "c1b", "n3", "c1p", besides="c1t")
    assert plate.splitlines() == ["CP1_c1p 0 n3 1.1e-12", "CP2_c1p n3 0 2.0e-14"]


def test_missing_capacitor_fails():
    with pytest.raises(model.BenchError):
        model.capacitor_lines(EXTRACTED, "power_core", "c2t", "n2", "c2", to="c2b")
    with pytest.raises(model.BenchError):
        model.capacitor_lines(EXTRACTED, "boot", "c1t", "n1", "c1", to="c1b")
    with pytest.raises(model.BenchError):
        model.capacitor_lines(EXTRACTED, "power_core", "c1t", "n1", "c1")
