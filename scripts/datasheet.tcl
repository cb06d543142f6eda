package require Tcl 8.6
package require csv
package require json
source [file join [file dirname [info script]] frames.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable configurations {pixel csa cds comparator precharge readout pixel_drawn}
    # configurations that judge drawn blocks, and the cells of the tile in the order of its tables
    variable drawn_configurations {csa cds comparator precharge readout pixel_drawn}
    variable tile_cells {csa cds comparator precharge readout}
    variable line_header {Line Direction Layer {Width (um)} {Left or bottom end (um)} {Right or top end (um)} {Short of the outline (um)}}
    variable others_header {Port Layer Shape}
    variable t_cds 410e-9
    variable plot_bytes 110000
    variable render_bytes 200000
    variable values_header {row where value unit netlist}
    variable transfer_header {charge_fc col_v gain_bit decoded_fc error_fc}
    variable sequence_keys {frames errors worst_error_fc memory_e}
    variable transfer_keys {frames errors q_sw_fc worst_error_fc}
    variable cycle_vectors {col gcol lg out supply latch a b gh}
    # zero-based frames of the cycle testbench: 0.5 fC in high gain and 10 fC across the switch
    variable cycle_frames {1 3}
    variable detectors {30 50 70 90 110 130 150}

    # budget terms as figure, source and mechanism
    variable budget {
        input_channel {input device} channel
        input_gate {input device} {induced gate}
        input_flicker {input device} 1/f
        load_channel load channel
        load_flicker load 1/f
        cds {cds devices} {SF1, its current source, the S/H and the rest of cds}
        other {other devices} {every other source}
        clamp clamp {kT/C on C_CDS}
        reset {reset switch} {frozen charge times the residual}
    }
    variable two_phase_terms {input_channel input_gate input_flicker load_channel load_flicker}
    variable noise_figures {
        enc_e enc_static_e enc_two_phase_e residual_pct reset_charge_e c_h_ff c_in_ff gain_b_mv_fc
        enc_lg_e enc_lg_no_precharge_e gain_b_lg_mv_fc c_l_ff c_p_ff clf_e
    }
    variable cycle_figures {p_mv residual_pct gh_over_mv}

    # the drain junction of the S/H device is recorded up to this forward bias, in mV
    variable junction_recorded 300
}

proc datasheet::fail {message} {
    throw DATASHEET "datasheet: $message"
}

# inputs

proc datasheet::read_text {path} {
    if {![file exists $path]} {
        fail "missing input $path"
    }
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    try {
        set text [string map {\r {}} [read $channel]]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        fail "empty input $path"
    }
    return $text
}

proc datasheet::number {path line_number text} {
    if {![measure::IsFinite $text]} {
        fail "$path line $line_number: \"$text\" is not a finite number"
    }
    return [expr {double($text)}]
}

# one value of the TOML subset that the limits files use
proc datasheet::toml_value {path line_number text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {[regexp {^\[(.*)\]\s*(?:#.*)?$} $text -> inside]} {
        set items {}
        foreach item [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^,\s]+} $inside] {
            lappend items [toml_value $path $line_number $item]
        }
        return $items
    }
    regexp {^([^#]*?)\s*(?:#.*)?$} $text -> bare
    if {$bare in {true false}} {
        return [expr {$bare eq "true"}]
    }
    number $path $line_number $bare
}

proc datasheet::check_spec {path spec} {
    foreach key {name figure unit about} {
        if {![dict exists $spec $key]} {
            fail "$path: a \[\[spec\]\] block has no $key"
        }
    }
    set spec [dict merge {min "" max "" stretch 0 corners {}} $spec]
    if {[dict get $spec min] eq "" && [dict get $spec max] eq ""} {
        fail "$path: spec [dict get $spec name] has neither min nor max"
    }
    return $spec
}

# the tables of a TOML file in order, each as its name ("" for the top) and a dict of its keys;
# with keys given, only those are read and other lines are passed over
proc datasheet::blocks {path {keys {}}} {
    set result {}
    set table ""
    set block {}
    set line_number 0
    # an empty table at the end closes the last block
    foreach line [concat [split [read_text $path] \n] {{[]}}] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?\s*([A-Za-z0-9_.]*)\s*\]\]?$} $line -> name]} {
            lappend result [list $table $block]
            set table $name
            set block {}
            continue
        }
        set parsed [regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]
        if {[llength $keys]} {
            if {$parsed && $key in $keys} {
                dict set block $key [toml_value $path $line_number $text]
            }
            continue
        }
        if {!$parsed} {
            fail "$path line $line_number: cannot parse \"$line\""
        }
        dict set block $key [toml_value $path $line_number $text]
    }
    return $result
}

proc datasheet::limits {path} {
    set result [dict create kind "" specs {} corners {}]
    foreach item [blocks $path] {
        lassign $item table block
        switch -- $table {
            "" {
                if {[dict exists $block kind]} {
                    dict set result kind [dict get $block kind]
                }
            }
            spec {dict lappend result specs [check_spec $path $block]}
            corner {dict lappend result corners $block}
        }
    }
    if {[dict get $result kind] eq ""} {
        fail "$path: no kind"
    }
    if {[llength [dict get $result specs]] == 0} {
        fail "$path: no \[\[spec\]\] rows"
    }
    return $result
}

# benches of a configuration that no corner bears on, with the reason that each gives; only
# the name and no_corners keys of [[bench]] blocks are read
proc datasheet::no_corner_benches {path} {
    set result [dict create]
    foreach item [blocks $path {name no_corners}] {
        lassign $item table block
        if {$table eq "bench" && [dict exists $block no_corners]} {
            if {![dict exists $block name]} {
                fail "$path: a \[\[bench\]\] block has no name"
            }
            dict set result [dict get $block name] [dict get $block no_corners]
        }
    }
    return $result
}

# values.csv as written by signoff, entries of each row in file order
proc datasheet::values {path} {
    variable values_header
    set lines [split [read_text $path] \n]
    if {[csv::split [lindex $lines 0]] ne $values_header} {
        fail "$path: header is not [join $values_header ,]"
    }
    set result [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path line $line_number: expected 5 fields, found [llength $fields]"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq ""} {
            fail "$path line $line_number: no row or corner"
        }
        dict lappend result $row [dict create where $where \
            value [number $path $line_number $value] unit $unit netlist $netlist]
    }
    return $result
}

