# MTN finger under signoff's simulator
include = "signoff/sc_vref.limits.toml"

# tests/mode.test writes the finger's netlist from the characterisation
# settings and passes its path with -D finger=PATH
[vars]
finger = "mtn_finger.spice"
deck = "tests/cases/mode/finger.sp"

[[cell]]
name = "mtn_finger"
schematic = "$finger"
layout = ""
ports = "D G S B"

[[bench]]
name = "finger"
deck = "$deck"
cell = "mtn_finger"
