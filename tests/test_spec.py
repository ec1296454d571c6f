from pathlib import Path

import pytest

from irstage import spec
from irstage.spec import SpecError

CASES = Path(__file__).resolve().parent / "cases" / "spec"


# limits

def test_limits_of_the_project():
    assert spec.limit("characterisation", "pin_capacitance_pct") == 5.0
    assert spec.limit("stage", "transistor_ps") == 2.0
    assert spec.arc_limits() == (5.0, 2e-12)


def test_integer_limit_reads_as_a_number():
    assert spec.limit("stage", "transistor_pct", CASES / "limits_garbled.toml") == 5.0


@pytest.mark.parametrize("section, key, message", [
    ("characterisation", "pin_capacitance_pct", "pin_capacitance_pct is not a number"),
    ("characterisation", "pin_capacitance_ff", "pin_capacitance_ff is not a number"),
    ("characterisation", "receiver_capacitance_pct",
     r"no \[characterisation\] receiver_capacitance_pct"),
    ("liberty", "leakage_pct", r"no \[liberty\] leakage_pct"),
])
def test_missing_or_garbled_limit(section, key, message):
    with pytest.raises(SpecError, match=message):
        spec.limit(section, key, CASES / "limits_garbled.toml")


@pytest.mark.parametrize("case, message", [
    ("signoff_no_arc_ps.toml", "arc_error_ps"),
    ("signoff_text_arc_pct.toml", "arc_error_pct"),
    ("signoff_flag_arc_ps.toml", "arc_error_ps"),
])
def test_missing_or_garbled_arc_limit(case, message):
    with pytest.raises(SpecError, match=message):
        spec.arc_limits(CASES / case)


@pytest.mark.parametrize("read", [
    lambda path: spec.limit("limits", "arc_error_pct", path),
    spec.arc_limits,
    spec.corners,
])
def test_missing_or_garbled_file(tmp_path, read):
    with pytest.raises(SpecError, match="missing"):
        read(tmp_path / "absent.toml")
    with pytest.raises(SpecError, match="garbled.toml"):
        read(CASES / "garbled.toml")


# corners

def test_corners_of_the_project():
    corner = spec.corner("ss")
    assert (corner.process, corner.vdd, corner.temp, corner.kit_lib) == ("ss", 1.6, 100.0,
                                                                         "ss_100C_1v60")
    assert list(spec.corners()) == ["tt", "ss", "ff"]


def test_unknown_corner():
    with pytest.raises(SpecError, match="unknown corner nocorner; known: tt, ss, ff"):
        spec.corner("nocorner")


@pytest.mark.parametrize("case, message", [
    ("signoff_unknown_corner.toml", "corner nocorner has no kit Liberty"),
    ("signoff_no_corner.toml", "lists no corner"),
    ("signoff_corner_without_vdd.toml", "vdd"),
])
def test_garbled_corner_list(case, message):
    with pytest.raises(SpecError, match=message):
        spec.corners(CASES / case)