proc datasheet::margin {spec value} {
    set margins {}
    if {[dict get $spec min] ne ""} {
        lappend margins [expr {$value - [dict get $spec min]}]
    }
    if {[dict get $spec max] ne ""} {
        lappend margins [expr {[dict get $spec max] - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

proc datasheet::typical {entries} {
    foreach entry $entries {
        if {[dict get $entry where] eq "typ"} {
            return [dict get $entry value]
        }
    }
    return ""
}

# the entry nearest its limit, or beyond it by the most
proc datasheet::worst {spec entries} {
    set chosen {}
    foreach entry $entries {
        set distance [margin $spec [dict get $entry value]]
        if {$chosen eq {} || $distance < $least} {
            set chosen $entry
            set least $distance
        }
    }
    return $chosen
}

proc datasheet::status {spec entries} {
    if {[llength $entries] == 0} {
        set status "not measured"
    } elseif {[margin $spec [dict get [worst $spec $entries] value]] >= 0} {
        set status met
    } else {
        set status missed
    }
    if {[dict get $spec stretch]} {
        append status " (stretch)"
    }
    return $status
}

proc datasheet::source {kind figure netlist} {
    if {$netlist eq "layout" || ($netlist eq "" && $kind eq "analog")} {
        return "extracted layout"
    }
    if {$kind eq "analog"} {
        return schematic
    }
    switch -glob -- $figure {
        model.* {return "model against extracted tile"}
        seq_sim.unknown_outputs {return "RTL, Icarus"}
        seq_sim.* {return "RTL with the model on nominal parameters, Icarus"}
        seq_flow.* {return "routed sequencer, stock OpenROAD flow"}
        default {return "extracted tile"}
    }
}

# the command that leaves a file where it is
proc datasheet::run_of {path} {
    set path [file normalize $path]
    if {[regexp {/build/signoff/([A-Za-z0-9_-]+)\.sim\.([^/]+)/spec/[^/]+/([^/]+)/} $path -> name benches corner]} {
        return "signoff sim signoff/$name.toml [string map {+ { }} $benches] --corner $corner"
    }
    if {[regexp {/build/signoff/([A-Za-z0-9_-]+)/} $path -> name]} {
        return "signoff run signoff/$name.toml"
    }
    if {[regexp {/build/model/(transfer|sequence)\.[a-z]+$} $path -> record]} {
        return "make model-$record"
    }
    if {[regexp {/build/layout/[^/]+\.gds$} $path]} {
        return "make layout"
    }
    return "file $path"
}

proc datasheet::report {path} {
    if {[catch {json::json2dict [read_text $path]} report]} {
        fail "$path: $report"
    }
    foreach key {verdict figures checks} {
        if {![dict exists $report $key]} {
            fail "$path: no $key"
        }
    }
    return $report
}

proc datasheet::report_figure {path report key} {
    if {![dict exists $report figures $key]} {
        fail "$path: no figure $key"
    }
    set value [dict get $report figures $key]
    if {![measure::IsFinite $value]} {
        fail "$path: figure $key is \"$value\""
    }
    return $value
}

proc datasheet::report_status {report row} {
    if {![dict exists $report checks spec items]} {
        return ""
    }
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq $row} {
            return [dict get $item status]
        }
    }
    return ""
}

# every row of one configuration, with its limit, figures and origin
proc datasheet::results {name limits_path values_path report_path} {
    set limits [limits $limits_path]
    set values [values $values_path]
    set report [report $report_path]
    set kind [dict get $limits kind]
    set run [run_of $values_path]

    set names [lmap spec [dict get $limits specs] {dict get $spec name}]
    foreach row [dict keys $values] {
        if {$row ni $names} {
            fail "$values_path: row $row is not in $limits_path"
        }
    }

    set rows {}
    foreach spec [dict get $limits specs] {
        set row [dict get $spec name]
        set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        foreach entry $entries {
            if {[dict get $entry unit] ne [dict get $spec unit]} {
                fail "$values_path: row $row is in [dict get $entry unit], the limit in [dict get $spec unit]"
            }
        }
        set status [status $spec $entries]
        set judged [report_status $report $row]
        set met [string match met* $status]
        if {($judged eq "pass" && !$met) || ($judged eq "fail" && $met)} {
            fail "$row: $report_path says $judged, the figures in $values_path say $status"
        }
        set chosen [worst $spec $entries]
        set netlist [expr {$chosen eq {} ? "" : [dict get $chosen netlist]}]
        lappend rows [dict merge $spec [dict create \
            configuration $name typical [typical $entries] \
            worst [expr {$chosen eq {} ? "" : [dict get $chosen value]}] \
            corner [expr {$chosen eq {} ? "" : [dict get $chosen where]}] \
            status $status source [source $kind [dict get $spec figure] $netlist] run $run entries $entries]]
    }
    dict create rows $rows corners [dict get $limits corners] verdict [dict get $report verdict] \
        report $report run [run_of $report_path]
}

# "name = number" lines that a bench printed, as signoff keeps them in its run folder
proc datasheet::bench_output {path} {
    set figures [dict create]
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {[dict exists $figures $name]} {
            fail "$path line $line_number: $name printed twice"
        }
        dict set figures $name [number $path $line_number $value]
    }
    return $figures
}

proc datasheet::printed {path figures name} {
    if {![dict exists $figures $name]} {
        fail "$path: the bench printed no $name"
    }
    dict get $figures $name
}

# the Liberty corner and kind of the slack that a flow reports as its worst
proc datasheet::flow_corner {path figures worst} {
    dict for {name value} $figures {
        if {[regexp {^(setup|hold)_slack_(.+)_ns$} $name -> kind corner] &&
            abs($value - $worst) <= 1e-9 * max(1.0, abs($worst))} {
            return "$kind at $corner"
        }
    }
    fail "$path: no setup or hold slack of a corner is the worst slack [figure $worst] ns"
}

# signoff files the rows of a bench that no corner bears on under its first corner, so such a
# row has no typical figure, and its corner column gives the flow's corner of a worst slack
proc datasheet::no_corner_rows {rows benches spec_folder} {
    lmap row $rows {
        set bench [lindex [split [dict get $row figure] .] 0]
        if {[dict exists $benches $bench] && [dict get $row corner] ne ""} {
            dict set row typical ""
            if {[string match *.worst_slack_ns [dict get $row figure]]} {
                set path [file join $spec_folder $bench [dict get $row corner] command.log]
                dict set row corner [flow_corner $path [bench_output $path] [dict get $row worst]]
            } else {
                dict set row corner "no corner"
            }
        }
        set row
    }
}

# one printed figure of a bench at each corner, as "9.85 fC at typ, 9.01 fC at slow and ..."
proc datasheet::at_corners {spec_folder bench name unit corners} {
    set parts {}
    foreach corner $corners {
        set path [file join $spec_folder $bench $corner command.log]
        lappend parts "[figure [printed $path [bench_output $path] $name]] $unit at $corner"
    }
    if {[llength $parts] < 2} {
        return [join $parts]
    }
    return "[join [lrange $parts 0 end-1] {, }] and [lindex $parts end]"
}

# the corner of a bench's file in signoff's run folder, RUN/spec/BENCH/CORNER/FILE
proc datasheet::corner_of {path} {
    if {![regexp {/spec/[^/]+/([^/]+)/[^/]+$} [file normalize $path] -> corner]} {
        fail "$path is not in a bench's run folder, so its corner is unknown"
    }
    return $corner
}

# a model record names the corner and file of its parameters; set against figures at
# another corner it is refused
proc datasheet::provenance {path record corner} {
    foreach key {corner parameters} {
        if {![dict exists $record $key]} {
            fail "$path: no $key, so the record does not say which run made it"
        }
    }
    if {$corner ne "" && [dict get $record corner] ne $corner} {
        fail "$path: the record is at [dict get $record corner], the figures it is set against at $corner"
    }
    dict create corner [dict get $record corner] parameters [dict get $record parameters]
}

# "# name = value" lines ahead of a CSV's header
proc datasheet::csv_notes {path} {
    set notes {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        if {[string index $line 0] ne "#"} {
            break
        }
        if {![regexp {^#\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$} $line -> name value]} {
            fail "$path line $line_number: not a # name = value line: \"$line\""
        }
        if {[dict exists $notes $name]} {
            fail "$path line $line_number: $name given twice"
        }
        dict set notes $name $value
    }
    return $notes
}

proc datasheet::transfer {path} {
    variable transfer_header
    set lines [split [read_text $path] \n]
    set line_number [dict size [csv_notes $path]]
    set lines [lrange $lines $line_number end]
    if {[split [string trim [lindex $lines 0]] ,] ne $transfer_header} {
        fail "$path: header is not [join $transfer_header ,]"
    }
    set rows {}
    incr line_number
    foreach line [lrange $lines 1 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path line $line_number: expected 5 fields, found [llength $fields]"
        }
        set row [lmap field $fields {number $path $line_number [string trim $field]}]
        if {[lindex $row 2] != 0 && [lindex $row 2] != 1} {
            fail "$path line $line_number: gain bit is [lindex $fields 2]"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        fail "$path: fewer than two frames"
    }
    return $rows
}

proc datasheet::sequence {path} {
    variable sequence_keys
    record $path $sequence_keys
}

proc datasheet::transfer_record {path} {
    variable transfer_keys
    record $path $transfer_keys
}

# name = value lines, in file order; the figures that every record needs are numbers
proc datasheet::record {path keys} {
    set record {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$} $line -> name value]} {
            fail "$path line $line_number: not a name = value line: \"$line\""
        }
        if {[dict exists $record $name]} {
            fail "$path line $line_number: $name given twice"
        }
        dict set record $name $value
    }
    foreach key $keys {
        if {![dict exists $record $key]} {
            fail "$path: no $key"
        }
        if {![measure::IsFinite [dict get $record $key]]} {
            fail "$path: $key is \"[dict get $record $key]\", not a number"
        }
    }
    return $record
}

