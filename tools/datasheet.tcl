#!/usr/bin/env tclsh

package require csv

namespace eval datasheet {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable tool tools/datasheet.tcl

    # each configuration's run is RUN_DIR/NAME; the first sets the corners of the tables
    variable configs {
        raklim signoff/raklim.toml
        la_core signoff/la_core.toml
    }

    # what each bench simulates: la_core is Magic's extraction, the other blocks schematic
    variable sources {
        ac "extracted core"
        noise "extracted core"
        eye "extracted core"
        dac "extracted core"
        offset "extracted core"
        cal "extracted core"
        trim "extracted core"
        hold "extracted core"
        short "extracted core"
        cmp "extracted core"
        stab schematic
        model "model against extracted core"
        logic "logic in Icarus"
        flow "routed layout"
        core extracted
    }

    # rows that the offsets table and the eye plot are drawn from
    variable untrimmed_row offset_untrimmed
    variable residual_row offset_residual
    variable comparator_row cmp_offset
    variable eye_row eye

    # runs of the whole chain on the merged netlist and on la_core's resistive
    # extraction, and the agreement asked of each row; a relative tolerance is
    # in % of the merged figure
    variable merged_run raklim
    variable resistive_run drawn_chain
    variable agreement {
        gain {label Gain about gain unit dB tolerance 0.5 relative 0}
        bandwidth {label Bandwidth about bandwidth unit GHz tolerance 5 relative 1}
        gdv {label GDV about "group delay variation" unit ps tolerance 2 relative 0}
    }

    variable colours {"#1f77b4" "#d62728" "#ff7f0e" "#2ca02c" "#9467bd" "#8c564b" "#17becf"}
}

source [file join $datasheet::root tools eye_measure.tcl]

proc datasheet::fail {message} {
    return -code error -errorcode {DATASHEET INPUT} $message
}

proc datasheet::is_number {text} {
    variable number
    return [regexp $number $text]
}

proc datasheet::read_text {path what} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# toml, as far as the signoff configurations use it: one-line keys, strings,
# numbers, booleans, arrays and inline tables

proc datasheet::toml_value {text indexVar where} {
    upvar 1 $indexVar i
    set length [string length $text]
    while {$i < $length && [string is space [string index $text $i]]} {incr i}
    set c [string index $text $i]

    if {$c eq "\""} {
        set value ""
        incr i
        while {1} {
            if {$i >= $length} {fail "$where: unterminated string"}
            set c [string index $text $i]
            if {$c eq "\""} {
                incr i
                return $value
            }
            if {$c eq "\\"} {
                incr i
                set e [string index $text $i]
                switch -- $e {
                    n {append value \n}
                    t {append value \t}
                    \" {append value \"}
                    \\ {append value \\}
                    default {fail "$where: unknown escape \\$e in a string"}
                }
            } else {
                append value $c
            }
            incr i
        }
    }
    if {$c eq "'"} {
        set end [string first ' $text [expr {$i + 1}]]
        if {$end < 0} {fail "$where: unterminated string"}
        set value [string range $text [expr {$i + 1}] [expr {$end - 1}]]
        set i [expr {$end + 1}]
        return $value
    }
    if {$c eq "\["} {
        incr i
        set items {}
        while {1} {
            while {$i < $length && [string is space [string index $text $i]]} {incr i}
            if {$i >= $length} {fail "$where: unterminated array (arrays must fit on one line)"}
            if {[string index $text $i] eq "\]"} {
                incr i
                return $items
            }
            lappend items [toml_value $text i $where]
            while {$i < $length && [string is space [string index $text $i]]} {incr i}
            set c [string index $text $i]
            if {$c eq ","} {
                incr i
            } elseif {$c ne "\]"} {
                fail "$where: expected ',' or ']' in an array"
            }
        }
    }
    if {$c eq "\{"} {
        incr i
        set table [dict create]
        while {1} {
            while {$i < $length && [string is space [string index $text $i]]} {incr i}
            if {$i >= $length} {fail "$where: unterminated inline table"}
            if {[string index $text $i] eq "\}"} {
                incr i
                return $table
            }
            if {![regexp {^([A-Za-z0-9_-]+)\s*=} [string range $text $i end] match key]} {
                fail "$where: expected 'key = value' in an inline table"
            }
            incr i [string length $match]
            dict set table $key [toml_value $text i $where]
            while {$i < $length && [string is space [string index $text $i]]} {incr i}
            set c [string index $text $i]
            if {$c eq ","} {
                incr i
            } elseif {$c ne "\}"} {
                fail "$where: expected ',' or '\}' in an inline table"
            }
        }
    }
    set rest [string range $text $i end]
    if {[regexp {^(true|false)\M} $rest match]} {
        incr i [string length $match]
        return $match
    }
    if {[regexp {^[-+0-9.eE_]+} $rest match]} {
        set value [string map {_ {}} $match]
        if {![is_number $value]} {fail "$where: '$value' is not a number"}
        incr i [string length $match]
        return $value
    }
    fail "$where: cannot read a value at '[string range $text $i end]'"
}

# A list of sections, each a dict of table (name, "" for the top), array
# (1 for [[name]]), line and fields.
proc datasheet::read_toml {path} {
    set text [read_text $path "the configuration"]
    set sections [list [dict create table "" array 0 line 0 fields {}]]
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set where "$path line $lineno"
        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} continue

        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $trimmed -> name]} {
            lappend sections [dict create table $name array 1 line $lineno fields {}]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $trimmed -> name]} {
            lappend sections [dict create table $name array 0 line $lineno fields {}]
            continue
        }
        if {![regexp -indices {^([A-Za-z0-9_-]+)\s*=} $trimmed match key]} {
            fail "$where: cannot read '$trimmed'"
        }
        set key [string range $trimmed {*}$key]
        set i [expr {[lindex $match 1] + 1}]
        set value [toml_value $trimmed i $where]
        set rest [string trim [string range $trimmed $i end]]
        if {$rest ne "" && [string index $rest 0] ne "#"} {
            fail "$where: unexpected '$rest' after the value of $key"
        }
        set section [lindex $sections end]
        if {[dict exists $section fields $key]} {
            fail "$where: $key is given twice"
        }
        dict set section fields $key $value
        lset sections end $section
    }
    return $sections
}

