# kaolna_core without its ESD diodes

# Magic cannot extract the kit's ESD diodes, so the core is extracted without
# them and layout/core_join.py puts them back by their terminals
set root [file dirname [file dirname [file normalize [info script]]]]
cd [file join $root build layout]
load kaolna_core

# Delete the seven diode instances
foreach name {Xesdrfgup Xesdrfgdown Xesdsrcup Xesdsrcdown Xesdoutup1 Xesdoutup2 Xesdoutdown} {
    select cell $name
    delete
}

# Save under a name of its own, leaving kaolna_core.mag as built
save kaolna_core_esdless
quit -noprompt
