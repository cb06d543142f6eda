package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
source [file join [file dirname $tests_folder] scripts datasheet.tcl]
set cases [file join $tests_folder cases]

proc case {name} {
    file join $::cases $name
}

proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach wanted $expected got $actual {
        if {![string is double -strict $got] || abs($got - $wanted) > 1e-9 * abs($wanted) + 1e-12} {
            return 0
        }
    }
    return 1
}
customMatch near near

# run folders that the tests lay out, away from the working tree
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# a bench's output where signoff keeps it, RUN/spec/BENCH/CORNER/command.log
proc bench_run {bench corner case} {
    set folder [file join $::scratch spec $bench $corner]
    file mkdir $folder
    file copy -force [case $case] [file join $folder command.log]
    file join $::scratch spec
}

set temporaries {}
proc temporary {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    lappend ::temporaries $path
    return $path
}

proc row_of {results name} {
    foreach row [dict get $results rows] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "no row $name"
}

proc summary {results name} {
    set row [row_of $results $name]
    list [dict get $row typical] [dict get $row corner] [dict get $row worst] [dict get $row status]
}

set sample [datasheet::results sample [case datasheet_limits.toml] [case datasheet_values.csv] \
    [case datasheet_report.json]]

# limits

test limits-1.1 {rows, kind and corners of a limits file} -body {
    set limits [datasheet::limits [case datasheet_limits.toml]]
    list [dict get $limits kind] [llength [dict get $limits specs]] \
        [lmap corner [dict get $limits corners] {dict get $corner name}]
} -result {models 9 {typ slow}}

test limits-1.2 {values, arrays, booleans and quotes} -body {
    set specs [dict get [datasheet::limits [case datasheet_limits.toml]] specs]
    set band [lindex $specs 4]
    set spread [lindex $specs 5]
    set stretch [lindex $specs 7]
    list [dict get $band min] [dict get $band max] [dict get $spread corners] \
        [dict get $stretch stretch] [dict get $stretch about] [dict get [lindex $specs 0] stretch]
} -result {140.0 230.0 slow 1 {stretch, "quoted" text} 0}

test limits-2.1 {a line that is not a key and value fails} -body {
    datasheet::limits [temporary "kind = \"models\"\n\[\[spec\]\]\nname = \"a\"\nmax 3\n"]
} -returnCodes error -match glob -result {*line 4: cannot parse "max 3"}

test limits-2.2 {a row without a limit fails} -body {
    datasheet::limits [temporary "kind = \"models\"\n\[\[spec\]\]\nname = \"a\"\nfigure = \"b.c\"\nunit = \"V\"\nabout = \"d\"\n"]
} -returnCodes error -match glob -result {*spec a has neither min nor max}

test limits-2.3 {a value that is not a number fails} -body {
    datasheet::limits [temporary "kind = \"models\"\n\[\[spec\]\]\nname = \"a\"\nmax = 3x\n"]
} -returnCodes error -match glob -result {*line 4: "3x" is not a finite number}

# values

test values-1.1 {entries of a row in file order, quoted corner phrase} -body {
    set values [datasheet::values [case datasheet_values.csv]]
    list [lmap entry [dict get $values band] {dict get $entry where}] \
        [dict get [lindex [dict get $values spread] 0] where]
} -result {{typ slow fast} {slow, sigma/mean of 30 samples}}

test values-2.1 {a garbled value fails} -body {
    datasheet::values [case datasheet_values_garbled.csv]
} -returnCodes error -match glob -result {*datasheet_values_garbled.csv line 3: "fast" is not a finite number}

test values-2.2 {a missing file fails} -body {
    datasheet::values [case datasheet_no_such_file.csv]
} -returnCodes error -match glob -result {datasheet: missing input *datasheet_no_such_file.csv}

test values-2.3 {an empty file fails} -body {
    datasheet::values [case empty.txt]
} -returnCodes error -match glob -result {datasheet: empty input *empty.txt}

test values-2.4 {a wrong header fails} -body {
    datasheet::values [temporary "row,value,unit\nhg_gain,202,mV/fC\n"]
} -returnCodes error -match glob -result {*header is not row,where,value,unit,netlist}

test values-2.5 {a short line fails} -body {
    datasheet::values [temporary "row,where,value,unit,netlist\nhg_gain,typ,202\n"]
} -returnCodes error -match glob -result {*line 2: expected 5 fields, found 3}

# typical and worst