proc datasheet::check_spec {spec where} {
    foreach key {name figure} {
        if {![dict exists $spec $key]} {fail "$where: the \[\[spec\]\] has no $key"}
    }
    foreach key {min max samples} {
        if {[dict exists $spec $key] && ![is_number [dict get $spec $key]]} {
            fail "$where: $key of [dict get $spec name] is not a number"
        }
    }
    if {![regexp {^[A-Za-z0-9_]+\.[A-Za-z0-9_]+$} [dict get $spec figure]]} {
        fail "$where: figure '[dict get $spec figure]' of [dict get $spec name] is not BENCH.NAME"
    }
}

# Rows of an included file come first, as signoff lists them. Each spec gets
# own (0 in an included file) and line.
proc datasheet::read_config {path {own 1}} {
    set specs {}
    set corners {}
    set includes {}
    foreach section [read_toml $path] {
        set fields [dict get $section fields]
        set where "$path line [dict get $section line]"
        switch -- [dict get $section table] {
            "" {
                if {[dict exists $fields include]} {
                    set includes [dict get $fields include]
                }
            }
            spec {
                check_spec $fields $where
                dict set fields own $own
                dict set fields where $where
                lappend specs $fields
            }
            corner {
                if {![dict exists $fields name]} {fail "$where: the \[\[corner\]\] has no name"}
                lappend corners [dict get $fields name]
            }
        }
    }

    set included_specs {}
    set files [list $path]
    foreach include $includes {
        set inner [read_config $include 0]
        lappend included_specs {*}[dict get $inner specs]
        lappend corners {*}[dict get $inner corners]
        lappend files {*}[dict get $inner files]
    }
    set specs [concat $included_specs $specs]

    set names {}
    foreach spec $specs {
        set name [dict get $spec name]
        if {$name in $names} {fail "$path: row $name is defined twice"}
        lappend names $name
    }
    if {[llength $corners] == 0} {fail "$path: no \[\[corner\]\] is defined"}
    return [dict create specs $specs corners $corners files $files]
}

proc datasheet::limit_text {spec} {
    set min [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set max [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$min ne "" && $max ne ""} {
        return "$min to $max"
    } elseif {$min ne ""} {
        return "at least $min"
    } elseif {$max ne ""} {
        return "at most $max"
    }
    return "none"
}

proc datasheet::bench_of {spec} {
    return [lindex [split [dict get $spec figure] .] 0]
}

proc datasheet::source_of {bench} {
    variable sources
    if {![dict exists $sources $bench]} {
        fail "no source is known for the bench '$bench'; add it to the table in tools/datasheet.tcl"
    }
    return [dict get $sources $bench]
}

# values.csv of a signoff run

# A where is a corner, "CORNER sample N", "CORNER, STATISTIC of N samples" or
# "CORNER NAME=VALUE" for a row run at other conditions.
proc datasheet::parse_where {text} {
    if {[regexp {^([A-Za-z0-9_]+)$} $text -> corner]} {
        return [dict create corner $corner kind plain]
    }
    if {[regexp {^([A-Za-z0-9_]+) sample ([0-9]+)$} $text -> corner sample]} {
        return [dict create corner $corner kind sample sample $sample]
    }
    if {[regexp {^([A-Za-z0-9_]+), (\S+) of ([0-9]+) samples$} $text -> corner statistic count]} {
        return [dict create corner $corner kind statistic statistic $statistic count $count]
    }
    if {[regexp {^([A-Za-z0-9_]+) ([A-Za-z0-9_]+=\S+( [A-Za-z0-9_]+=\S+)*)$} $text -> corner condition]} {
        return [dict create corner $corner kind at condition $condition]
    }
    return {}
}

# The netlist column says schematic whatever was simulated, so it is read
# and not used.
proc datasheet::read_values {path} {
    set text [read_text $path "the figures"]
    set lines [split [string trimright $text \n] \n]
    if {[string trim [lindex $lines 0]] ne "row,where,value,unit,netlist"} {
        fail "$path line 1: expected the header 'row,where,value,unit,netlist'"
    }
    set values {}
    set lineno 1
    foreach line [lrange $lines 1 end] {
        incr lineno
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            fail "$path line $lineno: empty line"
        }
        if {[catch {csv::split $line} fields]} {
            fail "$path line $lineno: cannot split '$line'"
        }
        if {[llength $fields] != 5} {
            fail "$path line $lineno: expected 5 fields, got [llength $fields] in '$line'"
        }
        lassign $fields row where value unit
        if {![regexp {^[A-Za-z0-9_]+$} $row]} {
            fail "$path line $lineno: '$row' is not a row name"
        }
        if {![is_number $value]} {
            fail "$path line $lineno: value '$value' of $row is not a number"
        }
        set parsed [parse_where $where]
        if {$parsed eq ""} {
            fail "$path line $lineno: cannot read where '$where' of $row"
        }
        lappend values [dict merge $parsed [dict create row $row value $value unit $unit line $lineno]]
    }
    if {[llength $values] == 0} {
        fail "$path holds no figures"
    }
    return $values
}

