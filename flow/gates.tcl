# ============================================================================
# gates.tcl                Routed sequencer netlist as Yosys JSON
# ============================================================================
# Run as `yosys -c flow/gates.tcl` with SEQ_LIBERTY, SEQ_NETLIST and SEQ_OUT
# set. Filler and tap cells hold no devices and are already left out of the
# flow's netlist.

yosys -import

set liberty $::env(SEQ_LIBERTY)
set netlist $::env(SEQ_NETLIST)
set out     $::env(SEQ_OUT)

# Read
read_liberty -lib $liberty
read_verilog $netlist
hierarchy -check -top sequencer

# Write
tee -o $out/sequencer.stat stat -liberty $liberty
write_json $out/sequencer.json
