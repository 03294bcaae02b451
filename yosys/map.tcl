# Map one combinational design onto the cells of one Liberty and nothing else

foreach name {MAP_RTL MAP_TOP MAP_LIBERTY MAP_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set rtl $::env(MAP_RTL)
set top $::env(MAP_TOP)
set liberty $::env(MAP_LIBERTY)
set out $::env(MAP_OUT)

# Synthesis
yosys read_liberty -lib $liberty
yosys read_verilog $rtl
yosys hierarchy -check -top $top
yosys synth -flatten -noabc -top $top

# ABC's default script with scorr and dretime left out: they serve registers only and
# warn on a network that is purely combinational.
yosys abc -liberty $liberty -script {+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put}
yosys opt_clean -purge
yosys select -assert-none {t:$*}
yosys check -assert
yosys write_verilog -noattr $out.v

# The JSON is written from the Verilog read back, so that both name every net and
# instance alike: write_verilog gives internal names of its own.
yosys design -reset
yosys read_liberty -lib $liberty
yosys read_verilog $out.v
yosys hierarchy -check -top $top
yosys select -assert-none {t:$*}
yosys write_json $out.json
yosys stat -liberty $liberty