# table.md of a signoff run, one dict per row: about, limit, unit and status
proc datasheet::read_table {path} {
    set text [read_text $path "the table"]
    set rows {}
    set lineno 0
    set header 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq ""} continue
        if {![string match |*| $line]} {
            fail "$path line $lineno: not a table line '$line'"
        }
        set cells [lmap cell [split [string range $line 1 end-1] |] {string trim $cell}]
        if {[llength $cells] != 8} {
            fail "$path line $lineno: expected 8 columns, got [llength $cells]"
        }
        if {!$header} {
            if {$cells ne {Row Limit Worst Unit Where Least Greatest Status}} {
                fail "$path line $lineno: expected the header Row, Limit, Worst, Unit, Where, Least, Greatest, Status"
            }
            set header 1
            continue
        }
        if {[regexp {^-+$} [lindex $cells 0]]} continue
        lassign $cells about limit worst unit where least greatest status
        lappend rows [dict create about $about limit $limit unit $unit status $status line $lineno]
    }
    if {[llength $rows] == 0} {
        fail "$path holds no rows"
    }
    return $rows
}

# "at least 30", "at most 1", "at least 0.98, at most 1.02" or "no limit"
proc datasheet::parse_limit {text} {
    if {$text eq "no limit"} {
        return {}
    }
    set limit {}
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [is_number $value]} {
            dict set limit min $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [is_number $value]} {
            dict set limit max $value
        } else {
            fail "cannot read the limit '$text'"
        }
    }
    return $limit
}

# met, missed, reported or not measured, from the tool's status with its
# "on the schematic" dropped
proc datasheet::parse_status {text} {
    if {![regexp {^(met|missed|measured|not measured)( on the [a-z ]+?)?( \(stretch\))?$} $text -> verdict -]} {
        fail "cannot read the status '$text'"
    }
    if {$verdict eq "measured"} {
        set verdict reported
    }
    return $verdict
}

# worst of several figures of one row: the least against a minimum, the
# greatest against a maximum, the nearest to a bound against both
proc datasheet::worst {spec figures} {
    set has_min [dict exists $spec min]
    set has_max [dict exists $spec max]
    set worst {}
    set worst_margin {}
    foreach value $figures {
        if {$has_min && $has_max} {
            set margin [expr {min($value - [dict get $spec min], [dict get $spec max] - $value)}]
        } elseif {$has_min} {
            set margin [expr {$value - [dict get $spec min]}]
        } elseif {$has_max} {
            set margin [expr {[dict get $spec max] - $value}]
        } else {
            fail "row [dict get $spec name] has no limit, so it has no worst figure"
        }
        if {$worst_margin eq "" || $margin < $worst_margin} {
            set worst $value
            set worst_margin $margin
        }
    }
    return $worst
}

proc datasheet::figure {value} {
    set text [format %.4g $value]
    if {[string match *e* $text]} {
        set text [format %.3e $value]
    }
    return $text
}

# The text of one row at one corner, from the values of that row there.
proc datasheet::cell {spec entries} {
    set name [dict get $spec name]
    if {[llength $entries] == 0} {
        return -
    }
    set kinds [lsort -unique [lmap entry $entries {dict get $entry kind}]]
    if {[llength $kinds] > 1} {
        fail "row $name mixes [join $kinds { and }] figures at one corner"
    }
    set corner [dict get [lindex $entries 0] corner]
    switch -- $kinds {
        plain - at {
            if {[llength $entries] > 1} {
                fail "row $name has [llength $entries] figures at $corner, lines [join [lmap entry $entries {dict get $entry line}] {, }]"
            }
            return [figure [dict get [lindex $entries 0] value]]
        }
        statistic {
            if {[llength $entries] > 1} {
                fail "row $name has [llength $entries] statistics at $corner"
            }
            set entry [lindex $entries 0]
            return "[figure [dict get $entry value]] ([dict get $entry statistic], [dict get $entry count])"
        }
        sample {
            set numbers [lmap entry $entries {dict get $entry sample}]
            if {[llength [lsort -unique $numbers]] != [llength $numbers]} {
                fail "row $name repeats a sample at $corner"
            }
            set count [llength $entries]
            if {[dict exists $spec samples] && $count != [dict get $spec samples]} {
                fail "row $name has $count samples at $corner, where its configuration asks for [dict get $spec samples]"
            }
            set figures [lmap entry $entries {dict get $entry value}]
            if {![dict exists $spec min] && ![dict exists $spec max]} {
                set sorted [lsort -real $figures]
                return "[figure [lindex $sorted 0]] to [figure [lindex $sorted end]] ($count samples)"
            }
            return "[figure [worst $spec $figures]] ($count samples)"
        }
    }
}

