set here [file dirname [file normalize [info script]]]
foreach part {rules route ring row cell record order pair mirror} {
    source [file join $here $part.tcl]
}
unset here part
