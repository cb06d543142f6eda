package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
set scripts [file join [file dirname $tests_folder] scripts]
source [file join $scripts seq_sim.tcl]
source [file join $scripts seq_flow.tcl]
set cases [file join $tests_folder cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# a throw-away folder for runs of Icarus
proc scratch {} {
    set folder [file join [temporaryDirectory] sequencer_[pid]]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_source {folder name text} {
    set channel [open [file join $folder $name] w]
    puts $channel $text
    close $channel
    return $name
}

# bench output
test count-1.1 {count among the bench's other lines} -body {
    seq_sim::count "[read_case seq_sim_output.txt]failures = 0\n" failures
} -result 0

test count-1.2 {a count with spaces and a leading zero} -body {
    seq_sim::count "  failures =   012  \nunknown_outputs = 3\n" failures
} -result 12

test count-1.3 {the other name of two} -body {
    seq_sim::count "failures = 4\nunknown_outputs = 3\n" unknown_outputs
} -result 3

test count-2.1 {missing line} -body {
    seq_sim::count [read_case seq_sim_output.txt] failures
} -returnCodes error -result {no line "failures = N" in the output}

test count-2.2 {fractional count} -body {
    seq_sim::count "failures = 1.5\n" failures
} -returnCodes error -result {failures = "1.5" is not a count}

test count-2.3 {garbled count} -body {
    seq_sim::count "failures = 3x\n" failures
} -returnCodes error -result {failures = "3x" is not a count}

test count-2.4 {empty value} -body {
    seq_sim::count "failures =\n" failures
} -returnCodes error -result {failures = "" is not a count}

test count-2.5 {negative count} -body {
    seq_sim::count "failures = -1\n" failures
} -returnCodes error -result {failures = "-1" is not a count}

test count-2.6 {two lines of the same name} -body {
    seq_sim::count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -result {failures is printed 2 times}

test count-2.7 {a longer name is another figure} -body {
    seq_sim::count "old_failures = 0\n" failures
} -returnCodes error -result {no line "failures = N" in the output}

# run folder
test run_folder-1.1 {folder named on the command line} -setup {
    set folder [file join [temporaryDirectory] sequencer_named_[pid]]
} -body {
    expr {[seq_sim::run_folder [list $folder]] eq [file normalize $folder] && [file isdirectory $folder]}
} -cleanup {
    file delete -force $folder
} -result 1

test run_folder-2.1 {SIGNOFF_DIR unset} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    seq_sim::run_folder {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set: run this as a signoff command bench or name a folder}

test run_folder-2.2 {SIGNOFF_DIR names no folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [file join [temporaryDirectory] no_such_folder_[pid]]
} -body {
    seq_sim::run_folder {}
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -returnCodes error -match glob -result {SIGNOFF_DIR "*no_such_folder_*" is not a folder}

# simulation runs
test simulate-1.1 {a bench that prints its count} -setup {
    set folder [scratch]
    set saved_root $seq_sim::root
    set seq_sim::root $folder
    write_source $folder good.sv {module good; initial begin $display("failures = 0"); $finish; end endmodule}
} -body {
    seq_sim::simulate $folder good {good.sv} failures
} -cleanup {
    set seq_sim::root $saved_root
    file delete -force $folder
} -result 0

test simulate-1.2 {two counts of one bench, in the order asked} -setup {
    set folder [scratch]
    set saved_root $seq_sim::root
    set seq_sim::root $folder
    write_source $folder two.sv {module two; initial begin $display("unknown_outputs = 0"); $display("failures = 4"); $finish; end endmodule}
} -body {
    seq_sim::simulate $folder two {two.sv} {failures unknown_outputs}
} -cleanup {
    set seq_sim::root $saved_root
    file delete -force $folder
} -result {4 0}

test simulate-2.1 {missing source} -setup {
    set folder [scratch]
    set saved_root $seq_sim::root
    set seq_sim::root $folder
} -body {
    seq_sim::simulate $folder good {model/pixel.sv} failures
} -cleanup {
    set seq_sim::root $saved_root
    file delete -force $folder
} -returnCodes error -result {model/pixel.sv is missing}

test simulate-2.2 {compile error} -setup {
    set folder [scratch]
    set saved_root $seq_sim::root
    set seq_sim::root $folder
    write_source $folder broken.sv {module broken; initial begin $display("failures = 0") end endmodule}
} -body {
    seq_sim::simulate $folder broken {broken.sv} failures
} -cleanup {
    set seq_sim::root $saved_root
    file delete -force $folder
} -returnCodes error -match glob -result {iverilog on broken failed: *}

test simulate-2.3 {crash after printing its count} -setup {
    set folder [scratch]
    set saved_root $seq_sim::root
    set seq_sim::root $folder
    write_source $folder crash.sv {module crash; initial begin $display("failures = 0"); $fatal(1, "stopped"); end endmodule}
} -body {
    seq_sim::simulate $folder crash {crash.sv} failures
} -cleanup {
    set seq_sim::root $saved_root
    file delete -force $folder
} -returnCodes error -match glob -result {vvp on crash failed: *}

test simulate-2.5 {bench ends without its count} -setup {
    set folder [scratch]
    set saved_root $seq_sim::root
    set seq_sim::root $folder
    write_source $folder silent.sv {module silent; initial $finish; endmodule}
} -body {
    seq_sim::simulate $folder silent {silent.sv} failures
} -cleanup {
    set seq_sim::root $saved_root
    file delete -force $folder
} -returnCodes error -result {no line "failures = N" in the output}

test simulate-2.6 {the second count of a bench missing} -setup {
    set folder [scratch]
    set saved_root $seq_sim::root
    set seq_sim::root $folder
    write_source $folder one.sv {module one; initial begin $display("unknown_outputs = 0"); $finish; end endmodule}
} -body {
    seq_sim::simulate $folder one {one.sv} {unknown_outputs failures}
} -cleanup {
    set seq_sim::root $saved_root
    file delete -force $folder
} -returnCodes error -result {no line "failures = N" in the output}

# figures of both testbenches
test main-1.1 {failures of the two testbenches add up} -setup {
    set folder [scratch]
    set saved_root $seq_sim::root
    set saved_benches $seq_sim::benches
    set seq_sim::root $folder
    write_source $folder bench.sv {module bench; initial begin $display("failures = 0"); $finish; end endmodule}
    write_source $folder reset.sv {module reset; initial begin $display("failures = 1"); $display("unknown_outputs = 0"); $finish; end endmodule}
    set seq_sim::benches {bench {bench.sv} {failures} reset {reset.sv} {failures unknown_outputs}}
} -body {
    seq_sim::main [list $folder]
} -cleanup {
    set seq_sim::root $saved_root
    set seq_sim::benches $saved_benches
    file delete -force $folder
} -output "failures = 1\nunknown_outputs = 0\n"

test main-1.2 {the reset test counts its own failures} -body {
    lmap {top sources names} $seq_sim::benches {list $top $names}
} -result {{sequencer_tb failures} {sequencer_reset_tb {failures unknown_outputs}}}

# detailed router log
test violations-1.1 {last count before routing completes} -body {
    seq_flow::violations [read_case seq_route.log]
} -result 0

test violations-1.2 {violations left at the end} -body {
    seq_flow::violations [string map {{violations = 0.} {violations = 5.}} [read_case seq_route.log]]
} -result 5

test violations-1.3 {the pass after antenna repair stands, with violations left} -body {
    seq_flow::violations [read_case seq_route_two_passes.log]
} -result 3

test violations-1.4 {the pass after antenna repair stands, clean} -body {
    seq_flow::violations [string map {{violations = 3.} {violations = 0.}} [read_case seq_route_two_passes.log]]
} -result 0

test violations-1.5 {violations of the first pass are not counted} -body {
    set text [read_case seq_route_two_passes.log]
    set second [string first "Found 2 antenna" $text]
    seq_flow::violations [string cat [string map {{violations = 0.} {violations = 9.}} [string range $text 0 $second-1]] \
        [string map {{violations = 3.} {violations = 0.}} [string range $text $second end]]]
} -result 0

test violations-2.1 {routing that did not complete} -body {
    seq_flow::violations [string map {{Complete detail routing} {}} [read_case seq_route.log]]
} -returnCodes error -result {the detailed router did not complete}

test violations-2.2 {no count} -body {
    seq_flow::violations "\[INFO DRT-0194\] Start detail routing.\n\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {the detailed router reported no violation count}

test violations-2.3 {garbled count} -body {
    seq_flow::violations [string map {{violations = 0.} {violations = ??.}} [read_case seq_route.log]]
} -returnCodes error -result {unreadable violation count "??"}

test violations-2.4 {empty log} -body {
    seq_flow::violations ""
} -returnCodes error -result {the detailed router did not complete}

test violations-2.5 {the pass after antenna repair did not complete} -body {
    set text [read_case seq_route_two_passes.log]
    seq_flow::violations [string range $text 0 [string last "Complete detail routing" $text]-1]
} -returnCodes error -result {the last detailed routing pass did not complete}

test violations-2.6 {no count in the pass after antenna repair} -body {
    set text [read_case seq_route_two_passes.log]
    set second [string last "Start detail routing" $text]
    seq_flow::violations [string cat [string range $text 0 $second-1] \
        [regsub -all {Number of violations = \d+\.} [string range $text $second end] {}]]
} -returnCodes error -result {the detailed router reported no violation count}

test violations-2.7 {a log without a routing pass} -body {
    seq_flow::violations "\[INFO GRT-0012\] Found 0 antenna violations.\n\[INFO ANT-0002\] Found 0 net violations.\n"
} -returnCodes error -result {the detailed router did not complete}

test violations-2.8 {a pass completed that never started} -body {
    seq_flow::violations [string map {{Start detail routing} {}} [read_case seq_route.log]]
} -returnCodes error -result {the detailed router completed a pass that it never started}

# timing report
test slack-1.1 {setup and hold of a known report} -body {
    set report [read_case seq_timing.log]
    list [seq_flow::slack $report max] [seq_flow::slack $report min]
} -result {4.8873 0.1322}

test slack-1.2 {negative slack} -body {
    seq_flow::slack "worst slack max -0.0412\nworst slack min 0.1\n" max
} -result -0.0412

test slack-2.1 {missing hold} -body {
    seq_flow::slack "worst slack max 4.8873\n" min
} -returnCodes error -result {no worst min slack in the timing report}

test slack-2.2 {no constrained path} -body {
    seq_flow::slack "worst slack max INF\n" max
} -returnCodes error -result {worst max slack "INF" is not a time}

test slack-2.3 {garbled slack} -body {
    seq_flow::slack "worst slack min 0.13ns\n" min
} -returnCodes error -result {worst min slack "0.13ns" is not a time}

test slack-2.4 {reported twice} -body {
    seq_flow::slack "worst slack max 4.1\nworst slack max 4.2\n" max
} -returnCodes error -result {worst max slack is reported 2 times}

test slack-2.5 {empty report} -body {
    seq_flow::slack "" max
} -returnCodes error -result {no worst max slack in the timing report}

# worst of the corners
test worst-1.1 {smaller value last} -body {
    seq_flow::worst {4.7219 0.3841 4.8873 0.1322}
} -result 0.1322

test worst-1.2 {smaller value first} -body {
    seq_flow::worst {0.1322 4.8873 0.3841 4.7219}
} -result 0.1322

test worst-1.3 {negative against positive, both orders} -body {
    list [seq_flow::worst {-0.25 0.5}] [seq_flow::worst {0.5 -0.25}]
} -result {-0.25 -0.25}

test worst-2.1 {nothing to compare} -body {
    seq_flow::worst {}
} -returnCodes error -result {no slack to compare}

test worst-2.2 {garbled value} -body {
    seq_flow::worst {0.5 abc}
} -returnCodes error -result {slack "abc" is not a number}

# timing script
test timing_script-1.1 {one library, derates after the constraints} -body {
    set lines [split [seq_flow::timing_script slow.lib final.odb top.sdc final.spef] \n]
    list [llength [lsearch -all $lines read_liberty*]] \
        [expr {[lsearch $lines {read_sdc *}] < [lsearch $lines {set_timing_derate -early 0.95}]}] \
        [expr {[lsearch $lines {set_timing_derate -late 1.05}] >= 0}] \
        [lsearch -inline $lines {report_worst_slack -min*}]
} -result {1 1 1 {report_worst_slack -min -digits 4}}

test setting-2.1 {missing flow home} -setup {
    set saved [array get ::env FLOW_HOME]
    unset -nocomplain ::env(FLOW_HOME)
} -body {
    seq_flow::setting FLOW_HOME
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {FLOW_HOME is not set}

cleanupTests