# rows of one configuration joined with its run: one dict per spec with
# cells (corner to text), status and source
proc datasheet::join_rows {config values table corners path_values path_table} {
    set specs [dict get $config specs]
    if {[llength $table] != [llength $specs]} {
        fail "$path_table has [llength $table] rows, the configuration [llength $specs]"
    }

    set known [lmap spec $specs {dict get $spec name}]
    foreach entry $values {
        if {[dict get $entry row] ni $known} {
            fail "$path_values line [dict get $entry line]: row [dict get $entry row] is not in the configuration"
        }
        if {[dict get $entry corner] ni [dict get $config corners]} {
            fail "$path_values line [dict get $entry line]: corner [dict get $entry corner] is not in the configuration"
        }
        if {[dict get $entry corner] ni $corners} {
            fail "$path_values line [dict get $entry line]: corner [dict get $entry corner] has no column in the datasheet"
        }
    }

    set rows {}
    foreach spec $specs row $table {
        set name [dict get $spec name]
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set at_line "$path_table line [dict get $row line]"
        if {[dict get $row about] ne $about && !($about eq "" && [dict get $row about] eq $name)} {
            fail "$at_line: row '[dict get $row about]' does not match $name ('$about') of the configuration"
        }
        if {[catch {parse_limit [dict get $row limit]} limit]} {
            fail "$at_line: $limit"
        }
        foreach key {min max} {
            set mine [expr {[dict exists $spec $key] ? [dict get $spec $key] : ""}]
            set theirs [expr {[dict exists $limit $key] ? [dict get $limit $key] : ""}]
            if {($mine eq "") != ($theirs eq "") || ($mine ne "" && $mine != $theirs)} {
                fail "$at_line: limit '[dict get $row limit]' does not match the configuration's [limit_text $spec] for $name"
            }
        }
        if {[dict get $row unit] ne $unit} {
            fail "$at_line: unit '[dict get $row unit]' does not match '$unit' of $name"
        }
        if {[catch {parse_status [dict get $row status]} status]} {
            fail "$at_line: $status"
        }

        set mine [lmap entry $values {
            if {[dict get $entry row] ne $name} continue
            if {[dict get $entry unit] ne $unit} {
                fail "$path_values line [dict get $entry line]: unit '[dict get $entry unit]' of $name is not '$unit'"
            }
            set entry
        }]
        if {$status eq "not measured" && [llength $mine] > 0} {
            fail "$path_values holds figures of $name, which $path_table lists as not measured"
        }
        if {$status ne "not measured" && [llength $mine] == 0} {
            fail "$path_values holds no figure of $name, which $path_table lists as $status"
        }

        # a measured row needs a figure at every corner it is judged at
        if {[llength $mine] > 0} {
            if {[dict exists $spec corners]} {
                set expected [dict get $spec corners]
            } elseif {[dict exists $spec samples]} {
                set expected {}
            } else {
                set expected [dict get $config corners]
            }
            foreach corner $expected {
                if {[lsearch -exact [lmap entry $mine {dict get $entry corner}] $corner] < 0} {
                    fail "$path_values holds no figure of $name at $corner"
                }
            }
        }

        set cells [dict create]
        foreach corner $corners {
            set here [lmap entry $mine {
                if {[dict get $entry corner] ne $corner} continue
                set entry
            }]
            dict set cells $corner [cell $spec $here]
        }

        if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
            append status ", stretch"
        }
        lappend rows [dict create name $name about $about unit $unit limit [limit_text $spec] \
            own [dict get $spec own] cells $cells status $status \
            source [source_of [bench_of $spec]] spec $spec entries $mine]
    }
    return $rows
}

# restructured text

proc datasheet::rst_text {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\| _ \\_} $text]
    if {[regexp {^([-+*]|[0-9]+[.)]|#\.)(\s|$)} $text]} {
        set text \\$text
    }
    return $text
}

proc datasheet::rst_header {inputs} {
    variable tool
    set lines [list ".. generated by $tool from" ""]
    foreach input $inputs {
        lappend lines "   $input"
    }
    lappend lines "" "   Do not edit this file by hand, run $tool again." ""
    return [join $lines \n]
}

# rows is a list of lists of cells, the first the header; the body cells of
# the columns in literal are set as inline literals, and the cells in strong,
# each {row column} counted from the header, in bold
proc datasheet::rst_table {rows {literal {}} {strong {}}} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    set header 1
    set index 0
    foreach row $rows {
        set column 0
        foreach cell $row {
            if {$cell eq ""} {
                set text ""
            } elseif {!$header && $column in $literal} {
                set text "``$cell``"
            } else {
                set text [rst_text $cell]
            }
            if {$text ne "" && [list $index $column] in $strong} {
                set text "**$text**"
            }
            lappend lines [string trimright "   [expr {$column == 0 ? {*} : { }}] - $text"]
            incr column
        }
        set header 0
        incr index
    }
    return "[join $lines \n]\n"
}

proc datasheet::short_about {row} {
    set about [dict get $row about]
    set short [string trim [lindex [split $about ,:] 0]]
    if {$short eq ""} {
        set short [dict get $row name]
    }
    set short "[string toupper [string index $short 0]][string range $short 1 end]"
    set spec [dict get $row spec]
    if {[dict exists $spec at]} {
        set conditions [lmap {key value} [dict get $spec at] {set _ "$key = $value"}]
        append short ", [join $conditions {, }]"
    }
    if {[dict get $row own]} {
        append short " (own row)"
    }
    return $short
}

