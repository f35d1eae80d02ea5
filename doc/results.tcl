#!/usr/bin/env tclsh
# Results table from a signoff run

package require json

namespace eval ::results {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable usage "usage: tclsh doc/results.tcl ?-config FILE? ?-pending FILE? ?-note TEXT? RUN COMMIT ?TARGET ...?"
    variable markers {
        .md  {{<!-- results start -->} {<!-- results end -->}}
        .rst {{.. results start} {.. results end}}
    }
    variable units {us \u00b5s uA \u00b5A deg \u00b0}
}

proc ::results::fail {message} {
    return -code error -errorcode RESULTS $message
}

proc ::results::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

proc ::results::write_text {path text} {
    set channel [open $path w]
    fconfigure $channel -encoding utf-8 -translation lf
    puts -nonewline $channel $text
    close $channel
}

# Path as written in the project, relative to its root where it lies inside
proc ::results::shown {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc ::results::resolve {path} {
    variable root
    if {[file pathtype $path] eq "relative"} {
        return [file join $root $path]
    }
    return $path
}

# TOML, the part that the signoff configurations use

# Parse one value at the start of text. Returns the value and the rest.
proc ::results::toml_value {text where} {
    set text [string trimleft $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> body rest]} {
        return [list [subst -nocommands -novariables $body] $rest]
    }
    if {[regexp {^(true|false)(.*)$} $text -> word rest]} {
        return [list [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(?:\.[0-9_]+)?(?:[eE][+-]?[0-9]+)?)(.*)$} $text -> number rest]} {
        return [list [string map {_ {}} $number] $rest]
    }
    if {[string index $text 0] eq "\["} {
        set items {}
        set rest [string trimleft [string range $text 1 end]]
        while {[string index $rest 0] ne "\]"} {
            if {$rest eq ""} {
                fail "$where: an array is not closed on its line"
            }
            lassign [toml_value $rest $where] item rest
            lappend items $item
            set rest [string trimleft $rest]
            if {[string index $rest 0] eq ","} {
                set rest [string trimleft [string range $rest 1 end]]
            } elseif {[string index $rest 0] ne "\]"} {
                fail "$where: cannot read the array at '$rest'"
            }
        }
        return [list $items [string range $rest 1 end]]
    }
    fail "$where: cannot read the value '$text'"
}

# Read a configuration and the files it includes. Returns a dict of its path,
# top (keys), tables (name to keys) and arrays (name to a list of entries, each
# a dict with its keys and file, the configuration file that holds it).
proc ::results::toml_read {path} {
    set top [dict create]
    set tables [dict create]
    set arrays [dict create]
    set section {top}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set where "[shown $path] line $number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            dict lappend arrays $name [dict create file $path]
            set section [list array $name]
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {[dict exists $tables $name]} {
                fail "$where: the table \[$name\] is given twice"
            }
            dict set tables $name [dict create]
            set section [list table $name]
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key text]} {
            fail "$where: cannot read '$line'"
        }
        lassign [toml_value $text $where] value rest
        if {![regexp {^\s*(#.*)?$} $rest]} {
            fail "$where: cannot read '$rest' after the value of $key"
        }
        switch -- [lindex $section 0] {
            top {
                dict set top $key $value
            }
            table {
                dict set tables [lindex $section 1] $key $value
            }
            array {
                set name [lindex $section 1]
                set entries [dict get $arrays $name]
                set entry [lindex $entries end]
                dict set entry $key $value
                dict set arrays $name [lreplace $entries end end $entry]
            }
        }
    }

    # Included files come first, as signoff reads them
    if {[dict exists $top include]} {
        foreach included [dict get $top include] {
            set inner [toml_read [resolve $included]]
            dict for {name entries} [dict get $inner arrays] {
                set own [expr {[dict exists $arrays $name] ? [dict get $arrays $name] : {}}]
                dict set arrays $name [concat $entries $own]
            }
            dict for {name keys} [dict get $inner tables] {
                if {![dict exists $tables $name]} {
                    dict set tables $name $keys
                }
            }
        }
    }
    return [dict create path $path top $top tables $tables arrays $arrays]
}

proc ::results::entries {config name} {
    if {[dict exists $config arrays $name]} {
        return [dict get $config arrays $name]
    }
    return {}
}

# Open items: key and reason on each line
proc ::results::read_pending {path} {
    set keys {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+\S} $line -> key]} {
            fail "[shown $path] line $number: '$line' has no reason"
        }
        lappend keys $key
    }
    return $keys
}