proc datasheet::pending {path} {
    set items {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*?)\s*$} $line -> key reason]} {
            fail "$path line $line_number: no reason given: \"$line\""
        }
        lappend items [list $key $reason]
    }
    return $items
}

proc datasheet::cds_weight {frequency t_cds} {
    expr {4.0 * sin(acos(-1.0) * $frequency * $t_cds) ** 2}
}

# frequency, density at B and the same weighted by the CDS function; the spectra file holds
# pairs of frequency and value, and the first value is the total density squared
proc datasheet::noise {path t_cds} {
    if {[catch {measure::read_columns $path} rows]} {
        fail $rows
    }
    set columns [llength [lindex $rows 0]]
    if {$columns % 2} {
        fail "$path: $columns columns, not pairs of frequency and value"
    }
    set previous 0
    set result {}
    foreach row $rows {
        lassign $row frequency density
        if {$frequency <= $previous} {
            fail "$path: frequency $frequency Hz is not above the one before"
        }
        if {$density < 0} {
            fail "$path: negative density at $frequency Hz"
        }
        set previous $frequency
        set density [expr {sqrt($density)}]
        lappend result [list $frequency $density [expr {$density * sqrt([cds_weight $frequency $t_cds])}]]
    }
    if {[llength $result] < 2} {
        fail "$path: fewer than two frequencies"
    }
    return $result
}

proc datasheet::noise_names {} {
    variable noise_figures
    variable budget
    variable two_phase_terms
    variable detectors
    set names $noise_figures
    foreach {name - -} $budget {
        lappend names ${name}_e
    }
    foreach name $two_phase_terms {
        lappend names ${name}_static_e
    }
    foreach cdet $detectors {
        lappend names enc_static_c${cdet}_e enc_two_phase_c${cdet}_e residual_c${cdet}_pct
    }
    return $names
}

# every figure is needed and positive, and the budget must add up to both estimates
proc datasheet::noise_log {path} {
    variable budget
    variable two_phase_terms
    set figures [bench_output $path]
    foreach name [noise_names] {
        set value [printed $path $figures $name]
        if {$value <= 0} {
            fail "$path: $name is [figure $value], not a positive figure"
        }
    }
    foreach {estimate suffix} {static _static_e two_phase _e} {
        set sum 0.0
        foreach {name - -} $budget {
            set term [expr {$name in $two_phase_terms ? "$name$suffix" : "${name}_e"}]
            set sum [expr {$sum + [dict get $figures $term] ** 2}]
        }
        set total [dict get $figures enc_${estimate}_e]
        if {abs(sqrt($sum) - $total) > 0.01 * $total} {
            fail "$path: the budget adds up to [figure [expr {sqrt($sum)}]] e-, enc_${estimate}_e is [figure $total] e-"
        }
    }
    return $figures
}

# the estimate that the hg_enc row took
proc datasheet::row_estimate {path figures} {
    set row [dict get $figures enc_e]
    foreach estimate {static two_phase} {
        if {abs($row - [dict get $figures enc_${estimate}_e]) <= 1e-6 * $row} {
            return $estimate
        }
    }
    fail "$path: enc_e of [figure $row] e- is neither the static nor the two-phase estimate"
}

# figures of one bench by corner
proc datasheet::corner_logs {spec_folder bench corners reader} {
    set result [dict create]
    foreach corner $corners {
        dict set result $corner [$reader [file join $spec_folder $bench $corner command.log]]
    }
    return $result
}

proc datasheet::cycle_log {path} {
    variable cycle_figures
    set figures [bench_output $path]
    foreach name $cycle_figures {
        printed $path $figures $name
    }
    return $figures
}

proc datasheet::electrons {value} {
    format %.1f $value
}

proc datasheet::percent {value} {
    format %#.3g $value
}

proc datasheet::capacitance {value} {
    format %.3g $value
}

# a bench figure in the text, formatted by the unit that its name ends with
proc datasheet::printed_text {name value} {
    switch -glob -- $name {
        *_e {electrons $value}
        *_pct {percent $value}
        *_ff {capacitance $value}
        *_mv {format %.1f $value}
        default {figure $value}
    }
}

proc datasheet::require_corners {corners wanted what} {
    foreach corner $wanted {
        if {$corner ni $corners} {
            fail "$what needs the corner $corner, which the run does not hold"
        }
    }
}

proc datasheet::budget_table {logs corners} {
    variable budget
    variable two_phase_terms
    set header {Source Mechanism}
    foreach corner $corners {
        lappend header "Static at $corner (e-)" "Two-phase at $corner (e-)"
    }
    set rows {}
    foreach {name source mechanism} $budget {
        set row [list $source $mechanism]
        foreach corner $corners {
            set figures [dict get $logs $corner]
            set static [expr {$name in $two_phase_terms ? "${name}_static_e" : "${name}_e"}]
            lappend row [electrons [dict get $figures $static]] [electrons [dict get $figures ${name}_e]]
        }
        lappend rows $row
    }
    set row {total {in quadrature}}
    foreach corner $corners {
        set figures [dict get $logs $corner]
        lappend row [electrons [dict get $figures enc_static_e]] [electrons [dict get $figures enc_two_phase_e]]
    }
    lappend rows $row
    table $header $rows
}

