package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {sizes netlist runs charts im3check limits spread size size_design size_spread size_noise size_report size_fold network ladders} {
    source [file join $root lib lucidgmc $part.tcl]
}
source [file join $root tests known_misses.tcl]
cd $root

set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch

proc text_of {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc edited {source name from to} {
    set text [text_of $source]
    if {[string first $from $text] < 0} { error "no '$from' in $source" }
    return [write_text [file join $::scratch $name] [string map [list $from $to] $text]]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} { return ok }
    return [format "%.6g is not within %g of %.6g" $value $tolerance $expected]
}

# limits files

test size-limits-1 {the reference's limits give its corners and rows} -body {
    set limits [lucidgmc::limits::read signoff/ref_ota.limits.toml]
    list [dict keys [lucidgmc::limits::corners $limits]] [lucidgmc::limits::bound $limits ref_idd max] \
        [lucidgmc::limits::bound $limits ref_cmfb_pm min]
} -result {{tt ss ff sf fs} 0.8 50}

test size-limits-2 {the linearized OTA's limits give its supply and noise rows} -body {
    set limits [lucidgmc::limits::read signoff/lin_ota.limits.toml]
    list [lucidgmc::limits::bound $limits idd max] [lucidgmc::limits::bound $limits noise max]
} -result {1.6 40}

test size-limits-3 {a missing limits file fails} -body {
    lucidgmc::limits::read signoff/absent.limits.toml
} -returnCodes error -result {limits: cannot read signoff/absent.limits.toml}

test size-limits-4 {a line that is no key, value or table fails with its number} -body {
    lucidgmc::limits::read [edited signoff/ref_ota.limits.toml garbled.toml {kind = "analog"} {kind "analog"}]
} -returnCodes error -match glob -result {limits: *garbled.toml:5: cannot read 'kind "analog"'}

test size-limits-5 {an unknown table fails} -body {
    lucidgmc::limits::read [edited signoff/ref_ota.limits.toml table.toml {[[spec]]} {[[specs]]}]
} -returnCodes error -match glob -result {*unknown table \[\[specs\]\]}

test size-limits-6 {a value that is no string, number or boolean fails} -body {
    lucidgmc::limits::read [edited signoff/ref_ota.limits.toml value.toml {max = 0.8} {max = 0.8mA}]
} -returnCodes error -match glob -result {*cannot read the value '0.8mA'}

test size-limits-7 {a row or bound that is not there fails} -body {
    set limits [lucidgmc::limits::read signoff/ref_ota.limits.toml]
    list [catch {lucidgmc::limits::bound $limits ref_gain max} one] $one \
        [catch {lucidgmc::limits::bound $limits ref_idd min} two] $two
} -result {1 {limits: signoff/ref_ota.limits.toml has no spec row ref_gain} 1 {limits: signoff/ref_ota.limits.toml: spec row ref_idd has no min}}

# specs

test size-spec-1 {the committed specs read} -body {
    list [dict get [lucidgmc::size::read_spec specs/ref_ota.tcl] design] \
        [dict get [lucidgmc::network::read_spec specs/lin_ota.tcl] design]
} -result {ref_ota lin_ota}

test size-spec-2 {a spec without its bias fails} -body {
    lucidgmc::size::read_spec [edited specs/ref_ota.tcl no_bias.tcl "bias         {ib_ua 14 k {4 8 16 32} spread 0.022}" ""]
} -returnCodes error -match glob -result {size: *no_bias.tcl: no bias}

test size-spec-3 {a charted role without its gm/ID fails} -body {
    lucidgmc::size::read_spec [edited specs/ref_ota.tcl no_gm_id.tcl "gm_id 10.6 " ""]
} -returnCodes error -match glob -result {*gmc_ota.casc_p has no gm_id}

test size-spec-4 {unbalanced braces fail} -body {
    lucidgmc::size::read_spec [edited specs/ref_ota.tcl braces.tcl "gmc_ota \{" "gmc_ota \{\{"]
} -returnCodes error -match glob -result {size: *braces.tcl: *}

test size-spec-5 {a lin_ota spec without its noise budget fails} -body {
    lucidgmc::network::read_spec [edited specs/lin_ota.tcl no_noise.tcl "transistors_nv 27 " ""]
} -returnCodes error -match glob -result {*budgets has no transistors_nv}

test size-spec-5a {a lin_ota spec without end dummies, or with an odd count, fails} -body {
    list [catch {lucidgmc::network::read_spec [edited specs/lin_ota.tcl no_dummies.tcl " dummies 2\}" "\}"]} one] $one \
        [catch {lucidgmc::network::read_spec [edited specs/lin_ota.tcl odd_dummies.tcl " dummies 2\}" " dummies 1\}"]} two] $two \
        [dict get [lucidgmc::network::read_spec [edited specs/lin_ota.tcl no_ends.tcl " dummies 2\}" " dummies 0\}"]] unit dummies]
} -match glob -result {1 {*unit has no dummies} 1 {*unit dummies must be an even whole number*} 0}

test size-spec-6 {an unknown design fails} -body {
    lucidgmc::size::run [edited specs/ref_ota.tcl other.tcl "design       ref_ota" "design       biquad"] \
        [file join $scratch other.sizes.tcl]
} -returnCodes error -match glob -result {size: *other.tcl: unknown design 'biquad'}

test size-spec-7 {the kit nokit fails, naming the file it looked for} -body {
    lucidgmc::size::core [edited specs/ref_ota.tcl nokit.tcl "kit          sky130A" "kit          nokit"]
} -returnCodes error -match glob -result {charts: no kit 'nokit' under * (no */nokit/libs.tech/combined/sky130.lib.spice)}

