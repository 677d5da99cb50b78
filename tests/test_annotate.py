import pytest

from hatch.annotate import AnnotateError, merge

SCHEMATIC = """\
.subckt stage IN OUT VSS VDD
Xup OUT IN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3   ; three fingers
Xdown OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
Xcap OUT VSS cap_cmim w=10u l=10u
.ends
"""

# three PMOS fingers, the middle one drawn with drain and source the other way round
EXTRACTED = """\
* stage, extracted by Magic
.subckt stage IN OUT VSS VDD
X0 out in vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X1 vdd in out vdd sg13_lv_pmos ad=0.3p pd=2u as=0.3p ps=2u w=2u l=0.13u pre_layout=0
X2 out in vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=1u l=0.13u pre_layout=0
X4 out vss cap_cmim l=10u w=10u
C0 out vss 2.5e-15
C1 in out 0.7e-15
.ends stage
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_fingers_merge_under_the_schematic_name():
    found = devices(merge(EXTRACTED, SCHEMATIC, "stage"))
    assert set(found) == {"Xup", "Xdown", "X4"}
    assert found["Xup"][1:6] == ["out", "in", "vdd", "vdd", "sg13_lv_pmos"]
    fields = dict(word.split("=") for word in found["Xup"][6:])
    assert fields["w"] == "6u" and fields["ng"] == "3"
    assert fields["ad"] == "1.3p"


def test_capacitances_are_kept():
    text = merge(EXTRACTED, SCHEMATIC, "stage")
    assert "C0 out vss 2.5e-15" in text and "C1 in out 0.7e-15" in text


def test_a_short_finger_is_refused():
    short = EXTRACTED.replace("X2 out in vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=2u",
                              "X2 out in vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=1u")
    with pytest.raises(AnnotateError, match="drawn width"):
        merge(short, SCHEMATIC, "stage")


def test_a_device_on_the_wrong_net_is_refused():
    wrong = EXTRACTED.replace("X3 out in vss vss", "X3 out vdd vss vss")
    with pytest.raises(AnnotateError):
        merge(wrong, SCHEMATIC, "stage")


def test_a_missing_device_is_refused():
    missing = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X3"))
    with pytest.raises(AnnotateError, match="Xdown"):
        merge(missing, SCHEMATIC, "stage")


def test_garbled_and_absent_inputs_are_refused():
    with pytest.raises(AnnotateError, match="not a number"):
        merge(EXTRACTED.replace("w=1u", "w=1x"), SCHEMATIC, "stage")
    with pytest.raises(AnnotateError, match="no subcircuit"):
        merge("", SCHEMATIC, "stage")
    with pytest.raises(AnnotateError, match="ports differ"):
        merge(EXTRACTED.replace(".subckt stage IN OUT VSS VDD", ".subckt stage OUT IN VSS VDD", 1),
              SCHEMATIC, "stage")
