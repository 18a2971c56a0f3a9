package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib lucidgmc runs.tcl]

set scratch [file join $root build tests runs]
file delete -force $scratch
file mkdir $scratch
cd $root

proc deck {body} {
    return "* runs test\nV1 a 0 1\nR1 a 0 1k\n.control\n$body\n.endc\n.end\n"
}

# the current through R1 as the run printed it
proc current {folder} {
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line {^value = (\S+)} $log -> value]} { error "no value in $folder" }
    return $value
}

proc job {name body {collect current}} {
    dict create name $name deck [deck $body] collect $collect
}

test runs-1 {results come back in the order of the jobs, whatever the workers} -body {
    set jobs [list [job two "op\necho value = 2"] [job one "op\necho value = 1"] [job three "op\necho value = 3"]]
    list [lucidgmc::runs::batches test $jobs [file join $scratch order1] 1] \
        [lucidgmc::runs::batches test $jobs [file join $scratch order2] 2]
} -result {{2 1 3} {2 1 3}}

test runs-2 {a run that exits non-zero fails} -body {
    lucidgmc::runs::batches test [list [job quits "op\nquit 3"]] [file join $scratch quits] 1
} -returnCodes error -match glob -result {test: quits: ngspice exited 3 (see *run.log)}

test runs-3 {an ngspice error line fails the run} -body {
    lucidgmc::runs::batches test [list [job missing "op\nlet x = v(nowhere)\necho value = 1"]] \
        [file join $scratch missing] 1
} -returnCodes error -match glob -result {test: missing: ngspice: *}

test runs-4 {an unknown command fails the run} -body {
    lucidgmc::runs::batches test [list [job unknown "op\nfrobnicate\necho value = 1"]] \
        [file join $scratch unknown] 1
} -returnCodes error -match glob -result {test: unknown: ngspice: *no such command*}

test runs-5 {a collect that finds nothing fails} -body {
    lucidgmc::runs::batches test [list [job silent "op"]] [file join $scratch silent] 1
} -returnCodes error -match glob -result {no value in *}

test runs-6 {no workers fail} -body {
    lucidgmc::runs::batches test [list [job one "op\necho value = 1"]] [file join $scratch none] 0
} -returnCodes error -result {test: workers must be at least 1}

test runs-7 {every run has one thread and signoff's sky130 settings} -body {
    lucidgmc::runs::batches test [list [job one "op\necho value = 1"]] [file join $scratch init] 1
    set channel [open [file join $scratch init worker_0 .spiceinit]]
    set text [read $channel]
    close $channel
    split [string trim $text] \n
} -result {{set num_threads=1} {set ngbehavior=hsa} {set ng_nomodcheck}}

test runs-8 {the text US_SIMVAR fails a run that exits 0} -body {
    set folder [file join $scratch simvar]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel "it's a US_SIMVAR!\nvalue = 1"
    close $channel
    lucidgmc::runs::problem $folder 0
} -result {ngspice: it's a US_SIMVAR!}

test runs-9 {an alter of a source the deck does not hold fails, though ngspice exits 0} -body {
    lucidgmc::runs::batches test [list [job alter "op\nalter vnokit dc = 2\nop\necho value = 1"]] \
        [file join $scratch alter] 1
} -returnCodes error -match glob -result {test: alter: ngspice: Error: no such device or model name vnokit (see *)}

test runs-10 {finite numbers pass, nan and inf fail in every spelling} -body {
    list [lmap value {1.5 -2e-3 0 1e300} { lucidgmc::runs::finite $value }] \
        [lmap value {nan -nan NaN NAN inf -inf Inf -Infinity infinity 1e500 x {}} { lucidgmc::runs::finite $value }]
} -result {{1 1 1 1} {0 0 0 0 0 0 0 0 0 0 0 0}}

test runs-11 {a job that names its own folder runs there and keeps it, the others use the workers} -body {
    set own [file join $scratch own point_a]
    set jobs [list [dict create name a deck [deck "op\necho value = 1"] collect current folder $own] \
        [job b "op\necho value = 2"]]
    list [lucidgmc::runs::batches test $jobs [file join $scratch own] 2] \
        [current $own] [file exists [file join $scratch own worker_1 run.log]] \
        [file exists [file join $scratch own worker_0]]
} -result {{1 2} 1 1 0}

# The scratch folder goes before cleanupTests looks for files left behind. Run folders under
# build/runs stay.
file delete -force $scratch
cleanupTests