proc datasheet::rows_rst {rows corners inputs} {
    set table [list [concat {Row {What it is} Limit Unit} $corners {Status Source}]]
    foreach row $rows {
        set line [list [dict get $row name] [short_about $row] [dict get $row limit] [dict get $row unit]]
        foreach corner $corners {
            lappend line [dict get $row cells $corner]
        }
        lappend line [dict get $row status] [dict get $row source]
        lappend table $line
    }
    return "[rst_header $inputs]\n[rst_table $table 0]"
}

proc datasheet::find_row {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    fail "no row $name in the configuration"
}

# mismatch samples of the untrimmed and residual offsets, and the comparator's statistic
proc datasheet::offsets {rows} {
    variable untrimmed_row
    variable residual_row
    variable comparator_row
    set samples [dict create]
    set corner ""
    foreach {key name} [list untrimmed $untrimmed_row residual $residual_row] {
        set row [find_row $rows $name]
        if {[llength [dict get $row entries]] == 0} {
            fail "row $name has no figures"
        }
        foreach entry [dict get $row entries] {
            if {[dict get $entry kind] ne "sample"} {
                fail "row $name holds a figure that is not a mismatch sample"
            }
            if {$corner eq ""} {
                set corner [dict get $entry corner]
            } elseif {[dict get $entry corner] ne $corner} {
                fail "the offset rows hold samples at both $corner and [dict get $entry corner]"
            }
            dict set samples [dict get $entry sample] $key [dict get $entry value]
        }
    }
    dict for {sample figures} $samples {
        foreach key {untrimmed residual} {
            if {![dict exists $figures $key]} {
                fail "sample $sample has no $key offset"
            }
        }
    }

    set comparator [find_row $rows $comparator_row]
    set statistics [lmap entry [dict get $comparator entries] {
        if {[dict get $entry kind] ne "statistic"} continue
        set entry
    }]
    if {[llength $statistics] != 1} {
        fail "row $comparator_row needs exactly one statistic over samples, found [llength $statistics]"
    }
    set numbers [lsort -integer [dict keys $samples]]
    return [dict create corner $corner samples [lmap number $numbers {
        list $number [dict get $samples $number untrimmed] [dict get $samples $number residual]
    }] comparator [lindex $statistics 0] \
        untrimmed_unit [dict get [find_row $rows $untrimmed_row] unit] \
        residual_unit [dict get [find_row $rows $residual_row] unit] \
        comparator_unit [dict get $comparator unit] \
        limit [dict get [find_row $rows $residual_row] spec]]
}

proc datasheet::offsets_rst {offsets inputs} {
    set corner [dict get $offsets corner]
    set table [list [list Sample "Before the trim ([dict get $offsets untrimmed_unit])" \
        "Residual after the trim ([dict get $offsets residual_unit])"]]
    foreach sample [dict get $offsets samples] {
        lassign $sample number untrimmed residual
        lappend table [list $number [figure $untrimmed] [figure $residual]]
    }
    set comparator [dict get $offsets comparator]
    set summary [list {Figure Value} \
        [list "Comparator input offset, [dict get $comparator statistic] of [dict get $comparator count] samples at [dict get $comparator corner]" \
            "[figure [dict get $comparator value]] [dict get $offsets comparator_unit]"]]
    return "[rst_header $inputs]\nMismatch samples at $corner:\n\n[rst_table $table]\n[rst_table $summary]"
}

# The figure of each compared row at each corner from one run's values.csv.
# Rows run at other conditions or over samples are left out, and every other
# gap or doubt fails.
proc datasheet::chain_figures {path corners} {
    variable agreement
    set figures [dict create]
    foreach entry [read_values $path] {
        set row [dict get $entry row]
        if {![dict exists $agreement $row] || [dict get $entry kind] ne "plain"} continue
        set corner [dict get $entry corner]
        set where "$path line [dict get $entry line]"
        if {$corner ni $corners} {
            fail "$where: corner $corner of $row has no column in the datasheet"
        }
        set unit [dict get $agreement $row unit]
        if {[dict get $entry unit] ne $unit} {
            fail "$where: unit '[dict get $entry unit]' of $row is not '$unit'"
        }
        if {[dict exists $figures $row $corner]} {
            fail "$where: a second figure of $row at $corner"
        }
        dict set figures $row $corner [dict get $entry value]
    }
    foreach row [dict keys $agreement] {
        foreach corner $corners {
            if {![dict exists $figures $row $corner]} {
                fail "$path holds no figure of $row at $corner"
            }
        }
    }
    return $figures
}

# each corner's figures on both netlists and their differences, resistive
# less merged; a bandwidth difference is in % of the merged bandwidth
proc datasheet::chain_comparison {merged_path resistive_path corners} {
    variable agreement
    set merged [chain_figures $merged_path $corners]
    set resistive [chain_figures $resistive_path $corners]
    set lines {}
    foreach corner $corners {
        set line [list $corner]
        dict for {row rule} $agreement {
            set base [dict get $merged $row $corner]
            set drawn [dict get $resistive $row $corner]
            if {[dict get $rule relative]} {
                if {$base <= 0} {
                    fail "$merged_path: $row at $corner is $base, so the difference has no share"
                }
                set difference [expr {100.0 * ($drawn - $base) / $base}]
            } else {
                set difference [expr {$drawn - $base}]
            }
            # the margin keeps a difference exactly at the tolerance within it
            # after the rounding of the printed figures
            lappend line [list $base $drawn $difference \
                [expr {abs($difference) <= [dict get $rule tolerance] * (1 + 1e-9)}]]
        }
        lappend lines $line
    }
    return $lines
}

