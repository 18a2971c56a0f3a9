package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests spice.tcl]
set cases [file join $root tests cases]

source [file join $root tests known_misses.tcl]

# one case deck in its own folder, as {status log}
proc run_case {name {init {}}} {
    set run [spice::run twotone_$name $init]
    return [list [dict get $run status] [dict get $run output]]
}

# the one value of a figure in a good run, or an error
proc figure {run name} {
    lassign $run status log
    if {$status != 0} { error "ngspice exited $status" }
    if {[regexp -line {^twotone error:.*$} $log line]} { error $line }
    return [spice::figure [dict create output $log] $name]
}

proc db {ratio} { expr {20.0 * log10($ratio)} }

namespace import spice::near

# a refused run exits 1 with the error line and prints no IM3
proc refused {run reason} {
    lassign $run status log
    set problems {}
    if {$status != 1} { lappend problems "exit status $status" }
    if {![regexp -line {^twotone error: (.*)$} $log -> message]} {
        lappend problems "no twotone error line"
    } elseif {![string match *$reason* $message]} {
        lappend problems "error '$message' does not mention '$reason'"
    }
    if {[regexp -line {^im3_dbc\s*=} $log]} { lappend problems "im3_dbc printed" }
    if {$problems eq {}} { return refused }
    return [join $problems "; "]
}

# .param values of a case, plain numbers only
proc params {name} {
    set channel [open [file join $::cases twotone_$name.sp]]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {![string match -nocase .param* $line]} { continue }
        foreach {-> key value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)(?:\s|$)} $line] {
            dict set found $key $value
        }
    }
    return $found
}

# Cubic i = a1*v + a3*v*v*v with two tones of amplitude A. Each tone comes out at
# (a1 + 9/4*a3*A^2)*A and each product at 3/4*a3*A^3, both times the differential load.
proc cubic {name} {
    set p [params $name]
    dict with p {
        set load [expr {2.0 * $rload}]
        set tone [expr {($a1 + 2.25 * $a3 * $amp * $amp) * $amp}]
        set product [expr {0.75 * $a3 * $amp * $amp * $amp}]
    }
    return [dict create tone $tone product $product load $load params $p]
}

# measurement
set base [run_case base]
set base_model [cubic base]

check twotone-1.1 {IM3 of the cubic matches its closed form within 0.1 dB} {
    near [figure $base im3_dbc] \
        [db [expr {[dict get $base_model product] / [dict get $base_model tone]}]] 0.1
} ok

check twotone-1.2 {tones and products match a1*A*load and 3/4*a3*A^3*load within 0.1 dB} {
    set load [dict get $base_model load]
    set tone [expr {[dict get $base_model tone] * $load}]
    set product [expr {[dict get $base_model product] * $load}]
    set results {}
    foreach name {tone10_v tone11_v} {
        lappend results [near [db [figure $base $name]] [db $tone] 0.1]
    }
    set reference [expr {min([figure $base tone10_v], [figure $base tone11_v])}]
    foreach name {lower_dbc upper_dbc} {
        set measured [expr {$reference * pow(10.0, [figure $base $name] / 20.0)}]
        lappend results [near [db $measured] [db $product] 0.1]
    }
    set results
} {ok ok ok ok}

# signoff judges every figure printed and voids a run on any ngspice error
check twotone-1.3 {the fragment prints no figure and no error of its own} {
    list [lsort [dict keys [spice::figures [lindex $base 1]]]] \
        [regexp -nocase {error|warning} [lindex $base 1]]
} {{floor_dbc im3_angle_deg im3_dbc im3_sign lower_dbc tone10_v tone11_v upper_dbc} 0}

# Doubling a3 raises IM3 by 20*log10(2) less the change in the tones' own expansion (9/4*a3*A^2),
# which is 0.077 dB at this level.
check twotone-1.4 {a3 doubled raises IM3 by 6.02 dB within 0.05 dB} {
    set p [dict get $base_model params]
    set x [expr {2.25 * [dict get $p a3] * [dict get $p amp] ** 2 / [dict get $p a1]}]
    set rise [expr {[db 2.0] - [db [expr {(1.0 + 2.0 * $x) / (1.0 + $x)}]]}]
    near [expr {[figure [run_case double] im3_dbc] - [figure $base im3_dbc]}] $rise 0.05
} ok

check twotone-1.4b {at 10 mV per tone, where compression is negligible, a3 doubled gives +6.02 dB} {
    near [expr {[figure [run_case small_double] im3_dbc] - [figure [run_case small] im3_dbc]}] 6.02 0.05
} ok

check twotone-1.5 {signoff's compatibility mode gives the same IM3} {
    near [figure [run_case base {{set ngbehavior=hsa}}] im3_dbc] [figure $base im3_dbc] 0.001
} ok