# charts that the sizing stage cannot use

proc charts_copy {name edit} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file copy charts $folder
    {*}$edit [file join $folder nfet_01v8_lvt_tt.csv]
    return $folder
}

proc spec_with_charts {folder} {
    return [edited specs/ref_ota.tcl [file tail $folder].tcl "charts       charts" "charts       $folder"]
}

test size-charts-1 {a missing chart fails, naming the file} -body {
    lucidgmc::size::core [spec_with_charts [charts_copy missing {file delete}]]
} -returnCodes error -match glob -result {charts: no table */missing/nfet_01v8_lvt_tt.csv}

proc truncate {path} {
    set lines [split [string trimright [text_of $path] \n] \n]
    write_text $path "[join [lrange $lines 0 end-40] \n]\n"
}

test size-charts-2 {a truncated chart fails, naming the file} -body {
    lucidgmc::size::core [spec_with_charts [charts_copy truncated truncate]]
} -returnCodes error -match glob -result {charts: */truncated/nfet_01v8_lvt_tt.csv: no end line, so the table is truncated}

proc garble {path} {
    write_text $path [string map {"5e-07,0.9,0,0.5," "5e-07,0.9,0,x,"} [text_of $path]]
}

test size-charts-3 {a garbled chart fails, naming the file} -body {
    lucidgmc::size::core [spec_with_charts [charts_copy garbled garble]]
} -returnCodes error -match glob -result {charts: */garbled/nfet_01v8_lvt_tt.csv: * is not a number}

test size-charts-4 {a length without a chart fails, naming the file} -body {
    lucidgmc::size::core [edited specs/ref_ota.tcl length.tcl \
        "in       \{device nfet_01v8_lvt l 0.5" "in       \{device nfet_01v8_lvt l 0.45"]
} -returnCodes error -match glob -result {charts: charts/nfet_01v8_lvt_tt_curves.csv has no curve at L = 0.45 um}

# figures printed by a run

test size-printed-1 {printed values read in order, and nan or inf fails} -body {
    set folder [file join $::scratch printed]
    write_text [file join $folder run.log] "ohm_1 = 1200\nohm_2 = 3.5e3\n"
    set good [lucidgmc::size::read_printed 2 ohm $folder]
    set refused [lmap value {nan -nan inf -inf} {
        write_text [file join $folder run.log] "ohm_1 = 1200\nohm_2 = $value\n"
        catch {lucidgmc::size::read_printed 2 ohm $folder}
    }]
    list $good $refused
} -result {{1200 3.5e3} {1 1 1 1}}

# lookups, on a column that rises and one that falls

set curve [lucidgmc::charts::find_curve [lucidgmc::charts::load charts nfet_01v8_lvt tt] 5e-7 0.9 0]

test size-lookup-1 {a falling gm/ID between two rows comes back between them} -body {
    set columns [dict get $curve columns]
    set i [lsearch -real [dict get $columns vgs] 0.6]
    set high [lindex [dict get $columns gm_id] $i]
    set low [lindex [dict get $columns gm_id] [expr {$i + 1}]]
    set row [lucidgmc::charts::at $curve gm_id [expr {0.25 * $high + 0.75 * $low}]]
    near [dict get $row vgs] 0.6075 1e-9
} -result ok

test size-lookup-2 {a rising density between two rows comes back between them, on a log scale} -body {
    set columns [dict get $curve columns]
    set i [lsearch -real [dict get $columns vgs] 0.4]
    set low [lindex [dict get $columns id_w] $i]
    set high [lindex [dict get $columns id_w] [expr {$i + 1}]]
    set row [lucidgmc::charts::at $curve id_w [expr {sqrt($low * $high)}]]
    near [dict get $row vgs] 0.405 1e-9
} -result ok

test size-lookup-3 {a bias between charted biases is weighted, and one just past them extended} -body {
    set past [lucidgmc::charts::bracket {0 0.3} 0.36 VSB]
    list [lucidgmc::charts::bracket {0.2 0.3 0.9} 0.45 VDS] [lucidgmc::charts::bracket {0.2 0.3 0.9} 0.3 VDS] \
        [lrange $past 0 1] [format %.4f [lindex $past 2]] [lrange [lucidgmc::charts::bracket {0.2 0.3 0.9} 0.15 VDS] 0 1]
} -result {{0.3 0.9 0.25} {0.3 0.3 0.0} {0 0.3} 1.2000 {0.2 0.3}}

test size-lookup-4 {a bias more than 0.1 V past the charts fails, on either side} -body {
    list [catch {lucidgmc::charts::bracket {0 0.3} 0.41 VSB} high] $high \
        [catch {lucidgmc::charts::bracket {0.2 0.3 0.9} 0.09 VDS} low] $low
} -result {1 {charts: VSB 0.41 lies more than 0.1 V outside the charts' 0 to 0.3 V} 1 {charts: VDS 0.09 lies more than 0.1 V outside the charts' 0.2 to 0.9 V}}

test size-vdsat-1 {VDSsat at IC = 1 is 2 UT sqrt(1.25) + 3 UT} -body {
    near [lucidgmc::size::vdsat 1.0] [expr {(2.0 * sqrt(1.25) + 3.0) * 0.0258650}] 1e-6
} -result ok

# budgets, each at its limit and just past

