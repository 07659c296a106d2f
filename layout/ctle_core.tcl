source [file join [file dirname [info script]] draw.tcl]

# A failure anywhere exits non-zero, so that make stops instead of Magic
# waiting at its prompt.
if {[catch {
    # schematic netlist and output folder, passed by make
    set netlist $::env(CTLE_NETLIST)
    set outdir $::env(CTLE_OUT)
    file mkdir $outdir/mag
    set outdir [file normalize $outdir]
    set netlist [file normalize $netlist]
    cd $outdir/mag
    set draw::scratch $outdir/mag
    snap internal

    # NETLIST

    proc read_netlist {path cell} {
        set handle [open $path r]
        set text [read $handle]
        close $handle
        regsub -all {\n\+} $text " " text
        set devices [dict create]
        set inside 0
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
                set inside 1
                dict set devices _ports [string toupper $ports]
                continue
            }
            if {!$inside || $line eq "" || [string index $line 0] eq "*"} continue
            if {[regexp -nocase {^\.ends} $line]} {
                return $devices
            }
            regsub -all {"[^"]*"} $line 0 line
            regsub -all {'[^']*'} $line 0 line
            set words [regexp -all -inline {\S+} $line]
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                    dict set params [string tolower $key] $value
                } elseif {[dict size $params] == 0} {
                    lappend nodes [string toupper $word]
                }
            }
            set name [string toupper [lindex $words 0]]
            dict set devices $name [dict create model [string tolower [lindex $nodes end]] \
                nodes [lrange $nodes 0 end-1] params $params]
        }
        error "$path: no complete .subckt $cell"
    }

    set devices [read_netlist $netlist ctle_core]

    proc param {name key} {
        global devices
        if {![dict exists $devices $name]} {
            error "netlist has no instance $name"
        }
        set params [dict get $devices $name params]
        if {![dict exists $params $key]} {
            error "instance $name has no parameter $key"
        }
        return [dict get $params $key]
    }

    proc check_model {name model} {
        global devices
        if {![dict exists $devices $name]} {
            error "netlist has no instance $name"
        }
        set found [dict get $devices $name model]
        if {$found ne $model} {
            error "instance $name is $found, the generator draws $model"
        }
        set params [dict get $devices $name params]
        foreach key {m mult mf} {
            if {[dict exists $params $key] && [dict get $params $key] != 1} {
                error "instance $name has $key = [dict get $params $key], the generator draws one"
            }
        }
    }

    # Finger width, length and finger count of an nfet; nf must split in two for ABBA.
    proc nfet_size {name {split 1}} {
        check_model $name sky130_fd_pr__nfet_01v8
        set w [param $name w]
        set nf [param $name nf]
        if {$split && $nf % 2 != 0} {
            error "$name: nf = $nf cannot be split into two common-centroid halves"
        }
        return [list [expr {$w / double($nf)}] [param $name l] $nf]
    }

    # DEVICE ROWS

    set unit_gap 0.34
    set ring_margin 0.6

    # Units placed left to right from x0 with their diffusions unit_gap apart.
    # Returns a list of {info x y contacts} in placement order.
    proc place_row {units x0 y prefix} {
        global unit_gap
        set placed {}
        set x $x0
        set index 0
        foreach info $units {
            lassign [dict get $info extent] a b c d
            set origin [expr {$x - $a}]
            draw::place $info ${prefix}_$index $origin $y
            lappend placed [list $info $origin $y [draw::mos_contacts $info $origin $y]]
            set x [expr {$origin + $c + $unit_gap}]
            incr index
        }
        return $placed
    }

    proc row_width {units} {
        global unit_gap
        set total [expr {-$unit_gap}]
        foreach info $units {
            lassign [dict get $info extent] a b c d
            set total [expr {$total + $c - $a + $unit_gap}]
        }
        return $total
    }

    # Source/drain tracks over a placed row of fingers of width w: the row's
    # center on a 10 nm grid, the track offset from it and the track width.
    proc sd_tracks {contacts w} {
        set center [expr {round(([dict get $contacts bottom] + [dict get $contacts top]) * 50.0) / 100.0}]
        set d [expr {min(1.0, $w / 2.0 - 0.16)}]
        if {$d < 0.4} {
            error "finger width $w um leaves no room for three tracks"
        }
        set d [expr {floor($d * 100.0) / 100.0}]
        return [list $center $d [expr {min(0.4, $d - 0.16)}]]
    }

    # Drop vias from a unit's stripes to its tracks: sources (the outer and every
    # second stripe) at s_y, drains at d_y. Returns the x of both kinds.
    proc via_stripes {contacts s_y d_y} {
        set sources {}
        set drains {}
        set index 0
        foreach stripe [dict get $contacts stripes] {
            set x [lindex $stripe 0]
            if {$index % 2 == 0} {
                draw::via1 $x $s_y
                lappend sources $x
            } else {
                draw::via1 $x $d_y
                lappend drains $x
            }
            incr index
        }
        return [list $sources $drains]
    }

    # Strap every gate pad of a unit to the track at track_y.
    proc strap_pads {pads track_y} {
        foreach pad $pads {
            lassign [draw::pad_m1 $pad] a b c d
            set x [lindex $pad 0]
            if {$track_y > $d} {
                draw::rect m1 $a $b $c [expr {$track_y + 0.16}]
            } else {
                draw::rect m1 $a [expr {$track_y - 0.16}] $c $d
            }
            draw::via1 $x $track_y
        }
    }

    # Tie a dummy unit to the ring: stripes joined by a metal1 bar out to ring_x,
    # and the gate pads likewise. The bar is kept narrow to stay clear of the
    # wide-metal spacing rule.
    proc tie_dummy {contacts ring_x} {
        set stripes [dict get $contacts stripes]
        set first [lindex $stripes 0 0]
        set last [lindex $stripes end 0]
        set center [expr {([dict get $contacts bottom] + [dict get $contacts top]) / 2.0}]
        if {$ring_x < $first} {
            draw::rect m1 $ring_x [expr {$center - 0.25}] [expr {$last + 0.115}] [expr {$center + 0.25}]
        } else {
            draw::rect m1 [expr {$first - 0.115}] [expr {$center - 0.25}] $ring_x [expr {$center + 0.25}]
        }
        foreach pad [concat [dict get $contacts above] [dict get $contacts below]] {
            lassign [draw::pad_m1 $pad] a b c d
            if {$ring_x < $a} {
                draw::rect m1 $ring_x $b $c $d
            } else {
                draw::rect m1 $a $b $ring_x $d
            }
        }
    }

    # A pair block: the ABBA pair row with end dummies and its gate tracks, the
    # tail mirror row below it, and the p+ guard ring around both. y0 is the
    # ring's bottom edge. Returns the exits of the nets and the ring's box.
    proc pair_block {tag pa pb tail diode y0} {
        global ring_margin

        lassign [nfet_size $pa] w l nf
        lassign [nfet_size $pb] wb lb nfb
        if {$w != $wb || $l != $lb || $nf != $nfb} {
            error "$pa and $pb differ in size"
        }
        set half [expr {$nf / 2}]
        set unit [draw::device sky130_fd_pr__nfet_01v8 w $w l $l nf $half guard 0 \
            topc 1 botc 1 full_metal 1]
        set dummy [draw::device sky130_fd_pr__nfet_01v8 w $w l $l nf 1 guard 0 \
            topc 1 botc 1 full_metal 1]

        lassign [nfet_size $tail 0] wt lt nft
        lassign [nfet_size $diode 0] wd ld nfd
        if {$wt != $wd || $lt != $ld} {
            error "$tail and $diode differ in finger size"
        }
        set tunit [draw::device sky130_fd_pr__nfet_01v8 w $wt l $lt nf $nft guard 0 \
            topc 1 botc 0 full_metal 1]
        set dunit [draw::device sky130_fd_pr__nfet_01v8 w $wd l $ld nf $nfd guard 0 \
            topc 1 botc 0 full_metal 1]

        # TAIL ROW
        set tail_units [list $dunit $tunit]
        set tail_width [row_width $tail_units]
        set tail_low [lindex [dict get $tunit extent] 1]
        set ty [expr {$y0 + 0.6 + $ring_margin + 0.4 - $tail_low}]
        set tail_row [place_row $tail_units [expr {-$tail_width / 2.0}] $ty ${tag}_tail]
        set dcon [lindex $tail_row 0 3]
        set tcon [lindex $tail_row 1 3]
        lassign [sd_tracks $tcon $wt] tcenter td ttw
        set tail_d_y [expr {$tcenter + $td}]
        set tail_s_y [expr {$tcenter - $td}]

        set pad_top -1e9
        foreach con [list $dcon $tcon] {
            foreach pad [dict get $con above] {
                set pad_top [expr {max($pad_top, [lindex [draw::pad_m1 $pad] 3])}]
            }
        }
        set bias_y [expr {$pad_top + 0.45}]

        # PAIR ROW
        set units [list $dummy $unit $unit $unit $unit $dummy]
        set width [row_width $units]
        set probe [draw::mos_contacts $unit 0 0]
        set pad_low 1e9
        foreach pad [dict get $probe below] {
            set pad_low [expr {min($pad_low, [lindex [draw::pad_m1 $pad] 1])}]
        }
        # bottom gate tracks sit between the tail's bias track and the pair's pads
        set gb_bot [expr {$bias_y + 0.7}]
        set ga_bot [expr {$gb_bot + 0.6}]
        set py [expr {$ga_bot + 0.45 - $pad_low}]
        set row [place_row $units [expr {-$width / 2.0}] $py ${tag}_pair]
        lassign [sd_tracks [lindex $row 1 3] $w] center d tw
        # the common source runs between the two drain tracks and shields them
        set da_y [expr {$center + $d}]
        set s_y $center
        set db_y [expr {$center - $d}]
        set pad_high -1e9
        foreach item [lrange $row 1 4] {
            foreach pad [dict get [lindex $item 3] above] {
                set pad_high [expr {max($pad_high, [lindex [draw::pad_m1 $pad] 3])}]
            }
        }
        set ga_top [expr {$pad_high + 0.45}]
        set gb_top [expr {$ga_top + 0.6}]

        # RING
        set left [expr {min(-$width / 2.0, -$tail_width / 2.0) - $ring_margin - 0.6}]
        set right [expr {max($width / 2.0, $tail_width / 2.0) + $ring_margin + 0.6}]
        set top_edge [expr {$gb_top + 0.16 + $ring_margin + 0.6}]
        draw::ptap_ring $left $y0 $right $top_edge
        set inner_left [expr {$left + 0.3}]
        set inner_right [expr {$right - 0.3}]

        # PAIR WIRING
        # Halves A and B sit as A B B A between the dummies.
        tie_dummy [lindex $row 0 3] $inner_left
        tie_dummy [lindex $row 5 3] $inner_right
        set xs_s {}
        set xs_a {}
        set xs_b {}
        foreach item [lrange $row 1 4] side {A B B A} {
            set con [lindex $item 3]
            if {$side eq "A"} {
                lassign [via_stripes $con $s_y $da_y] sources drains
                lappend xs_a {*}$drains
                strap_pads [dict get $con above] $ga_top
                strap_pads [dict get $con below] $ga_bot
            } else {
                lassign [via_stripes $con $s_y $db_y] sources drains
                lappend xs_b {*}$drains
                strap_pads [dict get $con above] $gb_top
                strap_pads [dict get $con below] $gb_bot
            }
            lappend xs_s {*}$sources
        }
        set xs_s [lsort -real $xs_s]
        draw::hwire m2 $s_y [lindex $xs_s 0] [lindex $xs_s end] $tw

        # TAIL WIRING
        set xs_td {}
        set xs_dd {}
        set xs_bias {}
        foreach item $tail_row role {diode tail} {
            set con [lindex $item 3]
            # sources reach VSS through the track that runs ring to ring
            lassign [via_stripes $con $tail_s_y $tail_d_y] sources drains
            if {$role eq "tail"} {
                lappend xs_td {*}$drains
            } else {
                lappend xs_dd {*}$drains
            }
            strap_pads [dict get $con above] $bias_y
            foreach pad [dict get $con above] {
                lappend xs_bias [lindex $pad 0]
            }
        }
        set xs_bias [lsort -real $xs_bias]
        draw::hwire m2 $bias_y [lindex $xs_bias 0] [lindex $xs_bias end] 0.32
        # sources to the ring on both sides
        draw::hwire m2 $tail_s_y [expr {$left + 0.3}] [expr {$right - 0.3}] $ttw
        draw::via1 [expr {$left + 0.3}] $tail_s_y
        draw::via1 [expr {$right - 0.3}] $tail_s_y
        set xs_td [lsort -real $xs_td]
        draw::hwire m2 $tail_d_y [lindex $xs_td 0] [lindex $xs_td end] $ttw
        set xs_dd [lsort -real $xs_dd]
        draw::hwire m2 $tail_d_y [lindex $xs_dd 0] [lindex $xs_dd end] $ttw
        # diode connection from drain up to the bias track
        draw::vwire m2 [lindex $xs_dd end] $tail_d_y $bias_y 0.32

        # tail drain up to the pair's common source, on metal3
        set lo [expr {max([lindex $xs_td 0], [lindex $xs_s 0])}]
        set hi [expr {min([lindex $xs_td end], [lindex $xs_s end])}]
        set jogs {}
        set count [expr {max(2, int(($hi - $lo) / 3.0))}]
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$lo + ($hi - $lo) * ($i + 0.5) / $count}]
            draw::vwire m3 $x $tail_d_y $s_y 0.4
            draw::via2 $x $tail_d_y
            draw::via2 $x $s_y
        }

        return [dict create left $left right $right bottom $y0 top $top_edge \
            da [list $da_y [lsort -real $xs_a] $tw] \
            db [list $db_y [lsort -real $xs_b] $tw] \
            ga_top $ga_top gb_top $gb_top ga_bot $ga_bot gb_bot $gb_bot \
            bias $bias_y bias_x [lindex $xs_dd 0]]
    }

    # CAPACITORS AND RESISTORS

    proc res_array {names dummies} {
        set first [lindex $names 0]
        check_model $first sky130_fd_pr__res_high_po_1p41
        set l [param $first l]
        foreach name $names {
            check_model $name sky130_fd_pr__res_high_po_1p41
            if {[param $name l] != $l} {
                error "$name differs in length from $first"
            }
        }
        set count [expr {[llength $names] + 2 * $dummies}]
        return [draw::device sky130_fd_pr__res_high_po_1p41 l $l nx $count guard 0 full_metal 1]
    }

    # Heads of a placed resistor array: {x bottom_contact top_contact}, sorted by x.
    proc res_heads {info x y} {
        set heads {}
        foreach r [dict get $info viali] {
            lassign $r a b c d
            lappend heads [list [expr {$x + ($a + $c) / 2.0}] [expr {$y + $b}] [expr {$y + $d}] \
                [expr {$x + $a}] [expr {$x + $c}]]
        }
        set columns [dict create]
        foreach head $heads {
            dict lappend columns [format %.3f [lindex $head 0]] $head
        }
        set result {}
        foreach key [lsort -real [dict keys $columns]] {
            set pair [lsort -real -index 1 [dict get $columns $key]]
            if {[llength $pair] != 2} {
                error "resistor column at $key has [llength $pair] heads"
            }
            lassign $pair low high
            lappend result [list [lindex $low 0] $low $high]
        }
        return $result
    }

    # Short a dummy resistor on metal2 from its bottom head to its top head.
    proc short_dummy {column} {
        lassign $column x low high
        set yb [expr {([lindex $low 1] + [lindex $low 2]) / 2.0}]
        set yt [expr {([lindex $high 1] + [lindex $high 2]) / 2.0}]
        draw::via1 $x $yb
        draw::via1 $x $yt
        draw::vwire m2 $x $yb $yt 0.32
    }

    # Place a resistor array, short its end dummies and return its columns.
    proc place_res_array {info instance x y} {
        draw::place $info $instance $x $y
        set columns [res_heads $info $x $y]
        short_dummy [lindex $columns 0]
        short_dummy [lindex $columns end]
        return $columns
    }

    proc cap_device {name} {
        check_model $name sky130_fd_pr__cap_mim_m3_1
        return [draw::device sky130_fd_pr__cap_mim_m3_1 w [param $name w] l [param $name l]]
    }

    # BUILD
    load ctle_core
    select top cell

    set ports [dict get $devices _ports]
    set expected {VDD VSS INP INN OUTP OUTN VCM IBF IBB IBD IBX}
    if {$ports ne $expected} {
        error "ctle_core ports are {$ports}, the generator draws {$expected}"
    }

    # Blocks from the bottom: cross-coupled, dummy, boost and flat pairs.
    set y 0.0
    set blocks [dict create]
    foreach {tag pa pb tail diode} {
        cross XM3P XM3N XMTX XMDX
        dummy XM4P XM4N XMTD XMDD
        boost XM2P XM2N XMTB XMDB
        flat  XM1P XM1N XMTF XMDF
    } {
        set block [pair_block $tag $pa $pb $tail $diode $y]
        dict set blocks $tag $block
        set y [expr {[dict get $block top] - 0.6}]
    }
    set blocks_top [expr {$y + 0.6}]

    set core_left 1e9
    set core_right -1e9
    dict for {tag block} $blocks {
        set core_left [expr {min($core_left, [dict get $block left])}]
        set core_right [expr {max($core_right, [dict get $block right])}]
    }

    # TRUNKS
    # Vertical metal3 nets in the channels beside the blocks; left: inputs, boost
    # gates and VCM, right: outputs.
    set pitch 1.0
    set trunk_x [dict create]
    set x [expr {$core_left - 1.2}]
    # VCM sits between the two boost-gate trunks as a shield, because their
    # coupling counts twice for differential signals.
    foreach net {GBN VCM GBP INN INP} {
        dict set trunk_x $net $x
        set x [expr {$x - $pitch}]
    }
    set left_channel [expr {$x + $pitch}]
    # The output trunks stand two pitches apart to cut their coupling.
    set x [expr {$core_right + 1.2}]
    foreach net {OUTP OUTN} {
        dict set trunk_x $net $x
        set x [expr {$x + 2 * $pitch}]
    }
    set trunk_low [dict create]
    set trunk_high [dict create]

    proc reach {net y} {
        global trunk_low trunk_high
        if {![dict exists $trunk_low $net]} {
            dict set trunk_low $net $y
            dict set trunk_high $net $y
        }
        dict set trunk_low $net [expr {min([dict get $trunk_low $net], $y)}]
        dict set trunk_high $net [expr {max([dict get $trunk_high $net], $y)}]
    }

    # Run a metal2 track from its farthest contact to a trunk and drop a via2 there.
    proc to_trunk {net y xs width} {
        global trunk_x
        set tx [dict get $trunk_x $net]
        if {$tx < [lindex $xs 0]} {
            draw::hwire m2 $y $tx [lindex $xs end] $width
        } else {
            draw::hwire m2 $y [lindex $xs 0] $tx $width
        }
        draw::via2 $tx $y
        reach $net $y
    }

    # Gate tracks span the block and leave on the side of their trunk.
    proc gate_track {block key net} {
        set y [dict get $block $key]
        set xs [list [expr {[dict get $block left] + 0.8}] [expr {[dict get $block right] - 0.8}]]
        to_trunk $net $y $xs 0.32
    }

    foreach {tag ga gb} {cross OUTP OUTN dummy VCM VCM boost GBP GBN flat INP INN} {
        set block [dict get $blocks $tag]
        gate_track $block ga_top $ga
        gate_track $block ga_bot $ga
        gate_track $block gb_top $gb
        gate_track $block gb_bot $gb
        lassign [dict get $block da] y xs width
        to_trunk OUTN $y $xs $width
        lassign [dict get $block db] y xs width
        to_trunk OUTP $y $xs $width
    }

    # Bias inputs leave to the left of the channel as metal2 pins.
    set bias_pins [dict create]
    foreach {tag net} {flat IBF boost IBB dummy IBD cross IBX} {
        set block [dict get $blocks $tag]
        set y [dict get $block bias]
        set xend [expr {$left_channel - 1.5}]
        draw::hwire m2 $y $xend [dict get $block bias_x] 0.32
        dict set bias_pins $net [list $xend $y]
    }

    # LOAD RESISTORS
    # Interdigitated as dummy P N P N dummy under the VDD rail.
    set rl [res_array {XRLP1 XRLN1 XRLP2 XRLN2} 1]
    lassign [dict get $rl extent] a b c d
    set rl_x [expr {$core_right - 1.0 - $c}]
    set rl_y [expr {$blocks_top + 2.6 - $b}]
    set columns [place_res_array $rl RL $rl_x $rl_y]
    set head_low [lindex $columns 0 1 1]
    set outn_y [expr {$head_low - 0.6}]
    set outp_y [expr {$head_low - 1.4}]
    set xs_n {}
    set xs_p {}
    foreach column [lrange $columns 1 end-1] net {OUTP OUTN OUTP OUTN} {
        lassign $column x low high
        set yv [expr {([lindex $low 1] + [lindex $low 2]) / 2.0}]
        if {$net eq "OUTN"} {
            draw::via1 $x $yv
            draw::vwire m2 $x [expr {$outn_y - 0.2}] $yv 0.32
            lappend xs_n $x
        } else {
            draw::via12 $x $yv
            draw::vwire m3 $x [expr {$outp_y - 0.2}] $yv 0.4
            lappend xs_p $x
        }
    }
    to_trunk OUTN $outn_y $xs_n 0.4
    draw::hwire m3 $outp_y [expr {[lindex $xs_p 0] - 0.2}] [dict get $trunk_x OUTP] 0.4
    reach OUTP $outp_y

    # VDD bar over the top heads and the rail above it
    set top_low [lindex $columns 0 2 1]
    set top_high [lindex $columns 0 2 2]
    set rail_y [expr {$top_high + 1.2}]
    draw::rect m1 [lindex $columns 0 2 3] $top_low [lindex $columns end 2 4] $rail_y

    # BOOST-GATE BIAS RESISTORS
    # Dummy RBP RBN dummy, top heads on VCM, bottom heads to the boost-gate trunks.
    set rb [res_array {XRBP XRBN} 1]
    lassign [dict get $rb extent] a b c d
    set rb_x [expr {$core_left + 1.0 - $a}]
    set rb_y [expr {$rl_y + [lindex [dict get $rl extent] 3] - $d}]
    set rcolumns [place_res_array $rb RB $rb_x $rb_y]
    set head_low [lindex $rcolumns 0 1 1]
    set gbp_y [expr {$head_low - 0.6}]
    set gbn_y [expr {$head_low - 1.4}]
    foreach column [lrange $rcolumns 1 end-1] net {GBP GBN} yt [list $gbp_y $gbn_y] {
        lassign $column x low high
        set yv [expr {([lindex $low 1] + [lindex $low 2]) / 2.0}]
        draw::via1 $x $yv
        draw::vwire m2 $x [expr {$yt - 0.16}] $yv 0.32
        to_trunk $net $yt [list $x] 0.32
    }
    set rtop_low [lindex $rcolumns 0 2 1]
    set rtop_high [lindex $rcolumns 0 2 2]
    set vcm_bar_left [expr {[dict get $trunk_x VCM] - 0.25}]
    draw::rect m1 $vcm_bar_left $rtop_low [lindex $rcolumns end 2 4] $rtop_high
    draw::via12 [dict get $trunk_x VCM] [expr {($rtop_low + $rtop_high) / 2.0}]
    reach VCM [expr {($rtop_low + $rtop_high) / 2.0}]

    # COUPLING CAPACITORS
    # Left of the channel, beside the boost and flat blocks. Bottom plates reach
    # the input trunks and top plates the boost-gate trunks on metal4.
    set cbp [cap_device XCBP]
    set cbn [cap_device XCBN]
    lassign [dict get $cbp extent] a b c d
    set cap_height [expr {$d - $b}]
    set cap_x [expr {$left_channel - 4.0 - $c}]
    set boost_block [dict get $blocks boost]
    set cbn_y [expr {[dict get $boost_block bottom] + 2.0 - $b}]
    set cbp_y [expr {$cbn_y + $cap_height + 5.0}]
    draw::place $cbn CBN $cap_x $cbn_y
    draw::place $cbp CBP $cap_x $cbp_y

    foreach info [list $cbn $cbp] y [list $cbn_y $cbp_y] bottom_net {INN INP} top_net {GBN GBP} {
        lassign [draw::bounds [dict get $info mimcapcontact]] a b c d
        lassign [draw::bounds [dict get $info via3]] e f g h
        # bottom plate: metal4 strip on the right edge, bridged to its trunk
        set yb [expr {$y + ($f + $h) / 2.0}]
        set tx [dict get $trunk_x $bottom_net]
        draw::rect m4 [expr {$cap_x + $e - 0.05}] [expr {$yb - 0.5}] [expr {$tx + 0.2}] [expr {$yb + 0.5}]
        draw::via3 $tx $yb
        reach $bottom_net $yb
        # top plate: metal4 out of the plate's edge facing the other capacitor,
        # so that both boost-gate nets stay short
        set tx [dict get $trunk_x $top_net]
        if {$top_net eq "GBP"} {
            set yt [expr {$y + $b - 1.3}]
            draw::rect m4 [expr {$cap_x + $a + 1.0}] [expr {$yt - 0.25}] [expr {$cap_x + $a + 2.0}] [expr {$y + $b + 0.5}]
        } else {
            set yt [expr {$y + $d + 1.3}]
            draw::rect m4 [expr {$cap_x + $a + 1.0}] [expr {$y + $d - 0.5}] [expr {$cap_x + $a + 2.0}] [expr {$yt + 0.25}]
        }
        draw::hwire m4 $yt [expr {$cap_x + $a + 1.0}] [expr {$tx + 0.2}] 0.5
        draw::via3 $tx $yt
        reach $top_net $yt
    }

    # TRUNK METAL
    dict for {net x} $trunk_x {
        draw::vwire m3 $x [expr {[dict get $trunk_low $net] - 0.25}] [expr {[dict get $trunk_high $net] + 0.25}] 0.5
    }

    # PORTS
    # Every port is labelled on metal in the top cell, and so are the boost gates.
    set index 1
    set rail_left [lindex $columns 0 2 3]
    set rail_right [lindex $columns end 2 4]
    draw::port VDD m1 $rail_left [expr {$rail_y - 0.3}] $rail_right $rail_y 1 inout power
    set cross [dict get $blocks cross]
    draw::port VSS m1 [expr {[dict get $cross left] + 0.2}] 0.15 [expr {[dict get $cross right] - 0.2}] 0.45 2 inout ground
    foreach net {INP INN OUTP OUTN VCM} index {3 4 5 6 7} class {input input output output input} {
        set x [dict get $trunk_x $net]
        set y [dict get $trunk_low $net]
        draw::port $net m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] $index $class signal
    }
    foreach net {IBF IBB IBD IBX} index {8 9 10 11} {
        lassign [dict get $bias_pins $net] x y
        draw::port $net m2 $x [expr {$y - 0.16}] [expr {$x + 0.6}] [expr {$y + 0.16}] $index input signal
    }
    foreach net {GBP GBN} {
        set x [dict get $trunk_x $net]
        set y [dict get $trunk_high $net]
        draw::label $net m3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    }

    # OUTPUT
    dict for {net x} $trunk_x {
        puts "trunk $net x=$x [dict get $trunk_low $net] .. [dict get $trunk_high $net]"
    }
    select top cell
    save ctle_core
    gds write $outdir/ctle_core.gds
    drc catchup
    drc check
    puts "ctle_core: Magic DRC count [drc list count total]"
} message]} {
    puts stderr "ctle_core.tcl: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