proc ::results::pending_row {keys name row} {
    foreach key $keys {
        set parts [split $key :]
        if {[llength $parts] == 3 && [string match [lindex $parts 0] $name]
                && [lindex $parts 1] eq "spec" && [string match [lindex $parts 2] $row]} {
            return 1
        }
    }
    return 0
}

# Cells that a bench simulates

# Library cells that a deck instantiates, through the project files it includes
proc ::results::deck_cells {path names {seen {}}} {
    variable root
    set path [file normalize $path]
    if {$path in $seen} {
        return {}
    }
    lappend seen $path
    set text [string map [list "\n+" " "] [read_text $path]]
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[string match x* [lindex $words 0]]} {
            foreach word [lrange $words 1 end] {
                if {$word in $names && $word ni $found} {
                    lappend found $word
                }
            }
        } elseif {[lindex $words 0] in {.include .inc}} {
            set included [string trim [lindex [regexp -all -inline {\S+} $line] 1] {"'}]
            set included [string map [list {$ROOT} $root] $included]
            if {[file pathtype $included] eq "relative"} {
                set included [file join [file dirname $path] $included]
            }
            set included [file normalize $included]
            if {[string first $root/ $included] == 0} {
                foreach name [deck_cells $included $names $seen] {
                    if {$name ni $found} {
                        lappend found $name
                    }
                }
            }
        }
    }
    return $found
}

# Where a row's figure comes from: the model, the controller, or transistors
# with each drawn block extracted when the run simulated its extracted netlist
proc ::results::source {config report row} {
    set about [expr {[dict exists $row about] ? [dict get $row about] : ""}]
    if {[string first "(model)" $about] >= 0} {
        return model
    }
    set benchName [lindex [split [dict get $row figure] .] 0]
    set bench {}
    foreach entry [entries $config bench] {
        if {[dict get $entry name] eq $benchName} {
            set bench $entry
        }
    }
    if {$bench eq ""} {
        return "no bench"
    }

    set names {}
    if {[dict exists $config tables library cells]} {
        set names [dict get $config tables library cells]
    }
    set drawn {}
    foreach cell [entries $config cell] {
        set name [dict get $cell name]
        lappend names $name
        foreach key {extracted layout} {
            if {[dict exists $cell $key]} {
                if {[dict exists $report inputs [dict get $cell $key]]} {
                    lappend drawn $name
                }
                break
            }
        }
    }
    set names [lsort -unique [string tolower $names]]

    if {[dict exists $bench deck]} {
        set used [deck_cells [resolve [dict get $bench deck]] $names]
    } elseif {[dict exists $bench cell]} {
        set used [lmap name [dict get $bench cell] {
            expr {[string tolower $name] in $names ? [string tolower $name] : [continue]}
        }]
    } else {
        return "controller ($benchName bench)"
    }
    if {[llength $used] == 0} {
        fail "bench $benchName simulates no cell of the library"
    }

    set extracted [lmap name $drawn {expr {[string tolower $name] in $used ? $name : [continue]}}]
    if {[llength $extracted] == 0} {
        set text schematic
    } elseif {[llength $extracted] < [llength $used]} {
        set text "extracted [join $extracted {, }], schematic blocks"
    } else {
        set text "extracted [join $extracted {, }]"
    }
    if {[regexp -nocase {\mmodel\M} $about]} {
        set text "model against $text"
    }
    if {[string first ".noise" $about] >= 0} {
        append text ", estimate from .noise"
    }
    return $text
}

# Signoff's table

proc ::results::cells {line} {
    set line [string map [list {\|} \u0000] $line]
    if {![regexp {^\|(.*)\|$} $line -> inner]} {
        return {}
    }
    return [lmap cell [split $inner |] {string map [list \u0000 |] [string trim $cell]}]
}

proc ::results::read_table {path} {
    set header {Row Limit Worst Unit Where Least Greatest Status}
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[cells [lindex $lines 0]] ne $header} {
        fail "[shown $path] line 1 is not the header of signoff's table"
    }
    if {![regexp {^(\|-+)+\|$} [lindex $lines 1]] || [llength [cells [lindex $lines 1]]] != 8} {
        fail "[shown $path] line 2 is not the table's rule"
    }
    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set found [cells $line]
        if {[llength $found] != 8} {
            fail "[shown $path] line $number is not a row of eight cells: '$line'"
        }
        lappend rows [dict create number $number {*}[concat {*}[lmap key $header value $found {list $key $value}]]]
    }
    if {[llength $rows] == 0} {
        fail "[shown $path] holds no row"
    }
    return $rows
}

