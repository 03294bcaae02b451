# Paths bench cases. In each, one input bit flips while the others hold the levels that
# `inputs` gives as bus values before the flip; the flip must reach `output` along one chain
# of four cells or more. Every net a cell drives carries wire_um of met2 as a lumped
# capacitance, and the flipped input ramps with slew_ns between the Liberty's slew
# thresholds. The cases were picked, from every flip of both mapped designs, to cover each
# cell kind the mappings use, both senses of the xor2_1 and mux2_1 select arcs, and both
# input edges in each design.

[[case]]
design = "compare4"
inputs = { a = 0, b = 0 }
flip = "b[2]"
output = "eq"
wire_um = 50
slew_ns = 0.1

[[case]]
design = "compare4"
inputs = { a = 10, b = 8 }
flip = "a[3]"
output = "gt"
wire_um = 200
slew_ns = 0.04

[[case]]
design = "compare4"
inputs = { a = 1, b = 0 }
flip = "b[3]"
output = "gt"
wire_um = 20
slew_ns = 0.2

[[case]]
design = "compare4"
inputs = { a = 4, b = 4 }
flip = "a[2]"
output = "lt"
wire_um = 100
slew_ns = 0.1

[[case]]
design = "larger4"
inputs = { a = 4, b = 8 }
flip = "a[3]"
output = "y[2]"
wire_um = 50
slew_ns = 0.04

[[case]]
design = "larger4"
inputs = { a = 1, b = 8 }
flip = "b[3]"
output = "y[0]"
wire_um = 200
slew_ns = 0.1

[[case]]
design = "larger4"
inputs = { a = 8, b = 4 }
flip = "b[3]"
output = "y[2]"
wire_um = 100
slew_ns = 0.2

[[case]]
design = "larger4"
inputs = { a = 2, b = 3 }
flip = "b[1]"
output = "y[0]"
wire_um = 20
slew_ns = 0.1
