# ============================================================================
# test_readout_tb.py       Self-checking bench on known faults of the RTL
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ["model/ota_model.sv", "model/cv_converter_model.sv", "model/diff_amp_model.sv",
         "model/ardcapreadout_model.sv"]


def run_bench(tmp_path, rtl_text):
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text(rtl_text)
    image = tmp_path / "readout.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "readout_tb", "-o", str(image),
                    str(ROOT / "bench/logic/readout_tb.sv"), *[str(ROOT / name) for name in MODEL], str(rtl)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    figures = {}
    for name in ("failures", "checks", "code_pairs", "code_changes", "code_pair_failures"):
        lines = re.findall(rf"^{name} = (\d+)$", result.stdout, re.MULTILINE)
        assert len(lines) == 1, f"{len(lines)} '{name}' lines"
        figures[name] = int(lines[0])
    return figures


def mutate(old, new):
    text = (ROOT / "rtl/sequencer.sv").read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def test_clean_rtl_passes(tmp_path):
    figures = run_bench(tmp_path, (ROOT / "rtl/sequencer.sv").read_text())
    assert figures["failures"] == 0
    assert figures["checks"] >= 100
    assert figures["code_pair_failures"] == 0
    assert figures["code_changes"] >= 64
    assert figures["code_pairs"] >= 64


@pytest.mark.parametrize("old, new", [
    # AZ and RST open on swapped edges
    ("EDGE_AZ_OPEN    = 4'd6", "EDGE_AZ_OPEN    = 4'd7"),
    # CHOP stuck
    ("chop <= ~chop;", "chop <= chop;"),
    # power-down on the 3rd edge after ACT falls
    ("assign act_off = ~act_sync & ~act_last;", "assign act_off = ~act_meta & ~act_sync;"),
    # clock left running in OFF
    (".enable (~state_off | act_on)", ".enable (1'b1)"),
])
def test_rtl_faults_are_caught(tmp_path, old, new):
    figures = run_bench(tmp_path, mutate(old, new))
    assert figures["failures"] > 0


@pytest.mark.parametrize("old, new", [
    # codes loaded at every period, so pairs straddle a change
    ("(edge_next == EDGE_RST_CLOSE) && !chop &&", "(edge_next == EDGE_RST_CLOSE) &&"),
    # the pins taken at edge 1 without the edge-0 sample, as before the capture rule
    ("EDGE_RST_CLOSE:  rst <= 1'b1;",
     "EDGE_RST_CLOSE: begin rst <= 1'b1; {cf_code, c0_code} <= {cf, c0}; end"),
    # the edge-0 sample loaded without the agreement at edge 1
    ("({cf, c0} == code_early)", "1'b1"),
    # the pins loaded at edge 2 in place of the edge-0 sample
    ("{cf_code, c0_code} <= code_early;", "{cf_code, c0_code} <= {cf, c0};"),
])
def test_code_capture_faults_are_caught(tmp_path, old, new):
    figures = run_bench(tmp_path, mutate(old, new))
    assert figures["code_pair_failures"] > 0