# Limit words as signoff writes them, against the configuration's bars
proc ::results::check_limit {text row where} {
    set bars {}
    foreach {word key} {least min most max} {
        if {[dict exists $row $key]} {
            lappend bars "at $word [format %.7g [dict get $row $key]]"
        }
    }
    set expected [expr {[llength $bars] ? [join $bars {, }] : "no limit"}]
    if {$text ne $expected} {
        fail "$where: the limit '$text' is not the configuration's '$expected'"
    }
}

proc ::results::unit {row} {
    variable units
    set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
    if {[dict exists $units $unit]} {
        return [dict get $units $unit]
    }
    return $unit
}

proc ::results::with_unit {value unit} {
    if {$unit eq ""} {
        return $value
    }
    if {$unit eq "\u00b0"} {
        return $value$unit
    }
    return "$value $unit"
}

proc ::results::number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [format %.0f $value]
    }
    if {abs($value) >= 100} {
        return [format %.0f $value]
    }
    return [format %.3g $value]
}

proc ::results::limit_text {row} {
    set unit [unit $row]
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "\u2265 [number [dict get $row min]]"
    }
    if {[dict exists $row max]} {
        lappend parts "\u2264 [number [dict get $row max]]"
    }
    if {[llength $parts] == 0} {
        return none
    }
    return [with_unit [join $parts {, }] $unit]
}

proc ::results::label {row own} {
    set text [dict get $row name]
    if {[dict exists $row about] && [dict get $row about] ne ""} {
        set text [dict get $row about]
        regexp {^(.*\S)\s*\([^()]*\)$} $text -> text
    }
    if {$own} {
        append text " (project's own row)"
    }
    return $text
}

# Rows of the results table

proc ::results::rows {config report table pending} {
    set name [dict get $report name]
    set specs [entries $config spec]
    if {[llength $table] != [llength $specs]} {
        fail "the table holds [llength $table] rows and the configuration [llength $specs]: run signoff again"
    }
    set figures [dict get $report figures]
    set rows {}
    foreach spec $specs line $table {
        set rowName [dict get $spec name]
        set where "table.md line [dict get $line number]"
        set about [expr {[dict exists $spec about] && [dict get $spec about] ne "" ? [dict get $spec about] : $rowName}]
        if {[dict get $line Row] ne $about} {
            fail "$where is '[dict get $line Row]', but the configuration's row $rowName is '$about'"
        }
        check_limit [dict get $line Limit] $spec $where
        set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch]}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        if {[dict get $line Unit] ne $unit} {
            fail "$where: the unit '[dict get $line Unit]' is not the configuration's '$unit'"
        }
        if {![regexp {^(met|missed|measured|not measured)(?: on the schematic)?( \(stretch\))?$} \
                [dict get $line Status] -> word stretchWord]} {
            fail "$where: cannot read the status '[dict get $line Status]'"
        }
        if {($stretchWord ne "") != $stretch} {
            fail "$where: the status '[dict get $line Status]' does not match the row's stretch setting"
        }

        # Judge the row
        set worst ""
        set corner ""
        if {$word eq "not measured"} {
            set open [pending_row $pending $name $rowName]
            if {!$open && $stretch} {
                # A stretch row gates nothing, so it is open with the row it shares its figure with
                foreach other $specs {
                    if {[dict get $other figure] eq [dict get $spec figure]
                            && [pending_row $pending $name [dict get $other name]]} {
                        set open 1
                    }
                }
            }
            if {!$open} {
                fail "row $rowName was not measured and is not on the pending list"
            }
            set status [expr {$stretch ? "open (stretch)" : "open"}]
        } else {
            if {![dict exists $figures spec.$rowName]} {
                fail "report.json has no figure spec.$rowName for row $rowName"
            }
            set value [dict get $figures spec.$rowName]
            if {![string is double -strict $value] || ![string is double -strict [dict get $line Worst]]} {
                fail "$where: the worst figure of row $rowName is not a number"
            }
            if {abs($value - [dict get $line Worst]) > 1e-4 * abs($value) + 1e-12} {
                fail "$where: the worst figure [dict get $line Worst] is not report.json's $value"
            }
            set worst [with_unit [number $value] [unit $spec]]
            set corner [dict get $line Where]
            if {$corner eq ""} {
                fail "$where: row $rowName has a figure but no corner"
            }
            regsub {^(\S+) (sample \d+)$} $corner {\1, \2} corner
            set status [dict get {met met missed unmet measured measured} $word]
            if {$word eq "missed" && [pending_row $pending $name $rowName]} {
                append status ", open"
            }
            if {$stretch} {
                append status " (stretch)"
            }
        }

        set own [expr {[dict get $spec file] eq [dict get $config path]}]
        lappend rows [list [label $spec $own] [limit_text $spec] $worst $corner \
            [source $config $report $spec] $status]
    }
    return $rows
}

