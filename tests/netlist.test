package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib lucidgmc sizes.tcl]
source [file join $root lib lucidgmc netlist.tcl]

set scratch [file join $root build tests netlist]
file mkdir $scratch
::tcltest::temporaryDirectory $scratch

set design design/ref_ota.sizes.tcl
set cases [file join $root tests cases sizes]
set sizes [lucidgmc::sizes::read [file join $root $design]]
set lin_design design/lin_ota.sizes.tcl
set lin_sizes [lucidgmc::sizes::read [file join $root $lin_design]]
set lin_trims [lindex [lucidgmc::read_settings sizes [file join $root $lin_design] trims] 0]

proc with_entry {cell group field value} {
    set copy $::sizes
    dict set copy $cell $group $field $value
    return $copy
}

proc write_sizes {name text} {
    return [::tcltest::makeFile $text $name]
}

# lines of one instance from a generated cell
proc instance {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} { return $line }
    }
    error "no instance $name"
}

proc parameter {line key} {
    foreach word $line {
        if {[string match -nocase "$key=*" $word]} {
            return [lindex [split $word =] 1]
        }
    }
    error "no $key in: $line"
}

# reader
test sizes-missing-file {a missing sizes file fails} -body {
    lucidgmc::sizes::read [file join $cases absent.sizes.tcl]
} -returnCodes error -match glob -result {sizes: cannot read *}

test sizes-garbled {unbalanced braces fail} -body {
    lucidgmc::sizes::read [file join $cases garbled.sizes.tcl]
} -returnCodes error -match glob -result {sizes: *}

test sizes-no-variable {a file that sets no sizes fails} -body {
    lucidgmc::sizes::read [file join $cases no_variable.sizes.tcl]
} -returnCodes error -match glob -result {*sets no variable 'sizes'}

test sizes-not-dict {a value that is no dict fails} -body {
    lucidgmc::sizes::read [file join $cases not_dict.sizes.tcl]
} -returnCodes error -match glob -result {*not a dict}

test sizes-unsafe {a sizes file cannot run commands} -body {
    lucidgmc::sizes::read [file join $cases unsafe.sizes.tcl]
} -returnCodes error -match glob -result {*invalid command name "exec"*}

test sizes-missing-field {an entry without nf fails} -body {
    set path [write_sizes missing_nf.tcl {set sizes {gmc_ota {in {device nfet_01v8_lvt w 5 l 0.5}}}}]
    lucidgmc::sizes::read $path
} -returnCodes error -match glob -result {*gmc_ota in has no nf}

test sizes-zero-width {a width of zero fails} -body {
    set path [write_sizes zero_w.tcl {set sizes {gmc_ota {in {device nfet_01v8_lvt w 0 l 0.5 nf 2}}}}]
    lucidgmc::sizes::read $path
} -returnCodes error -match glob -result {*w is not a positive number*}

test sizes-odd-dummies {end dummies that cannot split between the two ends fail, an even count reads} -body {
    set odd [write_sizes odd_dummies.tcl {set sizes {lin_ota {r1 {device res_high_po w 2.85 l 6 n 1 dummies 3}}}}]
    set even [write_sizes even_dummies.tcl {set sizes {lin_ota {r1 {device res_high_po w 2.85 l 6 n 1 dummies 2}}}}]
    list [catch {lucidgmc::sizes::read $odd} message] $message [dict get [lucidgmc::sizes::read $even] lin_ota r1 dummies]
} -match glob -result {1 {*lin_ota r1 dummies must be an even whole number} 2}

test sizes-fraction-fingers {a fractional finger count fails} -body {
    set path [write_sizes half_nf.tcl {set sizes {gmc_ota {in {device nfet_01v8_lvt w 5 l 0.5 nf 2.5}}}}]
    lucidgmc::sizes::read $path
} -returnCodes error -match glob -result {*nf must be a whole number}

test sizes-unknown-device {a device outside the kit's list fails} -body {
    set path [write_sizes nokit.tcl {set sizes {gmc_ota {in {device nokit_nfet w 5 l 0.5 nf 2}}}}]
    lucidgmc::sizes::read $path
} -returnCodes error -match glob -result {*unknown device 'nokit_nfet'}

test sizes-design {the design's own sizes files read} -body {
    list [dict keys $sizes] [dict keys $lin_sizes]
} -result {{gmc_ota gmc_bias ref_ota} {gmc_ota gmc_bias lin_ota}}

