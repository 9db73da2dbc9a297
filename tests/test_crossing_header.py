import pytest

from crossing_header import crossing_header, describe, main
from pllbench import BenchError

KIT = "/opt/pdk/sky130A/libs.tech/combined"
SS_HOT = f"""* ss_hot
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include {KIT}/continuous/parameters_fet_ss.spice
.include {KIT}/continuous/parameters_res_high.spice
.include {KIT}/continuous/parameters_cap_high.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/continuous/models_capacitors.spice
.include {KIT}/corners/ss.spice
.include {KIT}/corners/ss/specialized_cells.spice
.include {KIT}/rescap/res_high__cap_high.spice
.include {KIT}/rescap/res_high__cap_high__lin.spice
.option seed=1
.temp 125.0
.param vdd=1.71
"""


# PASSIVES CROSSINGS
def test_low_passives_under_slow_transistors():
    text = crossing_header(SS_HOT, res="low", cap="low")
    assert f".include {KIT}/continuous/parameters_res_low.spice" in text
    assert f".include {KIT}/continuous/parameters_cap_low.spice" in text
    assert f".include {KIT}/rescap/res_low__cap_low.spice" in text
    assert f".include {KIT}/rescap/res_low__cap_low__lin.spice" in text
    assert "high" not in text
    assert f".include {KIT}/corners/ss.spice" in text
    assert ".temp 125.0" in text and ".param vdd=1.71" in text
    assert text.splitlines()[0] == "* crossing process=ss res=low cap=low vdd=1.71 temp=125.0"


def test_fast_transistors_with_high_passives():
    fast = crossing_header(SS_HOT, process="ff", vdd=1.89, temp=-40)
    assert describe(fast) == "process=ff res=high cap=high vdd=1.89 temp=-40"
    assert f".include {KIT}/corners/ff/specialized_cells.spice" in fast
    assert "_ss" not in fast and "/ss" not in fast



# PROCESS SKEWS
@pytest.mark.parametrize("process, other", [("fs", "sf"), ("sf", "fs")])
def test_skewed_transistors_keep_the_corner_passives(process, other):
    text = crossing_header(SS_HOT, process=process)
    assert f".include {KIT}/continuous/parameters_fet_{process}.spice" in text
    assert f".include {KIT}/corners/{process}.spice" in text
    assert f".include {KIT}/corners/{process}/specialized_cells.spice" in text
    assert "_ss" not in text and "/ss" not in text and other not in text
    assert describe(text) == f"process={process} res=high cap=high vdd=1.71 temp=125.0"

def test_resistor_and_capacitor_swap_apart():
    text = crossing_header(SS_HOT, cap="nom")
    assert f".include {KIT}/rescap/res_high__cap_typical__lin.spice" in text
    assert f".include {KIT}/continuous/parameters_cap_nom.spice" in text
    assert f".include {KIT}/continuous/parameters_res_high.spice" in text


def test_unchanged_lines_kept():
    text = crossing_header(SS_HOT, res="low", cap="low")
    assert text.splitlines()[1:3] == SS_HOT.splitlines()[1:3]
    assert len(text.splitlines()) == len(SS_HOT.splitlines())


# GARBLED HEADERS
@pytest.mark.parametrize("header, options", [
    (SS_HOT.replace("parameters_cap_high", "parameters_cap_hi gh"), {"cap": "low"}),
    (SS_HOT.replace(f".include {KIT}/rescap/res_high__cap_high__lin.spice\n", ""), {"res": "low"}),
    (SS_HOT + f".include {KIT}/corners/ss.spice\n", {"process": "ff"}),
    (SS_HOT.replace(".temp 125.0\n", ""), {"temp": -40}),
    (SS_HOT, {"process": "nokit"}),
    (SS_HOT, {"res": "medium"}),
    ("* empty\n.temp 27\n", {"res": "low"}),
    (SS_HOT.replace("* ss_hot\n", ""), {"res": "low"}),
])
def test_garbled_header_fails(header, options):
    with pytest.raises(BenchError):
        crossing_header(header, **options)


def test_command_line_writes_header(tmp_path):
    source = tmp_path / "header.spice"
    source.write_text(SS_HOT)
    written = tmp_path / "crossing" / "header.spice"
    main([str(source), str(written), "--res", "low", "--cap", "low"])
    assert describe(written.read_text()) == "process=ss res=low cap=low vdd=1.71 temp=125.0"


def test_command_line_missing_header_fails(tmp_path):
    with pytest.raises(BenchError):
        main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--res", "low"])
