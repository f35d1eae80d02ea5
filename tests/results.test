# Results table tests

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests results]

proc case_path {name} {
    file join $::cases $name
}

proc slurp {path} {
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# Lay out a run folder and fresh copies of the two targets
proc prepare {report table} {
    file delete -force $::scratch
    file mkdir [file join $::scratch run spec]
    file copy [case_path $report] [file join $::scratch run report.json]
    file copy [case_path $table] [file join $::scratch run spec table.md]
    foreach name {results_readme.md results_datasheet.rst} {
        file copy [case_path $name] [file join $::scratch $name]
    }
}

# Run the generator on the prepared folder. Returns the exit status and the
# message that it printed on failure.
proc generate {args} {
    set command [list [info nameofexecutable] [file join $::root doc results.tcl] \
        -config [case_path results_config.toml] -pending [case_path results_pending]]
    if {[lindex $args 0] eq "-note"} {
        lappend command {*}[lrange $args 0 1]
        set args [lrange $args 2 end]
    }
    if {[llength $args] == 0} {
        set args [list [file join $::scratch run] 1a2b3c4 \
            [file join $::scratch results_readme.md] [file join $::scratch results_datasheet.rst]]
    }
    set status [catch {exec {*}$command {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end]]
}

proc readme {} {
    slurp [file join $::scratch results_readme.md]
}

proc datasheet {} {
    slurp [file join $::scratch results_datasheet.rst]
}

# The Markdown row whose first cell is label
proc row {label} {
    foreach line [split [readme] \n] {
        if {[string match "| $label |*" $line]} {
            return $line
        }
    }
    return "no row $label"
}

# Generate from the good inputs once for the row tests
prepare results_report.json results_table.md
set outcome [generate]

test results-runs {the good run fills both targets} {
    lindex $outcome 0
} 0

test results-met {a row within its limit reads met, on the extracted ramp} {
    row "Wake-up to 1% of final"
} "| Wake-up to 1% of final | \u2264 1.5 \u00b5s | 0.679 \u00b5s | ss_cold | extracted lw_ramp, schematic blocks | met |"

test results-stretch {a stretch row within its limit reads met (stretch)} {
    row "Wake-up, stretch"
} "| Wake-up, stretch | \u2264 0.8 \u00b5s | 0.679 \u00b5s | ss_cold | extracted lw_ramp, schematic blocks | met (stretch) |"

test results-unmet {a row over its limit and not pending reads unmet} {
    row "Ramp gain error"
} "| Ramp gain error | \u2264 0.2 % | 0.222 % | ss_cold | extracted lw_ramp, schematic blocks | unmet |"

test results-samples {a row with samples names the corner and the sample} {
    row "Ramp gain error with mismatch, 8 fixed-seed samples"
} "| Ramp gain error with mismatch, 8 fixed-seed samples | \u2264 0.75 % | 0.333 % | tt, sample 3 | extracted lw_ramp, schematic blocks | met |"

test results-open {a pending row without a figure reads open, from the model} {
    row "INL across the span"
} "| INL across the span | \u2264 1.5 LSB |  |  | model | open |"

test results-open-stretch {a stretch row shares the open state of its figure's row} {
    row "INL across the span, stretch"
} "| INL across the span, stretch | \u2264 0.75 LSB |  |  | model | open (stretch) |"

test results-noise {the noise row is an estimate, on schematic blocks without the ramp} {
    row "Input-referred noise"
} "| Input-referred noise | \u2264 0.35 mV | 0.206 mV | ss_cold | schematic, estimate from .noise | met |"

test results-include {a deck's included channel brings in the drawn ramp} {
    row "Standby current with power-down asserted"
} "| Standby current with power-down asserted | \u2264 2 \u00b5A | 0.207 \u00b5A | tt | extracted lw_ramp, schematic blocks | met |"

test results-minimum {a lower limit and degrees read as such} {
    row "Phase margin of the slope reference loop"
} "| Phase margin of the slope reference loop | \u2265 60\u00b0 | 84.9\u00b0 | ss_cold | schematic | met |"

test results-controller {a bench without cells is the controller's} {
    row "Controller bench failures"
} "| Controller bench failures | \u2264 0 |  |  | controller (logic bench) | open |"

test results-own {a row of the top configuration is the project's own} {
    row "Whole channel with mismatch, 8 fixed-seed samples (project's own row)"
} "| Whole channel with mismatch, 8 fixed-seed samples (project's own row) | \u2264 6 LSB | 6 LSB | ss_cold, sample 2 | extracted lw_ramp, schematic blocks | met |"

test results-sentence {the sentence names the run's commit and verdict} {
    regexp {on\s+commit 1a2b3c4, in \S+run \(verdict SIGNOFF FAIL\)} [readme]
} 1

test results-outside {the text around the markers is kept and the old table is gone} {
    set text [readme]
    list [string match "# Channel\n\nText before the results.\n\n<!-- results start -->\n*" $text] \
        [string match "*\n<!-- results end -->\n\nText after the results.\n" $text] \
        [string first "An older table" $text]
} {1 1 -1}

test results-rst {the reStructuredText target holds a list-table with the same rows} {
    set text [datasheet]
    list [expr {[string first ".. results start\n\nThis table is generated" $text] >= 0}] \
        [expr {[string first "   * - Ramp gain error\n     - \u2264 0.2 %\n     - 0.222 %\n     - ss_cold\n" $text] >= 0}] \
        [string match "*\n.. results end\n\nText after the results.\n" $text]
} {1 1 1}

# Failures

test results-no-run {a missing run folder fails} -body {
    generate [file join $scratch nowhere] 1a2b3c4 [file join $scratch results_readme.md]
} -result {1 {results: the run folder */nowhere is missing}} -match glob

test results-missing-figure {a report without a needed figure fails and writes nothing} -setup {
    prepare results_report_missing.json results_table.md
} -body {
    list {*}[generate] [string first "An older table" [readme]] [string first "An older table" [datasheet]]
} -result {1 {results: report.json has no figure spec.noise for row noise} * *} -match glob

test results-missing-figure-untouched {the targets keep their old text after that failure} -setup {
    prepare results_report_missing.json results_table.md
    generate
} -body {
    expr {[string first "An older table" [readme]] > 0 && [string first "An older table" [datasheet]] > 0}
} -result 1

test results-garbled {a garbled line of table.md fails and names the line} -setup {
    prepare results_report.json results_table_garbled.md
} -body {
    generate
} -result {1 {results: */table.md line 9 is not a row of eight cells: *}} -match glob

test results-no-markers {a target without markers fails before any target is written} -setup {
    prepare results_report.json results_table.md
    set channel [open [file join $scratch plain.md] w]
    puts $channel "# Plain\n\nNo markers here."
    close $channel
} -body {
    list {*}[generate [file join $scratch run] 1a2b3c4 [file join $scratch results_datasheet.rst] \
        [file join $scratch plain.md]] [string first "An older table" [datasheet]]
} -result {1 {results: */plain.md needs the lines '<!-- results start -->' and '<!-- results end -->' once each, in that order} *} -match glob

test results-no-markers-untouched {the target before it keeps its old text} -body {
    expr {[string first "An older table" [datasheet]] > 0}
} -result 1

test results-schematic-run {a run that did not simulate the extracted ramp reads schematic} -setup {
    prepare results_report.json results_table.md
    set path [file join $scratch run report.json]
    set text [string map {lw_ramp.merged.spice lw_ramp.other lw_ramp.gds lw_ramp.oas} [slurp $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    generate
    row "Wake-up to 1% of final"
} -result "| Wake-up to 1% of final | \u2264 1.5 \u00b5s | 0.679 \u00b5s | ss_cold | schematic | met |"

test results-row-changed {a table row that is not the configuration's row fails} -setup {
    prepare results_report.json results_table.md
    set path [file join $scratch run spec table.md]
    set text [string map {{Wake-up, stretch} {Wake-up, later}} [slurp $path]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
} -body {
    generate
} -result {1 {results: table.md line 4 is 'Wake-up, later', but the configuration's row wake_up_stretch is 'Wake-up, stretch'}}

test results-usage {a call without the commit fails} -body {
    generate [file join $scratch run]
} -result {1 {results: usage: *}} -match glob

test results-note {a note follows the sentence that names the run} -setup {
    prepare results_report.json results_table.md
} -body {
    generate -note "That run is an older one." [file join $scratch run] 1a2b3c4 \
        [file join $scratch results_readme.md]
    regexp {\(verdict SIGNOFF FAIL\)\. That run is an older one\. Worst is} [string map {\n " "} [readme]]
} -result 1