# netlist
test netlist-width {a device's W is its finger width times its fingers} -body {
    set line [instance [lucidgmc::netlist::gmc_ota $sizes] XMIN1]
    set entry [dict get $sizes gmc_ota in]
    expr {abs([parameter $line W] - [dict get $entry w] * [dict get $entry nf]) < 1e-9
          && [parameter $line nf] == [dict get $entry nf]}
} -result 1

test netlist-follows-sizes {doubling one group's fingers doubles only its width} -body {
    set changed [with_entry gmc_ota in nf [expr {2 * [dict get $sizes gmc_ota in nf]}]]
    set before [lucidgmc::netlist::gmc_ota $sizes]
    set after [lucidgmc::netlist::gmc_ota $changed]
    list [expr {[parameter [instance $after XMIN1] W] / [parameter [instance $before XMIN1] W]}] \
        [expr {[parameter [instance $after XMT] W] == [parameter [instance $before XMT] W]}]
} -result {2 1}

test netlist-bulk {NMOS bodies go to VSS and PMOS bodies to VDD} -body {
    set wrong {}
    foreach cell {gmc_ota gmc_bias} {
        foreach line [split [lucidgmc::netlist::$cell $sizes] \n] {
            if {[string match X* $line] && [string match *fet* $line]} {
                set bulk [lindex $line 4]
                set expected [expr {[string match *pfet* $line] ? "VDD" : "VSS"}]
                if {$bulk ne $expected} { lappend wrong [lindex $line 0] }
            }
        }
    }
    set wrong
} -result {}

test netlist-no-multiplier {no instance carries m= or mult=} -body {
    set found {}
    foreach cell {gmc_ota gmc_bias ref_ota} {
        foreach line [split [lucidgmc::netlist::$cell $sizes] \n] {
            if {[regexp -nocase {\s(m|mult)=} $line]} { lappend found [lindex $line 0] }
        }
    }
    foreach cell {rc_ladder bal_ladder lin_ota} {
        foreach line [split [lucidgmc::netlist::$cell $lin_sizes $lin_trims] \n] {
            if {[regexp -nocase {\s(m|mult)=} $line]} { lappend found [lindex $line 0] }
        }
    }
    foreach line [split [lucidgmc::netlist::lin_net $lin_sizes] \n] {
        if {[regexp -nocase {\s(m|mult)=} $line]} { lappend found [lindex $line 0] }
    }
    set found
} -result {}

test netlist-lin-bulk {the ladders' and lin_ota's NMOS bodies go to VSS and PMOS bodies to VDD} -body {
    set wrong {}
    foreach cell {rc_ladder bal_ladder lin_ota} {
        foreach line [split [lucidgmc::netlist::$cell $lin_sizes $lin_trims] \n] {
            if {[string match X* $line] && [string match *fet* $line]} {
                set bulk [lindex $line 4]
                set expected [expr {[string match *pfet* $line] ? "VDD" : "VSS"}]
                if {$bulk ne $expected} { lappend wrong [lindex $line 0] }
            }
        }
    }
    set wrong
} -result {}

test netlist-lin-ports {lin_ota has the ports of the plan's table, in order} -body {
    lrange [lindex [split [lucidgmc::netlist::lin_ota $lin_sizes $lin_trims] \n] 0] 1 end
} -result {lin_ota VDD VSS INP INN OUTP OUTN VCM cmfb_mo cmfb_mi cmfb_ao cmfb_ai rc0 rc1 rc2 rc3 rc4 rc5 bal0 bal1 bal2 bal3}

test netlist-lin-same-ota {main and aux OTAs are the gmc_ota cell of ref_ota, on one bias} -body {
    set text [lucidgmc::netlist::lin_ota $lin_sizes $lin_trims]
    list [lindex [instance $text XM] end] [lindex [instance $text XA] end] [lindex [instance $text XB] end] \
        [expr {[dict get $lin_sizes gmc_ota] eq [dict get $sizes gmc_ota]}]
} -result {gmc_ota gmc_ota gmc_bias 1}

test netlist-lin-aux-differs {an aux pair unlike the main one gets a cell of its own, with only that pair changed} -body {
    set half [dict replace [dict get $lin_sizes lin_ota in_aux] nf 5]
    set copy $lin_sizes
    dict set copy lin_ota in_aux $half
    set text [lucidgmc::netlist::lin_ota $copy $lin_trims]
    set aux [lindex [split $text \n] 0]
    list $aux [lindex [instance $text XA] end] [lindex [instance $text XM] end] \
        [parameter [instance $text XMIN1] W] \
        [expr {[parameter [instance [lucidgmc::netlist::gmc_ota $copy] XMIN1] W]
               == [parameter [instance [lucidgmc::netlist::gmc_ota $lin_sizes] XMIN1] W]}]
} -result {{.subckt gmc_ota_aux VDD VSS INP INN OUTP OUTN VCM cmfb_o cmfb_i vbn vbp vbpc vbnc} gmc_ota_aux gmc_ota 25 1}

