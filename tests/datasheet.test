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
        [datasheet::source models seq_sim.failures ""] [datasheet::source models seq_flow.worst_slack_ns ""] \
        [datasheet::source analog csa_loop.pm_deg layout] [datasheet::source analog csa_loop.pm_deg ""] \
        [datasheet::source analog csa_loop.pm_deg schematic]
} -result {{extracted core} {model against extracted core} {RTL with the model, Icarus} {routed sequencer, stock OpenROAD flow} {extracted layout} {extracted layout} schematic}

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

test noise-1.1 {weighted density is the density times 2 sin} -body {
    lmap row [datasheet::noise [case datasheet_noise.txt] 410e-9] {lindex $row 2}
} -match near -result {2e-7 6e-7 0}

test noise-2.1 {wrong column count fails} -body {
    datasheet::noise [case wrong_columns.txt] 410e-9
} -returnCodes error -match glob -result {*expected 4 columns*}

test noise-2.2 {frequencies out of order fail} -body {
    datasheet::noise [temporary "2e6 1e-7 2e6 1e-16\n1e6 1e-7 1e6 1e-16\n"] 410e-9
} -returnCodes error -match glob -result {*frequency 1000000.0 Hz is not above the one before}

test noise-2.3 {a negative density fails} -body {
    datasheet::noise [temporary "1e6 1e-7 1e6 1e-16\n2e6 -1e-7 2e6 1e-16\n"] 410e-9
} -returnCodes error -match glob -result {*negative density at 2000000.0 Hz}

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
cleanupTests