test worst-1.1 {max row, largest value last} -body {
    summary $sample rising_max
} -result {4.0 slow 9.0 met}

test worst-1.2 {max row, largest value first} -body {
    summary $sample falling_max
} -result {9.0 typ 9.0 met}

test worst-1.3 {min row, smallest value first} -body {
    summary $sample rising_min
} -result {6.0 typ 6.0 met}

test worst-1.4 {min row, smallest value last} -body {
    summary $sample falling_min
} -result {8.0 slow 6.0 met}

test worst-1.5 {two-sided row, nearest its upper limit} -body {
    summary $sample band
} -result {200.0 fast 225.0 met}

test worst-1.6 {two-sided row, nearest its lower limit} -body {
    set spec [dict create min 140.0 max 230.0]
    dict get [datasheet::worst $spec {{where typ value 200.0} {where slow value 150.0} {where fast value 220.0}}] where
} -result slow

test worst-1.7 {a row beyond its limit is missed} -body {
    summary $sample beyond
} -result {38.5 slow 41.25 missed}

test worst-1.8 {a stretch row is marked} -body {
    summary $sample stretch
} -result {33.0 slow 35.0 {missed (stretch)}}

test worst-1.9 {a row with no typical figure} -body {
    summary $sample spread
} -result {{} {slow, sigma/mean of 30 samples} 0.011 met}

test worst-1.10 {a row with no figure is not measured} -body {
    summary $sample later
} -result {{} {} {} {not measured}}

test worst-1.11 {beyond both limits, the furthest wins} -body {
    set spec [dict create min 140.0 max 230.0]
    dict get [datasheet::worst $spec {{where typ value 120.0} {where fast value 260.0}}] where
} -result fast

# results of a configuration

test results-1.1 {source and run of each row} -body {
    lmap name {band later} {
        set row [row_of $sample $name]
        list [dict get $row source] [string match "file *datasheet_values.csv" [dict get $row run]]
    }
} -result {{{extracted core} 1} {{model against extracted core} 1}}

test results-1.2 {verdict from the report} -body {
    dict get $sample verdict
} -result FAIL

test results-2.1 {a row that the limits do not hold fails} -body {
    datasheet::results sample [case datasheet_limits.toml] \
        [temporary "row,where,value,unit,netlist\nunknown,typ,1,uA,schematic\n"] [case datasheet_report.json]
} -returnCodes error -match glob -result {*row unknown is not in *datasheet_limits.toml}

test results-2.2 {a unit that differs from the limit fails} -body {
    datasheet::results sample [case datasheet_limits.toml] \
        [temporary "row,where,value,unit,netlist\nrising_max,typ,1,mA,schematic\n"] [case datasheet_report.json]
} -returnCodes error -match glob -result {*row rising_max is in mA, the limit in uA}

test results-2.3 {a status that disagrees with the report fails} -body {
    datasheet::results sample [case datasheet_limits.toml] \
        [temporary "row,where,value,unit,netlist\nrising_max,typ,12,uA,schematic\n"] [case datasheet_report.json]
} -returnCodes error -match glob -result {datasheet: rising_max: *says pass, the figures in * say missed}

test results-1.3 {a stretch row that the report passes} -body {
    set results [datasheet::results sample [case datasheet_limits.toml] \
        [temporary "row,where,value,unit,netlist\nstretch,typ,19,e-,schematic\n"] [case datasheet_report_stretch.json]]
    dict get [row_of $results stretch] status
} -result {met (stretch)}

test results-2.4 {a garbled report fails} -body {
    datasheet::results sample [case datasheet_limits.toml] [case datasheet_values.csv] [temporary "\{\"verdict\": "]
} -returnCodes error -match glob -result {datasheet: *}

test results-2.5 {a report without figures fails} -body {
    datasheet::report [temporary "{\"verdict\": \"PASS\", \"checks\": {}}"]
} -returnCodes error -match glob -result {*no figures}

test source-1.1 {labels of the sources} -body {
    list [datasheet::source models cycle.errors schematic] [datasheet::source models model.gain_error_pct ""] \
        [datasheet::source models seq_sim.failures ""] [datasheet::source models seq_sim.unknown_outputs ""] \
        [datasheet::source models seq_flow.worst_slack_ns ""] \
        [datasheet::source analog csa_loop.pm_deg layout] [datasheet::source analog csa_loop.pm_deg ""] \
        [datasheet::source analog csa_loop.pm_deg schematic]
} -result {{extracted core} {model against extracted core} {RTL with the model on nominal parameters, Icarus} {RTL, Icarus} {routed sequencer, stock OpenROAD flow} {extracted layout} {extracted layout} schematic}

