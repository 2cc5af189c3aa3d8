# ============================================================================
# test_flow_netlist.py     Bus regrouping of the routed netlist
# ============================================================================

from pathlib import Path

import pytest

import flow_netlist

CASES = Path(__file__).resolve().parent / "cases/flow"


def test_split_bits_become_vectors(tmp_path, capsys):
    output = tmp_path / "sequencer.v"
    assert flow_netlist.main([str(CASES / "split_bus.v"), str(output)]) == 0
    text = output.read_text()
    assert " wire [1:0] tick;\n" in text
    assert " wire [2:2] code;\n" in text
    assert "\\tick[0] ;" not in text and "\\tick[1] ;" not in text
    assert ".Q(tick[0] )" in text and ".A(tick[1] )" in text and ".A(code[2] )" in text
    assert "\\tick[0]$_DFF_P_ " in text
    assert text.count("wire") == 3
    assert capsys.readouterr().out.endswith("2 buses regrouped\n")


def test_whole_and_split_declaration_fails():
    text = (CASES / "split_bus.v").read_text().replace(" wire _000_;", " wire _000_;\n wire tick;")
    with pytest.raises(flow_netlist.NetlistError):
        flow_netlist.regroup(text)


def test_bit_declared_twice_fails():
    text = (CASES / "split_bus.v").read_text().replace(" wire \\code[2] ;", " wire \\tick[1] ;")
    with pytest.raises(flow_netlist.NetlistError):
        flow_netlist.regroup(text)


def test_missing_or_empty_netlist_fails(tmp_path):
    assert flow_netlist.main([str(tmp_path / "none.v"), str(tmp_path / "out.v")]) == 1
    (tmp_path / "empty.v").write_text("// nothing\n")
    assert flow_netlist.main([str(tmp_path / "empty.v"), str(tmp_path / "out.v")]) == 1