proc datasheet::detector_rows {logs corners} {
    variable detectors
    lmap cdet $detectors {
        set row [list $cdet]
        foreach corner $corners {
            set figures [dict get $logs $corner]
            lappend row [dict get $figures enc_static_c${cdet}_e] [dict get $figures enc_two_phase_c${cdet}_e]
        }
        set row
    }
}

proc datasheet::detector_table {logs corners} {
    variable detectors
    set header {{Detector (fF)}}
    foreach corner $corners {
        lappend header "Static at $corner (e-)" "Two-phase at $corner (e-)" "Residual at $corner (%)"
    }
    table $header [lmap cdet $detectors {
        set row [list $cdet]
        foreach corner $corners {
            set figures [dict get $logs $corner]
            lappend row [electrons [dict get $figures enc_static_c${cdet}_e]] \
                [electrons [dict get $figures enc_two_phase_c${cdet}_e]] \
                [percent [dict get $figures residual_c${cdet}_pct]]
        }
        set row
    }]
}

proc datasheet::low_gain_table {logs corners} {
    table {Corner {Pre-charging enabled (e-)} {Pre-charging disabled (e-)} {Frozen reset charge (e-)} \
            {kT/C on C_L and CLF (e-)} {C_L (fF)} {C_H (fF)}} [lmap corner $corners {
        set figures [dict get $logs $corner]
        list $corner [electrons [dict get $figures enc_lg_e]] [electrons [dict get $figures enc_lg_no_precharge_e]] \
            [electrons [dict get $figures reset_charge_e]] [electrons [dict get $figures clf_e]] \
            [capacitance [dict get $figures c_l_ff]] [capacitance [dict get $figures c_h_ff]]
    }]
}

proc datasheet::baseline_table {logs corners} {
    table {Corner {p (mV)} {Residual at 390 ns (% of p)} {GH above VDD (mV)}} [lmap corner $corners {
        set figures [dict get $logs $corner]
        list $corner [format %.1f [dict get $figures p_mv]] [percent [dict get $figures residual_pct]] \
            [format %.1f [dict get $figures gh_over_mv]]
    }]
}

# the highest figure over the corners and its corner
proc datasheet::highest {logs corners name} {
    set highest ""
    foreach corner $corners {
        set value [dict get $logs $corner $name]
        if {$highest eq "" || $value > $highest} {
            set highest $value
            set at $corner
        }
    }
    list $highest $at
}

# beyond the recorded forward bias of the S/H device's junction the datasheet cannot say that
# it stays off
proc datasheet::gain_bit_excursion {logs corners} {
    variable junction_recorded
    lassign [highest $logs $corners gh_over_mv] highest at
    if {$highest > $junction_recorded} {
        fail "GH rises [figure $highest] mV above VDD at $at, beyond the $junction_recorded mV of forward bias to which the S/H device's junction is recorded"
    }
    list $highest $at
}

# over-range frames of the cycle testbench, as printed in its "overrange:" lines
proc datasheet::overrange_lines {path} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set pattern "^overrange: ($number) x full scale over ($number) ns, lowest IN ($number) V,\
        lowest CLF ($number) V, next frame ($number) e-(?: \\(more than ($number) e-\\))?$"
    set frames {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        set line [string trim $line]
        if {![string match overrange:* $line]} {
            continue
        }
        if {![regexp $pattern $line -> multiple duration in clf next limit]} {
            fail "$path line $line_number: cannot read \"$line\""
        }
        set frame [dict create]
        foreach name {multiple duration in clf next} {
            dict set frame $name [number $path $line_number [set $name]]
        }
        if {[dict get $frame multiple] <= 0 || [dict get $frame duration] <= 0 || [dict get $frame next] < 0} {
            fail "$path line $line_number: \"$line\" is not an over-range frame"
        }
        if {[dict get $frame multiple] in [lmap previous $frames {dict get $previous multiple}]} {
            fail "$path line $line_number: [figure [dict get $frame multiple]] times full scale printed twice"
        }
        dict set frame miss [expr {$limit ne ""}]
        lappend frames $frame
    }
    if {![llength $frames]} {
        fail "$path: the bench printed no overrange line"
    }
    return $frames
}

# the over-range lines against the figures that the same run printed, which they must give
proc datasheet::overrange_log {path} {
    set figures [bench_output $path]
    set frames [overrange_lines $path]
    foreach name {overrange_in_v overrange_clf_v overrange_memory_e overrange_misses gcol_restore_ns} {
        printed $path $figures $name
    }
    if {[dict get $figures gcol_restore_ns] <= 0} {
        fail "$path: gcol_restore_ns is [figure [dict get $figures gcol_restore_ns]], not a time"
    }
    # the lines give volts to 1 mV and electrons to 0.01 e-
    foreach {name key mode resolution} {overrange_in_v in min 5e-4 overrange_clf_v clf min 5e-4 overrange_memory_e next max 5e-3} {
        set values [lmap frame $frames {dict get $frame $key}]
        set extreme [tcl::mathfunc::$mode {*}$values]
        if {abs($extreme - [dict get $figures $name]) > $resolution + 1e-9} {
            fail "$path: the overrange lines give [figure $extreme], $name is [figure [dict get $figures $name]]"
        }
    }
    set misses [llength [lsearch -all -exact [lmap frame $frames {dict get $frame miss}] 1]]
    if {$misses != [dict get $figures overrange_misses]} {
        fail "$path: $misses overrange lines are marked as misses, overrange_misses is [figure [dict get $figures overrange_misses]]"
    }
    dict create frames $frames figures $figures
}

proc datasheet::overrange_table {logs corners} {
    set first ""
    set rows {}
    foreach corner $corners {
        set frames [dict get $logs $corner frames]
        set multiples [lmap frame $frames {dict get $frame multiple}]
        if {$first eq ""} {
            set first $multiples
        } elseif {$multiples ne $first} {
            fail "the cycle testbench ran over-range frames of [join $multiples {, }] times full scale at $corner, of [join $first {, }] at [lindex $corners 0]"
        }
        foreach frame $frames {
            lappend rows [list $corner [figure [dict get $frame multiple]] [figure [dict get $frame duration]] \
                [format %.3f [dict get $frame in]] [format %.3f [dict get $frame clf]] \
                [format %.2f [dict get $frame next]] [expr {[dict get $frame miss] ? "yes" : "no"}]]
        }
    }
    table {Corner {Charge (times full scale)} {Delivered over (ns)} {Lowest IN (V)} {Lowest CLF (V)} \
        {Next frame (e-)} {Counted as a miss}} $rows
}

# the lowest or highest figure of any over-range frame, with its corner and multiple
proc datasheet::overrange_extreme {logs corners key mode} {
    set chosen ""
    foreach corner $corners {
        foreach frame [dict get $logs $corner frames] {
            set value [dict get $frame $key]
            if {$chosen eq "" || ($mode eq "min" ? $value < $chosen : $value > $chosen)} {
                set chosen $value
                set at $corner
                set multiple [dict get $frame multiple]
            }
        }
    }
    if {$chosen eq ""} {
        fail "no over-range frame at [join $corners {, }]"
    }
    list $chosen $at $multiple
}

