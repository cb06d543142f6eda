package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set tests_folder [file dirname [file normalize [info script]]]
set root [file dirname $tests_folder]

# make clear of the settings and flags of a make that runs these tests, so that it prints
# no directory lines and takes no corner, supply or temperature from the environment
proc make_lines {folder args} {
    set command [list env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u CORNER -u VDD -u TEMP \
        make --no-print-directory -f [file join $::root Makefile] -C $folder {*}$args 2>@1]
    set channel [open |$command r]
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $message
        }
        set status [lindex $code 2]
    }
    list $status [split [string trimright $output \n] \n]
}

# exit status, number of lines and the refusal without make's own decoration
proc refusal {folder args} {
    lassign [make_lines $folder {*}$args] status lines
    set text [lindex $lines 0]
    regexp {^\S*Makefile:[0-9]+: \*\*\* (.*)\.  Stop\.$} $text -> text
    list $status [llength $lines] $text
}

# a dry run prints every command that it would run, so one line of output means none
test make-1.1 {supply above the range} -body {
    refusal $root -n corners VDD=5
} -result {2 1 {VDD=5 is not a supply from 3.0 to 3.6 V}}

test make-1.2 {temperature above the range} -body {
    refusal $root -n corners TEMP=200
} -result {2 1 {TEMP=200 is not a temperature from -20 to 60 C}}

test make-1.3 {supply that is not a number} -body {
    refusal $root -n corners VDD=abc
} -result {2 1 {VDD=abc is not a supply from 3.0 to 3.6 V}}

test make-1.4 {temperature that is not a number} -body {
    refusal $root -n corners CORNER=slow TEMP=abc
} -result {2 1 {TEMP=abc is not a temperature from -20 to 60 C}}

test make-1.5 {just outside the ends of the ranges} -body {
    list [refusal $root -n corners VDD=2.99] [refusal $root -n corners VDD=3.61] \
        [refusal $root -n corners TEMP=-20.5] [refusal $root -n corners TEMP=61]
} -result [list {2 1 {VDD=2.99 is not a supply from 3.0 to 3.6 V}} {2 1 {VDD=3.61 is not a supply from 3.0 to 3.6 V}} \
    {2 1 {TEMP=-20.5 is not a temperature from -20 to 60 C}} {2 1 {TEMP=61 is not a temperature from -20 to 60 C}}]

test make-1.6 {unknown corner on every target that takes one} -body {
    lmap target {corners model model-transfer model-sequence} {
        refusal $root -n $target CORNER=nokit
    }
} -result [lrepeat 4 {2 1 {CORNER=nokit is not a corner of signoff/pixel.toml, use one of typ slow slow_cold fast}}]

test make-1.7 {two corners at once} -body {
    refusal $root -n corners {CORNER=typ slow}
} -result {2 1 {CORNER=typ slow is not a corner of signoff/pixel.toml, use one of typ slow slow_cold fast}}

# refused for real, in an empty folder that must stay empty
test make-2.1 {a refused run builds nothing} -setup {
    set folder [file join [temporaryDirectory] make_[pid]]
    file delete -force $folder
    file mkdir $folder
} -body {
    list [refusal $folder corners VDD=5] [refusal $folder model CORNER=nokit] [glob -nocomplain -directory $folder *]
} -cleanup {
    file delete -force $folder
} -result {{2 1 {VDD=5 is not a supply from 3.0 to 3.6 V}} {2 1 {CORNER=nokit is not a corner of signoff/pixel.toml, use one of typ slow slow_cold fast}} {}}

# settings within the ranges reach signoff
test make-3.1 {the ends of the ranges} -body {
    lassign [make_lines $root -n corners CORNER=slow_cold VDD=3.0 TEMP=-20] cold_status cold_lines
    lassign [make_lines $root -n corners CORNER=fast VDD=3.6 TEMP=60] fast_status fast_lines
    list $cold_status [lsearch -inline -glob $cold_lines {signoff sim *}] \
        $fast_status [lsearch -inline -glob $fast_lines {signoff sim *}]
} -result [list 0 {signoff sim signoff/pixel.toml cycle gain noise linearity pedestal swpt settle loop --corner slow_cold --samples 0 --at vdd=3.0 --at temp=-20} \
    0 {signoff sim signoff/pixel.toml cycle gain noise linearity pedestal swpt settle loop --corner fast --samples 0 --at vdd=3.6 --at temp=60}]

test make-3.2 {the model at a named corner} -body {
    lassign [make_lines $root -n model CORNER=slow] status lines
    list $status [lsearch -inline -glob $lines {signoff sim *}]
} -result {0 {signoff sim signoff/pixel.toml model --corner slow}}

cleanupTests