# Text between the markers

proc ::results::sentence {format config pending run commit report note} {
    set quote [dict get {.md ` .rst ``} $format]
    set verdict [dict get $report verdict]
    set text "This table is generated by doc/results.tcl from ${quote}signoff run [shown $config]${quote}\
        on commit $commit, in [shown $run] (verdict SIGNOFF $verdict)."
    if {[llength [dict get $report not_run]] > 0} {
        append text " The run left out [join [dict get $report not_run] {, }]."
    }
    if {$note ne ""} {
        append text " $note"
    }
    append text " Worst is the worst value over the row's corners, and over its mismatch samples where it\
        has them. The open rows are listed with their reasons in [shown $pending]."
    return $text
}

proc ::results::wrap {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

# Escape inline markup. An underscore is markup only at the end of a word.
proc ::results::rst_escape {text} {
    set text [string map [list \\ \\\\ * \\* ` \\` | \\|] $text]
    regsub -all {_(?=\W|$)} $text {\\_} text
    return $text
}

proc ::results::render {format sentence rows} {
    set header {Row Limit Worst Corner Source Status}
    set lines [list "" [wrap $sentence] ""]
    if {$format eq ".md"} {
        lappend lines "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"
        foreach row $rows {
            lappend lines "| [join [lmap cell $row {string map {| \\|} $cell}] { | }] |"
        }
    } else {
        lappend lines ".. list-table::" "   :header-rows: 1" "   :widths: 34 12 12 14 18 10" ""
        foreach row [linsert $rows 0 $header] {
            set mark "   * -"
            foreach cell $row {
                lappend lines [string trimright "$mark [rst_escape $cell]"]
                set mark "     -"
            }
        }
    }
    lappend lines ""
    return $lines
}

# Replace the lines between the markers of a target, or fail if they are not
# there exactly once and in order
proc ::results::fill {path text} {
    variable markers
    set format [file extension $path]
    if {![dict exists $markers $format]} {
        fail "$path is neither Markdown (.md) nor reStructuredText (.rst)"
    }
    lassign [dict get $markers $format] start end
    set lines [split [read_text $path] \n]
    set first [lsearch -all -exact $lines $start]
    set last [lsearch -all -exact $lines $end]
    if {[llength $first] != 1 || [llength $last] != 1 || $last <= $first} {
        fail "$path needs the lines '$start' and '$end' once each, in that order"
    }
    return [join [concat [lrange $lines 0 $first] $text [lrange $lines $last end]] \n]
}

proc ::results::main {arguments} {
    variable root
    variable usage
    set config ""
    set pendingPath [file join $root signoff pending]
    set note ""
    while {[string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            -config {set config $value}
            -pending {set pendingPath $value}
            -note {set note [string trim $value]}
            default {fail "unknown option $option\n$usage"}
        }
    }
    set targets [lassign $arguments run commit]
    if {$run eq "" || $commit eq ""} {
        fail $usage
    }
    if {[llength $targets] == 0} {
        set targets [list [file join $root README.md] [file join $root doc datasheet.rst]]
    }
    if {![file isdirectory $run]} {
        fail "the run folder $run is missing"
    }

    # Read the run
    puts "reading the run in $run"
    if {[catch {json::json2dict [read_text [file join $run report.json]]} report]} {
        fail "[file join $run report.json]: $report"
    }
    foreach key {name verdict figures inputs not_run} {
        if {![dict exists $report $key]} {
            fail "[file join $run report.json] has no $key"
        }
    }
    set table [read_table [file join $run spec table.md]]
    if {$config eq ""} {
        set config [file join $root signoff [dict get $report name].toml]
    }
    puts "reading [shown $config] and [shown $pendingPath]"
    set parsed [toml_read $config]
    set rows [rows $parsed $report $table [read_pending $pendingPath]]
    set counts [dict create]
    foreach row $rows {
        dict incr counts [lindex $row end]
    }
    puts "[llength $rows] rows: [join [lmap {status count} $counts {string cat $count " " $status}] {, }]"

    # Fill every target before writing any
    set filled {}
    foreach target $targets {
        set format [file extension $target]
        set text [render $format [sentence $format $config $pendingPath $run $commit $report $note] $rows]
        lappend filled $target [fill $target $text]
    }
    foreach {target text} $filled {
        write_text $target $text
        puts "wrote the results into [shown $target]"
    }
}

if {[catch {::results::main $argv} message options]} {
    if {[dict get $options -errorcode] eq "RESULTS"} {
        puts stderr "results: $message"
    } else {
        puts stderr "results: [dict get $options -errorinfo]"
    }
    exit 1
}
