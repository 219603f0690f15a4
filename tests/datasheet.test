package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set tool [file join $root tools datasheet.tcl]
set cases tests/cases/datasheet
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet_test_[pid]]
file mkdir $scratch

# the configurations name their includes from the project's root
cd $root
source $tool
set datasheet::configs [list main $cases/config.toml core $cases/core.toml]
set datasheet::merged_run merged
set datasheet::resistive_run drawn

testConstraint gnuplot [expr {[auto_execok gnuplot] ne ""}]

# the message of a refused input, or "accepted"
proc refusal {script} {
    if {[catch {uplevel 1 $script} message options]} {
        if {[dict get $options -errorcode] ne {DATASHEET INPUT}} {
            return "other error: $message"
        }
        return $message
    }
    return accepted
}

proc spec {name} {
    global cases
    foreach spec [dict get [datasheet::read_config $cases/config.toml] specs] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "no spec $name"
}

proc cell_of {path name corner} {
    set entries [lmap entry [datasheet::read_values $path] {
        if {[dict get $entry row] ne $name || [dict get $entry corner] ne $corner} continue
        set entry
    }]
    datasheet::cell [spec $name] $entries
}

proc run {args} {
    global tool scratch
    set errors [file join $scratch stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $tool {*}$args 2> $errors} output options]} {
        lassign [dict get $options -errorcode] kind pid code
        set status [expr {$kind eq "CHILDSTATUS" ? $code : -1}]
    }
    set handle [open $errors r]
    set stderr [read $handle]
    close $handle
    return [dict create status $status stdout $output stderr $stderr]
}

# a copy of the case run that a test may spoil
proc spoilable {name} {
    global cases scratch
    set copy [file join $scratch $name]
    file delete -force $copy
    file copy $cases/run $copy
    return $copy
}

proc write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# configuration and limits

test limits-1 {the limit reader takes min, max, both and none} -body {
    lmap name {gain gdv step_ratio offset_untrimmed} {
        set spec [spec $name]
        list [expr {[dict exists $spec min] ? [dict get $spec min] : "-"}] \
            [expr {[dict exists $spec max] ? [dict get $spec max] : "-"}] \
            [datasheet::limit_text $spec]
    }
} -result {{30 - {at least 30}} {- 25 {at most 25}} {0.98 1.02 {0.98 to 1.02}} {- - none}}

test limits-2 {rows of the included file come first, then the file's own} -body {
    set config [datasheet::read_config $cases/config.toml]
    list [lmap spec [dict get $config specs] {list [dict get $spec name] [dict get $spec own]}] \
        [dict get $config corners]
} -result {{{gain 0} {gdv 0} {eye 0} {cmp_offset 0} {offset_residual 0} {offset_untrimmed 0} {flow_setup 0} {step_ratio 1}} {tt slow}}