proc budgets_for {gmc_ota bias total} {
    set spec {budgets {gmc_ota_ma 0.52 bias_ma 0.10 total_ma 0.62 low_r_rise 1.25}}
    return [lucidgmc::size::budget_checks $spec [dict create gmc_ota $gmc_ota bias $bias total $total] 0.8]
}

proc passes {checks} {
    set result {}
    dict for {name check} $checks { lappend result $name [lindex $check 2] }
    return $result
}

test size-budget-1 {every supply budget passes at its limit} -body {
    passes [budgets_for 0.52 0.10 0.62]
} -result {gmc_ota 1 bias 1 total 1 low_r 1}

test size-budget-2 {each supply budget fails just past its limit} -body {
    list [passes [budgets_for 0.5201 0.05 0.55]] [passes [budgets_for 0.40 0.1001 0.55]] \
        [passes [budgets_for 0.40 0.05 0.6201]]
} -result {{gmc_ota 0 bias 1 total 1 low_r 1} {gmc_ota 1 bias 0 total 1 low_r 1} {gmc_ota 1 bias 1 total 0 low_r 1}}

test size-budget-3 {the low-resistor rise is held to the specification's 0.8 mA} -body {
    list [passes [budgets_for 0.40 0.05 0.64]] [passes [budgets_for 0.40 0.05 0.6401]]
} -result {{gmc_ota 1 bias 1 total 0 low_r 1} {gmc_ota 1 bias 1 total 0 low_r 0}}

# headroom

proc corner_margins {corner tail} {
    dict create corner $corner margins [dict create tail $tail stack 0.5]
}

test size-worst-1 {the least margin and its corner, whichever comes first} -body {
    list [lucidgmc::size::worst [list [corner_margins tt 0.09] [corner_margins fs 0.03]]] \
        [lucidgmc::size::worst [list [corner_margins fs 0.03] [corner_margins tt 0.09]]]
} -result {{tail {0.03 fs} stack {0.5 tt}} {tail {0.03 fs} stack {0.5 fs}}}

proc result_with_margin {margin} {
    dict create spec {headroom_min 0.05} budgets {gmc_ota {0.5 0.52 1}} \
        worst [dict create tail [list $margin fs] stack {0.7 ss}]
}

test size-headroom-1 {a margin at the least allowed passes and one just under fails} -body {
    list [lucidgmc::size::shortfalls [result_with_margin 0.05]] \
        [lucidgmc::size::shortfalls [result_with_margin 0.0499]]
} -result {{} {{tail margin 0.050 V at fs under 0.050 V}}}

test size-headroom-2 {a budget over its limit is a shortfall} -body {
    lucidgmc::size::shortfalls [dict replace [result_with_margin 0.1] budgets {gmc_ota {0.53 0.52 0}}]
} -result {{gmc_ota current 0.530 mA over its 0.520 mA}}

# The sized core against ngspice: one run of the committed cells at tt, with the probe of the
# reference bench, for the supply current, the pair's source node, the CMFB loop and the noise.
set core [lucidgmc::size::core specs/ref_ota.tcl]

