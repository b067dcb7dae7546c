# kaolna_core GDS

set root [file dirname [file dirname [file normalize [info script]]]]
addpath [file join $root build layout]
file mkdir [file join $root build gds]

# Write the core with every subcell, the kit's read-only diode and pad cells as read
load kaolna_core
select top cell
expand
gds write [file join $root build gds kaolna_core.gds]
quit -noprompt