test limits-3 {arrays, inline tables, strings holding # and trailing comments} -body {
    set spec [spec step_ratio]
    set corner [lindex [datasheet::read_toml $cases/limits.toml] 1]
    list [dict get $spec corners] [dict get $spec reason] [dict get $spec about] \
        [dict get $corner fields params]
} -result {slow {a # in a string is not a comment} {trim step at 105 C over the trim step at -20 C} {vtt 1.0}}

test limits-4 {the table's limits are read back} -body {
    lmap text {{at least 30} {at most 1} {at least 0.98, at most 1.02} {no limit}} {
        datasheet::parse_limit $text
    }
} -result {{min 30} {max 1} {min 0.98 max 1.02} {}}

test limits-5 {a key given twice is refused} -body {
    write $scratch/twice.toml "\[\[spec\]\]\nname = \"a\"\nfigure = \"ac.gain_db\"\nmin = 1\nmin = 2\n"
    refusal {datasheet::read_toml $scratch/twice.toml}
} -match glob -result {*line 5: min is given twice}

test limits-6 {an array over two lines is refused, not half read} -body {
    write $scratch/multiline.toml "corners = \[\"tt\",\n  \"ss\"\]\n"
    refusal {datasheet::read_toml $scratch/multiline.toml}
} -match glob -result {*line 1: unterminated array*}

# sources

test source-1 {the source follows the bench of the figure} -body {
    lmap name {gain cmp_offset offset_residual flow_setup step_ratio} {
        datasheet::source_of [datasheet::bench_of [spec $name]]
    }
} -result {{extracted core} {extracted core} {extracted core} {routed layout} {extracted core}}

test source-2 {the remaining benches} -body {
    lmap bench {stab model logic core} {datasheet::source_of $bench}
} -result {schematic {model against extracted core} {logic in Icarus} extracted}

test source-3 {a bench with no source is refused} -body {
    refusal {datasheet::source_of spectrum}
} -match glob -result {no source is known for the bench 'spectrum'*}

# figures

test worst-1 {the worst sample against a maximum and against both limits, in either order} -body {
    lmap path [list $cases/samples_forward.csv $cases/samples_reverse.csv] {
        list [cell_of $path offset_residual tt] [cell_of $path step_ratio slow]
    }
} -result {{{0.74 (4 samples)} {0.975 (3 samples)}} {{0.74 (4 samples)} {0.975 (3 samples)}}}

test worst-2 {a row without a limit shows the range of its samples} -body {
    set entries [lmap entry [datasheet::read_values $cases/run/main/spec/values.csv] {
        if {[dict get $entry row] ne "offset_untrimmed"} continue
        set entry
    }]
    datasheet::cell [spec offset_untrimmed] [lreverse $entries]
} -result {-2.161 to -0.7453 (4 samples)}

test worst-3 {the least figure against a minimum} -body {
    datasheet::worst [spec gain] {31.2 35.0 30.9 41.6}
} -result 30.9

test sigma-1 {a sigma row is shown as the sigma and its sample count} -body {
    cell_of $cases/samples_forward.csv cmp_offset tt
} -result {1.925 (sigma, 20)}

test sigma-2 {the quoted where of a statistic is split as one field} -body {
    set entry [lindex [datasheet::read_values $cases/samples_forward.csv] end]
    dict filter $entry key corner kind statistic count value
} -result {corner tt kind statistic statistic sigma count 20 value 1.9252876}

test samples-1 {a sample count other than the configuration's is refused} -body {
    set entries [lrange [datasheet::read_values $cases/samples_forward.csv] 0 2]
    refusal {datasheet::cell [spec offset_residual] $entries}
} -result {row offset_residual has 3 samples at tt, where its configuration asks for 4}

# garbled and missing input

test garbled-1 {a value that is not a number} -body {
    refusal {datasheet::read_values $cases/garbled_value.csv}
} -match glob -result {*garbled_value.csv line 3: value '35.4x' of gain is not a number}

test garbled-2 {a line with a field missing} -body {
    refusal {datasheet::read_values $cases/garbled_fields.csv}
} -match glob -result {*garbled_fields.csv line 3: expected 5 fields, got 4*}

test garbled-3 {a where that is neither a corner, a sample nor a statistic} -body {
    refusal {datasheet::read_values $cases/garbled_where.csv}
} -match glob -result {*garbled_where.csv line 3: cannot read where 'slow sample' of gain}

test garbled-4 {a row of the table that does not match the configuration} -body {
    set run [spoilable swapped]
    set path $run/main/spec/table.md
    set handle [open $path r]
    set lines [split [read $handle] \n]
    close $handle
    write $path [join [lreplace $lines 2 3 [lindex $lines 3] [lindex $lines 2]] \n]
    refusal {datasheet::read_run $run}
} -match glob -result {*table.md line 3: row 'group delay variation, peak to peak' does not match gain*}

test garbled-5 {a figure missing at a corner where the row is judged} -body {
    set run [spoilable short]
    set path $run/main/spec/values.csv
    set handle [open $path r]
    set text [read $handle]
    close $handle
    write $path [string map {"gdv,slow,17.578,ps,schematic\n" ""} $text]
    refusal {datasheet::read_run $run}
} -match glob -result {*values.csv holds no figure of gdv at slow}

test garbled-6 {an unknown status} -body {
    refusal {datasheet::parse_status "passed on the schematic"}
} -result {cannot read the status 'passed on the schematic'}

test missing-1 {a missing model file fails the run} -body {
    set run [spoilable nomodel]
    file delete $run/main/spec/model/slow/model.par
    refusal {datasheet::read_run $run}
} -match glob -result {cannot read the model parameters */main/spec/model/slow/model.par}

test missing-2 {a missing ac curve fails the run} -body {
    set run [spoilable noac]
    file delete $run/main/spec/ac/tt/ac.txt
    refusal {datasheet::read_run $run}
} -match glob -result {cannot read the ac curve */main/spec/ac/tt/ac.txt}

test missing-3 {the script exits non-zero on a missing run and writes nothing} -body {
    set result [run $scratch/absent $scratch/absent_out]
    list [dict get $result status] [string trim [dict get $result stderr]] \
        [file exists $scratch/absent_out]
} -match glob -result {1 {datasheet: cannot read the figures */absent/raklim/spec/values.csv} 0}

# the case run as a whole

test run-1 {rows, status and sources of the case run} -body {
    set run [datasheet::read_run $cases/run]
    lmap row [dict get $run rows] {
        list [dict get $row name] {*}[dict values [dict get $row cells]] \
            [dict get $row status] [dict get $row source]
    }
} -result {{gain 38.13 35.36 met {extracted core}} {gdv 8.02 17.58 met {extracted core}} {eye 98.18 96.5 met {extracted core}} {cmp_offset {1.925 (sigma, 20)} - met {extracted core}} {offset_residual {0.611 (4 samples)} - met {extracted core}} {offset_untrimmed {-2.161 to -0.7453 (4 samples)} - {reported, stretch} {extracted core}} {flow_setup - - {not measured} {routed layout}} {step_ratio - {0.9889 (3 samples)} met {extracted core}} {core_gain 28.81 24.1 missed extracted}}

test run-2 {the eye is drawn at the corner with the smallest eye figure} -body {
    dict get [datasheet::read_run $cases/run] eye_corner
} -result slow

test run-3 {the offsets table pairs the samples} -body {
    set offsets [dict get [datasheet::read_run $cases/run] offsets]
    list [dict get $offsets corner] [dict get $offsets samples] \
        [dict get $offsets comparator value]
} -result {tt {{1 -2.161094 0.3153164} {2 -1.290866 0.6110408} {3 -1.363853 0.5065169} {4 -0.7453112 0.1570606}} 1.9252876358076125}

test model-1 {the model table has a column for each corner, frequencies in GHz} -body {
    set run [datasheet::read_run $cases/run]
    set text [datasheet::model_rst [dict get $run models] {tt slow} {model.par}]
    string range $text [string first ".. list-table" $text] end
} -result {.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - tt
     - slow
   * - ``stage1_gain``
     - V/V
     - 2.41
     - 2.18
   * - ``stage1_f0``
     - GHz
     - 6.2
     - 5.1
   * - ``stage1_q``
     -
     - 0.61
     - 0.58
}

test model-2 {a parameter missing at one corner is refused} -body {
    set models [dict create tt {{stage1_gain 2.41 V/V} {stage1_q 0.61 -}} slow {{stage1_gain 2.18 V/V}}]
    refusal {datasheet::model_rst $models {tt slow} {}}
} -result {the model parameters at slow have no stage1_q}

test model-3 {a model line with a unit missing is refused} -body {
    write $scratch/model.par "stage1_gain 2.41 V/V\nstage1_q 0.61\n"
    refusal {datasheet::read_model $scratch/model.par}
} -match glob -result {*model.par line 2: expected 'name value unit', got 'stage1_q 0.61'}

test ac-1 {frequency columns that disagree are refused} -body {
    write $scratch/ac.txt " 1e6 38.1 1e6 3.2e-10\n 1e10 -35 2e10 4.8e-11\n"
    refusal {datasheet::read_ac $scratch/ac.txt}
} -match glob -result {*ac.txt line 2: the two frequency columns differ}

test ac-2 {a curve that stops short of 10 GHz is refused} -body {
    write $scratch/ac.txt " 1e6 38.1 1e6 3.2e-10\n 1e9 37 1e9 3.3e-10\n"
    refusal {datasheet::read_ac $scratch/ac.txt}
} -match glob -result {*ac.txt covers 1e6 to 1e9 Hz, not 1 MHz to 10 GHz}

# merged netlist against the resistive extraction

proc chain {{drawn {}}} {
    global cases
    if {$drawn eq ""} {
        set drawn $cases/run/drawn/spec/values.csv
    }
    datasheet::chain_comparison $cases/run/merged/spec/values.csv $drawn {tt slow}
}

# the drawn case with its lines replaced, {old new ...}
proc drawn_with {name changes} {
    global cases scratch
    set handle [open $cases/run/drawn/spec/values.csv r]
    set text [read $handle]
    close $handle
    write $scratch/$name.csv [string map $changes $text]
    return $scratch/$name.csv
}

test chain-1 {figures and differences at each corner, judged against the tolerances} -body {
    lmap line [chain] {
        set cells [list [lindex $line 0]]
        foreach figures [lrange $line 1 end] {
            lassign $figures base drawn difference within
            lappend cells [list $base $drawn [format %.2f $difference] $within]
        }
        set cells
    }
} -result {{tt {41.14 41.80 0.66 0} {1.977 2.056 4.00 1} {15.15 35.97 20.82 0}} {slow {34.37 34.60 0.23 1} {2.048 1.925 -6.01 0} {13.82 14.92 1.10 1}}}

test chain-2 {a difference beyond its tolerance is set in bold, and the tolerances are stated} -body {
    set text [datasheet::chain_rst [chain] {merged.csv drawn.csv}]
    list [regexp -all -line {^\s+- \*\*.*\*\*$} $text] \
        [regexp -line {^     - \*\*\+0.66\*\*$} $text] \
        [regexp -line {^     - \+4.00$} $text] \
        [regexp -line {^     - \*\*-6.01\*\*$} $text] \
        [string match "*tolerance of 0.5 dB of gain, 5% of the merged bandwidth or 2 ps of group delay variation.*" $text]
} -result {3 1 1 1 1}

test chain-3 {a difference exactly at its tolerance is within it} -body {
    set path [drawn_with edge {41.80,dB 41.64,dB 35.97,ps 17.15,ps}]
    lmap figures [lrange [lindex [chain $path] 0] 1 end] {lindex $figures 3}
} -result {1 1 1}

test chain-4 {the case run carries the comparison and names both inputs} -body {
    set run [datasheet::read_run $cases/run]
    list [lmap line [dict get $run comparison] {lindex $line 0}] \
        [lmap path [dict get $run chain_inputs] {file tail [file dirname [file dirname $path]]}]
} -result {{tt slow} {merged drawn}}

test chain-5 {a missing run of the drawn chain fails the datasheet} -body {
    set run [spoilable nodrawn]
    file delete -force $run/drawn
    refusal {datasheet::read_run $run}
} -match glob -result {cannot read the figures */nodrawn/drawn/spec/values.csv}

test chain-6 {a figure missing at a corner} -body {
    refusal {chain [drawn_with gap {"bandwidth,slow,1.925,GHz,schematic\n" ""}]}
} -match glob -result {*gap.csv holds no figure of bandwidth at slow}

test chain-7 {a figure in another unit} -body {
    refusal {chain [drawn_with unit {2.056,GHz 2056,MHz}]}
} -match glob -result {*unit.csv line 4: unit 'MHz' of bandwidth is not 'GHz'}

test chain-8 {a figure given twice at one corner} -body {
    refusal {chain [drawn_with twice {"gdv,tt,35.97,ps,schematic" "gdv,tt,35.97,ps,schematic\ngdv,tt,36.10,ps,schematic"}]}
} -match glob -result {*twice.csv line 7: a second figure of gdv at tt}

test chain-9 {a garbled figure} -body {
    refusal {chain [drawn_with garbled {35.97 35.9.7}]}
} -match glob -result {*garbled.csv line 6: value '35.9.7' of gdv is not a number}

test chain-10 {a corner that the datasheet has no column for} -body {
    refusal {chain [drawn_with extra {"gdv,slow" "gdv,fast"}]}
} -match glob -result {*extra.csv line 7: corner fast of gdv has no column in the datasheet}

# rows.rst

test rst-1 {a lone dash and names with underscores survive as text} -body {
    datasheet::rst_table {{Row tt ss_cold} {cmp_offset 1.925 -}} 0
} -result {.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss\_cold
   * - ``cmp_offset``
     - 1.925
     - \-
}

test rst-2 {the generated file starts with a comment naming its inputs} -body {
    set run [datasheet::read_run $cases/run]
    set text [datasheet::rows_rst [dict get $run rows] [dict get $run corners] [dict get $run inputs]]
    lrange [split $text \n] 0 4
} -result [list ".. generated by tools/datasheet.tcl from" "" "   $cases/config.toml" "   $cases/limits.toml" "   $cases/run/main/spec/values.csv"]

# plots: the scripts are checked as text, and drawn only where gnuplot is installed

test plot-1 {the gain script has a curve per corner and the generated line} -body {
    set run [datasheet::read_run $cases/run]
    set script [datasheet::gain_script [dict get $run curves] out.png]
    list [regexp -all {\$(tt|slow) << EOD} $script] \
        [string match "*generated by tools/datasheet.tcl*" $script] \
        [string match "*set output 'out.png'*" $script]
} -result {2 1 1}

test plot-2 {the group delay stops at 10 GHz and is in ps} -body {
    set run [datasheet::read_run $cases/run]
    set script [datasheet::delay_script [dict get $run curves] out.png]
    regexp {\$tt << EOD\n(.*?)\nEOD} $script -> block
    lindex [split $block \n] end
} -result {1.000000e+10 4.800000e+01}

test plot-3 {the offsets plot draws the residual limit} -body {
    set run [datasheet::read_run $cases/run]
    string match "*1 with lines dashtype 2*residual limit, 1 mV*" \
        [datasheet::offsets_script [dict get $run offsets] out.png]
} -result 1

test plot-4 {the eye is folded over two unit intervals} -body {
    set run [datasheet::read_run $cases/run]
    set script [datasheet::eye_script [dict get $run eye] slow out.png]
    regexp {\$eye << EOD\n(.*?)\nEOD} $script -> block
    set times [lmap line [split $block \n] {
        if {$line eq ""} continue
        lindex $line 0
    }]
    list [tcl::mathfunc::min {*}$times] [tcl::mathfunc::max {*}$times] \
        [string match "*Eye at slow, 2 Gb/s*" $script]
} -result {0.0000 1000.0000 1}

test plot-5 {a gnuplot error fails the run} -constraints gnuplot -body {
    refusal {datasheet::gnuplot "plot \$nothing using 1:2\n" $scratch/bad.png}
} -match glob -result {gnuplot failed on *bad.png:*}

test plot-6 {the whole case run is drawn into small PNGs} -constraints gnuplot -body {
    set written [datasheet::generate $cases/run $scratch/out]
    set sizes {}
    foreach name {gain.png group_delay.png eye.png offsets.png} {
        set handle [open $scratch/out/$name rb]
        set magic [read $handle 8]
        close $handle
        lappend sizes [expr {$magic eq "\x89PNG\r\n\x1a\n" && [file size $scratch/out/$name] < 100000}]
    }
    list $written $sizes [glob -nocomplain -tails -directory $scratch/out *.part]
} -result {{rows.rst model.rst offsets.rst drawn_chain.rst gain.png group_delay.png eye.png offsets.png} {1 1 1 1} {}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {!$failed} {file delete -force $scratch}
exit $failed
