# Parallel met2 wires for the wires stage, extracted with Magic.

# settings from the stage
set cell $env(WIRES_CELL)
set count $env(WIRES_COUNT)
set length $env(WIRES_LENGTH_UM)
set width $env(WIRES_WIDTH_UM)
set pitch $env(WIRES_PITCH_UM)

load $cell
snap user

# wires w0, w1, ... side by side, running up
# Each label sits on the wire's bottom edge, so that Magic names the node after it.
for {set k 0} {$k < $count} {incr k} {
    set left [format %.3f [expr {$k * $pitch}]]
    set right [format %.3f [expr {$k * $pitch + $width}]]
    box ${left}um 0um ${right}um ${length}um
    paint metal2
    box ${left}um 0um ${right}um 0um
    label w$k s metal2
}
save $cell

# extraction
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice
quit -noprompt