test report-1.1 {a figure from the report} -body {
    datasheet::report_figure x [datasheet::report [case datasheet_report.json]] csa.area_um2
} -result 200.946

test report-2.1 {a missing figure fails} -body {
    datasheet::report_figure x [datasheet::report [case datasheet_report.json]] cds.area_um2
} -returnCodes error -result {datasheet: x: no figure cds.area_um2}

# runs

test run_of-1.1 {commands that leave each file} -body {
    lmap path {
        /p/build/signoff/pixel/spec/values.csv
        /p/build/signoff/pixel.sim.cycle/spec/cycle/typ/cycle.txt
        /p/build/signoff/pixel.sim.swpt+pedestal/spec/swpt/slow/x.txt
        /p/build/model/transfer.csv
        /p/build/model/sequence.txt
        /p/build/layout/csa.gds
        /tmp/other/transfer.csv
    } {datasheet::run_of $path}
} -result {{signoff run signoff/pixel.toml} {signoff sim signoff/pixel.toml cycle --corner typ} {signoff sim signoff/pixel.toml swpt pedestal --corner slow} {make model-transfer} {make model-sequence} {make layout} {file /tmp/other/transfer.csv}}

test run_of-1.2 {the run behind a model record's parameters} -body {
    lmap path {
        /p/build/signoff/pixel/spec/model/typ/parameters.txt
        /p/build/signoff/pixel.sim.model/spec/model/typ/parameters.txt
    } {datasheet::run_of $path}
} -result {{signoff run signoff/pixel.toml} {signoff sim signoff/pixel.toml model --corner typ}}

# benches without corners

test benches-1.1 {benches that no corner bears on, with their reasons} -body {
    datasheet::no_corner_benches [case datasheet_config.toml]
} -result {seq_sim {logic with ideal delays} seq_flow {the flow times its own corners}}

test no_corner-1.1 {rows of benches without corners have no typical figure and name the flow's corner} -setup {
    set spec [bench_run seq_flow typ datasheet_flow_output.txt]
} -body {
    set rows [list \
        [dict create name band figure gain.hg_mv_fc typical 200.0 corner fast worst 225.0] \
        [dict create name bench figure seq_sim.failures typical 0.0 corner typ worst 0.0] \
        [dict create name slack figure seq_flow.worst_slack_ns typical 0.133 corner typ worst 0.133] \
        [dict create name routed figure seq_flow.route_violations typical "" corner "" worst ""]]
    lmap row [datasheet::no_corner_rows $rows [datasheet::no_corner_benches [case datasheet_config.toml]] $spec] {
        list [dict get $row typical] [dict get $row corner]
    }
} -cleanup {
    file delete -force $spec
} -result {{200.0 fast} {{} {no corner}} {{} {hold at fast}} {{} {}}}

test flow_corner-1.1 {the worst slack found among the corners, setup or hold} -body {
    list [datasheet::flow_corner x [datasheet::bench_output [case datasheet_flow_output.txt]] 0.133] \
        [datasheet::flow_corner x {setup_slack_slow_ns -0.21 hold_slack_slow_ns 0.4 setup_slack_fast_ns 1.2} -0.21]
} -result {{hold at fast} {setup at slow}}

test flow_corner-2.1 {a worst slack that no corner printed fails} -body {
    datasheet::flow_corner x [datasheet::bench_output [case datasheet_flow_output.txt]] 0.2
} -returnCodes error -result {datasheet: x: no setup or hold slack of a corner is the worst slack 0.2 ns}

test no_corner-2.1 {a flow run without its output fails} -body {
    datasheet::no_corner_rows [list [dict create name slack figure seq_flow.worst_slack_ns typical 0.1 corner typ worst 0.1]] \
        [datasheet::no_corner_benches [case datasheet_config.toml]] [file join $scratch no_such_spec]
} -returnCodes error -match glob -result {datasheet: missing input *no_such_spec/seq_flow/typ/command.log}

test benches-2.1 {a bench without corners and without a name fails} -body {
    datasheet::no_corner_benches [temporary "\[\[bench\]\]\ncommand = \"x\"\nno_corners = \"a reason\"\n"]
} -returnCodes error -match glob -result {*a \[\[bench\]\] block has no name}

# figures that a bench printed

