package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib tables.tcl]
set cases [file join $root tests cases]

proc entries_of {path row} {
    lmap entry [lsearch -all -inline -index 0 -exact [tables::read_values $path] $row] {
        lrange $entry 1 2
    }
}

test spec-rows {limits of a max row and a min row, strings with a hash kept} -body {
    lmap row [tables::spec_rows $cases tables_limits.toml] {
        dict with row { list $name $min $max $unit }
    }
} -result {{loss {} 1.8 dB} {isolation 20 {} dB}}
test spec-garbled {a value with a word after the number fails} -body {
    tables::spec_rows $cases tables_limits_garbled.toml
} -returnCodes error -match glob -result {*line 4: cannot read the value*}
test spec-text-limit {a limit written as a string fails} -body {
    tables::spec_rows $cases tables_limits_text.toml
} -returnCodes error -match glob -result {*max of loss is not a number*}
test spec-missing {a missing configuration fails} -body {
    tables::spec_rows $cases no_such.toml
} -returnCodes error -match glob -result {cannot read*}
test toml-unreadable {a line that is no key, table or comment fails} -body {
    tables::read_toml [file join $cases tables_limits_unreadable.toml]
} -returnCodes error -match glob -result {*line 3: cannot read 'max 1.8'}

test values-read {known entries in file order} -body {
    lrange [tables::read_values [file join $cases tables_values.csv]] 0 1
} -result {{loss tt 1.25 dB configured} {loss tt 1.2 dB configured}}
test values-garbled {an unparsed number fails} -body {
    tables::read_values [file join $cases tables_values_garbled.csv]
} -returnCodes error -match glob -result {*line 3: the value '1.5x' is not a number}
test values-short {a row with four fields fails} -body {
    tables::read_values [file join $cases tables_values_short.csv]
} -returnCodes error -match glob -result {*expected 5 fields*}
test values-missing {a missing values file fails} -body {
    tables::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {no values file*}
test values-header {a file without the signoff header fails} -body {
    tables::read_values [file join $cases tables_page.md]
} -returnCodes error -match glob -result {*does not begin with*}

test worst-max {the largest against a max, in both orders} -body {
    list [tables::worst {1.2 1.5 1.3} "" 1.8] [tables::worst {1.3 1.2 1.5} "" 1.8]
} -result {1 2}
test worst-min {the smallest against a min, in both orders} -body {
    list [tables::worst {26.7 25.9 27.0} 20 ""] [tables::worst {25.9 27.0 26.7} 20 ""]
} -result {1 0}
test worst-both {the value nearest either end of a window, in both orders} -body {
    list [tables::worst {11.5 12.9 12.0} 11 13] [tables::worst {12.9 11.5 12.0} 11 13] [tables::worst {12.2 10.8} 11 13]
} -result {1 0 1}
test worst-no-limit {a worst needs a limit} -body {
    tables::worst {1 2} "" ""
} -returnCodes error -match glob -result {no limit*}
test worst-garbled {a garbled value fails} -body {
    tables::worst {1.2 abc} "" 1.8
} -returnCodes error -match glob -result {*not a number*}

test cells-max {tt and worst corner of the max row, in both file orders} -body {
    list [tables::cells [entries_of [file join $cases tables_values.csv] loss] "" 1.8 dB] \
        [tables::cells [entries_of [file join $cases tables_values_reversed.csv] loss] "" 1.8 dB]
} -result {{{1.25 dB} {1.5 dB (ss_hot)}} {{1.25 dB} {1.5 dB (ss_hot)}}}
test cells-min {tt and worst corner of the min row, in both file orders} -body {
    list [tables::cells [entries_of [file join $cases tables_values.csv] isolation] 20 "" dB] \
        [tables::cells [entries_of [file join $cases tables_values_reversed.csv] isolation] 20 "" dB]
} -result {{{26.7 dB} {25.9 dB (ss_hot)}} {{26.7 dB} {25.9 dB (ss_hot)}}}
test cells-tt-only {a row run at tt alone, with its samples named} -body {
    tables::cells {{{tt sample 1} 0.42} {{tt sample 2} 0.44} {{tt sample 3} 0.41}} "" 0.5 dB
} -result {{0.44 dB (tt sample 2)} {tt only}}
test cells-reported {a row without a limit shows its range} -body {
    tables::cells {{tt 12.2588} {ss_hot 10.6194} {ff_cold 13.3184}} "" "" dB
} -result {{12.259 dB} {10.619 to 13.318 dB}}
test cells-no-tt {a row that did not run at tt says so} -body {
    tables::cells {{ss_hot 1.1} {ff_cold 1.2}} "" 1.8 ""
} -result {{not run} {1.2 (ff_cold)}}

test result-words {met, missed, pending, stretch, reported and not measured} -body {
    list [tables::result {1.2 1.5} "" 1.8 0 0] [tables::result {1.2 1.9} "" 1.8 0 0] \
        [tables::result {1.2 1.9} "" 1.8 0 1] [tables::result {19 25} 20 "" 1 0] \
        [tables::result {10 13} "" "" 1 0] [tables::result {} "" 0.5 0 1]
} -result {met missed {missed, pending} {stretch, missed} reported {not measured, pending}}
test limit-words {limit text for max, min, both and none} -body {
    list [tables::limit_text "" 1.8 dB] [tables::limit_text 20 "" dB] [tables::limit_text 11 13 dB] [tables::limit_text "" "" ""]
} -result {{at most 1.8 dB} {at least 20 dB} {11 to 13 dB} none}

test replace-md {the lines between the markdown markers are replaced, the markers kept} -body {
    set channel [open [file join $cases tables_page.md]]
    set text [read $channel]
    close $channel
    lassign [tables::markers page.md] start end
    tables::replace_between $text $start $end "new table"
} -result "# Page\n\nText before.\n\n<!-- results table start -->\nnew table\n<!-- results table end -->\n\nText after.\n"
test replace-rst {the rst markers are found} -body {
    set channel [open [file join $cases tables_page.rst]]
    set text [read $channel]
    close $channel
    lassign [tables::markers page.rst] start end
    string match "*.. results table start\nnew\n.. results table end\n*" [tables::replace_between $text $start $end new]
} -result 1
test replace-unmarked {a file without its end marker fails} -body {
    set channel [open [file join $cases tables_unmarked.md]]
    set text [read $channel]
    close $channel
    tables::replace_between $text {<!-- results table start -->} {<!-- results table end -->} new
} -returnCodes error -match glob -result {expected one * found 1 and 0}
test markers-other {a file that is neither markdown nor rst fails} -body {
    tables::markers notes.txt
} -returnCodes error -match glob -result {*neither markdown nor reStructuredText}
test render-md {markdown rows with the pipe escaped} -body {
    tables::render .md {Row Limit} {{loss {a|b}}}
} -result "| Row | Limit |\n|---|---|\n| loss | a\\|b |"
test render-rst {rst csv-table with quoted cells} -body {
    tables::render .rst {Row Limit} {{loss {at most 1.8 dB}}}
} -result ".. csv-table::\n   :header: \"Row\", \"Limit\"\n\n   \"loss\", \"at most 1.8 dB\""

# the markers are checked before the run is looked for, so no recorded run is needed here
test script-unmarked {the script fails on a named file without markers and writes nothing} -body {
    exec [info nameofexecutable] [file join $root doc tables.tcl] unrecorded signoff/pemrx.toml \
        [file join $cases tables_unmarked.md]
} -returnCodes error -match glob -result {*tables_unmarked.md: expected one*}

test extremes-known {least and greatest over corners and channels, in both orders} -body {
    list [tables::extremes {{tt 1.25} {ss_hot 1.36} {ff_cold 1.2313}} dB] \
        [tables::extremes {{ff_cold 1.2313} {ss_hot 1.36} {tt 1.25}} dB]
} -result {{{1.2313 dB} {1.36 dB}} {{1.2313 dB} {1.36 dB}}}
test extremes-sign {negative values order by sign, not by size} -body {
    tables::extremes {{tt -13.52} {ff_cold -12.522} {ss_hot -15.415}} dB
} -result {{-15.415 dB} {-12.522 dB}}
test extremes-none {a row without entries says so} -body { tables::extremes {} dB } -result {{not measured} {not measured}}
test extremes-garbled {a garbled value fails} -body { tables::extremes {{tt 1.2x}} dB } \
    -returnCodes error -match glob -result *not\ a\ number*

test toml-array-lines {an array over several lines reads as one value} -setup {
    set path [makeFile "\[\[spec\]\]\nname = \"a\"\nout_of_reach = \[\n    \"first, with a comma\",\n    \"second\",\n\]\nmax = 1.6\n" array.toml]
} -body {
    lassign [lindex [tables::read_toml $path] 1] name entries
    list $name [lindex [dict get $entries out_of_reach] 0] [dict get $entries max]
} -cleanup { removeFile array.toml } -result {spec inline {number 1.6}}
test toml-array-open {an array left open fails} -setup {
    set path [makeFile "\[\[spec\]\]\nout_of_reach = \[\n    \"first\",\n" open.toml]
} -body { tables::read_toml $path } -cleanup { removeFile open.toml } -returnCodes error -match glob -result *not\ closed*

test script-no-run {the script fails on a run that is not recorded} -body {
    exec [info nameofexecutable] [file join $root doc tables.tcl] unrecorded signoff/pemrx.toml README.md
} -returnCodes error -match glob -result {*no recorded run doc/records/runs/unrecorded*}

cleanupTests
