# kaolna_core LEF

set root [file dirname [file dirname [file normalize [info script]]]]
addpath [file join $root build layout]
file mkdir [file join $root build lef]

# Write the pins on their own metal and hide the rest of the cell behind obstructions
load kaolna_core
select top cell
lef write [file join $root build lef kaolna_core.lef] -hide
quit -noprompt