test bench_output-1.1 {figures among the bench's other lines} -body {
    set figures [datasheet::bench_output [case datasheet_cycle_typ.log]]
    list [dict get $figures tp_fc] [dict get $figures errors] [dict exists $figures frame]
} -result {9.8512 0.0 0}

test bench_output-2.1 {a figure printed twice fails} -body {
    datasheet::bench_output [temporary "tp_fc = 9.8\ntp_fc = 9.9\n"]
} -returnCodes error -match glob -result {*line 2: tp_fc printed twice}

test bench_output-2.2 {a garbled figure fails} -body {
    datasheet::bench_output [temporary "tp_fc = 9.8x\n"]
} -returnCodes error -match glob -result {*line 1: "9.8x" is not a finite number}

test bench_output-2.3 {a figure with trailing text fails} -body {
    datasheet::bench_output [temporary "errors = 0\ntp_fc = 9.8 fC\n"]
} -returnCodes error -match glob -result {*line 2: "9.8 fC" is not a finite number}

test at_corners-1.1 {the test-pulse charge at each corner, in the corners' order} -setup {
    bench_run cycle typ datasheet_cycle_typ.log
    set spec [bench_run cycle slow datasheet_cycle_slow.log]
} -body {
    list [datasheet::at_corners $spec cycle tp_fc fC {typ slow}] [datasheet::at_corners $spec cycle tp_fc fC {slow}]
} -cleanup {
    file delete -force $spec
} -result {{9.851 fC at typ and 9.013 fC at slow} {9.013 fC at slow}}

