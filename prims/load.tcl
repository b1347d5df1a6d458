set here [file dirname [file normalize [info script]]]
foreach part {rules route ring row cell record order pair mirror mimarray resarray diode block} {
    source [file join $here $part.tcl]
}
unset here part

# Checking in the background is off: a cell with pending checks that is
# deleted and read back crashes Magic at the next check.
drc off
