namespace eval draw {
    variable cells {}
    variable scratch ""
}

# Coordinates are given in um and rounded to the 5 nm grid, which is one
# internal unit at magscale 1 2.
proc draw::u {x} {
    return [expr {int(round($x * 200.0))}]
}

proc draw::um {units} {
    return [expr {$units / 200.0}]
}

# Centres of contacts and labels sit on the 10 nm grid.
proc draw::on_grid {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc draw::square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# VIAS
# Each via is drawn as Magic's contact tile with both metals grown around it,
# so that the directional overlap rules hold whatever the via lands on.

# Metal1 is grown along y and metal2 along x, which suits vertical stripes and
# horizontal tracks.
proc draw::via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

proc draw::via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    square m3 $x $y 0.36
    square via2 $x $y 0.28
}

proc draw::via3 {x y} {
    square m3 $x $y 0.38
    square m4 $x $y 0.36
    square via3 $x $y 0.32
}

# Stacked via from metal1 to metal3; metal3 is grown to its minimum area.
proc draw::via12 {x y} {
    via1 $x $y
    via2 $x $y
    square m3 $x $y 0.5
}

# WIRES

proc draw::hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc draw::vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# LABELS AND PORTS

proc draw::label {name layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    magic::label $name c $layer
}

proc draw::port {name layer x1 y1 x2 y2 index class use} {
    label $name $layer $x1 $y1 $x2 $y2
    select clear
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    magic::port make $index
    magic::port class $class
    magic::port use $use
}

# GUARD RINGS
# A closed ring of tap with licon, local interconnect, mcon and metal1 along
# its whole length. The four sides overlap at the corners.

proc draw::tap_ring {diff cont x1 y1 x2 y2} {
    set width 0.6
    foreach {layer inset} [list $diff 0 $cont 0.215 li 0.13 mcon 0.215 m1 0.115] {
        set a [expr {$x1 + $inset}]
        set b [expr {$y1 + $inset}]
        set c [expr {$x2 - $inset}]
        set d [expr {$y2 - $inset}]
        set t [expr {$width - 2 * $inset}]
        rect $layer $a $b $c [expr {$b + $t}]
        rect $layer $a [expr {$d - $t}] $c $d
        rect $layer $a $b [expr {$a + $t}] $d
        rect $layer [expr {$c - $t}] $b $c $d
    }
}

proc draw::ptap_ring {x1 y1 x2 y2} {
    tap_ring psubdiff psubdiffcont $x1 $y1 $x2 $y2
}

# An n-tap ring in an n-well that covers the ring and everything inside it.
proc draw::ntap_ring {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    tap_ring nsubdiff nsubdiffcont $x1 $y1 $x2 $y2
}

# KIT DEVICES
# A device is made by the kit's generator once for each set of parameters.
# Its contacts are read back from the saved cell, so that the routing follows
# whatever the generator drew.

proc draw::device {generator args} {
    variable cells
    variable scratch
    set key [list $generator {*}$args]
    if {[dict exists $cells $key]} {
        return [dict get $cells $key]
    }
    set name [magic::gencell_makecell sky130::$generator {*}$args]
    set current [cellname list self]
    # Saved by bare name into the working folder, which is the scratch folder,
    # because a cell saved to another path can no longer be placed by getcell.
    load $name
    save $name
    load $current
    set geometry [read_contacts $scratch/$name.mag]
    set info [dict create name $name {*}$geometry]
    dict set cells $key $info
    return $info
}

proc draw::read_contacts {path} {
    set handle [open $path r]
    set layer ""
    set shapes [dict create]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [um $a] [um $b] [um $c] [um $d]]
        }
    }
    close $handle
    if {![dict exists $shapes viali] && ![dict exists $shapes mimcapcontact]} {
        error "no contacts found in $path"
    }
    set extent {}
    foreach layer {ndiff nmos pdiff pmos poly ppolyres xpolycontact metal1 metal3 metal4 mimcap} {
        if {![dict exists $shapes $layer]} continue
        foreach r [dict get $shapes $layer] {
            if {$extent eq {}} {
                set extent $r
            } else {
                lassign $extent a b c d
                lassign $r e f g h
                set extent [list [expr {min($a,$e)}] [expr {min($b,$f)}] [expr {max($c,$g)}] [expr {max($d,$h)}]]
            }
        }
    }
    dict set shapes extent $extent
    foreach layer {viali xpolycontact mimcapcontact via3 ndiff} {
        if {![dict exists $shapes $layer]} {
            dict set shapes $layer {}
        }
    }
    return $shapes
}

proc draw::bounds {rects} {
    set a 1e9; set b 1e9; set c -1e9; set d -1e9
    foreach r $rects {
        lassign $r e f g h
        set a [expr {min($a,$e)}]; set b [expr {min($b,$f)}]
        set c [expr {max($c,$g)}]; set d [expr {max($d,$h)}]
    }
    return [list $a $b $c $d]
}

# Place a device cell with its origin at (x, y) and name the instance.
proc draw::place {info instance x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell [dict get $info name] child 0 0 parent [u $x] [u $y]
    identify $instance
    select clear
}

# Contacts of a placed MOS unit: source/drain stripes sorted by x, and the
# gate pads above and below the diffusion, all in the parent's coordinates.
# The row's bottom and top are the diffusion's, because stripes may carry
# metal1 over only part of their length.
proc draw::mos_contacts {info x y} {
    set stripes {}
    set pads {}
    foreach r [dict get $info viali] {
        lassign $r a b c d
        if {($d - $b) > 2 * ($c - $a)} {
            lappend stripes [list [expr {$x + ($a + $c) / 2.0}] [expr {$y + $b}] [expr {$y + $d}]]
        } else {
            lappend pads [list [expr {$x + ($a + $c) / 2.0}] [expr {$y + ($b + $d) / 2.0}] \
                [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]]
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    set diffusion {}
    foreach layer {ndiff ndiffc pdiff pdiffc} {
        if {[dict exists $info $layer]} {
            lappend diffusion {*}[dict get $info $layer]
        }
    }
    lassign [bounds $diffusion] left bottom right top
    set bottom [expr {$y + $bottom}]
    set top [expr {$y + $top}]
    set above {}
    set below {}
    foreach p $pads {
        if {[lindex $p 1] > $top} {
            lappend above $p
        } else {
            lappend below $p
        }
    }
    return [dict create stripes $stripes above $above below $below bottom $bottom top $top]
}

# Metal1 of a gate pad, as the generator draws it around the pad's mcon.
proc draw::pad_m1 {pad} {
    lassign $pad x y a b c d
    return [list [expr {$a - 0.06}] [expr {$b - 0.03}] [expr {$c + 0.06}] [expr {$d + 0.03}]]
}
