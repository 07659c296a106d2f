source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] netlist.tcl]

# A failure anywhere exits non-zero, so that make stops instead of Magic
# waiting at its prompt.
if {[catch {
    # schematic netlist and output folder, passed by make
    foreach name {CTLE_NETLIST CTLE_OUT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set netlist [file normalize $::env(CTLE_NETLIST)]
    set outdir [file normalize $::env(CTLE_OUT)]
    set scratch $outdir/mag_ctle_bias
    file mkdir $scratch
    cd $scratch
    set draw::scratch $scratch
    snap internal

    # NETLIST

    set listed [netlist::read $netlist ctle_bias]
    set expected {VDD VSS VC VG PD VCM VSH IBF IBB IBD IBX}
    if {[dict get $listed _ports] ne $expected} {
        error "ctle_bias ports are {[dict get $listed _ports]}, the generator draws {$expected}"
    }

    set kinds {nfet_01v8 nmos nfet_01v8_lvt nmos pfet_01v8 pmos pfet_01v8_lvt pmos
        res_high_po_1p41 res res_xhigh_po_0p35 res}
    # The schematic's netlist may name an instance with or without the X in front.
    set devices [dict create]
    dict for {name fields} $listed {
        if {$name eq "_ports"} continue
        regsub {^X([MR])} $name {\1} short
        if {[dict exists $devices $short]} {
            error "netlist has instance $short twice"
        }
        set model [regsub {^sky130_fd_pr__} [dict get $fields model] ""]
        if {![dict exists $kinds $model]} {
            error "instance $short is $model, which the generator does not draw"
        }
        set params [dict get $fields params]
        foreach key {m mult mf} {
            if {[dict exists $params $key] && [dict get $params $key] != 1} {
                error "instance $short has $key = [dict get $params $key], the generator draws one"
            }
        }
        set nodes [dict get $fields nodes]
        set kind [dict get $kinds $model]
        set count [expr {$kind eq "res" ? 3 : 4}]
        if {[llength $nodes] != $count} {
            error "instance $short has [llength $nodes] nodes, a $model has $count"
        }
        # One n-well holds every pfet and the substrate is VSS, so the bodies
        # cannot be drawn on any other net.
        set body [lindex $nodes end]
        set well [expr {$kind eq "pmos" ? "VDD" : "VSS"}]
        if {$body ne $well} {
            error "instance $short has its body on $body, the layout ties it to $well"
        }
        dict set devices $short [dict create model $model kind $kind nodes $nodes params $params]
    }

    proc value {name key} {
        global devices
        set params [dict get $devices $name params]
        if {![dict exists $params $key]} {
            if {$key eq "nf"} {
                return 1
            }
            error "instance $name has no parameter $key"
        }
        set value [dict get $params $key]
        if {![string is double -strict $value]} {
            error "instance $name: $key = $value is not a number"
        }
        return $value
    }

    proc kind {name} {
        global devices
        return [dict get $devices $name kind]
    }

    proc model {name} {
        global devices
        return [dict get $devices $name model]
    }

    proc nodes {name} {
        global devices
        return [dict get $devices $name nodes]
    }

    # A series string in the floor plan is named by the base of its units,
    # BASE0, BASE1 or BASE_0, BASE_1 and so on, each unit's second node being
    # the next unit's first. Its inner nodes may reach nothing else, because
    # only its ends are wired out.
    proc string_units {base} {
        global devices
        set units {}
        foreach name [dict keys $devices] {
            if {[kind $name] eq "res" && [regexp "^${base}_?(\\d+)\$" $name -> index]} {
                lappend units [list $index $name]
            }
        }
        set names {}
        set position 0
        foreach unit [lsort -integer -index 0 $units] {
            lassign $unit index name
            if {$index != $position} {
                error "string $base has no unit $position"
            }
            lappend names $name
            incr position
        }
        foreach first [lrange $names 0 end-1] second [lrange $names 1 end] {
            set node [lindex [nodes $first] 1]
            if {$node ne [lindex [nodes $second] 0]} {
                error "$first and $second of string $base do not meet"
            }
            dict for {name fields} $devices {
                if {$name ni [list $first $second] && $node in [lrange [dict get $fields nodes] 0 end-1]} {
                    error "string $base has its inner node $node on $name too"
                }
            }
        }
        return $names
    }

    # FLOOR PLAN
    # Rows from the bottom up. A list in braces is one kit resistor array, in
    # which a string's units are joined head to head and "dummy" is a shorted
    # end unit. The pfet rows stand in one n-well at the top, next to the core.
    # MSQ stands between the VC mirrors whose sources it feeds, so that SQ,
    # which carries their whole current, stays one short track.
    set nrows {
        {{dummy RCM0 ROR RCM1 dummy}}
        {RT2 RT1 RGS {RDC0 RDC1 RDC2 RDG0 RDG1} {RCA RCB} RS
         MZSGA MZSGB MSWC MSWG MSWT MCA MCB MCT MDA MDB MOA MOB
         MIN MPDN MS4 MS1 MS2 MNCM MNA MNB MNOR MZIBF MZIBX MZIBB MZIBD MZDA MZDB MZCPB MZCPD}
    }
    set prows {
        {MS3 MGTA MPF MPA MPB MPX MGTB MPN MPO}
        {MIP MPDP MPSH MPPN MREP MGA MGB MCPB MCQB MSQ MCQD MCPD}
    }

    set strings [dict create]
    foreach row [concat $nrows $prows] {
        foreach item $row {
            if {[llength $item] < 2} continue
            foreach member $item {
                if {$member ne "dummy" && ![dict exists $devices $member]} {
                    dict set strings $member [string_units $member]
                }
            }
        }
    }
    set placed [dict create]
    foreach row [concat $nrows $prows] {
        foreach item $row {
            set names {}
            if {[llength $item] > 1} {
                foreach member $item {
                    if {[dict exists $strings $member]} {
                        lappend names {*}[dict get $strings $member]
                    } elseif {$member ne "dummy"} {
                        lappend names $member
                    }
                }
            } else {
                set names [list $item]
            }
            foreach name $names {
                if {![dict exists $devices $name]} {
                    error "the floor plan places $name, which the netlist lacks"
                }
                if {[dict exists $placed $name]} {
                    error "the floor plan places $name twice"
                }
                dict set placed $name 1
            }
        }
    }
    foreach name [dict keys $devices] {
        if {![dict exists $placed $name]} {
            error "the floor plan leaves out $name"
        }
    }
    foreach row $nrows {
        foreach item $row {
            if {[llength $item] == 1 && [kind $item] eq "pmos"} {
                error "$item is a pfet in a row outside the n-well"
            }
        }
    }
    foreach row $prows {
        foreach item $row {
            if {[llength $item] > 1 || [kind $item] ne "pmos"} {
                error "[lindex $item 0] is not a pfet but stands in the n-well"
            }
        }
    }

    # KIT DEVICES

    proc mos_unit {name} {
        set nf [value $name nf]
        if {$nf != int($nf)} {
            error "instance $name: nf = $nf is not a whole number"
        }
        set finger [expr {[value $name w] / $nf}]
        return [draw::device sky130_fd_pr__[model $name] w $finger l [value $name l] nf [expr {int($nf)}] \
            guard 0 full_metal 1 topc 0 botc 1]
    }

    # Members of a resistor array as columns: {name a b} for a single unit or a
    # string's unit, with the string's joins noted as {join} for the head
    # shared with the column on the left.
    proc array_columns {item} {
        global strings
        set columns {}
        foreach member $item {
            if {$member eq "dummy"} {
                lappend columns dummy
            } elseif {[dict exists $strings $member]} {
                foreach name [dict get $strings $member] {
                    lappend columns [list $member $name]
                }
            } else {
                lappend columns [list {} $member]
            }
        }
        return $columns
    }

    proc array_unit {item} {
        set model ""
        set length ""
        set count 0
        foreach column [array_columns $item] {
            incr count
            if {$column eq "dummy"} continue
            set name [lindex $column 1]
            if {$model eq ""} {
                set model [model $name]
                set length [value $name l]
            } elseif {[model $name] ne $model || [value $name l] != $length} {
                error "$name differs in model or length from the rest of its array"
            }
        }
        return [list [draw::device sky130_fd_pr__$model l $length nx $count guard 0 full_metal 1] $model]
    }

    proc diffusion_span {info} {
        set rects {}
        foreach layer {ndiff ndiffc pdiff pdiffc} {
            if {[dict exists $info $layer]} {
                lappend rects {*}[dict get $info $layer]
            }
        }
        lassign [draw::bounds $rects] a b c d
        return [list $b $d]
    }

    # TERMINALS
    # Each terminal is {net x y side via}: a contact at (x, y) relative to the
    # row's base, reached by a metal2 stub from the channel above (up) or
    # below (down). Source and drain stripes alternate from the left.

    proc mos_terminals {name info x} {
        lassign [nodes $name] drain gate source
        lassign [diffusion_span $info] bottom top
        set stripes {}
        set terminals {}
        foreach r [dict get $info viali] {
            lassign $r a b c d
            set xc [expr {$x + ($a + $c) / 2.0}]
            set yc [expr {($b + $d) / 2.0}]
            if {$yc > $bottom && $yc < $top} {
                lappend stripes [list $xc $yc]
            } else {
                lappend terminals [list $gate $xc $yc down x]
            }
        }
        set index 0
        foreach stripe [lsort -real -index 0 $stripes] {
            lassign $stripe xc yc
            set net [expr {$index % 2 == 0 ? $source : $drain}]
            lappend terminals [list $net $xc $yc up y]
            incr index
        }
        return $terminals
    }

    # Heads of an array as {x bottom top} with each head {x1 y1 x2 y2}.
    proc array_heads {info x} {
        set heads [dict create]
        foreach r [dict get $info viali] {
            lassign $r a b c d
            dict lappend heads [format %.3f [expr {$x + ($a + $c) / 2.0}]] \
                [list [expr {$x + $a}] $b [expr {$x + $c}] $d]
        }
        set result {}
        foreach key [lsort -real [dict keys $heads]] {
            set pair [lsort -real -index 1 [dict get $heads $key]]
            if {[llength $pair] != 2} {
                error "resistor column at $key has [llength $pair] heads"
            }
            lappend result [list $key {*}$pair]
        }
        return $result
    }

    proc head_y {head} {
        return [expr {([lindex $head 1] + [lindex $head 3]) / 2.0}]
    }

    # A string runs up its first column, over to the next at the top, down it
    # and so on; its inner heads are joined on metal1 and only its ends
    # become terminals. Returns terminals, joins and dummies.
    proc array_terminals {item info x} {
        set columns [array_columns $item]
        set heads [array_heads $info $x]
        if {[llength $heads] != [llength $columns]} {
            error "array {$item} has [llength $heads] columns, [llength $columns] expected"
        }
        set terminals {}
        set joins {}
        set dummies {}
        set previous ""
        set step 0
        foreach column $columns head $heads {
            lassign $head xc low high
            # A dummy's shorted heads go to VSS, because a floating resistor body
            # leaves a node that no operating point can solve.
            if {$column eq "dummy"} {
                lappend dummies $head
                lappend terminals [list VSS $xc [head_y $low] [side $low $low] y]
                set previous ""
                continue
            }
            lassign $column base name
            lassign [nodes $name] a b
            if {$base ne "" && $base eq [lindex $previous 0]} {
                incr step
            } else {
                set step 0
            }
            # even steps run up the column, odd ones down
            if {$step % 2 == 0} {
                set first $low
                set second $high
            } else {
                set first $high
                set second $low
            }
            if {$step > 0} {
                lappend joins [list [lindex $previous 2] $first]
            } else {
                lappend terminals [list $a $xc [head_y $first] [side $first $low] y]
            }
            set last [expr {$base eq "" || $name eq [lindex [dict get $::strings $base] end]}]
            if {$last} {
                lappend terminals [list $b $xc [head_y $second] [side $second $low] y]
            }
            set previous [list $base $name $second]
        }
        return [list $terminals $joins $dummies]
    }

    proc side {head low} {
        return [expr {$head eq $low ? "down" : "up"}]
    }

    # ROW LAYOUT
    # Units are placed left to right with their extents' bottoms on the row's
    # base, at y = 0 until the channels are known.
    set same_gap 0.6
    set mixed_gap 1.2
    set res_gap 1.0


    proc lay_row {row x0} {
        global same_gap mixed_gap res_gap
        set x $x0
        set units {}
        set terminals {}
        set top -1e9
        set nmos 0
        set last ""
        foreach item $row {
            if {[llength $item] > 1 || [kind $item] eq "res"} {
                lassign [array_unit $item] info model
                set class res
            } else {
                set info [mos_unit $item]
                set model [model $item]
                set class [kind $item]
                if {$class eq "nmos"} {
                    set nmos 1
                }
            }
            if {$last ne ""} {
                lassign $last last_class last_model
                if {$class eq "res" && $last_class eq "res"} {
                    set x [expr {$x + $res_gap}]
                } elseif {$model eq $last_model} {
                    set x [expr {$x + $same_gap}]
                } else {
                    set x [expr {$x + $mixed_gap}]
                }
            }
            lassign [dict get $info extent] a b c d
            set origin [expr {$x - $a}]
            set yo [expr {-$b}]
            set unit [dict create info $info item $item x $origin y $yo]
            if {$class eq "res"} {
                lassign [array_terminals $item $info $origin] found joins dummies
                dict set unit joins $joins
                dict set unit dummies $dummies
            } else {
                set found [mos_terminals $item $info $origin]
            }
            # Contacts are set on a 10 nm grid, which keeps every via's edges on
            # the 5 nm grid.
            foreach terminal $found {
                lassign $terminal net tx ty side via
                lappend terminals [list $net [draw::on_grid $tx] [draw::on_grid [expr {$ty + $yo}]] $side $via]
            }
            lappend units $unit
            set top [expr {max($top, $d - $b)}]
            set x [expr {$origin + $c}]
            set last [list $class $model]
        }
        return [dict create units $units terminals $terminals right $x top $top nmos $nmos]
    }

    set ring_width 0.6
    # p-tap ring, n-tap ring and n-well, and rows
    set ring_gap 1.2
    set inner_margin 0.6
    set x0 [expr {2 * $ring_width + $ring_gap + $inner_margin}]
    set rows {}
    set content_right $x0
    foreach row $nrows {
        set laid [lay_row $row $x0]
        dict set laid well 0
        lappend rows $laid
        set content_right [expr {max($content_right, [dict get $laid right])}]
    }
    foreach row $prows {
        set laid [lay_row $row $x0]
        dict set laid well 1
        lappend rows $laid
        set content_right [expr {max($content_right, [dict get $laid right])}]
    }

    # CHANNELS
    # Each row has a channel below for its gates and bottom heads and one
    # above for its stripes and top heads. A net takes a metal3 track in each
    # channel it touches, and a metal4 trunk joins its tracks when there is
    # more than one, or carries it to the top edge when it is a port. Every
    # net owns its track and its trunk, so crossings need no checks beyond
    # the pitch.
    set pitch 0.7
    set channel_count [expr {2 * [llength $rows]}]
    set channel_terminals [dict create]
    set index 0
    foreach row $rows {
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x y side
            set channel [expr {$side eq "down" ? 2 * $index : 2 * $index + 1}]
            dict lappend channel_terminals $channel $terminal
        }
        incr index
    }

    set net_channels [dict create]
    set net_xs [dict create]
    dict for {channel terminals} $channel_terminals {
        foreach terminal $terminals {
            lassign $terminal net x
            if {![dict exists $net_channels $net] || $channel ni [dict get $net_channels $net]} {
                dict lappend net_channels $net $channel
            }
            dict lappend net_xs $net $x
        }
    }
    foreach net $expected {
        if {![dict exists $net_channels $net]} {
            error "port $net reaches no device"
        }
    }
    dict for {net xs} $net_xs {
        if {[llength $xs] < 2 && $net ni $expected} {
            error "net $net has a single terminal"
        }
    }

    # Trunks, longest first, each as near the middle of its terminals as the
    # others allow.
    set spans {}
    dict for {net channels} $net_channels {
        set low [tcl::mathfunc::min {*}$channels]
        set high [tcl::mathfunc::max {*}$channels]
        if {$net in $expected} {
            set high $channel_count
        } elseif {$low == $high} {
            continue
        }
        lappend spans [list $net $low $high [expr {$high - $low}]]
    }
    set trunks [dict create]
    set left_limit [expr {$x0 + 0.3}]
    set right_limit [expr {$content_right - 0.3}]
    foreach span [lsort -integer -decreasing -index 3 $spans] {
        lassign $span net low high
        set xs [lsort -real [dict get $net_xs $net]]
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
        set middle [expr {min(max($middle, $left_limit), $right_limit)}]
        set found ""
        for {set step 0} {$step < 4000 && $found eq ""} {incr step} {
            foreach x [list [expr {$middle + $step * 0.05}] [expr {$middle - $step * 0.05}]] {
                if {$x < $left_limit || $x > $right_limit} continue
                set clear 1
                dict for {other trunk} $trunks {
                    lassign $trunk ox olow ohigh
                    if {abs($ox - $x) < $pitch && $olow <= $high && $low <= $ohigh} {
                        set clear 0
                        break
                    }
                }
                if {$clear} {
                    set found $x
                    break
                }
            }
        }
        if {$found eq ""} {
            error "no room for the trunk of $net"
        }
        dict set trunks $net [list $found $low $high]
    }

    # Tracks by the left-edge method, so that nets whose spans do not meet
    # share a height.
    set channel_tracks [dict create]
    for {set channel 0} {$channel < $channel_count} {incr channel} {
        set spans [dict create]
        if {[dict exists $channel_terminals $channel]} {
            foreach terminal [dict get $channel_terminals $channel] {
                lassign $terminal net x
                dict lappend spans $net $x
            }
        }
        set intervals {}
        dict for {net xs} $spans {
            if {[dict exists $trunks $net]} {
                lappend xs [lindex [dict get $trunks $net] 0]
            }
            set lo [tcl::mathfunc::min {*}$xs]
            set hi [tcl::mathfunc::max {*}$xs]
            if {$hi - $lo < 0.6} {
                set hi [expr {$lo + 0.6}]
            }
            lappend intervals [list $net $lo $hi]
        }
        set ends {}
        set assigned [dict create]
        foreach interval [lsort -real -index 1 $intervals] {
            lassign $interval net lo hi
            set track -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] + 0.8 <= $lo} {
                    set track $i
                    break
                }
            }
            if {$track < 0} {
                set track [llength $ends]
                lappend ends $hi
            } else {
                lset ends $track $hi
            }
            dict set assigned $net [list $track $lo $hi]
        }
        dict set channel_tracks $channel [dict create count [llength $ends] nets $assigned]
    }

    # HEIGHTS
    # Tracks stand a pitch apart from the row and from each other; the
    # n-well keeps a micron from the last row outside it.
    set clearance 0.7
    # A row with nfets has a p-tap strip right under it, which keeps every
    # n-diffusion within the latch-up rule's 15 um of a tap however tall the
    # row's resistors are. The strip keeps 0.8 um from the resistors' poly.
    set tap_height 0.6
    set tap_clearance 0.8
    set ring_bottom 0.0
    set y [expr {$ring_width + $inner_margin}]
    set index 0
    set track_y [dict create]
    set well_bottom ""
    foreach row $rows {
        if {[dict get $row well] && $well_bottom eq ""} {
            set well_bottom [expr {$y + 0.5}]
            set y [expr {$well_bottom + $ring_width + $inner_margin}]
        }
        set lower [expr {2 * $index}]
        set upper [expr {$lower + 1}]
        set count [dict get $channel_tracks $lower count]
        set strip [expr {[dict get $row nmos] ? $tap_height + $tap_clearance : 0.0}]
        set base [draw::on_grid [expr {$y + $clearance + $strip + $count * $pitch}]]
        for {set k 0} {$k < $count} {incr k} {
            dict set track_y $lower $k [expr {$base - $strip - $clearance - $k * $pitch}]
        }
        set top [expr {$base + [dict get $row top]}]
        set count [dict get $channel_tracks $upper count]
        for {set k 0} {$k < $count} {incr k} {
            dict set track_y $upper $k [expr {$top + $clearance + $k * $pitch}]
        }
        lset rows $index [dict set row base $base]
        set y [expr {$top + $clearance + max(0, $count - 1) * $pitch + $clearance}]
        incr index
    }
    if {$well_bottom eq ""} {
        error "the floor plan has no pfet row"
    }
    set well_top [expr {$y + $ring_width}]
    set cell_top [expr {$well_top + 0.2 + 1.0 + $ring_width}]
    set cell_right [expr {$content_right + $inner_margin + $ring_width + $ring_gap + $ring_width}]

    # BUILD
    load ctle_bias
    select top cell

    # Via variants grown along y, which let stubs stand on stripes 0.44 um apart.
    proc via1y {x y} {
        draw::rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        draw::rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        draw::square via1 $x $y 0.26
    }

    proc via1x {x y} {
        draw::rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        draw::rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        draw::square via1 $x $y 0.26
    }

    proc via2y {x y} {
        draw::rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
        draw::square m3 $x $y 0.36
        draw::square via2 $x $y 0.28
    }

    # devices, joins and dummies
    set index 0
    foreach row $rows {
        set base [dict get $row base]
        foreach unit [dict get $row units] {
            set item [dict get $unit item]
            set instance [expr {[llength $item] > 1 ? "R_[lindex $item 1]" : $item}]
            draw::place [dict get $unit info] $instance [dict get $unit x] [expr {$base + [dict get $unit y]}]
            if {![dict exists $unit joins]} continue
            set shift [expr {$base + [dict get $unit y]}]
            foreach join [dict get $unit joins] {
                lassign $join left right
                lassign $left a b c d
                lassign $right e f g h
                draw::rect m1 $a [expr {$shift + $b}] $g [expr {$shift + $d}]
            }
            foreach head [dict get $unit dummies] {
                lassign $head xc low high
                set xc [draw::on_grid $xc]
                set yb [draw::on_grid [expr {$shift + [head_y $low]}]]
                set yt [draw::on_grid [expr {$shift + [head_y $high]}]]
                via1y $xc $yb
                via1y $xc $yt
                draw::vwire m2 $xc $yb $yt 0.26
            }
        }
        incr index
    }

    # stubs and tracks
    set index 0
    foreach row $rows {
        set base [dict get $row base]
        foreach terminal [dict get $row terminals] {
            lassign $terminal net x y side via
            set channel [expr {$side eq "down" ? 2 * $index : 2 * $index + 1}]
            set track [lindex [dict get $channel_tracks $channel nets $net] 0]
            set ty [dict get $track_y $channel $track]
            set y [expr {$base + $y}]
            via1$via $x $y
            draw::vwire m2 $x $y $ty 0.26
            via2y $x $ty
        }
        incr index
    }
    set net_tracks [dict create]
    dict for {channel tracks} $channel_tracks {
        dict for {net track} [dict get $tracks nets] {
            lassign $track k lo hi
            set ty [dict get $track_y $channel $k]
            # as wide as the via pads, so that no notch opens between two pads
            draw::hwire m3 $ty [expr {$lo - 0.2}] [expr {$hi + 0.2}] 0.38
            dict lappend net_tracks $net $ty
        }
    }

    # trunks, with the ports carried to the top edge
    dict for {net trunk} $trunks {
        set x [lindex $trunk 0]
        set ys [dict get $net_tracks $net]
        set low [tcl::mathfunc::min {*}$ys]
        set high [tcl::mathfunc::max {*}$ys]
        if {$net in $expected} {
            set high $cell_top
        }
        draw::vwire m4 $x [expr {$low - 0.18}] $high 0.3
        foreach ty $ys {
            draw::via3 $x $ty
        }
    }

    # RINGS
    # One p-tap ring round the cell and one n-tap ring round the pfet rows,
    # each reached from its supply's trunk by a stack of vias.
    draw::ptap_ring 0.0 0.0 $cell_right $cell_top
    set well_left [expr {$ring_width + $ring_gap}]
    set well_right [expr {$cell_right - $ring_width - $ring_gap}]
    draw::ntap_ring $well_left $well_bottom $well_right $well_top
    foreach {net y} [list VDD [expr {$well_top - 0.3}] VSS [expr {$cell_top - 0.3}]] {
        set x [lindex [dict get $trunks $net] 0]
        draw::via12 $x $y
        draw::via3 $x $y
    }

    # p-tap strips from side to side of the ring
    foreach row $rows {
        if {![dict get $row nmos]} continue
        set y2 [expr {[dict get $row base] - $tap_clearance}]
        set y1 [expr {$y2 - $tap_height}]
        foreach {layer inset} {psubdiff 0 psubdiffcont 0.215 li 0.13 mcon 0.215 m1 0.115} {
            draw::rect $layer $inset [expr {$y1 + $inset}] [expr {$cell_right - $inset}] [expr {$y2 - $inset}]
        }
    }

    # PORTS
    set index 1
    foreach net $expected {
        set x [lindex [dict get $trunks $net] 0]
        set class [expr {$net in {VDD VSS} ? "inout" : ($net in {VCM VSH IBF IBB IBD IBX} ? "output" : "input")}]
        set use [expr {$net eq "VDD" ? "power" : ($net eq "VSS" ? "ground" : "signal")}]
        draw::port $net m4 [expr {$x - 0.15}] [expr {$cell_top - 0.6}] [expr {$x + 0.15}] $cell_top \
            $index $class $use
        incr index
    }

    # OUTPUT
    select top cell
    save ctle_bias
    gds write $outdir/ctle_bias.gds
    drc catchup
    drc check
    puts "ctle_bias: [format %.2f [expr {$cell_right}]] x [format %.2f $cell_top] um"
    puts "ctle_bias: Magic DRC count [drc list count total]"
} message]} {
    puts stderr "ctle_bias.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