proc datasheet::chain_rst {comparison inputs} {
    variable agreement
    set header [list Corner]
    set limits {}
    dict for {row rule} $agreement {
        dict with rule {}
        if {$relative} {
            lappend header "$label $unit, merged" "$label $unit, resistive" "Difference %"
            lappend limits "$tolerance% of the merged $about"
        } else {
            lappend header "$label $unit, merged" "$label $unit, resistive" "Difference $unit"
            lappend limits "$tolerance $unit of $about"
        }
    }
    set table [list $header]
    set strong {}
    foreach line $comparison {
        set cells [list [lindex $line 0]]
        foreach figures [lrange $line 1 end] {
            lassign $figures base drawn difference within
            lappend cells [figure $base] [figure $drawn] [format %+.2f $difference]
            if {!$within} {
                lappend strong [list [llength $table] [expr {[llength $cells] - 1}]]
            }
        }
        lappend table $cells
    }
    set rule "A difference in bold is beyond the agreement tolerance of [join [lrange $limits 0 end-1] {, }] or [lindex $limits end].\n"
    return "[rst_header $inputs]\n[rst_table $table {} $strong]\n$rule"
}

# model.par: "name value unit" a line
proc datasheet::read_model {path} {
    set text [read_text $path "the model parameters"]
    set parameters {}
    set names {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            fail "$path line $lineno: expected 'name value unit', got '$line'"
        }
        lassign $fields name value unit
        if {![regexp {^[A-Za-z0-9_]+$} $name]} {
            fail "$path line $lineno: '$name' is not a parameter name"
        }
        if {![is_number $value]} {
            fail "$path line $lineno: $name '$value' is not a number"
        }
        if {$name in $names} {
            fail "$path line $lineno: $name is given twice"
        }
        lappend names $name
        lappend parameters [list $name $value $unit]
    }
    if {[llength $parameters] == 0} {
        fail "$path holds no parameters"
    }
    return $parameters
}

# The first corner sets the parameters and their order, and every other
# corner must give the same names in the same units.
proc datasheet::model_rst {models corners inputs} {
    set first [dict get $models [lindex $corners 0]]
    set table [list [concat {Parameter Unit} $corners]]
    foreach parameter $first {
        lassign $parameter name - unit
        set scale 1.0
        set shown $unit
        if {$unit eq "Hz"} {
            set scale 1e-9
            set shown GHz
        }
        set line [list $name [expr {$shown eq "-" ? "" : $shown}]]
        foreach corner $corners {
            set found [lsearch -inline -index 0 -exact [dict get $models $corner] $name]
            if {$found eq ""} {
                fail "the model parameters at $corner have no $name"
            }
            if {[lindex $found 2] ne $unit} {
                fail "$name is in [lindex $found 2] at $corner and in $unit at [lindex $corners 0]"
            }
            lappend line [figure [expr {[lindex $found 1] * $scale}]]
        }
        lappend table $line
    }
    foreach corner $corners {
        foreach parameter [dict get $models $corner] {
            if {[lsearch -index 0 -exact $first [lindex $parameter 0]] < 0} {
                fail "the model parameters at $corner have [lindex $parameter 0], which [lindex $corners 0] has not"
            }
        }
    }
    return "[rst_header $inputs]\n[rst_table $table 0]"
}

# ac.txt of ngspice's wrdata: frequency, gain in dB, frequency, group delay
proc datasheet::read_ac {path} {
    set text [read_text $path "the ac curve"]
    set points {}
    set last 0
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != 4} {
            fail "$path line $lineno: expected 4 columns (frequency, gain, frequency, delay), got [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                fail "$path line $lineno: '$field' is not a number"
            }
        }
        lassign $fields frequency gain again delay
        if {abs($frequency - $again) > 1e-9 * abs($frequency)} {
            fail "$path line $lineno: the two frequency columns differ"
        }
        if {$frequency <= $last} {
            fail "$path line $lineno: frequency $frequency does not rise"
        }
        set last $frequency
        lappend points [list $frequency $gain $delay]
    }
    if {[llength $points] < 2} {
        fail "$path holds fewer than 2 points"
    }
    if {[lindex $points 0 0] > 1.000001e6 || [lindex $points end 0] < 0.999999e10} {
        fail "$path covers [lindex $points 0 0] to [lindex $points end 0] Hz, not 1 MHz to 10 GHz"
    }
    return $points
}

proc datasheet::read_eye {wave par} {
    if {[catch {
        set params [eye::read_params $par]
        lassign [eye::read_wave $wave] times values
    } message options]} {
        if {[dict get $options -errorcode] eq {EYE INPUT}} {
            fail $message
        }
        return -options $options $message
    }
    set bit [expr {[dict get $params bit_ps] * 1e-12}]
    set start [expr {[dict get $params start_ns] * 1e-9}]
    set stop [expr {$start + [dict get $params bits] * $bit}]
    if {[lindex $times 0] > $start || [lindex $times end] < $stop} {
        fail "$wave does not cover [dict get $params bits] bits from [dict get $params start_ns] ns"
    }
    return [dict create params $params times $times values $values]
}

# gnuplot

proc datasheet::quote {text} {
    return '[string map {' ''} $text]'
}

proc datasheet::plot_head {output title} {
    variable tool
    return [join [list \
        "set terminal pngcairo noenhanced size 800,500 font 'DejaVu Sans,10'" \
        "set output [quote $output]" \
        "set title [quote $title]" \
        "set grid" \
        "set key inside left bottom box opaque" \
        "set label 1 [quote "generated by $tool"] at screen 0.99, screen 0.02 right font ',7' textcolor rgb '#808080'" \
    ] \n]
}

