name = "crossings_stub"
kind = "analog"
kit = "sky130"

[library]
cells = ["latch_10mv"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[cell]]
name = "latch_10mv"
ports = "CLK INP INN OUTP OUTN VDD VSS"

[spice]
options = "rshunt=1e12"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.6
temp = 100
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.95
temp = -40
res = "low"
cap = "low"

# BENCHES
# The delay deck is the block's own, the resolution deck a stub.
[[bench]]
name = "delay"
deck = "build/benches/latch_10mv_delay.spice"

[[bench]]
name = "resolution"
deck = "tests/cases/crossings/resolution.spice"

[[bench]]
name = "wiring"
command = "tclsh benches/wiring.tcl build/benches/latch_10mv_delay.spice 1.1 wiring rshunt=1e12"
cell = "latch_10mv"

[[bench]]
name = "wiring_low"
command = "tclsh benches/wiring.tcl build/benches/latch_10mv_delay.spice 0.9 wiring_low rshunt=1e12"
cell = "latch_10mv"

[[bench]]
name = "resolution_wiring"
command = "tclsh benches/wiring.tcl tests/cases/crossings/resolution.spice 1.1 wiring rshunt=1e12"
cell = "latch_10mv"

[[bench]]
name = "resolution_wiring_low"
command = "tclsh benches/wiring.tcl tests/cases/crossings/resolution.spice 0.9 wiring_low rshunt=1e12"
cell = "latch_10mv"

# ROWS
[[spec]]
name = "delay"
figure = "delay.tdec"
max = 2.5
unit = "ns"

[[spec]]
name = "delay_wiring"
figure = "wiring.tdec_wiring"
max = 2.5
unit = "ns"
corners = ["ss"]
reason = "held where the transistors are slowest"
