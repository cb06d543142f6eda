package require Tcl 8.6
package require csv
package require json
source [file join [file dirname [info script]] frames.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable configurations {pixel csa cds}
    variable t_cds 410e-9
    variable plot_bytes 200000
    variable values_header {row where value unit netlist}
    variable transfer_header {charge_fc col_v gain_bit decoded_fc error_fc}
    variable sequence_keys {frames errors worst_error_fc memory_e}
    variable transfer_keys {frames errors q_sw_fc worst_error_fc}
    variable cycle_vectors {col gcol lg out supply latch a b gh}
    # zero-based frames of the cycle testbench: 0.5 fC in high gain and 10 fC across the switch
    variable cycle_frames {1 3}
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

proc datasheet::limits {path} {
    set result [dict create kind "" specs {} corners {}]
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
            switch -- $table {
                spec {dict lappend result specs [check_spec $path $block]}
                corner {dict lappend result corners $block}
            }
            set table $name
            set block {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> key text]} {
            fail "$path line $line_number: cannot parse \"$line\""
        }
        set value [toml_value $path $line_number $text]
        if {$table eq "" && $key eq "kind"} {
            dict set result kind $value
        }
        dict set block $key $value
    }
    if {[dict get $result kind] eq ""} {
        fail "$path: no kind"
    }
    if {[llength [dict get $result specs]] == 0} {
        fail "$path: no \[\[spec\]\] rows"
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
        model.* {return "model against extracted core"}
        seq_sim.* {return "RTL with the model, Icarus"}
        seq_flow.* {return "routed sequencer, stock OpenROAD flow"}
        default {return "extracted core"}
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
            status $status source [source $kind [dict get $spec figure] $netlist] run $run]]
    }
    dict create rows $rows corners [dict get $limits corners] verdict [dict get $report verdict] \
        report $report run [run_of $report_path]
}

proc datasheet::transfer {path} {
    variable transfer_header
    set lines [split [read_text $path] \n]
    if {[split [string trim [lindex $lines 0]] ,] ne $transfer_header} {
        fail "$path: header is not [join $transfer_header ,]"
    }
    set rows {}
    set line_number 1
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

# frequency, output density and the same density weighted by the CDS function
proc datasheet::noise {path t_cds} {
    set rows [measure::read_columns $path 4]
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
        lappend result [list $frequency $density [expr {$density * sqrt([cds_weight $frequency $t_cds])}]]
    }
    return $result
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

proc datasheet::check_image {path} {
    variable plot_bytes
    if {![file isfile $path] || [file size $path] == 0} {
        fail "no image written at $path"
    }
    if {[file size $path] > $plot_bytes} {
        fail "$path is [file size $path] bytes, more than $plot_bytes"
    }
}

proc datasheet::gnuplot {script output settings} {
    variable root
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
    check_image $output
}

proc datasheet::render {gds output} {
    variable root
    if {[auto_execok klayout] eq ""} {
        fail "klayout is not installed"
    }
    if {![file isfile $gds]} {
        fail "missing input $gds"
    }
    file delete $output
    set options [list -rd gds=$gds -rd png=$output]
    if {[info exists ::env(PDK_ROOT)]} {
        set properties [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
        if {[file isfile $properties]} {
            lappend options -rd lyp=$properties
        }
    }
    if {[catch {exec klayout -zz -r [file join $root layout render.py] {*}$options 2>@1} message]} {
        fail "klayout failed on $gds: $message"
    }
    check_image $output
    if {![regexp {size_um = (\S+) (\S+)} $message -> width height]} {
        fail "klayout gave no size for $gds"
    }
    list $width $height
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
    foreach name $configurations {
        set results [results $name [file join $root signoff $name.limits.toml] \
            [file join $build signoff $name spec values.csv] [file join $build signoff $name report.json]]
        set report($name) [dict get $results report]
        dict set fields run.$name [dict get $results run]
        dict set fields verdict.$name [dict get $results verdict]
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

    # area
    set total 0.0
    foreach name {csa cds} {
        set path [file join $build signoff $name report.json]
        set area($name) [report_figure $path $report($name) $name.area_um2]
        set total [expr {$total + $area($name)}]
        dict set fields area.$name [format %.0f $area($name)]
    }
    dict set fields area.core [format %.0f $total]

    # notes of the runs outside CI
    foreach note {crossings mismatch} {
        set path [file join $root doc notes $note.md]
        dict set fields $note [first_table $path [read_text $path]]
    }

    # model records
    set model [dict get $options model]
    set transfer_path [file join $model transfer.csv]
    set sequence_path [file join $model sequence.txt]
    set model_transfer [transfer $transfer_path]
    set record [sequence $sequence_path]
    set transfer_summary_path [file join $model transfer.txt]
    set transfer_summary [transfer_record $transfer_summary_path]
    dict set fields run.transfer [run_of $transfer_path]
    dict set fields run.sequence [run_of $sequence_path]
    dict set fields sequence [table {Name Value} [lmap {name value} $record {list $name $value}]]
    dict set fields transfer_record [table {Name Value} [lmap {name value} $transfer_summary {list $name $value}]]

    # waveforms and spectra
    set linearity_path [file join $build signoff pixel spec linearity typ linearity.csv]
    set core_transfer [transfer $linearity_path]
    dict set fields run.linearity [run_of $linearity_path]
    set noise_path [file join $build signoff pixel spec noise typ noise_high.txt]
    set spectrum [noise $noise_path $t_cds]
    dict set fields run.noise [run_of $noise_path]
    set cycle_path [dict get $options cycle]
    set waves [cycle $cycle_path]
    foreach frame $cycle_frames label {high low} {
        set frame_data($label) [frame_rows $waves $frame {out a b col lg gh}]
    }
    dict set fields run.cycle [run_of $cycle_path]

    # open items
    set pending_path [file join $root signoff pending]
    dict set fields open_items [table {Item Reason} [lmap item [pending $pending_path] {
        list "`[lindex $item 0]`" [lindex $item 1]
    }]]

    set output [dict get $options output]
    dict set fields plots [relative [file dirname $output] $plots]
    set template [read_text [file join $root doc datasheet.in]]

    # layout pictures
    file mkdir $plots $work
    set area_rows {}
    foreach name {csa cds} {
        set gds [file join $build layout $name.gds]
        lassign [render $gds [file join $plots layout_$name.png]] width height
        dict set fields run.layout [run_of $gds]
        lappend area_rows [list $name [format %.0f $area($name)] \
            "[format %.1f $width] by [format %.1f $height]" \
            "`[run_of [file join $build signoff $name report.json]]`"]
    }
    dict set fields area [table {Block {Area (um^2)} {Outline (um)} Run} $area_rows]

    # plots
    gnuplot transfer.gp [file join $plots transfer.png] [dict create \
        core [write_rows [file join $work transfer_core.dat] $core_transfer] \
        model [write_rows [file join $work transfer_model.dat] $model_transfer] \
        core_title "extracted core at typ, [run_of $linearity_path]" \
        model_title "model, [run_of $transfer_path]"]
    gnuplot noise.gp [file join $plots noise.png] [dict create \
        data [write_rows [file join $work noise.dat] $spectrum] \
        heading "High-gain noise at B, typ, extracted core, [run_of $noise_path] (.noise estimate)"]
    set settings [dict create heading "One frame in each gain, typ, extracted core, [run_of $cycle_path]"]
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
