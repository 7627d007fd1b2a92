# rimsar_comparator layout

set here [file dirname [file normalize [info script]]]
source $here/rimsar_lib.tcl

proc read_edges {cell} {
    if {![file exists $cell.edges]} {error "$cell.edges is missing: build $cell first"}
    set file [open $cell.edges]
    set edges [read $file]
    close $file
    return $edges
}

proc build {here} {
    set cell rimsar_comparator
    file mkdir build/layout
    cd build/layout
    foreach old [glob -nocomplain ${cell}.*] {file delete $old}

    set latch [read_edges rimsar_latch]
    set preamp [read_edges rimsar_preamp]
    load rimsar_latch
    load rimsar_preamp
    load $cell
    box values 0 0 0 0

    # preamp straight above the latch, so the shared nets run in one line
    set gap 0.6
    set lift [expr {[dict get $latch top] + $gap - [dict get $preamp bottom]}]
    rimsar::place rimsar_latch 0 0
    rimsar::place rimsar_preamp 0 $lift

    # nets between the cells
    foreach net {dip din clkb} {
        set x_latch [lindex [lsearch -index 0 -inline [dict get $latch risers] $net] 1]
        set x_preamp [lindex [lsearch -index 0 -inline [dict get $preamp risers] $net] 1]
        if {$x_latch != $x_preamp} {error "$net leaves the latch at $x_latch and the preamp at $x_preamp"}
        rimsar::vwire m3 $x_latch [expr {[dict get $latch top] - 0.2}] [expr {$lift + [dict get $preamp bottom] + 0.2}] 0.3
        rimsar::tag $net m3 $x_latch [expr {[dict get $latch top] + $gap / 2.0}]
    }

    # supplies on both sides
    set outer [expr {max([dict get $latch right], [dict get $preamp right]) + 0.3}]
    foreach net {vss vdda} inset {0.3 1.0} {
        set y_latch [dict get $latch $net]
        set y_preamp [expr {$lift + [dict get $preamp $net]}]
        foreach side {-1 1} {
            set x [expr {$side * ($outer - $inset)}]
            set edge [expr {$side * [dict get $preamp right]}]
            rimsar::hwire m2 $y_preamp $edge [expr {$x + $side * 0.25}] 0.4
            rimsar::hwire m2 $y_latch [expr {$side * [dict get $latch right]}] [expr {$x + $side * 0.25}] 0.4
            rimsar::via2 $x $y_latch
            rimsar::via2 $x $y_preamp
            rimsar::vwire m3 $x $y_latch $y_preamp 0.4
        }
        rimsar::tag $net m3 [expr {-($outer - $inset)}] [expr {($y_latch + $y_preamp) / 2.0}]
    }

    # ports and probed nets of the children
    foreach net {clk tail inp inn} layer {m3 m4 m1 m1} {
        lassign [dict get $preamp $net] x y
        rimsar::tag $net $layer $x [expr {$y + $lift}]
    }
    foreach net {q qb} {
        set x [lindex [lsearch -index 0 -inline [dict get $latch risers] $net] 1]
        rimsar::tag $net m3 $x [expr {[dict get $latch bottom] + 0.15}]
    }
    foreach net {lp ln lpb lnb} {
        set x [lindex [lsearch -index 0 -inline [dict get $latch risers] $net] 1]
        rimsar::tag $net m3 $x [dict get $latch $net]
    }

    set width [expr {2 * $outer}]
    set height [expr {$lift + [dict get $preamp top] - [dict get $latch bottom]}]
    puts "rimsar_comparator: [format %.2f $width] x [format %.2f $height] um"
    save $cell
    gds write $cell
}

# a failed step must fail make
if {[catch {build $here}]} {
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