proc datasheet::block {name rows} {
    return "\$$name << EOD\n[join $rows \n]\nEOD"
}

# curves is a dict of corner to points {frequency gain delay}
proc datasheet::gain_script {curves output} {
    variable colours
    set lines [list]
    set plots {}
    set index 0
    dict for {corner points} $curves {
        lappend lines [block $corner [lmap point $points {format "%.6e %.6e" [lindex $point 0] [lindex $point 1]}]]
        lappend plots "\$$corner using 1:2 with lines linewidth 2 linecolor rgb '[lindex $colours $index]' title [quote $corner]"
        incr index
    }
    lappend lines [plot_head $output "Differential gain, inp/inn pins to outp/outn"] \
        "set logscale x" "set xrange \[1e6:2e10\]" "set yrange \[-40:*\]" \
        "set format x '%.0s %cHz'" \
        "set xlabel 'frequency'" "set ylabel 'gain (dB)'" \
        "plot [join $plots {, }]" "unset output"
    return "[join $lines \n]\n"
}

proc datasheet::delay_script {curves output} {
    variable colours
    set lines [list]
    set plots {}
    set index 0
    dict for {corner points} $curves {
        set rows {}
        foreach point $points {
            if {[lindex $point 0] > 1.000001e10} break
            lappend rows [format "%.6e %.6e" [lindex $point 0] [expr {[lindex $point 2] * 1e12}]]
        }
        lappend lines [block $corner $rows]
        lappend plots "\$$corner using 1:2 with lines linewidth 2 linecolor rgb '[lindex $colours $index]' title [quote $corner]"
        incr index
    }
    lappend lines [plot_head $output "Group delay, inp/inn pins to outp/outn"] \
        "set logscale x" "set xrange \[1e6:1e10\]" \
        "set format x '%.0s %cHz'" \
        "set xlabel 'frequency'" "set ylabel 'group delay (ps)'" \
        "plot [join $plots {, }]" "unset output"
    return "[join $lines \n]\n"
}

# The judged period is folded over two unit intervals, a segment a trace.
proc datasheet::eye_script {eye corner output} {
    set params [dict get $eye params]
    set bit [expr {[dict get $params bit_ps] * 1e-12}]
    set start [expr {[dict get $params start_ns] * 1e-9}]
    set stop [expr {$start + [dict get $params bits] * $bit}]
    set span [expr {2 * $bit}]
    set rows {}
    set segment -1
    foreach time [dict get $eye times] value [dict get $eye values] {
        if {$time < $start || $time > $stop} continue
        set offset [expr {$time - $start}]
        set here [expr {int(floor($offset / $span))}]
        set folded [expr {$offset - $here * $span}]
        if {$here != $segment} {
            if {$segment >= 0} {
                # close the trace at the fold so it reaches the right edge
                lappend rows [format "%.4f %.4f" [expr {$span * 1e12}] [expr {$value * 1e3}]] ""
            }
            set segment $here
        }
        lappend rows [format "%.4f %.4f" [expr {$folded * 1e12}] [expr {$value * 1e3}]]
    }
    set rate [format %.4g [expr {1000.0 / [dict get $params bit_ps]}]]
    set lines [list [block eye $rows]]
    lappend lines [plot_head $output "Eye at $corner, $rate Gb/s PRBS7"] \
        "unset key" \
        "set xrange \[0:[format %.4f [expr {$span * 1e12}]]\]" \
        "set xtics [format %.4f [expr {$bit * 1e12 / 2}]]" \
        "set xlabel 'time (ps), two unit intervals'" "set ylabel 'outp - outn (mV)'" \
        "plot \$eye using 1:2 with lines linewidth 1 linecolor rgb '#1f77b4'" "unset output"
    return "[join $lines \n]\n"
}

proc datasheet::offsets_script {offsets output} {
    set rows [lmap sample [dict get $offsets samples] {
        lassign $sample number untrimmed residual
        format "%d %.6g %.6g" $number $untrimmed $residual
    }]
    set numbers [lmap sample [dict get $offsets samples] {lindex $sample 0}]
    set first [tcl::mathfunc::min {*}$numbers]
    set last [tcl::mathfunc::max {*}$numbers]
    set limit [dict get $offsets limit]
    set unit [dict get $offsets residual_unit]
    set lines [list [block offsets $rows]]
    lappend lines [plot_head $output "Input offset over the mismatch samples at [dict get $offsets corner]"] \
        "set xrange \[[expr {$first - 0.5}]:[expr {$last + 0.5}]\]" \
        "set xtics 1" "set key outside top center horizontal nobox" \
        "set xlabel 'sample'" "set ylabel [quote "offset ($unit)"]" \
        "set xzeroaxis linetype -1"
    set plots [list \
        "\$offsets using 1:2 with points pointtype 7 pointsize 1.5 linecolor rgb '#1f77b4' title 'before the trim'" \
        "\$offsets using 1:3 with points pointtype 5 pointsize 1.5 linecolor rgb '#2ca02c' title 'residual after the trim'"]
    if {[dict exists $limit max]} {
        lappend plots "[dict get $limit max] with lines dashtype 2 linewidth 2 linecolor rgb '#d62728' title [quote "residual limit, [dict get $limit max] $unit"]"
    }
    lappend lines "plot [join $plots {, }]" "unset output"
    return "[join $lines \n]\n"
}