test netlist-lin-main-differs {a main pair unlike gmc_ota's fails} -body {
    set copy $lin_sizes
    dict set copy lin_ota in_main [dict replace [dict get $lin_sizes lin_ota in_main] nf 10]
    lucidgmc::netlist::lin_ota $copy $lin_trims
} -returnCodes error -match glob -result {*in_main differs from gmc_ota in*}

test netlist-shared-cell {a cell that two sizes files give differently fails} -body {
    set path [makeFile "[::tcltest::viewFile [file join $root $lin_design]]\ndict set sizes gmc_ota tail nf 20\n" lin_other.sizes.tcl]
    lucidgmc::netlist::write [list [file join $root $design] $path] [::tcltest::makeDirectory shared]
} -returnCodes error -match glob -result {netlist: gmc_ota from * differs from gmc_ota from *}

# The ends and the unit count of the series chain of instances PREFIX_1 ... PREFIX_n
proc chain {text prefix} {
    set units {}
    foreach line [split $text \n] {
        if {[regexp "^X${prefix}_(\\d+) (\\S+) (\\S+) " $line -> index from to]} {
            dict set units $index [list $from $to]
        }
    }
    set count [dict size $units]
    for {set index 2} {$index <= $count} {incr index} {
        if {[lindex [dict get $units [expr {$index - 1}]] 1] ne [lindex [dict get $units $index] 0]} {
            error "$prefix is not one series chain"
        }
    }
    return [list [lindex [dict get $units 1] 0] [lindex [dict get $units $count] 1] $count]
}

test netlist-rc-binary {Rc bit k is 2^k segments under a switch of 2^(5-k) fingers, the MSB at the top} -body {
    set text [lucidgmc::netlist::rc_ladder $lin_sizes $lin_trims]
    set counts {}
    for {set bit 0} {$bit < 6} {incr bit} {
        set segments [llength [lsearch -all -regexp [split $text \n] "^XRS${bit}_\\d+ "]]
        lappend counts $segments [parameter [instance $text XM$bit] nf]
    }
    list $counts [lrange [instance $text XM5] 1 3] [lrange [instance $text XM0] 1 3]
} -result {{1 32 2 16 4 8 8 4 16 2 32 1} {top rc5 b5} {b1 rc0 VSS}}

test netlist-rc-caps {the Rc capacitors sit in the ladder cell, in parallel from the tap to the ladder's top} -body {
    set text [lucidgmc::netlist::rc_ladder $lin_sizes $lin_trims]
    set caps [lsearch -all -inline -regexp [split $text \n] {^XCR_\d+ }]
    list [lrange [lindex [split $text \n] 0] 1 2] [llength $caps] [lsort -unique [lmap line $caps { lrange $line 1 3 }]]
} -result [list {rc_ladder t} [dict get $lin_sizes lin_ota rc_cap n] {{t top sky130_fd_pr__cap_mim_m3_1}}]

test netlist-bal-binary {balance bit k is 2^(3-k) unit pieces, switched to the input or VCM by 2^k fingers} -body {
    set text [lucidgmc::netlist::bal_ladder $lin_sizes $lin_trims]
    set counts {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set pieces [llength [lsearch -all -regexp [split $text \n] "^XRB${bit}_\\d+ "]]
        lappend counts $pieces [parameter [instance $text XMI$bit] nf] [parameter [instance $text XMV$bit] nf]
    }
    list $counts [lrange [instance $text XMI0] 1 3] [lrange [instance $text XMV0] 1 3] [lrange [instance $text XMP0] 1 3]
} -result {{8 1 1 4 2 2 2 4 4 1 8 8} {s0 bal0 IN} {s0 nbal0 VCM} {nbal0 bal0 VDD}}

