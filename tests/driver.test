namespace import -force tcltest::*

# LISTED MISSES
test listed-names {rows lieprim:miss:NAME give their names; the pattern row gives none} {
    verdict::listed "# comment\nlieprim:miss:*   test cases that fail\nlieprim:miss:grid-above  reason one\nota:spec:gain  not met\nlieprim:miss:pfet-l-max  reason two\n"
} {grid-above pfet-l-max}
test listed-none {a pending file with no miss row lists nothing} {
    verdict::listed "ota:spec:gain  not met\n"
} {}
test listed-garbled {a miss row without a reason is an error} -body {
    verdict::listed "lieprim:miss:grid-above\n"
} -returnCodes error -result {pending row without a name and a reason: lieprim:miss:grid-above}
test listed-no-name {a miss row without a name is an error} -body {
    verdict::listed "lieprim:miss: reason\n"
} -returnCodes error -result {pending row without a name and a reason: lieprim:miss: reason}

# VERDICT
test judge-clean {no failure, no listed miss} {
    verdict::judge {} {}
} {{} 0}
test judge-listed {a listed failure does not fail the run} {
    verdict::judge {case-a} {case-a}
} {{{listed miss: case-a}} 0}
test judge-unlisted {an unlisted failure fails the run} {
    verdict::judge {case-a case-b} {case-b}
} {{{listed miss: case-b}} 1}
test judge-unlisted-other-order {an unlisted failure fails the run, other order} {
    verdict::judge {case-b case-a} {case-b}
} {{{listed miss: case-b}} 1}
test judge-stale {a listed miss that passes fails the run} {
    verdict::judge {} {case-a}
} {{{lieprim:miss:case-a is listed but did not fail; drop its row}} 1}
