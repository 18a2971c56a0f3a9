# Chart plots with gnuplot: gm/ID and gm3/ID against IC and gm3/ID against VGS, corners overlaid,
# one PNG per device

namespace eval lucidgmc::plots {}

# Each device's first size in the plan, at the plan's highest VDS and lowest VSB.
proc lucidgmc::plots::views {plan} {
    set vds [tcl::mathfunc::max {*}[dict get $plan vds]]
    set vsb [tcl::mathfunc::min {*}[dict get $plan vsb]]
    set views {}
    dict for {device sizes} [dict get $plan devices] {
        set size [lindex $sizes 0]
        lappend views [dict create device $device l [dict get $size l] w [dict get $size w] \
            vds $vds vsb $vsb]
    }
    return $views
}

proc lucidgmc::plots::script {view corners data_folder png} {
    set device [dict get $view device]
    set title [format "%s, W/L %g/%g um, VDS %g V, VSB %g V" [string map {_ \\_} $device] \
        [dict get $view w] [dict get $view l] [dict get $view vds] [dict get $view vsb]]
    set lines {}
    lappend lines "set terminal pngcairo enhanced size 900,1350 font ',11'"
    lappend lines "set output '$png'"
    lappend lines "set multiplot layout 3,1 title '$title'"
    lappend lines "set logscale x" "set format x '10^{%L}'" "set xrange \[1e-3:1e2\]" "set grid"
    lappend lines "set xlabel 'inversion coefficient IC'" "set key top right"
    lappend lines "set ylabel 'gm/ID (1/V)'"
    set curves {}
    foreach corner $corners {
        lappend curves "'[file join $data_folder $device.$corner.dat]' using 1:2 with lines lw 2 title '$corner'"
    }
    lappend lines "plot [join $curves {, }]"

    # gm3/ID spans five decades of both signs, so its axis is asinh
    lappend lines "set nonlinear y via asinh(y/10.0) inverse 10.0*sinh(y)"
    lappend lines "set ytics ('-10^4' -1e4, '-10^3' -1e3, '-100' -100, '-10' -10, '0' 0,\
        '10' 10, '100' 100, '10^3' 1e3, '10^4' 1e4, '10^5' 1e5)"
    lappend lines "set ylabel 'gm3/ID (1/V^3)'" "set key bottom left"
    set curves {}
    set index 0
    foreach corner $corners {
        incr index
        lappend curves "'[file join $data_folder $device.$corner.dat]' using 1:3 with lines lw 2 lc $index title '$corner'"
        lappend curves "'[file join $data_folder $device.$corner.zero]' using 1:2 with points pt 7 ps 1.5 lc $index notitle"
    }
    lappend lines "plot [join $curves {, }]"

    # the same against VGS, where the corners part
    lappend lines "unset logscale x" "set format x '%g'" "set xrange \[*:*\]"
    lappend lines "set xlabel '[expr {[string match p* $device] ? "VSG" : "VGS"} ] (V)'"
    set curves {}
    set index 0
    foreach corner $corners {
        incr index
        lappend curves "'[file join $data_folder $device.$corner.dat]' using 4:3 with lines lw 2 lc $index title '$corner'"
        lappend curves "'[file join $data_folder $device.$corner.zero]' using 3:2 with points pt 7 ps 1.5 lc $index notitle"
    }
    lappend lines "plot [join $curves {, }]"
    lappend lines "unset multiplot"
    return "[join $lines \n]\n"
}

# Draw one PNG per device of the plan from the tables in CHARTS into FOLDER.
proc lucidgmc::plots::draw {plan_path charts folder} {
    set plan [lucidgmc::charts::read_plan $plan_path]
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not on PATH"
    }
    set data_folder [file join build plots]
    file mkdir $data_folder $folder
    set written {}
    foreach view [views $plan] {
        set device [dict get $view device]
        foreach corner [dict get $plan corners] {
            set curves [lucidgmc::charts::load $charts $device $corner]
            set curve [lucidgmc::charts::find_curve $curves [expr {[dict get $view l] * 1e-6}] \
                [dict get $view vds] [dict get $view vsb]]
            set channel [open [file join $data_folder $device.$corner.dat] w]
            foreach ic [dict get $curve columns ic] gm [dict get $curve columns gm_id] \
                    gm3 [dict get $curve columns gm3_id] vgs [dict get $curve columns vgs] {
                puts $channel "$ic $gm $gm3 $vgs"
            }
            close $channel
            set channel [open [file join $data_folder $device.$corner.zero] w]
            if {[dict get $curve gm3_zero_ic] ne "none"} {
                puts $channel "[dict get $curve gm3_zero_ic] 0 [dict get $curve gm3_zero_vgs]"
            }
            close $channel
        }
        set png [file join $folder $device.png]
        set script_path [file join $data_folder $device.gp]
        set channel [open $script_path w]
        puts -nonewline $channel [script $view [dict get $plan corners] $data_folder $png]
        close $channel
        if {[catch {exec gnuplot $script_path 2>@1} message]} {
            error "plots: gnuplot failed on $script_path: $message"
        }
        if {![file exists $png] || [file size $png] == 0} {
            error "plots: gnuplot wrote no $png"
        }
        lappend written $png
    }
    return $written
}
