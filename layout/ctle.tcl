source [file join [file dirname [info script]] draw.tcl]

# A failure anywhere exits non-zero, so that make stops instead of Magic
# waiting at its prompt.
if {[catch {
    # core and bias GDS and output folder, passed by make
    foreach name {CTLE_CORE CTLE_BIAS CTLE_OUT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set core_gds [file normalize $::env(CTLE_CORE)]
    set bias_gds [file normalize $::env(CTLE_BIAS)]
    set outdir [file normalize $::env(CTLE_OUT)]
    set scratch $outdir/mag_ctle
    file mkdir $scratch
    cd $scratch
    snap internal

    # SUBCELLS
    # Both cells come in as written. A kit cell name that both GDS files
    # define would be read once and drawn in the other cell with the first
    # one's shapes, so it stops the build.
    gds read $core_gds
    set core_cells [cellname list allcells]
    gds read $bias_gds
    foreach cell {ctle_core ctle_bias} {
        if {$cell ni [cellname list allcells]} {
            error "no cell $cell in the GDS read"
        }
    }
    set handle [open $bias_gds r]
    fconfigure $handle -translation binary
    set data [read $handle]
    close $handle
    foreach cell $core_cells {
        if {$cell ne "ctle_core" && [string first $cell $data] >= 0 && [string match sky130_fd_pr__* $cell]} {
            error "$cell is defined in both $core_gds and $bias_gds"
        }
    }

    # Port labels of a cell in its own coordinates, as centre points on the
    # 10 nm grid, because a label read from GDS has no extent.
    proc port_points {cell names} {
        load $cell
        box values 0 0 0 0
        set points [dict create]
        foreach name $names {
            findlabel $name
            lassign [box values] a b c d
            dict set points $name [list [draw::on_grid [draw::um [expr {($a + $c) / 2.0}]]] \
                [draw::on_grid [draw::um [expr {($b + $d) / 2.0}]]]]
        }
        return $points
    }

    proc bbox {cell} {
        load $cell
        box values 0 0 0 0
        select top cell
        return [lmap v [box values] {draw::um $v}]
    }

    set core_ports [port_points ctle_core {VDD VSS INP INN OUTP OUTN VCM VSH IBF IBB IBD IBX}]
    set bias_ports [port_points ctle_bias {VDD VSS VC VG PD VCM VSH IBF IBB IBD IBX}]
    lassign [bbox ctle_core] core_x1 core_y1 core_x2 core_y2
    lassign [bbox ctle_bias] bias_x1 bias_y1 bias_x2 bias_y2

    # PLACEMENT
    # The core keeps its own origin. The bias sits below it, right edges
    # aligned, with a channel between them for the links.
    set links {VDD VCM VSH IBF IBB IBD IBX}
    set run_pitch 0.8
    set gap [expr {($run_pitch * ([llength $links] + 1)) + 0.4}]
    set bias_dx [draw::on_grid [expr {$core_x2 - $bias_x2}]]
    set bias_dy [draw::on_grid [expr {$core_y1 - $gap - $bias_y2}]]
    set bias_top [expr {$bias_y2 + $bias_dy}]

    load ctle
    select top cell
    box values 0 0 0 0
    getcell ctle_core child 0 0 parent 0 0
    identify XCORE
    select clear
    draw::place [dict create name ctle_bias] XBIAS $bias_dx $bias_dy

    # CORE-SIDE DROPS
    # Each link leaves the core on a metal4 drop: the bias pins at the core's
    # bottom edge and VCM inside it straight down, VSH and VDD out to the
    # right first, clear of the output tracks, which end left of the shunt.
    set drops [dict create]
    foreach net {IBF IBB IBD IBX VCM} {
        lassign [dict get $core_ports $net] x y
        draw::via3 $x $y
        dict set drops $net [list $x $y]
    }
    set vsh_x [draw::on_grid [expr {$core_x2 + 0.8}]]
    lassign [dict get $core_ports VSH] x vsh_y
    draw::hwire m2 $vsh_y $x [expr {$vsh_x + 0.2}] 0.32
    draw::via2 $vsh_x $vsh_y
    draw::square m3 $vsh_x $vsh_y 0.5
    draw::via3 $vsh_x $vsh_y
    dict set drops VSH [list $vsh_x $vsh_y]

    set vdd_x [expr {$vsh_x + 1.2}]
    lassign [dict get $core_ports VDD] x vdd_y
    draw::hwire m1 $vdd_y $x [expr {$vdd_x + 0.3}] 0.3
    draw::rect m1 [expr {$vdd_x - 0.3}] [expr {$vdd_y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.3}]
    draw::via12 $vdd_x $vdd_y
    draw::via3 $vdd_x $vdd_y
    dict set drops VDD [list $vdd_x $vdd_y]

    # BIAS-SIDE RISERS
    set risers [dict create]
    foreach net $links {
        lassign [dict get $bias_ports $net] x y
        dict set risers $net [list [expr {$x + $bias_dx}] [expr {$y + $bias_dy}]]
    }

    # CHANNEL
    # One metal3 run for each link. The order of the runs is the first in
    # which no drop comes near a riser of another net over the same heights.
    proc clash {order} {
        global drops risers bias_top run_pitch
        set spans {}
        set k 0
        foreach net $order {
            set y [expr {$bias_top + $run_pitch * ($k + 1)}]
            lassign [dict get $drops $net] x top
            lappend spans [list $net $x $y $top]
            lassign [dict get $risers $net] x bottom
            lappend spans [list $net $x [expr {$bottom - 0.3}] $y]
            incr k
        }
        foreach first $spans {
            foreach second $spans {
                lassign $first net_a xa la ha
                lassign $second net_b xb lb hb
                if {$net_a eq $net_b} continue
                if {abs($xa - $xb) < 0.8 && $la <= $hb + 0.2 && $lb <= $ha + 0.2} {
                    return 1
                }
            }
        }
        return 0
    }

    proc orders {items} {
        if {[llength $items] <= 1} {
            return [list $items]
        }
        set result {}
        foreach item $items {
            set rest [lsearch -all -inline -exact -not $items $item]
            foreach tail [orders $rest] {
                lappend result [concat [list $item] $tail]
            }
        }
        return $result
    }

    set chosen ""
    foreach order [orders $links] {
        if {![clash $order]} {
            set chosen $order
            break
        }
    }
    if {$chosen eq ""} {
        error "no order of the channel runs keeps the drops clear of the risers"
    }
    puts "ctle: channel runs from the bias up: $chosen"
    set k 0
    foreach net $chosen {
        set y [draw::on_grid [expr {$bias_top + $run_pitch * ($k + 1)}]]
        lassign [dict get $drops $net] xd yd
        lassign [dict get $risers $net] xr yr
        draw::vwire m4 $xd $y $yd 0.3
        draw::vwire m4 $xr $yr $y 0.3
        draw::hwire m3 $y [expr {min($xd, $xr) - 0.2}] [expr {max($xd, $xr) + 0.2}] 0.38
        draw::via3 $xd $y
        draw::via3 $xr $y
        incr k
    }

    # VSS
    # A metal1 strap from the bias ring's top side up to the core's VSS port.
    lassign [dict get $core_ports VSS] x y
    set strap_x1 [expr {$x - 3.0}]
    set strap_x2 [expr {$x + 3.0}]
    draw::rect m1 $strap_x1 [expr {$bias_top - 0.5}] $strap_x2 [expr {$y + 0.1}]

    # PORTS
    set index 1
    draw::port VDD m1 [expr {$vdd_x - 0.3}] [expr {$vdd_y - 0.3}] [expr {$vdd_x + 0.3}] [expr {$vdd_y + 0.3}] \
        $index inout power
    incr index
    draw::port VSS m1 $strap_x1 [expr {$bias_top + 0.5}] $strap_x2 [expr {$bias_top + 1.0}] $index inout ground
    incr index
    foreach {net layer class} {INP m3 input INN m3 input OUTP m2 output OUTN m2 output} {
        lassign [dict get $core_ports $net] x y
        set a [expr {$x - 0.15}]
        set b [expr {$y - 0.15}]
        set c [expr {$x + 0.15}]
        set d [expr {$y + 0.15}]
        draw::rect $layer $a $b $c $d
        draw::port $net $layer $a $b $c $d $index $class signal
        incr index
    }
    foreach net {VC VG PD} {
        lassign [dict get $bias_ports $net] x y
        set a [expr {$x + $bias_dx - 0.15}]
        set c [expr {$x + $bias_dx + 0.15}]
        set b [expr {$y + $bias_dy - 0.3}]
        set d [expr {$y + $bias_dy + 0.3}]
        draw::rect m4 $a $b $c $d
        draw::port $net m4 $a $b $c $d $index input signal
        incr index
    }

    # OUTPUT
    select top cell
    save ctle
    gds write $outdir/ctle.gds
    lassign [bbox ctle] x1 y1 x2 y2
    load ctle
    select top cell
    drc catchup
    drc check
    puts "ctle: [format %.2f [expr {$x2 - $x1}]] x [format %.2f [expr {$y2 - $y1}]] um"
    puts "ctle: Magic DRC count [drc list count total]"
} message]} {
    puts stderr "ctle.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