# C_in fitted by the noise testbench and IN's extracted wiring in the tile
proc datasheet::in_wiring_log {path} {
    set figures [bench_output $path]
    set result [dict create]
    foreach name {c_in_ff c_in_wiring_ff} {
        set value [printed $path $figures $name]
        if {$value <= 0} {
            fail "$path: $name is [figure $value], not a capacitance"
        }
        dict set result $name $value
    }
    if {[dict get $result c_in_wiring_ff] >= [dict get $result c_in_ff]} {
        fail "$path: IN's wiring of [figure [dict get $result c_in_wiring_ff]] fF is not part of C_in, [figure [dict get $result c_in_ff]] fF"
    }
    return $result
}

proc datasheet::in_table {logs corners} {
    table {Corner {C_in fitted, 70 fF of detector included (fF)} {IN's wiring in the tile (fF)}} [lmap corner $corners {
        list $corner [format %.1f [dict get $logs $corner c_in_ff]] [format %.2f [dict get $logs $corner c_in_wiring_ff]]
    }]
}

# elements of the wire-load include that touch IN, in fF, and the script that wrote it
proc datasheet::wires_in {path} {
    set text [read_text $path]
    if {![regexp -line {^\*.*\mwritten by (\S+?)[.,;]?\s*$} $text -> generator]} {
        fail "$path does not name the script that wrote it"
    }
    set units {f 1.0 p 1e3 a 1e-3 {} 1e15}
    set inside 0
    set found 0
    set elements {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+wires(\s|$)} $line]} {
            set inside 1
            set found 1
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set inside 0
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp -nocase {^(x\S+)\s+(\S+)\s+(\S+)\s+\S+\s+c\s*=\s*(\S+?)([fpa]?)$} $line -> name first second value unit]} {
            fail "$path line $line_number: cannot read \"$line\""
        }
        set value [expr {[number $path $line_number $value] * [dict get $units [string tolower $unit]]}]
        if {$value <= 0} {
            fail "$path line $line_number: $name has no capacitance"
        }
        set first [string toupper $first]
        set second [string toupper $second]
        if {"IN" in [list $first $second]} {
            lappend elements [list $name [expr {$first eq "IN" ? $second : $first}] $value]
        }
    }
    if {!$found} {
        fail "$path: no subcircuit wires"
    }
    if {![llength $elements]} {
        fail "$path: no element on IN"
    }
    set total 0.0
    foreach element $elements {
        set total [expr {$total + [lindex $element 2]}]
    }
    dict create generator $generator elements $elements total $total
}

proc datasheet::wires_table {wires} {
    set rows [lmap element [dict get $wires elements] {
        lassign $element name other value
        list "`$name`" $other [format %.4f $value]
    }]
    lappend rows [list total "" [format %.4f [dict get $wires total]]]
    table {Element {From IN to} {Capacitance (fF)}} $rows
}

# rows of the drawn configurations at every corner, n/a where a row is not judged
proc datasheet::drawn_table {rows configurations corners} {
    set lines {}
    foreach row $rows {
        if {[dict get $row configuration] ni $configurations} {
            continue
        }
        set at [dict create]
        foreach entry [dict get $row entries] {
            set where [dict get $entry where]
            if {$where ni $corners} {
                fail "[dict get $row name] has a figure at \"$where\", which is not a corner of [dict get $row configuration]"
            }
            if {[dict exists $at $where]} {
                fail "[dict get $row name] has two figures at $where"
            }
            dict set at $where [dict get $entry value]
        }
        lappend lines [list [dict get $row configuration] [dict get $row name] [limit_text $row] \
            {*}[lmap corner $corners {expr {[dict exists $at $corner] ? [figure [dict get $at $corner]] : "n/a"}}] \
            [dict get $row status]]
    }
    if {![llength $lines]} {
        fail "no row of the configurations [join $configurations {, }]"
    }
    table [concat Configuration Row Limit $corners Status] $lines
}

# every configuration with its verdict, the checks that passed and those that did not
proc datasheet::verdict_table {verdicts} {
    table {Configuration Verdict {Checks passed} {Checks not passed} Run} [lmap {name entry} $verdicts {
        set report [dict get $entry report]
        set passed {}
        set other {}
        dict for {check result} [dict get $report checks] {
            if {![dict exists $result status]} {
                fail "[dict get $entry run]: the check $check has no status"
            }
            switch -- [dict get $result status] {
                pass {lappend passed $check}
                n/a {}
                default {lappend other "$check ([dict get $result status])"}
            }
        }
        list $name [dict get $report verdict] [join $passed {, }] [join $other {, }] "`[dict get $entry run]`"
    }]
}

proc datasheet::cycle {path} {
    variable cycle_vectors
    set first [lindex [split [read_text $path] \n] 0]
    set found [expr {[llength [regexp -all -inline {\S+} $first]] / 2}]
    if {$found != [llength $cycle_vectors]} {
        fail "$path holds $found vectors, the waveforms need [llength $cycle_vectors] ([join $cycle_vectors {, }])"
    }
    if {[catch {frames::load $path $cycle_vectors} waves]} {
        fail $waves
    }
    return $waves
}

# columns of one frame, time in ns from the start of the frame
proc datasheet::frame_rows {waves frame names} {
    set start [frames::start $frame]
    set end [frames::start [expr {$frame + 1}]]
    set times [dict get $waves time]
    if {[lindex $times end] < $end} {
        fail "the waveforms end before frame [expr {$frame + 1}] does"
    }
    set rows {}
    set index 0
    foreach t $times {
        if {$t >= $start && $t <= $end} {
            set row [list [expr {1e9 * ($t - $start)}]]
            foreach name $names {
                lappend row [lindex [dict get $waves $name] $index]
            }
            lappend rows $row
        }
        incr index
    }
    return $rows
}

# README and notes

proc datasheet::fenced_block {path text} {
    if {![regexp {```[^\n]*\n(.*?\n)```} $text -> block]} {
        fail "$path: no block diagram"
    }
    return "```\n$block```"
}

proc datasheet::first_table {path text} {
    set table {}
    foreach line [split $text \n] {
        if {[string match |* [string trim $line]]} {
            lappend table [string trim $line]
        } elseif {[llength $table]} {
            break
        }
    }
    if {[llength $table] < 3} {
        fail "$path: no table"
    }
    join $table \n
}

proc datasheet::section {path text heading} {
    if {![regexp "(?:^|\n)## [string map {. \\.} $heading]\n(.*?)(?=\n## |$)" $text -> body]} {
        fail "$path: no section $heading"
    }
    return $body
}

# markdown

proc datasheet::figure {value} {
    if {$value eq ""} {
        return ""
    }
    set text [format %.4g $value]
    expr {$text eq "-0" ? "0" : $text}
}

proc datasheet::limit_text {row} {
    set unit [dict get $row unit]
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return "[figure $low] to [figure $high] $unit"
    }
    if {$low ne ""} {
        return "at least [figure $low] $unit"
    }
    return "at most [figure $high] $unit"
}

proc datasheet::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap cell $row {string map {| /} $cell}] { | }] |"
    }
    join $lines \n
}