check twotone-1.6 {two calls in one deck give per-code figures and leave the caller's plot} {
    set loop [run_case loop]
    list [near [figure $loop im3_code_1] [figure $base im3_dbc] 0.001] \
        [near [figure $loop im3_code_2] [figure [run_case double] im3_dbc] 0.001] \
        [expr {[figure $loop caller_points_1] > 1024}] \
        [expr {[figure $loop caller_points_2] > 1024}]
} {ok ok 1 1}

check twotone-1.7 {a linear transconductor gives no IM3 and no ngspice error} {
    set run [run_case linear]
    list [expr {[figure $run im3_dbc] < -150.0}] [regexp -nocase {error|warning} [lindex $run 1]]
} {1 0}

# picks
# Each case adds a current at one bin, in phase with what the cubic puts there.
proc with_spur {name bin} {
    set cubic [cubic $name]
    set spur [dict get $cubic params spur]
    dict set cubic $bin [expr {[dict get $cubic $bin] + $spur}]
    return $cubic
}

check twotone-2.1 {a larger 9 MHz product is the one picked} {
    set run [run_case lower_larger]
    set model [with_spur lower_larger product]
    list [near [figure $run im3_dbc] \
              [db [expr {[dict get $model product] / [dict get $model tone]}]] 0.1] \
        [near [figure $run im3_dbc] [figure $run lower_dbc] 0.0] \
        [expr {[figure $run lower_dbc] - [figure $run upper_dbc] > 3.0}]
} {ok ok 1}

check twotone-2.2 {a larger 12 MHz product is the one picked} {
    set run [run_case upper_larger]
    set model [with_spur upper_larger product]
    list [near [figure $run im3_dbc] \
              [db [expr {[dict get $model product] / [dict get $model tone]}]] 0.1] \
        [near [figure $run im3_dbc] [figure $run upper_dbc] 0.0] \
        [expr {[figure $run upper_dbc] - [figure $run lower_dbc] > 3.0}]
} {ok ok 1}

check twotone-2.3 {a smaller 10 MHz tone is the reference} {
    set run [run_case tone10_smaller]
    set model [with_spur tone10_smaller tone]
    list [near [figure $run im3_dbc] \
              [db [expr {[dict get $model product] / [dict get $model tone]}]] 0.1] \
        [expr {[figure $run tone10_v] < 0.95 * [figure $run tone11_v]}]
} {ok 1}

check twotone-2.4 {a smaller 11 MHz tone is the reference} {
    set run [run_case tone11_smaller]
    set model [with_spur tone11_smaller tone]
    list [near [figure $run im3_dbc] \
              [db [expr {[dict get $model product] / [dict get $model tone]}]] 0.1] \
        [expr {[figure $run tone11_v] < 0.95 * [figure $run tone10_v]}]
} {ok 1}

# refusals
check twotone-3.1 {2048 samples are refused} {
    refused [run_case samples_2048] samples
} refused

check twotone-3.2 {1000 samples are refused} {
    refused [run_case samples_1000] samples
} refused

check twotone-3.3 {a window one sample too long, which fft pads, is refused} {
    refused [run_case samples_1025] samples
} refused

check twotone-3.4 {tones off their bins are refused} {
    refused [run_case offbin] leakage
} refused

check twotone-3.5 {1024 samples over 1.2 us are refused} {
    refused [run_case window_long] "bin 9 lies at"
} refused

check twotone-3.6 {a window 1.5 ppm long is refused} {
    refused [run_case window_ppm_past] "bin 9 lies at"
} refused

check twotone-3.7 {a window 0.5 ppm long passes} {
    near [figure [run_case window_ppm_inside] im3_dbc] [figure $base im3_dbc] 0.02
} ok

check twotone-3.8 {leakage 0.2 dB inside the limit passes} {
    set run [run_case leak_inside]
    list [near [figure $run floor_dbc] [dict get [params leak_inside] leak5_db] 0.02] \
        [near [figure $run im3_dbc] [figure $base im3_dbc] 0.001]
} {ok ok}

check twotone-3.9 {leakage at 5 MHz 0.2 dB past the limit is refused} {
    refused [run_case leak_past5] leakage
} refused

check twotone-3.10 {leakage at 16 MHz 0.2 dB past the limit is refused} {
    refused [run_case leak_past16] leakage
} refused

check twotone-3.11 {a deck without a transient is refused} {
    refused [run_case no_tran] "no transient"
} refused

check twotone-3.12 {a deck without outp and outn is refused} {
    refused [run_case no_node] "no transient"
} refused

check twotone-3.13 {a transient that aborts inside the window is refused} {
    refused [run_case aborted] "stops before"
} refused