proc reference_deck {} {
    set lines [list "* size test: ref_ota at tt" ".lib \"[lucidgmc::charts::library sky130A]\" tt" ".temp 27"]
    foreach cell {gmc_ota gmc_bias ref_ota} {
        lappend lines ".include [file join $::root cells $cell.spice]"
    }
    lappend lines "Vdd VDD 0 1.8" "Vss VSS 0 0" "Vcm VCM 0 0.9" "Vsig sig 0 dc 0 ac 1"
    lappend lines "Ep INP VCM sig 0 0.5" "En INN VCM sig 0 -0.5"
    lappend lines "Vprb cmfb_o cmfb_i dc 0 ac 0" "Iprb 0 cmfb_o dc 0 ac 0"
    lappend lines "Xdut VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i ref_ota"
    lappend lines "Rload OUTP OUTN 2k" "Cp OUTP 0 1p" "Cn OUTN 0 1p"
    lappend lines ".control" "op" "let idd_ma = -1000 * i(vdd)" "print idd_ma"
    lappend lines "let tail_v = v(xdut.x1.tail)" "print tail_v"
    lappend lines "let sink_vds = v(xdut.x1.n1)" "print sink_vds"
    lappend lines "let source_vds = 1.8 - v(xdut.x1.f1)" "print source_vds"
    lappend lines "let pair_id = @m.xdut.x1.xmin1.msky130_fd_pr__nfet_01v8_lvt\[id\]" "print pair_id"
    lappend lines "let pair_gm = @m.xdut.x1.xmin1.msky130_fd_pr__nfet_01v8_lvt\[gm\]" "print pair_gm"
    lappend lines "set loopgain_node = cmfb_o" "source [file join $::root benches loopgain.ctl]"
    lappend lines {echo unity_hz = $loopgain_unity_hz}
    lappend lines "noise v(outp, outn) vsig lin 1 10Meg 10Meg" "let vn_nv = 1e9 * inoise_spectrum" "print vn_nv"
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

proc reference_run {folder} {
    set channel [open [file join $folder run.log]]
    set log [read $channel]
    close $channel
    set result [dict create]
    foreach name {idd_ma tail_v sink_vds source_vds pair_id pair_gm unity_hz vn_nv} {
        if {![regexp -line "^$name = (\\S+)" $log -> value]} { error "no $name in $folder" }
        dict set result $name $value
    }
    return $result
}

set reference [lindex [lucidgmc::runs::batches test [list [dict create name reference \
    deck [reference_deck] collect reference_run]] [file join build runs tests size] 1] 0]

test size-core-1 {the committed sizes are the ones the tool writes} -body {
    expr {[lucidgmc::size::sizes_text specs/ref_ota.tcl [dict get $core spec] charts [dict get $core design]]
        eq [text_of design/ref_ota.sizes.tcl]}
} -result 1

test size-core-2 {the pair's predicted current and gm are within 2 % of ngspice's operating point} -body {
    set point [dict get $core points gmc_ota.in]
    list [near [expr {[dict get $reference pair_id] / [dict get $point id]}] 1.0 0.02] \
        [near [expr {[dict get $reference pair_gm] / [dict get $point gm]}] 1.0 0.02]
} -result {ok ok}

test size-core-3 {the reference's predicted supply current is within 2 % of ngspice's} -body {
    near [expr {[dict get $reference idd_ma] / [dict get $core currents total]}] 1.0 0.02
} -result ok

test size-core-4 {the pair's predicted VGS, against the tail node, within 10 mV} -body {
    near [expr {0.9 - [dict get $reference tail_v]}] [dict get $core points gmc_ota.in vgs] 0.010
} -result ok

# The noise prediction holds the fold-node devices' drain noise from ngspice, flicker included,
# so the flicker share is named in the report.
test size-core-5 {the reference's predicted noise is within 15 % of its .noise, with a flicker share} -body {
    set predicted [dict get $core reference_noise]
    list [near [expr {[dict get $reference vn_nv] / [dict get $predicted total]}] 1.0 0.15] \
        [expr {[dict get $predicted flicker] > 0 && [dict get $predicted flicker] < [dict get $predicted transistors]}] \
        [string match "*of which flicker*" [dict get $core text]]
} -result {ok 1 1}

# With 1 pF and 0.15 pF of wiring and devices on each output, as in "ref_ota: the reference OTA"
test size-core-6 {the CMFB transconductance gives the loop's unity frequency within 15 %} -body {
    set predicted [expr {[dict get $core g_cmfb] / (2.0 * acos(-1) * 1.15e-12)}]
    near [expr {[dict get $reference unity_hz] / $predicted}] 1.0 0.15
} -result ok

# The PMOS bias diode's finger factor comes from the first pass's width, so the sources' VDS is
# held more loosely than the sinks'.
test size-core-9 {the predicted VDS of the sinks within 20 mV and of the PMOS sources within 40 mV} -body {
    set tt [lindex [dict get $core headrooms] 0]
    list [dict get $tt corner] [near [dict get $reference sink_vds] [dict get $tt sink_vds] 0.020] \
        [near [dict get $reference source_vds] [dict get $tt source_vds] 0.040]
} -result {tt ok ok}

test size-core-7 {the pair's trade covers at least five inversion levels, noise falling and IM3 rising} -body {
    set trade [dict get $core trade]
    set noise {}
    set im3 {}
    foreach row $trade {
        lappend noise [dict get $row noise_nv]
        lappend im3 [dict get $row im3_dbc]
    }
    list [expr {[llength $trade] >= 5}] [expr {$noise eq [lsort -real -decreasing $noise]}] \
        [expr {$im3 eq [lsort -real -increasing $im3]}]
} -result {1 1 1}

test size-core-8 {the beta multiplier's resistor is whole units of its segment} -body {
    set res [dict get $core design sizes gmc_bias.res]
    list [string is integer -strict [dict get $res n]] \
        [near [dict get $res ohm] [expr {[dict get $res n] * [dict get $core unit_ohm \
            [list [dict get $core spec gmc_bias res w] [dict get $core spec gmc_bias res l]]]}] 1e-6]
} -result {1 ok}
# bias spread: the kit's matching constants

# A kit folder of our own, named nokit, holding edited copies of the model files
proc kit_copy {name edits} {
    set library [lucidgmc::charts::library sky130A]
    set folder [file join $::scratch $name]
    file delete -force $folder
    set combined [file join $folder nokit libs.tech combined]
    file mkdir [file join $combined continuous]
    write_text [file join $combined sky130.lib.spice] "* stand-in\n"
    foreach file {models_global.spice models_fet.spice} {
        set text [text_of [file join [file dirname $library] continuous $file]]
        foreach {in from to} $edits {
            if {$in ne $file} continue
            if {[string first $from $text] < 0} { error "no '$from' in $file" }
            set text [string map [list $from $to] $text]
        }
        write_text [file join $combined continuous $file] $text
    }
    return $folder
}

proc with_kit {folder body} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) $folder
    set lucidgmc::spread::texts [dict create]
    try {
        return [uplevel 1 $body]
    } finally {
        if {$saved eq ""} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $saved }
        set lucidgmc::spread::texts [dict create]
    }
}

test spread-scale-hand {the nfet_01v8 scales its mismatch term with its size, the others add it as it is} -body {
    set hand [expr {(0.008 * 8 / 1.0 + 0.992) * (0.035 * 7 / 5.0 + 0.965) * (0.001 * 56 / 5.0 + 0.999)}]
    list [near [lucidgmc::spread::vt_scale sky130A nfet_01v8 5 1] $hand 1e-9] \
        [lucidgmc::spread::vt_scale sky130A nfet_01v8_lvt 5 1] [lucidgmc::spread::vt_scale sky130A pfet_01v8 10 2]
} -result {ok 1.0 1.0}

test spread-sigma-hand {one device's threshold sigma is the constant over the root of its area} -body {
    set constant [lucidgmc::spread::vt_constant sky130A pfet_01v8]
    list [expr {$constant > 1e-3 && $constant < 1e-2}] \
        [near [lucidgmc::spread::sigma_vt sky130A pfet_01v8 10 2] [expr {$constant / sqrt(20.0)}] 1e-12]
} -result {1 ok}

