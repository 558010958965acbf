import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge.py"
spec = importlib.util.spec_from_file_location("layout_merge", SCRIPT)
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

FET = "sky130_fd_pr__nfet_01v8"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
EXTRACTED = f"""* NGSPICE file created from dco.ext
.subckt dco_flat vdd vss ibias out
X0 fix ibias vss vss {FET} ad=0.145 pd=1.58 as=0.29 ps=2.58 w=0.5 l=16
X1 vss ibias fix vss {FET} ad=0.29 pd=2.58 as=0.145 ps=1.58 w=0.5 l=16
X2 fix ibias vss vss {FET} ad=0.145 pd=1.58 as=0.29 ps=2.58 w=0.5 l=16
X3 ibias ibias vss vss {FET} ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=16
X4 out ibias vss vss {FET} ad=0.145 pd=1.58 as=0.145 ps=1.58
+ w=0.42 l=0.15
X5 ibias vref vss {RES} l=9
C0 out vss 2.5f
C1 fix vss 0.8f
.ends
"""


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_merge_with_drain_and_source_swapped():
    text = merge.merge(EXTRACTED, "dco")
    lines = device_lines(text)
    assert len(lines) == 4
    fixed = [line for line in lines if " fix " in f" {line} " and "l=16" in line]
    assert len(fixed) == 1
    assert "m=3 mult=3" in fixed[0]
    # junctions follow the swapped terminals, so the fix side keeps its 0.145
    assert "ad=0.145" in fixed[0] and "as=0.29" in fixed[0]
    assert "6 devices in 4 lines, 2 capacitors" in text


def test_unequal_sizes_stay_apart_and_capacitors_are_copied():
    text = merge.merge(EXTRACTED, "dco")
    assert text.splitlines()[2] == ".subckt dco vdd vss ibias out"
    assert sum("m=" in line for line in device_lines(text)) == 1
    assert f"X5 ibias vref vss {RES} l=9" in device_lines(text)
    assert "C0 out vss 2.5f" in text and "C1 fix vss 0.8f" in text
    assert text.rstrip().endswith(".ends dco")


@pytest.mark.parametrize("broken, reason", [
    (EXTRACTED.replace("C1 fix vss 0.8f", "C1 fix 0.8f"), "capacitor"),
    (EXTRACTED.replace("w=0.42 l=0.15", "w=0.42 l=0.15 m=2"), "already multiplied"),
    (EXTRACTED.replace(".ends\n", ""), "no complete subcircuit"),
    (EXTRACTED.replace("X3 ibias ibias vss vss", "X3 ibias ibias vss"), "nodes"),
    (EXTRACTED.replace("X5 ibias vref vss", "X5 ibias vref"), "nodes"),
    ("+ w=1\n" + EXTRACTED, "continuation"),
    (EXTRACTED.replace("C0 out vss 2.5f", "R0 out vss 10"), "unexpected line"),
])
def test_garbled_netlists_fail(broken, reason):
    with pytest.raises(ValueError, match=reason):
        merge.merge(broken, "dco")


def test_command_line_fails_on_a_missing_file(tmp_path, capsys):
    assert merge.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge:" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