check twotone-3.14 {a transient that aborts a tenth of a sample before the end is refused} {
    refused [run_case aborted_late] "stops before"
} refused

check twotone-3.15 {a flat output is refused} {
    refused [run_case no_signal] leakage
} refused

# sign of the picked product
check twotone-4.1 {a3 of the sign of a1 gives +1, on the real axis} {
    list [figure $base im3_sign] [expr {[figure $base im3_angle_deg] < 0.01}]
} {1 1}

check twotone-4.2 {a3 of the opposite sign gives -1 and the same closed-form IM3} {
    set run [run_case negative]
    set p [params negative]
    set a1 [dict get $p a1]
    set a3 [dict get $p a3]
    set amp [dict get $p amp]
    set expected [db [expr {abs(0.75 * $a3 * $amp ** 2 / ($a1 + 2.25 * $a3 * $amp ** 2))}]]
    list [figure $run im3_sign] [expr {[figure $run im3_angle_deg] < 0.01}] \
        [near [figure $run im3_dbc] $expected 0.1]
} {-1 1 ok}

# Each case inverts one product past the other, so a sign always read from one bin fails once.
check twotone-4.3 {an inverted 12 MHz product that is picked gives -1} {
    set run [run_case upper_inverted]
    list [figure $run im3_sign] [near [figure $run im3_dbc] [figure $run upper_dbc] 0.0]
} {-1 ok}

check twotone-4.4 {an inverted 9 MHz product that is picked gives -1} {
    set run [run_case lower_inverted]
    list [figure $run im3_sign] [near [figure $run im3_dbc] [figure $run lower_dbc] 0.0]
} {-1 ok}

# moved tones
check twotone-5.1 {tones at 20 and 21 MHz match the closed form, and the bin variables are unset on return} {
    set run [run_case moved]
    set model [cubic moved]
    list [near [figure $run im3_dbc] [db [expr {[dict get $model product] / [dict get $model tone]}]] 0.1] \
        [near [db [figure $run tone10_v]] [db [expr {[dict get $model tone] * [dict get $model load]}]] 0.1] \
        [figure $run im3_sign] [figure $run bins_left]
} {ok ok 1 0}

check twotone-5.2 {tones at 5 and 9 MHz, the lower product at bin 1, match the closed form} {
    set model [cubic moved_lower_inside]
    near [figure [run_case moved_lower_inside] im3_dbc] \
        [db [expr {[dict get $model product] / [dict get $model tone]}]] 0.1
} ok

check twotone-5.3 {tones at 5 and 10 MHz, the lower product at bin 0, are refused} {
    refused [run_case moved_lower_past] "lies at bin 0"
} refused

# Without a transient the run stops at the inputs check, which follows the bin checks, so that
# refusal shows the bins passed.
check twotone-5.4 {tone bins 509 and 510, the upper product at bin 511, pass the bin checks} {
    refused [run_case moved_upper_inside] "no transient"
} refused

check twotone-5.5 {tone bins 510 and 511, the upper product at bin 512, are refused} {
    refused [run_case moved_upper_past] "lies at bin 512"
} refused

check twotone-5.6 {floor bins at 1 and 511 pass the bin checks} {
    refused [run_case moved_floor_inside] "no transient"
} refused

check twotone-5.7 {floor bins at 0 and at 512 are refused} {
    list [refused [run_case moved_floor_zero] "floor bin 0 is not"] \
        [refused [run_case moved_floor_past] "floor bin 512 is not"]
} {refused refused}

check twotone-5.8 {a floor bin on a product is refused} {
    refused [run_case moved_floor_product] "floor bin 19 is a tone or product bin"
} refused

check twotone-5.9 {moved tones without floor bins are refused} {
    refused [run_case moved_no_floor] "need floor bins"
} refused

check twotone-5.10 {tone bins upper first, or not whole, are refused} {
    list [refused [run_case moved_order] "must be whole numbers"] \
        [refused [run_case moved_fraction] "must be whole numbers"]
} {refused refused}

check twotone-5.11 {leakage at a moved floor bin 0.2 dB past the limit is refused} {
    refused [run_case moved_leak] leakage
} refused

check twotone-5.12 {an 80 dB floor limit passes leakage 0.2 dB inside it and is unset on return} {
    set run [run_case floor_db_inside]
    list [near [figure $run floor_dbc] -80.2 0.02] [near [figure $run im3_dbc] [figure $base im3_dbc] 0.001] \
        [figure $run floor_db_left]
} {ok ok 0}

check twotone-5.13 {an 80 dB floor limit refuses leakage 0.2 dB past it} {
    refused [run_case floor_db_past] "not 80 dB below"
} refused

check twotone-5.14 {a negative floor limit is refused} {
    refused [run_case floor_db_negative] "is negative"
} refused

cleanupTests