# Any output of gnuplot counts as a failure, because it warns on stderr about
# empty data and bad ranges and still exits 0.
proc datasheet::need_gnuplot {} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not on PATH (Debian package gnuplot-nox)"
    }
}

proc datasheet::gnuplot {script output} {
    need_gnuplot
    if {[catch {exec gnuplot << $script} message]} {
        fail "gnuplot failed on $output: $message"
    }
    if {![file isfile $output] || [file size $output] == 0} {
        fail "gnuplot wrote no $output"
    }
}

# the whole datasheet

proc datasheet::read_run {run_dir} {
    variable configs
    variable eye_row
    set inputs {}
    set rows {}
    set corners {}
    foreach {name path} $configs {
        set config [read_config $path]
        if {$corners eq ""} {
            set corners [dict get $config corners]
            set main_files [dict get $config files]
        }
        set values_path [file join $run_dir $name spec values.csv]
        set table_path [file join $run_dir $name spec table.md]
        set values [read_values $values_path]
        set table [read_table $table_path]
        lappend rows {*}[join_rows $config $values $table $corners $values_path $table_path]
        lappend inputs {*}[dict get $config files] $values_path $table_path
    }
    set main [lindex $configs 0]
    set spec_dir [file join $run_dir $main spec]

    variable merged_run
    variable resistive_run
    set chain_inputs [list [file join $run_dir $merged_run spec values.csv] \
        [file join $run_dir $resistive_run spec values.csv]]
    set comparison [chain_comparison {*}$chain_inputs $corners]

    set curves [dict create]
    set models [dict create]
    foreach corner $corners {
        dict set curves $corner [read_ac [file join $spec_dir ac $corner ac.txt]]
        dict set models $corner [read_model [file join $spec_dir model $corner model.par]]
    }

    # the eye at the corner with the smallest eye figure
    set eye [find_row $rows $eye_row]
    set smallest ""
    foreach entry [dict get $eye entries] {
        if {[dict get $entry kind] ne "plain"} {
            fail "row $eye_row holds a figure that is not at a plain corner"
        }
        if {$smallest eq "" || [dict get $entry value] < [dict get $smallest value]} {
            set smallest $entry
        }
    }
    if {$smallest eq ""} {
        fail "row $eye_row has no figures"
    }
    set eye_corner [dict get $smallest corner]
    set eye_dir [file join $spec_dir eye $eye_corner]

    return [dict create rows $rows corners $corners inputs $inputs main_files $main_files spec_dir $spec_dir \
        curves $curves models $models eye_corner $eye_corner \
        comparison $comparison chain_inputs $chain_inputs \
        eye [read_eye [file join $eye_dir eye.txt] [file join $eye_dir eye.par]] \
        offsets [offsets $rows]]
}

proc datasheet::write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc datasheet::generate {run_dir out_dir} {
    set run [read_run $run_dir]
    set corners [dict get $run corners]
    set spec_dir [dict get $run spec_dir]

    set texts [dict create]
    dict set texts rows.rst [rows_rst [dict get $run rows] $corners [dict get $run inputs]]
    dict set texts model.rst [model_rst [dict get $run models] $corners \
        [list [file join $spec_dir model CORNER model.par] "for CORNER in $corners"]]
    dict set texts offsets.rst [offsets_rst [dict get $run offsets] \
        [concat [dict get $run main_files] [list [file join $spec_dir values.csv]]]]
    dict set texts drawn_chain.rst [chain_rst [dict get $run comparison] [dict get $run chain_inputs]]

    set scripts [dict create \
        gain.png [gain_script [dict get $run curves] [file join $out_dir gain.png.part]] \
        group_delay.png [delay_script [dict get $run curves] [file join $out_dir group_delay.png.part]] \
        eye.png [eye_script [dict get $run eye] [dict get $run eye_corner] [file join $out_dir eye.png.part]] \
        offsets.png [offsets_script [dict get $run offsets] [file join $out_dir offsets.png.part]]]

    # plots go to .part names first, so a failed run leaves the last good set
    need_gnuplot
    file mkdir $out_dir
    dict for {name script} $scripts {
        gnuplot $script [file join $out_dir $name.part]
    }
    dict for {name script} $scripts {
        file rename -force [file join $out_dir $name.part] [file join $out_dir $name]
    }
    dict for {name text} $texts {
        write_file [file join $out_dir $name] $text
    }
    return [concat [dict keys $texts] [dict keys $scripts]]
}

proc datasheet::main {arguments} {
    if {[llength $arguments] > 2} {
        puts stderr "usage: tclsh tools/datasheet.tcl ?RUN_DIR? ?OUT_DIR?"
        return 2
    }
    set run_dir [expr {[llength $arguments] > 0 ? [lindex $arguments 0] : "build/signoff"}]
    set out_dir [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : "doc/datasheet"}]
    if {[catch {generate $run_dir $out_dir} written options]} {
        if {[dict get $options -errorcode] eq {DATASHEET INPUT}} {
            puts stderr "datasheet: $written"
        } else {
            puts stderr "datasheet: [dict get $options -errorinfo]"
        }
        foreach name {gain.png group_delay.png eye.png offsets.png} {
            file delete [file join $out_dir $name.part]
        }
        return 1
    }
    puts "datasheet: wrote [join $written {, }] into $out_dir"
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [datasheet::main $argv]
}
