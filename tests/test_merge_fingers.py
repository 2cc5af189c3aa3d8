# ============================================================================
# test_merge_fingers.py      Parallel fingers merged into one device
# ============================================================================

import pytest

import merge_fingers

HEAD = ["* cell", ".subckt cell A B G VSS"]
TAIL = [".ends"]


def device(name, drain, source, gate="G", w=2, ad=0.58, as_=0.29, model="sky130_fd_pr__nfet_01v8", length=0.5):
    return f"{name} {drain} {gate} {source} VSS {model} ad={ad} pd={2 * ad + 1} as={as_} ps={2 * as_ + 1} w={w} l={length}"


def merged(lines):
    result, before, after = merge_fingers.merge(HEAD + lines + TAIL)
    return [line for line in result if line.startswith("XM")], before, after


def test_two_fingers_in_either_orientation_become_one():
    devices, before, after = merged([device("X1", "A", "B"), device("X2", "B", "A", w=3)])
    assert (before, after) == (2, 1)
    fields = dict(item.split("=") for item in devices[0].split()[6:])
    assert float(fields["w"]) == pytest.approx(5)
    assert fields["nf"] == "2"
    # X2's source area lies on A, the merged drain
    assert float(fields["ad"]) == pytest.approx(0.58 + 0.29)
    assert float(fields["as"]) == pytest.approx(0.29 + 0.58)


def test_other_gate_length_or_model_stays_apart():
    devices, before, after = merged([device("X1", "A", "B"),
                                     device("X2", "A", "B", gate="VSS"),
                                     device("X3", "A", "B", length=1),
                                     device("X4", "A", "B", model="sky130_fd_pr__nfet_01v8_lvt")])
    assert (before, after) == (4, 4)


def test_merged_devices_sit_inside_the_subcircuit():
    result, _, _ = merge_fingers.merge(HEAD + [device("X1", "A", "B")] + TAIL)
    assert result[-1] == ".ends"
    assert result[-2].startswith("XM0 ")


def test_other_lines_are_kept():
    result, _, _ = merge_fingers.merge(HEAD + ["C1 A B 1f", "X5 A B sky130_fd_pr__cap_mim_m3_1 l=11 w=11"] + TAIL)
    assert "C1 A B 1f" in result
    assert "X5 A B sky130_fd_pr__cap_mim_m3_1 l=11 w=11" in result


def test_garbled_parameter_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + ["X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=2 l=0.5"] + TAIL)
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + ["X1 A G B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5"] + TAIL)


def test_missing_ends_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(HEAD + [device("X1", "A", "B")])


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join(HEAD + TAIL) + "\n")
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
