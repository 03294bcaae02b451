# The dielectric stack around met2 for the field solve.
#
# Permittivities, and the thicknesses that are not a Magic level, are the labels of the process
# stack diagram in the SkyWater SKY130 PDK documentation, Design Rules, "Criteria and
# Assumptions". The diagram also draws the polyimide PI1 (K = 2.94) over the passivation, so we
# keep it; above it is air, which is vacuum by definition and not a figure of the diagram.
#
# Slabs are planar, listed from the substrate up, each starting where the one below ends. A
# slab ends at "LAYER bottom" or "LAYER top" of the heights in the kit's Magic technology file,
# or after a thickness the diagram gives for the field between metals; the last one is "open"
# and runs to the domain's top. We take the field column, where no lower metal is drawn:
# LINT is 0.075 um over the PSG (the diagram marks 1.0111 um), NILD3 fills the met1 and via1
# levels up to met2, NILD4 the met2 and via2 levels up to met3, TOPNIT is 0.3777 um beside
# met5 (TOPOX only wraps met5), and PI1 is 6.1346 um thick (to 11.8834 um).
#
# A liner sits beside every wire of its layer over the wire's height. The diagram gives
# NILD4_C beside met2 as 0.030 um wide; it draws one side only, and we put it on both, as a
# sidewall liner covers both. NILD3_C beside met1 is left out since we draw no met1.

source = "SkyWater SKY130 PDK documentation, Design Rules, Criteria and Assumptions, Process Stack Diagram"

[[slab]]
name = "FOX"
permittivity = 3.9
top = "allpoly bottom"

[[slab]]
name = "PSG"
permittivity = 3.9
top = "allli bottom"

[[slab]]
name = "LINT"
permittivity = 7.3
thickness = 0.075

[[slab]]
name = "NILD2"
permittivity = 4.05
top = "allm1 bottom"

[[slab]]
name = "NILD3"
permittivity = 4.5
top = "allm2 bottom"

[[slab]]
name = "NILD4"
permittivity = 4.2
top = "allm3 bottom"

[[slab]]
name = "NILD5"
permittivity = 4.1
top = "allm4 bottom"

[[slab]]
name = "NILD6"
permittivity = 4.0
top = "allm5 bottom"

[[slab]]
name = "TOPNIT"
permittivity = 7.5
thickness = 0.3777

[[slab]]
name = "PI1"
permittivity = 2.94
thickness = 6.1346

[[slab]]
name = "air"
permittivity = 1.0
top = "open"

[[liner]]
name = "NILD4_C"
permittivity = 3.5
beside = "allm2"
width = 0.030
