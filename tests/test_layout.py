"""The lvs netlist of pi and the extracted netlist's self-heating switch."""

import pytest

from layout.extracted_rotator import BenchError, without_self_heating
from layout.lvs_netlist import strip_capacitors

SCHEMATIC = """** sch_path: cells/pi.sch
.subckt pi OUTP OUTN VCC VSS
XRLP LOAD OUTP VSS rppd w=4.00u l=1.58u m=1 b=0
CWP OUTP VSS 15f m=1
cwn OUTN VSS
+ 15f m=1
XQ1 OUTN IP EI VSS npn13G2 Nx=4 selft=0 m=1
.ends
"""

EXTRACTED = """* pi, extracted by Magic
.subckt pi OUTP OUTN VCC VSS
X1 OUTN IP ei VSS npn13g2 nx=4
X2 OUTP IN ei VSS npn13g2
+ nx=4
X3 OUTP IN eix VSS npn13g2 nx=4 selft=1
X4 eix POLI ni VSS sg13_lv_nmos w=10u l=0.13u
Cw1 OUTP VSS 1.4e-14
.ends pi
"""


def test_capacitors_dropped_with_their_continuations():
    text = strip_capacitors(SCHEMATIC)
    assert "CWP" not in text and "cwn" not in text and "15f" not in text
    assert "XRLP LOAD OUTP VSS rppd" in text and "XQ1 OUTN IP EI VSS npn13G2" in text
    assert text.count("\n") == SCHEMATIC.count("\n") - 3


def test_netlist_without_capacitor_or_subcircuit_fails():
    with pytest.raises(ValueError, match="no wire capacitor"):
        strip_capacitors(SCHEMATIC.replace("CWP", "XWP").replace("cwn", "xwn"))
    with pytest.raises(ValueError, match="no subcircuit"):
        strip_capacitors("CWP OUTP VSS 15f\n")


def test_selft_set_on_each_npn_and_kept_where_given():
    text, changed = without_self_heating(EXTRACTED)
    lines = text.splitlines()
    assert changed == 2
    assert "X1 OUTN IP ei VSS npn13g2 nx=4 selft=0" in lines
    assert "X2 OUTP IN ei VSS npn13g2 nx=4 selft=0" in lines
    assert "X3 OUTP IN eix VSS npn13g2 nx=4 selft=1" in lines
    assert "X4 eix POLI ni VSS sg13_lv_nmos w=10u l=0.13u" in lines
    assert "Cw1 OUTP VSS 1.4e-14" in lines


def test_extracted_netlist_without_pi_or_npn_fails():
    with pytest.raises(BenchError, match="no subcircuit pi"):
        without_self_heating(EXTRACTED.replace(".subckt pi ", ".subckt rotator "))
    with pytest.raises(BenchError, match="no npn13G2"):
        without_self_heating(EXTRACTED.replace("npn13g2", "pnpmpa"))
    with pytest.raises(BenchError):
        without_self_heating("")