test netlist-bal-fixed {the fixed part of the balance branch sits in the ladder cell, on the side the trims name} -body {
    set fixed [dict get $lin_sizes lin_ota bal_fixed n]
    set result {}
    foreach side {input vcm none} {
        set text [lucidgmc::netlist::bal_ladder $lin_sizes [dict replace $lin_trims bal_fixed $side]]
        lappend result [expr {[llength [lsearch -all -regexp [split $text \n] {^XRF_\d+ }]] ? [chain $text RF] : {}}]
    }
    set result
} -result [list [list IN a [dict get $lin_sizes lin_ota bal_fixed n]] [list a VCM [dict get $lin_sizes lin_ota bal_fixed n]] {}]

test netlist-lin-cells {lin_ota is the network, two Rc and two balance ladders, the two OTAs and the bias, and nothing else} -body {
    set text [lucidgmc::netlist::lin_ota $lin_sizes $lin_trims]
    lsort [lmap line [lsearch -all -inline -regexp [split $text \n] {^X}] { lindex $line end }]
} -result {bal_ladder bal_ladder gmc_bias gmc_ota gmc_ota lin_net rc_ladder rc_ladder}

test netlist-net-sides {each side's network joins its input, tap, main gate, aux gate and the opposite aux output} -body {
    set text [lucidgmc::netlist::lin_net $lin_sizes]
    list [lrange [instance $text XR2P_1] 1 2] [lrange [instance $text XR2N_1] 1 2] \
        [lrange [chain $text RXP] 0 1] [lrange [chain $text RTAP] 0 1] [lrange [chain $text RBBN] 0 1]
} -result {{mp xn} {mn xp} {xp VCM} {INP ap} {an VCM}}

test netlist-r1-tap {R1 is two strings joined at the tap, each half as many units as R1, so the tap sees half of R1} -body {
    set text [lucidgmc::netlist::lin_net $lin_sizes]
    set n [dict get [lucidgmc::sizes::get $lin_sizes lin_ota r1] n]
    list [expr {[lmap name {R1AP R1APG R1BP R1BPG} { chain $text $name }]
        eq [list [list INP tp $n] [list tp mp $n] [list INP tp $n] [list tp mp $n]]}] $n
} -match glob -result {1 *}

test netlist-divider {ref_ota's divider is two units to the input and one to VCM per side} -body {
    set text [lucidgmc::netlist::ref_ota $sizes]
    set pairs {}
    foreach name {XRA1_1 XRA2_1 XRA3_1 XRA4_1 XRA5_1 XRA6_1} {
        set line [instance $text $name]
        lappend pairs [lrange $line 1 2]
    }
    set pairs
} -result {{INP ap} {ap gp} {gp VCM} {INN an} {an gn} {gn VCM}}

test netlist-divider-units {a divider entry of more than one unit fails} -body {
    lucidgmc::netlist::ref_ota [with_entry ref_ota divider n 2]
} -returnCodes error -match glob -result {*single segments*}

test netlist-resistor-width {a res_high_po width with no model fails} -body {
    lucidgmc::netlist::gmc_bias [with_entry gmc_bias res w 1.0]
} -returnCodes error -match glob -result {*no model of width 1*}

test netlist-series {a resistor of n units is n segments in series} -body {
    set text [lucidgmc::netlist::gmc_bias $sizes]
    set units [dict get $sizes gmc_bias res n]
    set chain {}
    for {set unit 1} {$unit <= $units} {incr unit} {
        lappend chain [lrange [instance $text XRB_$unit] 1 2]
    }
    list [lindex $chain 0 0] [lindex $chain end 1] [llength $chain]
} -result [list rs VSS [dict get $sizes gmc_bias res n]]

test netlist-same-core {ref_ota uses the gmc_ota cell and the gmc_bias cell} -body {
    set text [lucidgmc::netlist::ref_ota $sizes]
    list [lindex [instance $text X1] end] [lindex [instance $text X2] end]
} -result {gmc_ota gmc_bias}

test netlist-committed {the committed netlists equal freshly written ones} -body {
    set folder [::tcltest::makeDirectory cells]
    set here [pwd]
    cd $root
    try {
        lucidgmc::netlist::write [list $design $lin_design] $folder
    } finally {
        cd $here
    }
    set differ {}
    foreach cell {gmc_ota gmc_bias ref_ota lin_net rc_ladder bal_ladder lin_ota} {
        set fresh [open [file join $folder $cell.spice]]
        set committed [open [file join $root cells $cell.spice]]
        if {[read $fresh] ne [read $committed]} { lappend differ $cell }
        close $fresh
        close $committed
    }
    file delete -force $folder
    set differ
} -result {}

# The scratch folder goes before cleanupTests looks for files left behind. Run folders under
# build/runs stay.
file delete -force $scratch
cleanupTests
