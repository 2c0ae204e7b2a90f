"""selft on the npn13G2 instances of an extracted netlist."""

from pathlib import Path

import pytest

from ardenz.extracted import NetlistError, main, set_selft

CASES = Path(__file__).parent / "cases"


def test_every_hbt_gets_selft():
    text, count = set_selft((CASES / "extracted_hbt.spice").read_text())
    print(text)
    lines = text.splitlines()
    assert count == 2
    assert "XQA NA NA VSS VSS npn13g2 nx=1 selft=0" in lines
    assert "+ npn13G2 nx=1 selft=0" in lines
    assert sum("selft" in line for line in lines) == 2
    assert "X2 NA VSS cap_cmim l=11.4u w=11.4u" in lines
    assert "Cw0 NA NB 1.2e-15" in lines


def test_written_copy(tmp_path):
    target = tmp_path / "extracted" / "pair.spice"
    assert main([str(CASES / "extracted_hbt.spice"), str(target)]) == 0
    assert target.read_text().count("selft=0") == 2


@pytest.mark.parametrize("name", ["extracted_garbled.spice", "empty.txt"])
def test_unreadable_netlist_fails(name):
    print(f"reading {name}")
    with pytest.raises(NetlistError):
        set_selft((CASES / name).read_text())


def test_missing_netlist_fails(tmp_path):
    target = tmp_path / "pair.spice"
    assert main([str(CASES / "no_such_netlist.spice"), str(target)]) == 1
    assert not target.exists()