proc datasheet::results_table {rows} {
    table {Row Description Limit Typical {Worst corner} Worst Status Source Run} [lmap row $rows {
        set measured [expr {[dict get $row corner] ne ""}]
        list [dict get $row name] [dict get $row about] [limit_text $row] \
            [expr {!$measured ? "" : [dict get $row typical] eq "" ? "n/a" : [figure [dict get $row typical]]}] \
            [dict get $row corner] [figure [dict get $row worst]] [dict get $row status] \
            [dict get $row source] "`[dict get $row run]`"
    }]
}

proc datasheet::corners_table {corners} {
    table {Corner Process Supply Temperature Passives} [lmap corner $corners {
        list [dict get $corner name] [dict get $corner process] "[format %.1f [dict get $corner vdd]] V" \
            "[figure [dict get $corner temp]] C" \
            [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typical"}]
    }]
}

# @name@ fields of the template; a field that is not known stops the run
proc datasheet::fill {template fields} {
    set map {}
    foreach token [lsort -unique [regexp -all -inline {@[a-z][a-z0-9_.]*@} $template]] {
        set key [string trim $token @]
        if {![dict exists $fields $key]} {
            fail "the template names $token, which the generator does not know"
        }
        lappend map $token [dict get $fields $key]
    }
    string map $map $template
}

proc datasheet::relative {from path} {
    set from [file split [file normalize $from]]
    set target [file split [file normalize $path]]
    if {[lrange $target 0 [llength $from]-1] ne $from} {
        return [file normalize $path]
    }
    file join {*}[lrange $target [llength $from] end]
}

# plots

proc datasheet::write_rows {path rows} {
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc datasheet::check_image {path limit} {
    if {![file isfile $path] || [file size $path] == 0} {
        fail "no image written at $path"
    }
    if {[file size $path] > $limit} {
        fail "$path is [file size $path] bytes, more than $limit"
    }
}

proc datasheet::gnuplot {script output settings} {
    variable root
    variable plot_bytes
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed"
    }
    file delete $output
    set expressions [list "output='[string map {' ''} $output]'"]
    dict for {name value} $settings {
        lappend expressions "$name='[string map {' ''} $value]'"
    }
    if {[catch {exec gnuplot -e [join $expressions {; }] [file join $root doc plots $script] 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
    check_image $output $plot_bytes
}

proc datasheet::render {gds output} {
    variable root
    variable render_bytes
    if {[auto_execok klayout] eq ""} {
        fail "klayout is not installed"
    }
    if {![file isfile $gds]} {
        fail "missing input $gds"
    }
    file delete $output
    set options [list -rd gds=$gds -rd png=$output]
    if {[layer_properties] ne ""} {
        lappend options -rd lyp=[layer_properties]
    }
    if {[catch {exec klayout -zz -r [file join $root layout render.py] {*}$options 2>@1} message]} {
        fail "klayout failed on $gds: $message"
    }
    check_image $output $render_bytes
    if {![regexp {size_um = (\S+) (\S+)} $message -> width height]} {
        fail "klayout gave no size for $gds"
    }
    list $width $height
}

proc datasheet::layer_properties {} {
    if {![info exists ::env(PDK_ROOT)]} {
        return ""
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    expr {[file isfile $path] ? $path : ""}
}

# the line table that layout/lines.py prints from the tile's GDS
proc datasheet::lines {gds {properties ""}} {
    variable root
    if {[auto_execok klayout] eq ""} {
        fail "klayout is not installed"
    }
    if {![file isfile $gds]} {
        fail "missing input $gds"
    }
    if {$properties eq ""} {
        set properties [layer_properties]
    }
    if {$properties eq ""} {
        fail "the kit's KLayout layer properties are missing, so the lines' layers cannot be named"
    }
    if {[catch {exec klayout -zz -r [file join $root layout lines.py] -rd gds=$gds -rd lyp=$properties 2>@1} message]} {
        fail "klayout failed on the lines of $gds: $message"
    }
    return $message
}

proc datasheet::table_cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return ""
    }
    lmap cell [split [string range $line 1 end-1] |] {string trim $cell}
}

# the tables that lines.py printed: the lines, and the other ports if there are any
proc datasheet::line_tables {path text} {
    variable line_header
    variable others_header
    set blocks [regexp -all -inline {(?:[^\n]+\n?)+} [string map {\r {}} [string trim $text]]]
    if {[llength $blocks] == 0 || [llength $blocks] > 2} {
        fail "$path: lines.py printed [llength $blocks] tables, not the lines and the other ports"
    }
    set result [dict create lines {} table [string trim [lindex $blocks 0]] others ""]
    set rows [split [string trim [lindex $blocks 0]] \n]
    if {[table_cells [lindex $rows 0]] ne $line_header || [llength $rows] < 3} {
        fail "$path: the line table does not begin with [join $line_header { | }] or has no line"
    }
    set number {-?[0-9]+(?:\.[0-9]+)?}
    foreach row [lrange $rows 2 end] {
        set cells [table_cells $row]
        lassign $cells name direction layer width first second short
        if {[llength $cells] != 7 || $name eq "" || $layer eq "" || $direction ni {horizontal vertical}
                || ![regexp "^${number}(, ${number})?$" $width]
                || ![regexp "^\[xy\] $number$" $first] || ![regexp "^\[xy\] $number$" $second]
                || ![regexp "^(${number}), (${number})$" $short -> short_first short_second]} {
            fail "$path: cannot read the line \"$row\""
        }
        dict lappend result lines [dict create name $name direction $direction layer $layer \
            short [list $short_first $short_second]]
    }
    if {[llength $blocks] == 2} {
        set rows [split [string trim [lindex $blocks 1]] \n]
        if {[table_cells [lindex $rows 0]] ne $others_header || [llength $rows] < 3} {
            fail "$path: the second table does not begin with [join $others_header { | }] or is empty"
        }
        foreach row [lrange $rows 2 end] {
            if {[llength [table_cells $row]] != 3} {
                fail "$path: cannot read the port \"$row\""
            }
        }
        dict set result others [string trim [lindex $blocks 1]]
    }
    return $result
}

# whether the lines run to the outline, where tiles abut
proc datasheet::line_ends {lines} {
    set short {}
    set met {}
    foreach line $lines {
        lassign [dict get $line short] first second
        if {$first > 0.005 || $second > 0.005} {
            lappend short [dict get $line name]
        } else {
            lappend met [dict get $line name]
        }
    }
    if {![llength $short]} {
        return "Every line meets the outline at both ends, so the lines of abutted tiles join."
    }
    if {![llength $met]} {
        return "None of the [llength $short] lines reaches the outline. Each stops short of it by the figure in the last column, so abutted tiles leave their lines unjoined."
    }
    if {[llength $short] > [llength $met]} {
        return "Only [names_text $met] [expr {[llength $met] > 1 ? "meet" : "meets"}] the outline at both ends. The other [llength $short] lines stop short of it by the figure in the last column, so abutted tiles leave them unjoined."
    }
    return "[names_text $short] [expr {[llength $short] > 1 ? "stop" : "stops"}] short of the outline by the figure in the last column, so abutted tiles leave [expr {[llength $short] > 1 ? "them" : "it"}] unjoined. [expr {[llength $met] > 1 ? "The other [llength $met] lines meet" : "The other line meets"}] the outline at both ends."
}

proc datasheet::names_text {names} {
    if {[llength $names] < 2} {
        return [join $names]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# the area that a run gives for a cell against the outline of its GDS, which must agree
proc datasheet::outline_area {name area width height} {
    set drawn [expr {$width * $height}]
    if {$area <= 0 || abs($area - $drawn) > 0.005 * $area} {
        fail "$name: the run gives [figure $area] um^2, its GDS an outline of [format %.3f $width] by [format %.3f $height] um"
    }
    return $area
}

# the tile first, then each block with its share of the tile
proc datasheet::area_table {cells areas outlines} {
    set tile [dict get $areas pixel]
    table {Cell {Area (um^2)} {Outline (um)} {Share of the tile (%)}} [lmap name [concat pixel $cells] {
        lassign [dict get $outlines $name] width height
        set area [dict get $areas $name]
        list [expr {$name eq "pixel" ? "pixel (tile)" : $name}] [format %.1f $area] \
            "[format %.2f $width] by [format %.2f $height]" [format %.1f [expr {100.0 * $area / $tile}]]
    }]
}

# command line

proc datasheet::options {arguments} {
    variable root
    set options [dict create build [file join $root build] model "" cycle "" \
        output [file join $root doc datasheet.md] plots [file join $root doc plots]]
    foreach {option value} $arguments {
        set key [string range $option 2 end]
        if {![string match --* $option] || ![dict exists $options $key] || $value eq ""} {
            fail "usage: tclsh scripts/datasheet.tcl ?--build DIR? ?--model DIR? ?--cycle FILE? ?--output FILE? ?--plots DIR?"
        }
        dict set options $key [file normalize $value]
    }
    set build [dict get $options build]
    if {[dict get $options model] eq ""} {
        dict set options model [file join $build model]
    }
    if {[dict get $options cycle] eq ""} {
        dict set options cycle [file join $build signoff pixel spec cycle typ cycle.txt]
    }
    return $options
}

proc datasheet::main {arguments} {
    variable root
    variable configurations
    variable drawn_configurations
    variable tile_cells
    variable t_cds
    variable cycle_frames
    set options [options $arguments]
    set build [dict get $options build]
    set plots [dict get $options plots]
    set work [file join $build datasheet]
    set fields [dict create]

    # design
    set readme_path [file join $root README.md]
    set readme [read_text $readme_path]
    dict set fields diagram [fenced_block $readme_path $readme]
    dict set fields frame [first_table $readme_path [section $readme_path $readme Frame]]

    # rows of the specification
    set rows {}
    set verdicts {}
    foreach name $configurations {
        set spec_folder [file join $build signoff $name spec]
        set results [results $name [file join $root signoff $name.limits.toml] \
            [file join $spec_folder values.csv] [file join $build signoff $name report.json]]
        dict set results rows [no_corner_rows [dict get $results rows] \
            [no_corner_benches [file join $root signoff $name.toml]] $spec_folder]
        set report($name) [dict get $results report]
        dict set fields run.$name [dict get $results run]
        dict set verdicts $name [dict create report $report($name) run [dict get $results run]]
        if {$name eq "pixel"} {
            set corners [dict get $results corners]
            dict set fields corners [corners_table $corners]
        } elseif {[dict get $results corners] ne $corners} {
            fail "signoff/$name.limits.toml has other corners than signoff/pixel.limits.toml"
        }
        foreach row [dict get $results rows] {
            set key $name.[dict get $row name]
            dict set fields value.$key.typ [figure [dict get $row typical]]
            dict set fields value.$key.worst [figure [dict get $row worst]]
            dict set fields corner.$key [dict get $row corner]
            lappend rows $row
        }
    }
    dict set fields results [results_table $rows]
    dict set fields verdicts [verdict_table $verdicts]
    set corner_names [lmap corner $corners {dict get $corner name}]
    dict set fields drawn_rows [drawn_table $rows $drawn_configurations $corner_names]

    # test pulse decoded on transistors, and C_H from the model's csa run
    set pixel_spec [file join $build signoff pixel spec]
    dict set fields tp_fc [at_corners $pixel_spec cycle tp_fc fC [lmap corner $corners {dict get $corner name}]]
    set parameters_path [file join $pixel_spec model typ parameters.txt]
    set parameters [record $parameters_path {c_h c_l}]
    set c_h [dict get $parameters c_h]
    set c_l [dict get $parameters c_l]
    if {$c_h <= 0 || $c_l <= 0} {
        fail "$parameters_path: C_H of $c_h fF and C_L of $c_l fF are not capacitances"
    }
    dict set fields model.c_h [format %.2f $c_h]
    dict set fields model.c_l [format %.1f $c_l]
    dict set fields model.out_gain [format %.0f [expr {1e3 / $c_h}]]
    dict set fields model.lg_swing [format %.2f [expr {21.9 / ($c_h + $c_l)}]]
    dict set fields run.parameters [run_of $parameters_path]

    # noise budget, detector capacitance and low gain at every corner
    set noise_logs [corner_logs $pixel_spec noise $corner_names noise_log]
    set estimates [lsort -unique [dict values [dict map {corner figures} $noise_logs {
        row_estimate [file join $pixel_spec noise $corner command.log] $figures
    }]]]
    if {[llength $estimates] != 1} {
        fail "the hg_enc row takes the static estimate at some corners and the two-phase one at others"
    }
    dict for {corner figures} $noise_logs {
        dict for {name value} $figures {
            dict set fields noise.$corner.$name [printed_text $name $value]
        }
    }
    dict set fields noise.row_estimate [expr {$estimates eq "static" ?
        "The hg_enc row takes the static estimate. It takes the two-phase one only once a seeded transient of the input device's channel noise on the same netlist has checked it and that check is recorded." :
        "The hg_enc row takes the two-phase estimate, which a seeded transient of the input device's channel noise on the same netlist has checked."}]
    set budget_corners {typ slow}
    require_corners $corner_names $budget_corners "the noise budget"
    dict set fields noise_budget [budget_table $noise_logs $budget_corners]
    dict set fields noise_detector [detector_table $noise_logs $budget_corners]
    dict set fields noise_low_gain [low_gain_table $noise_logs $corner_names]
    dict set fields run.noise_log [run_of [file join $pixel_spec noise typ command.log]]

    # IN's capacitance: fitted, its wiring in the tile, and what the tile adds outside the blocks
    dict set fields in_capacitance [in_table [corner_logs $pixel_spec noise $corner_names in_wiring_log] $corner_names]
    set wires_path [file join $root cells wires.sp]
    set wires [wires_in $wires_path]
    dict set fields wires [wires_table $wires]
    dict set fields wires.generator [dict get $wires generator]
    dict set fields wires.in [format %.2f [dict get $wires total]]

    # baseline residual and the held gain bit, from the cycle testbench
    set cycle_logs [corner_logs $pixel_spec cycle $corner_names cycle_log]
    dict set fields baseline [baseline_table $cycle_logs $corner_names]
    lassign [gain_bit_excursion $cycle_logs $corner_names] highest at
    dict set fields gh.highest [format %.1f $highest]
    dict set fields gh.corner $at
    lassign [highest $cycle_logs $corner_names residual_pct] highest at
    dict set fields residual.highest [percent $highest]
    dict set fields residual.corner $at

    # over range and GCOL's restore, from the cycle testbench's own lines
    set overrange_logs [corner_logs $pixel_spec cycle $corner_names overrange_log]
    dict set fields overrange [overrange_table $overrange_logs $corner_names]
    lassign [overrange_extreme $overrange_logs $corner_names in min] lowest at multiple
    dict set fields overrange.in [format %.3f $lowest]
    dict set fields overrange.in_corner $at
    dict set fields overrange.in_multiple [figure $multiple]
    lassign [overrange_extreme $overrange_logs $corner_names clf min] lowest at multiple
    dict set fields overrange.clf [format %.3f $lowest]
    dict set fields overrange.clf_corner $at
    dict set fields overrange.clf_multiple [figure $multiple]
    lassign [overrange_extreme $overrange_logs $corner_names next max] largest at multiple
    dict set fields overrange.next [format %.2f $largest]
    dict set fields overrange.next_corner $at
    dict set fields overrange.next_multiple [figure $multiple]
    dict set fields gcol [at_corners $pixel_spec cycle gcol_restore_ns ns $corner_names]

    # notes of the runs outside CI
    foreach note {crossings mismatch} {
        set path [file join $root doc notes $note.md]
        dict set fields $note [first_table $path [read_text $path]]
    }

    # waveforms and spectra
    set linearity_path [file join $build signoff pixel spec linearity typ linearity.csv]
    set core_transfer [transfer $linearity_path]
    set core_corner [corner_of $linearity_path]
    dict set fields run.linearity [run_of $linearity_path]
    dict set fields corner.linearity $core_corner
    set noise_path [file join $pixel_spec noise typ hg_spectra.txt]
    set spectrum [noise $noise_path $t_cds]
    dict set fields run.noise [run_of $noise_path]
    set cycle_path [dict get $options cycle]
    set waves [cycle $cycle_path]
    foreach frame $cycle_frames label {high low} {
        set frame_data($label) [frame_rows $waves $frame {out a b col lg gh}]
    }
    dict set fields run.cycle [run_of $cycle_path]

    # model records, each at the corner and on the parameters that it names; the transfer
    # curve is set against the transistors' at their corner
    set model [dict get $options model]
    set transfer_path [file join $model transfer.csv]
    set model_transfer [transfer $transfer_path]
    set transfer_from [provenance $transfer_path [csv_notes $transfer_path] $core_corner]
    set transfer_summary_path [file join $model transfer.txt]
    set transfer_summary [transfer_record $transfer_summary_path]
    if {[provenance $transfer_summary_path $transfer_summary $core_corner] ne $transfer_from} {
        fail "$transfer_path and $transfer_summary_path name different parameters"
    }
    set sequence_path [file join $model sequence.txt]
    set record [sequence $sequence_path]
    set sequence_from [provenance $sequence_path $record ""]
    foreach {name path from} [list transfer $transfer_path $transfer_from sequence $sequence_path $sequence_from] {
        dict set fields run.$name [run_of $path]
        dict set fields corner.$name [dict get $from corner]
        dict set fields parameters.$name [run_of [file join $root [dict get $from parameters]]]
    }
    dict set fields sequence [table {Name Value} [lmap {name value} $record {list $name $value}]]
    dict set fields transfer_record [table {Name Value} [lmap {name value} $transfer_summary {list $name $value}]]

    # open items
    set pending_path [file join $root signoff pending]
    dict set fields open_items [table {Item Reason} [lmap item [pending $pending_path] {
        list "`[lindex $item 0]`" [lindex $item 1]
    }]]

    set output [dict get $options output]
    dict set fields plots [relative [file dirname $output] $plots]
    set template [read_text [file join $root doc datasheet.in]]

    # tile and blocks: areas from the tile's run against the outlines of their GDS, pictures and lines
    file mkdir $plots $work
    set tile_report_path [file join $build signoff pixel_drawn report.json]
    set areas [dict create]
    set outlines [dict create]
    foreach name [concat pixel $tile_cells] {
        set gds [file join $build layout $name.gds]
        set outline [render $gds [file join $plots layout_$name.png]]
        dict set areas $name [outline_area $name \
            [report_figure $tile_report_path $report(pixel_drawn) $name.area_um2] {*}$outline]
        dict set outlines $name $outline
        dict set fields run.layout [run_of $gds]
    }
    dict set fields area [area_table $tile_cells $areas $outlines]
    lassign [dict get $outlines pixel] width height
    dict set fields tile.area [format %.1f [dict get $areas pixel]]
    dict set fields tile.width [format %.2f $width]
    dict set fields tile.height [format %.2f $height]
    set blocks 0.0
    foreach name $tile_cells {
        set blocks [expr {$blocks + [dict get $areas $name]}]
    }
    dict set fields tile.blocks [format %.1f $blocks]
    dict set fields tile.blocks_pct [format %.0f [expr {100.0 * $blocks / [dict get $areas pixel]}]]
    set tile_gds [file join $build layout pixel.gds]
    set line_tables [line_tables $tile_gds [lines $tile_gds]]
    dict set fields lines [dict get $line_tables table]
    dict set fields lines.ends [line_ends [dict get $line_tables lines]]
    dict set fields lines.others [expr {[dict get $line_tables others] eq "" ? "" :
        "The other ports labelled in the top cell are not lines:\n\n[dict get $line_tables others]"}]

    # plots
    gnuplot transfer.gp [file join $plots transfer.png] [dict create \
        core [write_rows [file join $work transfer_core.dat] $core_transfer] \
        model [write_rows [file join $work transfer_model.dat] $model_transfer] \
        core_title "extracted tile at $core_corner, [run_of $linearity_path]" \
        model_title "model at [dict get $transfer_from corner], [run_of $transfer_path] on\
            [dict get $fields parameters.transfer]"]
    gnuplot noise.gp [file join $plots noise.png] [dict create \
        data [write_rows [file join $work noise.dat] $spectrum] \
        heading "High-gain noise at B in the signal phase, typ, extracted tile, noise testbench of [run_of $noise_path] (.noise)"]
    gnuplot enc.gp [file join $plots enc.png] [dict create \
        data [write_rows [file join $work enc.dat] [detector_rows $noise_logs $budget_corners]] \
        heading "High-gain ENC against the detector, extracted tile, noise testbench of [dict get $fields run.noise_log] (.noise estimates)"]
    set settings [dict create heading "One frame in each gain, typ, extracted tile, [run_of $cycle_path]"]
    foreach label {high low} {
        dict set settings $label [write_rows [file join $work cycle_$label.dat] $frame_data($label)]
    }
    gnuplot cycle.gp [file join $plots cycle.png] $settings

    # datasheet, written whole or not at all
    set text [fill $template $fields]
    set heading "<!-- Generated by scripts/datasheet.tcl from the signoff results. Do not edit by hand:\n     edit doc/datasheet.in and run make datasheet. -->\n\n"
    set temporary $output.part
    set channel [open $temporary w]
    puts -nonewline $channel $heading$text
    close $channel
    file rename -force $temporary $output
    puts "wrote $output and its plots in $plots"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {datasheet::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