test at_corners-2.1 {a corner whose cycle run printed no test-pulse charge fails} -setup {
    bench_run cycle typ datasheet_cycle_typ.log
    set spec [bench_run cycle slow datasheet_cycle_no_tp.log]
} -body {
    datasheet::at_corners $spec cycle tp_fc fC {typ slow}
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {datasheet: *cycle/slow/command.log: the bench printed no tp_fc}

test at_corners-2.2 {a corner without a cycle run fails} -setup {
    set spec [bench_run cycle typ datasheet_cycle_typ.log]
} -body {
    datasheet::at_corners $spec cycle tp_fc fC {typ fast}
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {datasheet: missing input *cycle/fast/command.log}

# provenance of the model records

test corner_of-1.1 {the corner of a bench's file} -body {
    datasheet::corner_of /p/build/signoff/pixel/spec/linearity/slow_cold/linearity.csv
} -result slow_cold

test corner_of-2.1 {a file outside a run folder has no corner} -body {
    datasheet::corner_of /tmp/linearity.csv
} -returnCodes error -result {datasheet: /tmp/linearity.csv is not in a bench's run folder, so its corner is unknown}

test provenance-1.1 {a record at the corner of the figures it is set against} -body {
    set path [case datasheet_transfer_record.txt]
    datasheet::provenance $path [datasheet::transfer_record $path] typ
} -result {corner typ parameters build/signoff/pixel/spec/model/typ/parameters.txt}

test provenance-2.1 {a record at another corner is refused} -body {
    set path [case datasheet_transfer_record_slow.txt]
    datasheet::provenance $path [datasheet::transfer_record $path] typ
} -returnCodes error -match glob -result {datasheet: *datasheet_transfer_record_slow.txt: the record is at slow, the figures it is set against at typ}

test provenance-2.2 {a record that names no corner is refused} -body {
    set path [case datasheet_sequence.txt]
    datasheet::provenance $path [datasheet::sequence $path] ""
} -returnCodes error -match glob -result {*datasheet_sequence.txt: no corner, so the record does not say which run made it}

test provenance-1.2 {a record set against nothing may be at any corner} -body {
    set path [case datasheet_transfer_record_slow.txt]
    dict get [datasheet::provenance $path [datasheet::transfer_record $path] ""] corner
} -result slow

test csv_notes-1.1 {a model transfer curve with its provenance ahead of the header} -body {
    set path [case datasheet_transfer_model.csv]
    set rows [datasheet::transfer $path]
    list [datasheet::provenance $path [datasheet::csv_notes $path] typ] [llength $rows] [lindex $rows 2]
} -result {{corner typ parameters build/signoff/pixel/spec/model/typ/parameters.txt} 3 {10.0 0.865 1.0 10.1 0.1}}

test csv_notes-1.2 {a curve without notes has none} -body {
    datasheet::csv_notes [case datasheet_transfer.csv]
} -result {}

test csv_notes-2.1 {a garbled note fails} -body {
    datasheet::csv_notes [temporary "# corner typ\ncharge_fc,col_v,gain_bit,decoded_fc,error_fc\n"]
} -returnCodes error -match glob -result {*line 1: not a # name = value line: "# corner typ"}

test csv_notes-2.2 {a note given twice fails, so the header is not lost} -body {
    datasheet::csv_notes [temporary "# corner = typ\n# corner = slow\ncharge_fc,col_v,gain_bit,decoded_fc,error_fc\n"]
} -returnCodes error -match glob -result {*line 2: corner given twice}

test csv_notes-2.3 {a model curve at another corner is refused} -body {
    set path [temporary "# corner = fast\n# parameters = p.txt\ncharge_fc,col_v,gain_bit,decoded_fc,error_fc\n1,0.5,0,1,0\n2,0.6,0,2,0\n"]
    datasheet::transfer $path
    datasheet::provenance $path [datasheet::csv_notes $path] typ
} -returnCodes error -match glob -result {*: the record is at fast, the figures it is set against at typ}

# CDS weighting

test cds_weight-1.1 {zero at DC, 4 at half the CDS rate, 1 at a sixth} -body {
    set t 410e-9
    list [datasheet::cds_weight 0 $t] [datasheet::cds_weight [expr {0.5 / $t}] $t] \
        [datasheet::cds_weight [expr {1 / (6 * $t)}] $t]
} -match near -result {0 4 1}

test cds_weight-1.2 {zero again at the CDS rate} -body {
    set t 410e-9
    expr {[datasheet::cds_weight [expr {1 / $t}] $t] < 1e-20}
} -result 1

test noise-1.1 {density from the squared total, weighted by 2 sin} -body {
    set rows [datasheet::noise [case datasheet_noise.txt] 410e-9]
    concat [lmap row $rows {lindex $row 1}] [lmap row $rows {lindex $row 2}]
} -match near -result {2e-7 3e-7 1e-7 2e-7 6e-7 0}

test noise-2.1 {rows of different lengths fail} -body {
    datasheet::noise [case wrong_columns.txt] 410e-9
} -returnCodes error -match glob -result {*line 2: expected 2 columns, found 3}

test noise-2.2 {frequencies out of order fail} -body {
    datasheet::noise [temporary "2e6 1e-14 2e6 1e-16\n1e6 1e-14 1e6 1e-16\n"] 410e-9
} -returnCodes error -match glob -result {*frequency 1000000.0 Hz is not above the one before}

test noise-2.3 {a negative density fails} -body {
    datasheet::noise [temporary "1e6 1e-14 1e6 1e-16\n2e6 -1e-14 2e6 1e-16\n"] 410e-9
} -returnCodes error -match glob -result {*negative density at 2000000.0 Hz}

test noise-2.4 {a column without its frequency fails} -body {
    datasheet::noise [temporary "1e6 1e-14 1e-16\n2e6 1e-14 1e-16\n"] 410e-9
} -returnCodes error -match glob -result {*3 columns, not pairs of frequency and value}

test noise-2.5 {a single frequency fails} -body {
    datasheet::noise [temporary "1e6 1e-14\n"] 410e-9
} -returnCodes error -match glob -result {*fewer than two frequencies}

# noise testbench figures

proc noise_text {args} {
    set text [datasheet::read_text [case datasheet_noise.log]]
    foreach {name value} $args {
        regsub -line "^$name = .*$" $text "$name = $value" text
    }
    temporary $text
}

test noise_log-1.1 {every figure of a corner} -body {
    set figures [datasheet::noise_log [case datasheet_noise.log]]
    list [llength [datasheet::noise_names]] [dict size $figures] [dict get $figures enc_two_phase_e] \
        [dict get $figures enc_two_phase_c150_e] [dict get $figures clf_e]
} -result {49 49 30.5667 41.722 64.2505}

test noise_log-2.1 {a log without one figure fails} -body {
    datasheet::noise_log [case datasheet_noise_no_reset.log]
} -returnCodes error -match glob -result {datasheet: *datasheet_noise_no_reset.log: the bench printed no reset_e}

test noise_log-2.2 {a garbled figure fails} -body {
    datasheet::noise_log [case datasheet_noise_garbled.log]
} -returnCodes error -match glob -result {datasheet: *datasheet_noise_garbled.log line 8: "11.86 e-" is not a finite number}

test noise_log-2.3 {a zero figure fails} -body {
    datasheet::noise_log [noise_text clamp_e 0]
} -returnCodes error -match glob -result {*: clamp_e is 0, not a positive figure}

test noise_log-2.4 {a budget that does not add up to its estimate fails} -body {
    datasheet::noise_log [noise_text enc_two_phase_e 28.1]
} -returnCodes error -match glob -result {*: the budget adds up to 30.57 e-, enc_two_phase_e is 28.1 e-}

test noise_log-2.5 {a missing log fails} -body {
    datasheet::noise_log [case datasheet_no_such_noise.log]
} -returnCodes error -match glob -result {datasheet: missing input *datasheet_no_such_noise.log}

test row_estimate-1.1 {the estimate that the row took} -body {
    list [datasheet::row_estimate x [datasheet::noise_log [case datasheet_noise.log]]] \
        [datasheet::row_estimate x [datasheet::noise_log [noise_text enc_e 30.5667]]]
} -result {static two_phase}

test row_estimate-2.1 {a row figure that is neither estimate fails} -body {
    datasheet::row_estimate x [datasheet::noise_log [noise_text enc_e 31]]
} -returnCodes error -result {datasheet: x: enc_e of 31 e- is neither the static nor the two-phase estimate}

test corner_logs-1.1 {logs by corner} -setup {
    bench_run noise typ datasheet_noise.log
    set spec [bench_run noise slow datasheet_noise.log]
} -body {
    dict keys [datasheet::corner_logs $spec noise {typ slow} datasheet::noise_log]
} -cleanup {
    file delete -force $spec
} -result {typ slow}

test corner_logs-2.1 {a corner without a noise log fails} -setup {
    set spec [bench_run noise typ datasheet_noise.log]
} -body {
    datasheet::corner_logs $spec noise {typ slow} datasheet::noise_log
} -cleanup {
    file delete -force $spec
} -returnCodes error -match glob -result {datasheet: missing input *noise/slow/command.log}

test require_corners-2.1 {a table at a corner that the run does not hold fails} -body {
    datasheet::require_corners {typ fast} {typ slow} "the noise budget"
} -returnCodes error -result {datasheet: the noise budget needs the corner slow, which the run does not hold}

set noise_logs [dict create typ [datasheet::noise_log [case datasheet_noise.log]] \
    slow [datasheet::noise_log [noise_text enc_static_e 34.0015 enc_two_phase_e 32.2514 input_channel_static_e 24.7607 \
        input_channel_e 23.1808 input_gate_static_e 13.4028 input_gate_e 12.542 input_flicker_static_e 12.8641 \
        input_flicker_e 12.5452 load_channel_static_e 8.84658 load_channel_e 8.27969 load_flicker_static_e 1.31909 \
        load_flicker_e 1.29611 cds_e 9.62114 other_e 4.58479 clamp_e 1.88251 reset_e 0.870664 enc_e 34.0015 \
        enc_lg_e 103.148 enc_lg_no_precharge_e 562.094 reset_charge_e 138.737 enc_static_c70_e 34.0015 \
        enc_two_phase_c70_e 32.2514]]]

test budget_table-1.1 {terms and totals in both estimates at two corners} -body {
    lrange [split [datasheet::budget_table $noise_logs {typ slow}] \n] 0 2
} -result {{| Source | Mechanism | Static at typ (e-) | Two-phase at typ (e-) | Static at slow (e-) | Two-phase at slow (e-) |} |---|---|---|---|---|---| {| input device | channel | 23.8 | 22.2 | 24.8 | 23.2 |}}

test budget_table-1.2 {static terms take the same figure in both estimates, and the totals close the table} -body {
    lrange [split [datasheet::budget_table $noise_logs {typ slow}] \n] end-2 end
} -result {{| clamp | kT/C on C_CDS | 1.7 | 1.7 | 1.9 | 1.9 |} {| reset switch | frozen charge times the residual | 0.4 | 0.4 | 0.9 | 0.9 |} {| total | in quadrature | 32.4 | 30.6 | 34.0 | 32.3 |}}

test detector_table-1.1 {estimates and residual against the detector} -body {
    set lines [split [datasheet::detector_table $noise_logs {typ}] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 2] [lindex $lines end]
} -result {9 {| Detector (fF) | Static at typ (e-) | Two-phase at typ (e-) | Residual at typ (%) |} {| 30 | 25.2 | 24.1 | 0.0200 |} {| 150 | 44.7 | 41.7 | 2.97 |}}

test detector_rows-1.1 {plot rows, static and two-phase at each corner} -body {
    lindex [datasheet::detector_rows $noise_logs {typ slow}] 2
} -result {70 32.4112 30.5667 34.0015 32.2514}

test low_gain_table-1.1 {pre-charging enabled and disabled at each corner} -body {
    lrange [split [datasheet::low_gain_table $noise_logs {typ slow}] \n] 2 end
} -result {{| typ | 97.1 | 531.4 | 132.8 | 64.3 | 16.1 | 4.09 |} {| slow | 103.1 | 562.1 | 138.7 | 64.3 | 16.1 | 4.09 |}}

test printed_text-1.1 {figures in the text by their unit} -body {
    lmap {name value} {enc_lg_e 97.1111 residual_c30_pct 0.019985 c_in_ff 119.968 gh_over_mv 195.599 gain_b_mv_fc 233.135} {
        datasheet::printed_text $name $value
    }
} -result {97.1 0.0200 120 195.6 233.1}

# cycle testbench figures

test cycle_log-1.1 {residual and the held gain bit} -setup {
    bench_run cycle typ datasheet_cycle_typ.log
    set spec [bench_run cycle slow datasheet_cycle_slow.log]
} -body {
    datasheet::baseline_table [datasheet::corner_logs $spec cycle {typ slow} datasheet::cycle_log] {typ slow}
} -cleanup {
    file delete -force $spec
} -result "| Corner | p (mV) | Residual at 390 ns (% of p) | GH above VDD (mV) |\n|---|---|---|---|\n| typ | 198.8 | 0.337 | 162.5 |\n| slow | 145.0 | 0.627 | 128.3 |"

test cycle_log-2.1 {a cycle log without the residual fails} -body {
    datasheet::cycle_log [case datasheet_cycle_no_tp.log]
} -returnCodes error -match glob -result {*datasheet_cycle_no_tp.log: the bench printed no p_mv}

test gain_bit-1.1 {the highest excursion and its corner} -body {
    datasheet::gain_bit_excursion {typ {gh_over_mv 162.5} slow {gh_over_mv 128.3} fast {gh_over_mv 195.6}} {typ slow fast}
} -result {195.6 fast}

test gain_bit-2.1 {an excursion beyond the recorded forward bias fails} -body {
    datasheet::gain_bit_excursion {typ {gh_over_mv 162.5} fast {gh_over_mv 312.4}} {typ fast}
} -returnCodes error -result {datasheet: GH rises 312.4 mV above VDD at fast, beyond the 300 mV of forward bias to which the S/H device's junction is recorded}

# transfer curves and the model record

test transfer-1.1 {frames of a transfer file} -body {
    set rows [datasheet::transfer [case datasheet_transfer.csv]]
    list [llength $rows] [lindex $rows 2]
} -result {3 {10.0 0.865 1.0 10.1 0.1}}

test transfer-2.1 {a wrong header fails} -body {
    datasheet::transfer [temporary "charge,col\n1,2\n"]
} -returnCodes error -match glob -result {*header is not charge_fc,col_v,gain_bit,decoded_fc,error_fc}

test transfer-2.2 {a gain bit that is not 0 or 1 fails} -body {
    datasheet::transfer [temporary "charge_fc,col_v,gain_bit,decoded_fc,error_fc\n1,0.5,0,1,0\n2,0.6,2,2,0\n"]
} -returnCodes error -match glob -result {*line 3: gain bit is 2}

test transfer-2.3 {a garbled number fails} -body {
    datasheet::transfer [temporary "charge_fc,col_v,gain_bit,decoded_fc,error_fc\n1,0.5,0,1,0\n2,nan,0,2,0\n"]
} -returnCodes error -match glob -result {*line 3: "nan" is not a finite number}

test sequence-1.1 {every line kept in order, failures included} -body {
    dict keys [datasheet::sequence [case datasheet_sequence.txt]]
} -result {frames errors worst_error_fc memory_e failure}

test sequence-2.1 {a line without = fails} -body {
    datasheet::sequence [case datasheet_sequence_garbled.txt]
} -returnCodes error -match glob -result {*line 2: not a name = value line: "errors 2"}

test sequence-2.2 {a missing figure fails} -body {
    datasheet::sequence [temporary "frames = 10\nerrors = 0\nmemory_e = 1\n"]
} -returnCodes error -match glob -result {*no worst_error_fc}

test sequence-2.3 {a figure that is not a number fails} -body {
    datasheet::sequence [temporary "frames = 10\nerrors = none\nworst_error_fc = 0\nmemory_e = 1\n"]
} -returnCodes error -match glob -result {*errors is "none", not a number}

test pending-1.1 {rows of the pending list as they are} -body {
    datasheet::pending [case datasheet_pending.txt]
} -result {{pixel:spec:later {the model is not built yet}} {layout-comparator {not drawn yet}}}

test pending-2.1 {a row without a reason fails} -body {
    datasheet::pending [temporary "pixel:spec:later\n"]
} -returnCodes error -match glob -result {*line 1: no reason given*}

# waveforms

test cycle-2.1 {a file with too few vectors fails} -body {
    datasheet::cycle [case two_vectors.txt]
} -returnCodes error -match glob -result {*holds 2 vectors, the waveforms need 9*}

test frame_rows-1.1 {one frame, time from its start in ns} -body {
    set waves [dict create time {0 0.5e-6 1e-6 1.5e-6 2e-6 2.5e-6} out {0 1 2 3 4 5}]
    concat {*}[datasheet::frame_rows $waves 1 out]
} -match near -result {0 2 500 3 1000 4}

test frame_rows-2.1 {a frame past the end of the run fails} -body {
    set waves [dict create time {0 0.5e-6 1e-6} out {0 1 2}]
    datasheet::frame_rows $waves 1 out
} -returnCodes error -match glob -result {*end before frame 2*}

# README and notes

test readme-1.1 {diagram and the frame table} -body {
    set path [case datasheet_readme.md]
    set text [datasheet::read_text $path]
    list [datasheet::fenced_block $path $text] [datasheet::first_table $path [datasheet::section $path $text Frame]]
} -result [list "```\n IN --\[csa\]-- OUT\n```" "| Phase | Clocks |\n|---|---|\n| reset | 0 to 10 |"]

test readme-2.1 {a missing section fails} -body {
    set path [case datasheet_readme.md]
    datasheet::section $path [datasheet::read_text $path] Results
} -returnCodes error -match glob -result {*no section Results}

test readme-2.2 {a text without a table fails} -body {
    datasheet::first_table x "## Frame\nno table here\n"
} -returnCodes error -result {datasheet: x: no table}

# markdown

test figure-1.1 {four significant digits, no negative zero} -body {
    lmap value {202.468 0.011184728 0.0 -0.0 17.211 ""} {datasheet::figure $value}
} -result {202.5 0.01118 0 0 17.21 {}}

test limit_text-1.1 {one and two limits} -body {
    lmap spec [dict get [datasheet::limits [case datasheet_limits.toml]] specs] {datasheet::limit_text $spec}
} -result {{at most 10 uA} {at most 10 uA} {at least 5 dB} {at least 5 dB} {140 to 230 mV/fC} {at most 0.05 sigma/mean} {at most 40 e-} {at most 20 e-} {at most 3 %}}

test fill-1.1 {fields replaced once} -body {
    datasheet::fill "gain @value.pixel.hg_gain.typ@ in @run.pixel@, @run.pixel@" \
        {value.pixel.hg_gain.typ 202.5 run.pixel {signoff run @x@}}
} -result {gain 202.5 in signoff run @x@, signoff run @x@}

test fill-2.1 {an unknown field fails} -body {
    datasheet::fill "gain @value.pixel.hg_gian.typ@" {value.pixel.hg_gain.typ 202.5}
} -returnCodes error -match glob -result {*names @value.pixel.hg_gian.typ@*}

test relative-1.1 {plots below the datasheet} -body {
    list [datasheet::relative /p/doc /p/doc/plots] [datasheet::relative /p/doc /q/plots]
} -result {plots /q/plots}

# command line and whole runs

test options-2.1 {an unknown option fails} -body {
    datasheet::options {--bogus 1}
} -returnCodes error -match glob -result {datasheet: usage:*}

test main-2.1 {a build folder without results fails and writes nothing} -setup {
    set folder [temporary ""].build
    file mkdir $folder
} -body {
    set output [file join $folder datasheet.md]
    set code [catch {datasheet::main [list --build $folder --output $output --plots [file join $folder plots]]} message]
    list $code $message [file exists $output] [file exists [file join $folder plots]]
} -cleanup {
    file delete -force $folder
} -match glob -result {1 {datasheet: missing input *.build/signoff/pixel/spec/values.csv} 0 0}

file delete {*}$temporaries
file delete -force $scratch
cleanupTests