test spread-mirror-hand {a mirror's ratio error is gm/ID times the two sigmas in quadrature} -body {
    near [lucidgmc::spread::mirror_error 10 3e-3 4e-3] 0.05 1e-12
} -result ok

test spread-constant-missing {a kit without the device's matching constant fails} -body {
    set kit [kit_copy no_constant {models_global.spice "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 =" "+ sw_mm_other ="}]
    with_kit $kit { lucidgmc::spread::vt_constant nokit pfet_01v8 }
} -returnCodes error -result {spread: the kit's models_global.spice has no sw_mm_vth0_sky130_fd_pr__pfet_01v8}

test spread-constant-garbled {a matching constant that is no finite number fails} -body {
    set kit [kit_copy nan_constant {models_global.spice "sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03" "sw_mm_vth0_sky130_fd_pr__pfet_01v8 = nan"}]
    with_kit $kit { lucidgmc::spread::vt_constant nokit pfet_01v8 }
} -returnCodes error -result {spread: sw_mm_vth0_sky130_fd_pr__pfet_01v8 is not a positive number: 'nan'}

test spread-no-term {a model whose delvto holds no mismatch term fails} -body {
    set term "+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)\}"
    set kit [kit_copy no_term [list models_fet.spice $term "\}"]]
    with_kit $kit { lucidgmc::spread::vt_scale nokit pfet_01v8 10 2 }
} -returnCodes error -result {spread: the delvto of sky130_fd_pr__pfet_01v8 holds no mismatch term}

test spread-no-device {a device the kit does not model fails} -body {
    lucidgmc::spread::vt_scale sky130A nokit_nfet 10 2
} -returnCodes error -result {spread: the kit's models_fet.spice has no subcircuit sky130_fd_pr__nokit_nfet}

test spread-no-models {a kit without its model files fails} -body {
    set kit [kit_copy no_models {}]
    file delete [file join $kit nokit libs.tech combined continuous models_global.spice]
    with_kit $kit { lucidgmc::spread::vt_constant nokit pfet_01v8 }
} -returnCodes error -match glob -result {spread: cannot read */nokit/libs.tech/combined/continuous/models_global.spice}

test spread-bad-size {a size that is not positive fails} -body {
    lucidgmc::spread::sigma_vt sky130A pfet_01v8 0 2
} -returnCodes error -result {spread: a size of 0 by 2 um}

test spread-relative-sigma {the sample sigma over the mean, and fewer than two values fail} -body {
    list [near [lucidgmc::size::relative_sigma {9 10 11}] 0.1 1e-12] [catch {lucidgmc::size::relative_sigma {5}} message] $message
} -result {ok 1 {size: a spread needs two values or more, not 1}}

# bias spread: the choice of K

proc trade_row {k worst} {
    dict create k $k spread [dict create currents [dict create gmc_ota.tail [expr {$worst * 0.9}] gmc_ota.sink $worst]]
}

test spread-worst-order {the largest spread and its current, whichever comes first} -body {
    list [lucidgmc::size::worst_spread {currents {a 0.02 b 0.03}}] [lucidgmc::size::worst_spread {currents {b 0.03 a 0.02}}]
} -result {{0.03 b} {0.03 b}}

test spread-choose-least {the least K that meets the spread, in either order} -body {
    set rows [list [trade_row 4 0.028] [trade_row 8 0.021] [trade_row 16 0.018]]
    list [lucidgmc::size::choose_ratio $rows 0.022] [lucidgmc::size::choose_ratio [lreverse $rows] 0.022]
} -result {8 8}

test spread-choose-limit {a spread at the limit is met, one just past is not, and none met gives nothing} -body {
    set rows [list [trade_row 4 0.022] [trade_row 8 0.0220001]]
    list [lucidgmc::size::choose_ratio $rows 0.022] [lucidgmc::size::choose_ratio [lrange $rows 1 1] 0.022]
} -result {4 {}}

test spread-shortfall {a predicted spread just past the spec's is a shortfall, one at it is not} -body {
    set result [dict replace [result_with_margin 0.1] spec {headroom_min 0.05 bias {spread 0.022}}]
    list [lucidgmc::size::shortfalls [dict replace $result spread {currents {gmc_ota.sink 0.022}}]] \
        [lucidgmc::size::shortfalls [dict replace $result spread {currents {gmc_ota.sink 0.0221}}]]
} -result {{} {{gmc_ota.sink spread 2.21 % over its 2.20 %}}}

test spread-spec-k {a K that is no whole number of 2 or more fails, and so does a spec without its spread} -body {
    list [catch {lucidgmc::size::read_spec [edited specs/ref_ota.tcl k_half.tcl "k {4 8 16 32}" "k {4 8.5 16 32}"]} one] $one \
        [catch {lucidgmc::size::read_spec [edited specs/ref_ota.tcl k_one.tcl "k {4 8 16 32}" "k {1}"]} two] \
        [catch {lucidgmc::size::read_spec [edited specs/ref_ota.tcl no_spread.tcl " spread 0.022" ""]} three] $three
} -returnCodes ok -match glob -result {1 {*K must be a whole number of 2 or more, not '8.5'} 1 1 {*bias has no spread}}

# bias spread: the prediction against simulation

# 30 samples estimate a sigma to about 13 %, so 35 % is 2.7 standard errors of the estimate; a
# prediction off by a factor of 2 fails.
test spread-monte-carlo {the predicted spread of every OTA current is within 35 % of 30 mismatch samples} -body {
    set result {}
    dict for {name predicted} [dict get $core spread currents] {
        lappend result $name [near [expr {[dict get $core monte_carlo $name sigma] / $predicted}] 1.0 0.35]
    }
    set result
} -result {gmc_ota.tail ok gmc_ota.sink ok gmc_ota.src_p ok gmc_ota.cm_tail ok}

test spread-within {the chosen design's predicted spread meets the spec's, and the samples stay under 3 %} -body {
    list [expr {[lindex [lucidgmc::size::worst_spread [dict get $core spread]] 0] <= [dict get $core spec bias spread]}] \
        [lmap name {gmc_ota.tail gmc_ota.sink gmc_ota.src_p gmc_ota.cm_tail} { expr {[dict get $core monte_carlo $name sigma] <= 0.03} }]
} -result {1 {1 1 1 1}}

# A second simulation of the core's sensitivity: a 1 mV source in series with MB1's gate, in the
# bias cell as written, moves the current of MB4 by the charts' figure within 15 %.
test spread-sensitivity-sim {the beta multiplier's threshold sensitivity agrees with a shifted gate in ngspice} -body {
    set cell [text_of [file join $root cells gmc_bias.spice]]
    set shifted [string map [list "XMB1 nb1 nb1 VSS" "Vshift nb1 g1 0.001\nXMB1 nb1 g1 VSS"] $cell]
    if {$shifted eq $cell} { error "no MB1 line in cells/gmc_bias.spice" }
    set shifted [string map [list ".subckt gmc_bias " ".subckt gmc_bias_shifted " ".ends gmc_bias" ".ends gmc_bias_shifted"] $shifted]
    set lines [list "* size test: bias core with its diode's gate 1 mV up" ".lib \"[lucidgmc::charts::library sky130A]\" tt" \
        ".temp 27" $cell $shifted "Vdd VDD 0 1.8" "Vss VSS 0 0" \
        "X1 VDD VSS vbn1 vbp1 vbpc1 vbnc1 gmc_bias" "X2 VDD VSS vbn2 vbp2 vbpc2 vbnc2 gmc_bias_shifted" \
        ".control" "op" "let moved_1 = @m.x2.xmb4.msky130_fd_pr__pfet_01v8\[id\] / @m.x1.xmb4.msky130_fd_pr__pfet_01v8\[id\] - 1" \
        "print moved_1" ".endc" ".end"]
    set job [dict create name sensitivity deck "[join $lines \n]\n" collect {lucidgmc::size::read_printed 1 moved}]
    set value [lindex [lucidgmc::runs::batches test [list $job] [file join build runs tests size_sensitivity] 1] 0 0]
    near [expr {$value / (1e-3 * [dict get $core spread sensitivity vt])}] 1.0 0.15
} -result ok

test spread-report {the report gives the K trade, every current's parts and the samples} -body {
    set text [dict get $core text]
    set bias [dict get [lucidgmc::sizes::read design/ref_ota.sizes.tcl] gmc_bias]
    set k [expr {[dict get $bias core_nk nf] / [dict get $bias core_n nf]}]
    list [regexp {bias spread at tt} $text] [regexp -line "^\\s+$k\\s.*chosen\$" $text] \
        [regexp -line {^\s+gmc_ota\.tail\s+[0-9.]+%\s+[0-9.]+%\s+[0-9.]+$} $text]
} -result {1 1 1}


# fold rule

# A stand-in transfer: an exponential device of slope N UT, 1 uA/um at VGS 0.6 V.
proc exponential_transfer {{slope 1.4}} {
    set values {}
    for {set i 0} {$i <= 600} {incr i} {
        set vgs [expr {0.3 + $i * 1e-3}]
        lappend values [expr {1.0 * exp(($vgs - 0.6) / ($slope * 0.025865))}]
    }
    return [dict create start 0.3 step 1e-3 id_w $values]
}

# one corner's setup of a 100 um pair on 200 uA, with FOLD amperes in its folding branch
proc stand_in_setup {corner fold} {
    dict create corner $corner transfer [exponential_transfer] width 100e-6 tail 200e-6 vgs0 0.6 fold $fold
}

test fold-pair-tanh {an exponential pair's signal current is half the tail times tanh of vid over 2 n UT} -body {
    set signal [lucidgmc::size::pair_signal [exponential_transfer] 100e-6 200e-6 0.6 0.05]
    near [expr {$signal / (100e-6 * tanh(0.05 / (2.0 * 1.4 * 0.025865)))}] 1.0 0.002
} -result ok

test fold-pair-small {at a small input the signal current is gm times half the input} -body {
    set signal [lucidgmc::size::pair_signal [exponential_transfer] 100e-6 200e-6 0.6 0.002]
    set gm [expr {100e-6 / (1.4 * 0.025865)}]
    near [expr {$signal / ($gm * 0.001)}] 1.0 0.002
} -result ok

test fold-pair-negative {a negative input fails} -body {
    lucidgmc::size::pair_signal [exponential_transfer] 100e-6 200e-6 0.6 -0.01
} -returnCodes error -result {size: a pair's input of -0.01 V is negative}

test fold-pair-outside {an input that reads past the charted span fails} -body {
    lucidgmc::size::pair_signal [exponential_transfer] 100e-6 200e-6 0.6 0.7
} -returnCodes error -match glob -result {size: VGS * lies outside the pair's charted span}

test fold-rows-weight {each device's input is its weight times half the input} -body {
    set rows [lucidgmc::size::fold_rows [list [stand_in_setup tt 100e-6]] {main 0.4 aux 0.5} 0.4]
    list [format %.3f [dict get [lindex $rows 0] vid]] [format %.3f [dict get [lindex $rows 1] vid]] \
        [expr {[dict get [lindex $rows 1] ratio] > [dict get [lindex $rows 0] ratio]}]
} -result {0.080 0.100 1}

test fold-rows-no-fold {a folding branch without current fails} -body {
    lucidgmc::size::fold_rows [list [stand_in_setup ss 0.0]] {main 0.4} 0.4
} -returnCodes error -result {size: the folding branch carries no current at ss}

test fold-worst-order {the greatest fold ratio and its device and corner, whichever comes first} -body {
    set low [dict create device main corner tt ratio 0.61]
    set high [dict create device aux corner ff ratio 0.79]
    list [dict get [lucidgmc::size::worst_fold [list $low $high]] device] \
        [dict get [lucidgmc::size::worst_fold [list $high $low]] device] \
        [dict get [lucidgmc::size::worst_fold [list $high $low]] corner]
} -result {aux aux ff}

test fold-worst-none {no rows to judge fails} -body {
    lucidgmc::size::worst_fold {}
} -returnCodes error -result {size: no fold ratio to judge}

test fold-largest-input {the largest input holds every ratio at 0.8, and 0.2 mV more does not} -body {
    set setups [list [stand_in_setup tt 120e-6] [stand_in_setup ff 110e-6]]
    set weights {main 0.4 aux 0.5}
    set input [lucidgmc::size::largest_input $setups $weights 0.8]
    set at [dict get [lucidgmc::size::worst_fold [lucidgmc::size::fold_rows $setups $weights $input]] ratio]
    set past [lucidgmc::size::worst_fold [lucidgmc::size::fold_rows $setups $weights [expr {$input + 2e-4}]]]
    list [expr {$at <= 0.8}] [expr {[dict get $past ratio] > 0.8}] [dict get $past device] [dict get $past corner]
} -result {1 1 aux ff}

test fold-largest-weight {the largest gate weight at 0.4 Vpp gives the largest input's input times weight} -body {
    set setups [list [stand_in_setup tt 120e-6]]
    set weight [lucidgmc::size::largest_weight $setups 0.4 0.8]
    set input [lucidgmc::size::largest_input $setups {aux 0.5} 0.8]
    near [expr {$weight * 0.4}] [expr {0.5 * $input}] 1e-4
} -result ok

# candidates of the fold trade as choose_fold reads them
proc fold_candidate {tail sink input noise total {ota 0.50}} {
    dict create tail $tail sink $sink input $input noise_nv $noise \
        currents [dict create gmc_ota $ota bias 0.07 total $total] worst {tail {0.06 fs}}
}

set fold_spec [dict create fold {max_input 0.4} headroom_min 0.05 \
    budgets {gmc_ota_ma 0.52 bias_ma 0.10 total_ma 0.62 low_r_rise 1.25}]

proc chosen_pair {rows} {
    set chosen [lucidgmc::size::choose_fold $::fold_spec $rows 0.8]
    if {$chosen eq {}} { return none }
    return [list [dict get $chosen tail] [dict get $chosen sink]]
}

test fold-choose-input {the larger input wins, in either order} -body {
    set short [fold_candidate 23 6 0.23 29.6 0.576]
    set long [fold_candidate 18 9 0.35 34.2 0.589]
    list [chosen_pair [list $short $long]] [chosen_pair [list $long $short]]
} -result {{18 9} {18 9}}

test fold-choose-capped {inputs past the spec's count alike, and the lower noise wins, in either order} -body {
    set quiet [fold_candidate 18 9 0.47 34.2 0.589]
    set noisy [fold_candidate 17 9 0.60 35.6 0.576]
    list [chosen_pair [list $quiet $noisy]] [chosen_pair [list $noisy $quiet]]
} -result {{18 9} {18 9}}

test fold-choose-current {at equal input and noise the lower current wins, in either order} -body {
    set lean [fold_candidate 18 8 0.45 34.0 0.560]
    set heavy [fold_candidate 18 9 0.45 34.0 0.589]
    list [chosen_pair [list $lean $heavy]] [chosen_pair [list $heavy $lean]]
} -result {{18 8} {18 8}}

test fold-choose-budget {a core at its budget fits, one just past it is passed over, and none fitting gives none} -body {
    set at [fold_candidate 18 9 0.47 34.2 0.589 0.52]
    set past [fold_candidate 19 9 0.49 33.6 0.603 0.5201]
    list [chosen_pair [list $past $at]] [chosen_pair [list $past]] \
        [chosen_pair [list [dict create tail 17 sink 6 error {not sized}]]]
} -result {{18 9} none none}

test fold-spec-missing {a spec without its fold entry or largest input fails} -body {
    list [catch {lucidgmc::size::read_spec [edited specs/ref_ota.tcl no_fold.tcl "    fold " "    folds"]} one] $one \
        [catch {lucidgmc::size::read_spec [edited specs/ref_ota.tcl no_input.tcl "max_input 0.4 " ""]} two] $two \
        [catch {lucidgmc::network::read_spec [edited specs/lin_ota.tcl no_input.tcl "    max_input  0.4\n" ""]} three] $three
} -match glob -result {1 {size: *no_fold.tcl: no fold} 1 {size: *no_input.tcl: fold has no max_input} 1 {size: *no_input.tcl: no max_input}}

test fold-spec-garbled {a gate weight past 1, a ratio that is no whole number and a weightless fold fail} -body {
    list [catch {lucidgmc::size::read_spec [edited specs/ref_ota.tcl weight.tcl "lin_ota 0.49" "lin_ota 1.2"]} one] $one \
        [catch {lucidgmc::size::read_spec [edited specs/ref_ota.tcl ratio.tcl "sink {6 7 8 9 10 11 12}" "sink {6.5 7 8 9 10 11 12}"]} two] $two \
        [catch {lucidgmc::size::read_spec [edited specs/ref_ota.tcl weights.tcl "weights {ref_ota 0.3333 lin_ota 0.49}" "weights {}"]} three] $three
} -match glob -result {1 {*the gate weight of lin_ota is not a number between 0 and 1: '1.2'} 1 {*fold sink ratio '6.5' is not a whole number of 1 or more} 1 {*fold weights must name each input device and its gate weight}}

test fold-network-weight {a network whose aux gate at the balance top reaches the core's weight passes, and one just past fails} -body {
    set candidate [dict create noise {transistors 20 resistors 15 total 25} cmfb_db -10 k2_error 0 \
        k2_built 0.5 figures {alpha 0.40}]
    set budgets [dict get [lucidgmc::network::read_spec specs/lin_ota.tcl] budgets]
    list [lucidgmc::network::meets $candidate $budgets {high 0.05 weight 0.525}] \
        [lucidgmc::network::meets $candidate $budgets {high 0.05 weight 0.5249}] \
        [lucidgmc::network::meets [dict set candidate figures {alpha 0.53}] $budgets {high 0.05 weight 0.525}]
} -result {1 0 0}

test fold-cmfb-part {the PMOS sources' ratio is the least at which the CMFB part needs at most its balanced current} -body {
    set currents [dict get $core design currents]
    set ratio [dict get $core design ratios src_p]
    set unit [expr {[dict get $currents gmc_ota.src_p] / $ratio}]
    set balanced [expr {[dict get $core spec gmc_ota src_c ratio] * [dict get $currents gmc_ota.cm_tail] / 2.0}]
    set part [dict get $currents gmc_ota.src_c]
    list [expr {$part <= $balanced}] [expr {$part + $unit > $balanced}] \
        [expr {abs($part - ([dict get $currents gmc_ota.tail] / 2.0 + [dict get $currents gmc_ota.sink]
            - [dict get $currents gmc_ota.src_p])) < 1e-12}]
} -result {1 1 1}

test fold-core-rule {the committed core holds every fold ratio at 0.8 at its largest input} -body {
    set worst [lucidgmc::size::worst_fold [dict get $core fold_rows]]
    list [expr {[dict get $worst ratio] <= 0.8}] [expr {[dict get $core fold_reach] >= 0.4}] \
        [llength [dict get $core fold_rows]]
} -result {1 1 10}

# The pair in ngspice, two nfet_01v8_lvt at the committed size on the tail current the sizing
# stage gives at tt, swept in DC against the charts' pair current.
proc pair_deck {width nf tail vgs} {
    set lines [list "* size test: the input pair swept in DC" ".lib \"[lucidgmc::charts::library sky130A]\" tt" \
        ".temp 27" "Vcm cm 0 0.9" "Vd d 0 [expr {0.9 - $vgs + 0.9}]" "Vid id 0 0"]
    lappend lines "E1 g1 cm id 0 0.5" "E2 g2 cm id 0 -0.5" "V1 d d1 0" "V2 d d2 0" "Itail s 0 $tail"
    lappend lines "X1 d1 g1 s 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=$width nf=$nf"
    lappend lines "X2 d2 g2 s 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=$width nf=$nf"
    lappend lines ".control" "dc Vid 0 0.12 0.002" "let signal = (i(v1) - i(v2)) / 2"
    lappend lines "let signal_60 = signal\[30\]" "print signal_60" "let signal_100 = signal\[50\]" "print signal_100"
    lappend lines "let source_v = v(s)\[0\]" "print source_v" ".endc" ".end"
    return "[join $lines \n]\n"
}

proc pair_run {folder} {
    set log [lucidgmc::runs::log $folder]
    set result [dict create]
    foreach name {signal_60 signal_100 source_v} {
        if {![regexp -line "^$name = (\\S+)" $log -> value] || ![lucidgmc::runs::finite $value]} {
            error "no $name in $folder"
        }
        dict set result $name $value
    }
    return $result
}

test fold-pair-hand {the charts' pair current agrees with a DC sweep of the pair within 3 %} -body {
    set size [dict get $core design sizes gmc_ota.in]
    set tail [dict get $core points gmc_ota.tail id]
    set vgs0 [dict get $core points gmc_ota.in vgs]
    set deck [pair_deck [expr {[dict get $size w] * [dict get $size nf]}] [dict get $size nf] $tail $vgs0]
    set swept [lindex [lucidgmc::runs::batches test [list [dict create name pair deck $deck \
        collect pair_run]] [file join build runs tests size] 1] 0]
    set setup [lindex [dict get $core fold_setups] 0]
    set result {}
    foreach vid {0.06 0.10} name {signal_60 signal_100} {
        set charts [lucidgmc::size::pair_signal [dict get $setup transfer] [dict get $setup width] \
            [dict get $setup tail] [dict get $setup vgs0] $vid]
        lappend result [near [expr {$charts / [dict get $swept $name]}] 1.0 0.03]
    }
    lappend result [near [dict get $swept source_v] [expr {0.9 - $vgs0}] 0.02]
} -result {ok ok ok}

# The scratch folder goes before cleanupTests looks for files left behind. Run folders under
# build/runs stay.
file delete -force $scratch
cleanupTests
