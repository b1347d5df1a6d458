namespace import -force tcltest::*

# doc/rows.py on copies: its exit status, what it printed and the document
proc rows {schematic extracted {doc tests/cases/rows/doc.md} {edit {}}} {
    set dir [file join $lp::build rows]
    file mkdir $dir
    set copy [file join $dir doc.md]
    file copy -force $doc $copy
    set tables {}
    foreach path [list $schematic $extracted] name {schematic extracted} {
        set target [file join $dir $name.md]
        file delete $target
        if {[file exists $path]} {
            set in [open $path]
            set text [read $in]
            close $in
            foreach {from to} $edit {
                set text [string map [list $from $to] $text]
            }
            set out [open $target w]
            puts -nonewline $out $text
            close $out
        }
        lappend tables $target
    }
    set status 0
    if {[catch {exec python3 doc/rows.py {*}$tables $copy 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : "crash: $output"}]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set in [open $copy]
    set text [read $in]
    close $in
    return [list $status $output $text]
}

proc contents {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

set cases tests/cases/rows

test rows-merge {each row of the extracted run stands beside the same row of the schematic run} -body {
    lassign [rows $cases/schematic.md $cases/extracted.md] status output text
    list $status [expr {$text eq [contents $cases/merged.md]}]
} -result {0 1}

test rows-missing-table {a missing table fails and leaves the document alone} -body {
    lassign [rows $cases/absent.md $cases/extracted.md] status output text
    list $status [string match *schematic.md* $output] [expr {$text eq [contents $cases/doc.md]}]
} -result {1 1 1}

test rows-garbled-header {a table whose header is not signoff's fails} -body {
    lassign [rows $cases/schematic.md $cases/extracted.md $cases/doc.md {| Worst | Unit | {| Worst | Units |}}] status output
    list $status [string match "*not signoff's spec table*" $output]
} -result {1 1}

test rows-short-line {a line with a column missing fails} -body {
    lassign [rows $cases/schematic.md $cases/extracted.md $cases/doc.md {{| 69.44 | dB |} {| 69.44 dB |}}] status output
    list $status [string match "*a row of 7 columns*" $output]
} -result {1 1}

test rows-extracted-only {a measured row that the schematic run lacks fails} -body {
    lassign [rows $cases/schematic.md $cases/extracted.md $cases/doc.md {{| phase margin, loop-gain probe | at least 55 | 65.6} {| phase margin | at least 55 | 65.6}}] status output
    list $status [string match "*in the extracted run only*" $output]
} -result {1 1}

test rows-limit-differs {the same row with two limits fails} -body {
    lassign [rows $cases/schematic.md $cases/extracted.md $cases/doc.md {{| open-loop gain | at least 66 | 69.44} {| open-loop gain | at least 60 | 69.44}}] status output
    list $status [string match "*has limit*" $output]
} -result {1 1}

test rows-no-markers {a document without the row markers fails} -body {
    lassign [rows $cases/schematic.md $cases/extracted.md $cases/schematic.md] status output
    list $status [string match "*row markers*" $output]
} -result {1 1}
