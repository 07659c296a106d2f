source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] sizing.tcl]
source [file join [file dirname [info script]] netlist.tcl]

# A failure anywhere exits non-zero, so that make stops instead of Magic
# waiting at its prompt.
if {[catch {
    # schematic netlist, sizing record and output folder, passed by make
    foreach name {CTLE_NETLIST CTLE_SIZING CTLE_OUT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set netlist [file normalize $::env(CTLE_NETLIST)]
    set sizing [file normalize $::env(CTLE_SIZING)]
    set outdir $::env(CTLE_OUT)
    file mkdir $outdir/mag
    set outdir [file normalize $outdir]
    cd $outdir/mag
    set draw::scratch $outdir/mag
    snap internal

    # NETLIST

    set devices [netlist::read $netlist ctle_core]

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

    # SIZING RECORD
    # Every size that is drawn comes from the record. The netlist must agree
    # with it, so that LVS compares the layout with the same sizes.

    set record [sizing::read_record $sizing ctle_core]

    # The netlist names an instance with the schematic's name behind an X.
    proc record_name {name} {
        if {[string index $name 0] ne "X"} {
            error "netlist instance $name does not begin with X"
        }
        return [string range $name 1 end]
    }

    # W and L in um, and nf, of an instance
    proc size {name key} {
        global record sizing
        set short [record_name $name]
        set value [sizing::field $record $sizing $short $key number]
        set listed [param $name [string tolower $key]]
        if {![string is double -strict $listed]} {
            error "instance $short: $key = $listed in the netlist is not a number"
        }
        if {$key eq "nf"} {
            if {![string is entier -strict $value]} {
                error "$sizing: nf of instance $short is $value, not a whole number"
            }
            set unit ""
            set differ [expr {$listed != $value}]
        } else {
            set unit " um"
            set differ [expr {abs($listed - $value) > 1e-6}]
        }
        if {$differ} {
            error "instance $short: $key is $listed$unit in the netlist and $value$unit in $sizing"
        }
        return $value
    }

    proc check_model {name model} {
        global devices record sizing
        if {![dict exists $devices $name]} {
            error "netlist has no instance $name"
        }
        set found [dict get $devices $name model]
        if {$found ne $model} {
            error "instance $name is $found, the generator draws $model"
        }
        set short [record_name $name]
        set listed [sizing::field $record $sizing $short model string]
        if {[regsub {^sky130_fd_pr__} $listed ""] ne [regsub {^sky130_fd_pr__} $found ""]} {
            error "instance $short is $listed in $sizing and $found in the netlist"
        }
        set params [dict get $devices $name params]
        foreach key {m mult mf} {
            if {[dict exists $params $key] && [dict get $params $key] != 1} {
                error "instance $name has $key = [dict get $params $key], the generator draws one"
            }
        }
    }

    # finger width, length and count
    proc finger_size {name {model sky130_fd_pr__nfet_01v8}} {
        check_model $name $model
        set w [size $name W]
        set nf [size $name nf]
        return [list [expr {$w / double($nf)}] [size $name L] $nf]
    }

    proc same_size {first second} {
        if {[finger_size $first] ne [finger_size $second]} {
            error "$first and $second differ in size"
        }
    }

    # The two halves of a pair are drawn as A B B A, so each needs an even nf.
    proc pair_size {first second} {
        foreach name [list $first $second] {
            set nf [lindex [finger_size $name] 2]
            if {$nf % 2 != 0} {
                error "$name: nf = $nf cannot be split into two common-centroid halves"
            }
        }
        same_size $first $second
        return [finger_size $first]
    }

    set ports [dict get $devices _ports]
    set expected {VDD VSS INP INN OUTP OUTN VCM VSH IBF IBB IBD IBX}
    if {$ports ne $expected} {
        error "ctle_core ports are {$ports}, the generator draws {$expected}"
    }

    # checks before drawing
    foreach {first second} {XM1P XM1N XM2P XM2N XM4P XM4N XM3P XM3N} {
        pair_size $first $second
    }
    foreach name {XMTFP XMTFN XMDF XMTB XMDB XMTD XMDD XMTX XMDX} {
        finger_size $name
    }
    same_size XMTFP XMTFN
    finger_size XMSH sky130_fd_pr__pfet_01v8
    foreach name {XRLP1 XRLN1 XRLP2 XRLN2 XRBP XRBN XRDEG} {
        check_model $name sky130_fd_pr__res_high_po_1p41
        size $name L
    }
    foreach name {XCBP XCBN} {
        check_model $name sky130_fd_pr__cap_mim_m3_1
        size $name W
        size $name L
    }
    dict for {name fields} $record {
        if {![dict exists $devices X[string toupper $name]]} {
            error "$sizing has instance $name, which the netlist lacks"
        }
    }

    # DEVICE ROWS

    set unit_gap 0.34
    set ring_margin 0.35
    # output tracks along the line
    set out_offset 1.2
    set out_width 0.4
    # Percent of a long stripe that carries metal1: a drain's at its own track's
    # end, a source's about the centre. The local interconnect under the rest
    # adds a few ohms to each source, under 1 % of a pair's gm. The shunt's
    # stripes keep more, which holds its added series resistance to about
    # 10 ohms, because that resistance eats into the gain range.
    set drain_cover 20
    set source_cover 30
    set shunt_cover 35
    # gate tracks of opposite nets
    set gate_pitch 1.0

    # A drain via at the output track must land on the metal1 that the kit's
    # generator leaves on a stripe of finger width w at the given coverage.
    proc check_reach {name w cover} {
        global out_offset
        set top [expr {($w - 0.12) / 2.0 - 0.085}]
        set bottom [expr {$top - $cover / 100.0 * ($w - 0.12)}]
        if {$out_offset + 0.13 > $top + 0.03 || $out_offset - 0.13 < $bottom} {
            error "$name: stripes of $w um fingers at $cover % metal1 miss the output tracks at +-$out_offset um"
        }
    }

    proc nfet {w l nf args} {
        return [draw::device sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 0 full_metal 1 {*}$args]
    }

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

    proc row_right {row} {
        lassign [lindex $row end] info x y contacts
        return [expr {$x + [lindex [dict get $info extent] 2]}]
    }

    # Drop vias from a unit's stripes: the outer and every second stripe at
    # even_y, the others at odd_y. Returns the x of both kinds.
    proc via_stripes {contacts even_y odd_y} {
        set evens {}
        set odds {}
        set index 0
        foreach stripe [dict get $contacts stripes] {
            set x [lindex $stripe 0]
            if {$index % 2 == 0} {
                draw::via1 $x $even_y
                lappend evens $x
            } else {
                draw::via1 $x $odd_y
                lappend odds $x
            }
            incr index
        }
        return [list $evens $odds]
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

    proc pad_extremes {contacts_list} {
        set high -1e9
        set low 1e9
        foreach contacts $contacts_list {
            foreach pad [dict get $contacts above] {
                set high [expr {max($high, [lindex [draw::pad_m1 $pad] 3])}]
            }
            foreach pad [dict get $contacts below] {
                set low [expr {min($low, [lindex [draw::pad_m1 $pad] 1])}]
            }
        }
        return [list $low $high]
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

    proc span {xs} {
        set xs [lsort -real $xs]
        return [list [lindex $xs 0] [lindex $xs end]]
    }

    proc clear_of {x xs gap} {
        foreach a $xs {
            if {abs($x - $a) < $gap - 1e-6} {
                return 0
            }
        }
        return 1
    }

    # The x nearest to start, walking towards stop, that keeps gap from every x in avoid.
    proc clear_x {start stop avoid {gap 0.9}} {
        set steps [expr {int(abs($stop - $start) / 0.05)}]
        set step [expr {$stop < $start ? -0.05 : 0.05}]
        for {set i 0} {$i <= $steps} {incr i} {
            set x [expr {$start + $i * $step}]
            if {[clear_of $x $avoid $gap]} {
                return $x
            }
        }
        error "no x between $start and $stop keeps $gap um from the metal3 at {$avoid}"
    }

    # Vertical metal3 jogs from a metal2 track at y1 to one at y2, spread over
    # the x range that both tracks share and kept clear of the metal3 at avoid.
    # A jog pushed out of the range or onto another is left out, because one
    # jog is enough for the connection.
    proc jogs {lo hi y1 y2 {avoid {}} {pitch 3.0}} {
        if {$hi < $lo} {
            error "no shared span for jogs between y = $y1 and y = $y2"
        }
        set count [expr {max(2, int(($hi - $lo) / $pitch))}]
        set xs {}
        for {set i 0} {$i < $count} {incr i} {
            set x [expr {$lo + ($hi - $lo) * ($i + 0.5) / $count}]
            foreach a $avoid {
                if {abs($x - $a) < 0.9} {
                    set x [expr {$x < $a ? $a - 0.9 : $a + 0.9}]
                }
            }
            if {$x < $lo || $x > $hi || ![clear_of $x $avoid 0.9] || ![clear_of $x $xs 0.7]} {
                continue
            }
            draw::vwire m3 $x $y1 $y2 0.4
            draw::via2 $x $y1
            draw::via2 $x $y2
            lappend xs $x
        }
        if {[llength $xs] == 0} {
            error "no room for a jog between y = $y1 and y = $y2"
        }
        return $xs
    }

    # The x halfway between the two B units of a pair row.
    proc middle_x {row} {
        set pads [lsort -real [dict get $row pads_b]]
        set count [llength $pads]
        return [expr {([lindex $pads [expr {$count / 2 - 1}]] + [lindex $pads [expr {$count / 2}]]) / 2.0}]
    }

    # Gate tracks of side a or b of a pair row, above and below it, spanning its
    # pads and the x where a metal3 jumper joins the two and leaves.
    proc gate_tracks {row side x} {
        set xs [concat [dict get $row pads_$side] [list $x]]
        lassign [span $xs] lo hi
        foreach key [list g${side}_top g${side}_bot] {
            draw::hwire m2 [dict get $row $key] [expr {$lo - 0.2}] [expr {$hi + 0.2}] 0.32
            draw::via2 $x [dict get $row $key]
        }
        draw::vwire m3 $x [expr {[dict get $row g${side}_bot] - 0.2}] [expr {[dict get $row g${side}_top] + 0.2}] 0.4
    }

    # PAIR ROWS
    # A matched pair as A B B A between end dummies, centred on y = 0, with A's
    # drains on the OUTN track and B's on the OUTP track. The sources share the
    # centre track, or for split tails A's sit above B's. The kit alternates
    # the gate contacts between the finger ends, so each gate net has a track
    # on both sides of the row.
    proc pair_row {tag pa pb x0 split} {
        global out_offset drain_cover source_cover gate_pitch
        lassign [pair_size $pa $pb] w l nf
        check_reach $pa $w $drain_cover
        set half [expr {$nf / 2}]
        set unit_a [nfet $w $l $half viasrc -$drain_cover viadrn $source_cover]
        set unit_b [nfet $w $l $half viasrc +$drain_cover viadrn $source_cover]
        set dummy [nfet $w $l 1]
        set row [place_row [list $dummy $unit_a $unit_b $unit_b $unit_a $dummy] $x0 0.0 ${tag}_pair]

        if {$split} {
            set source_a 0.45
            set source_b -0.45
            set source_width 0.3
        } else {
            set source_a 0.0
            set source_b 0.0
            set source_width 0.4
        }
        set contacts {}
        foreach item [lrange $row 1 4] {
            lappend contacts [lindex $item 3]
        }
        # B's tracks, which span only the middle units, run next to the pads
        # and A's outside them, so that no strap crosses a track of the other
        # side.
        lassign [pad_extremes $contacts] pad_low pad_high
        set gb_top [expr {$pad_high + 0.45}]
        set ga_top [expr {$gb_top + $gate_pitch}]
        set gb_bot [expr {$pad_low - 0.45}]
        set ga_bot [expr {$gb_bot - $gate_pitch}]

        set drains_a {}
        set drains_b {}
        set sources_a {}
        set sources_b {}
        set pads_a {}
        set pads_b {}
        foreach con $contacts side {A B B A} {
            foreach pad [concat [dict get $con above] [dict get $con below]] {
                lappend pads_[string tolower $side] [lindex $pad 0]
            }
            if {$side eq "A"} {
                lassign [via_stripes $con $source_a $out_offset] sources drains
                lappend sources_a {*}$sources
                lappend drains_a {*}$drains
                strap_pads [dict get $con above] $ga_top
                strap_pads [dict get $con below] $ga_bot
            } else {
                lassign [via_stripes $con $source_b -$out_offset] sources drains
                lappend sources_b {*}$sources
                lappend drains_b {*}$drains
                strap_pads [dict get $con above] $gb_top
                strap_pads [dict get $con below] $gb_bot
            }
        }
        if {$split} {
            lassign [span $sources_a] lo hi
            draw::hwire m2 $source_a $lo $hi $source_width
            lassign [span $sources_b] lo hi
            draw::hwire m2 $source_b $lo $hi $source_width
        } else {
            lassign [span [concat $sources_a $sources_b]] lo hi
            draw::hwire m2 0.0 $lo $hi $source_width
        }
        return [dict create x1 $x0 x2 [row_right $row] \
            drains_a $drains_a drains_b $drains_b sources_a $sources_a sources_b $sources_b \
            pads_a $pads_a pads_b $pads_b \
            source_a $source_a source_b $source_b source_width $source_width \
            ga_top $ga_top gb_top $gb_top ga_bot $ga_bot gb_bot $gb_bot \
            left_dummy [lindex $row 0 3] right_dummy [lindex $row 5 3]]
    }

    # Cross-coupled pair: single-finger units as A B B A, repeated for more
    # fingers, with A's gates strapped down to the OUTP track and B's up to the
    # OUTN track, drains on metal2 stubs. The units keep one finger each
    # because at this length the kit alternates the gate contacts of a
    # multi-finger unit between its ends, and each side's gates can reach
    # only one of the two tracks.
    proc cross_row {tag pa pb x0} {
        global out_offset
        lassign [pair_size $pa $pb] w l nf
        set unit_a [nfet $w $l 1 topc 0 botc 1]
        set unit_b [nfet $w $l 1 topc 1 botc 0]
        set dummy [nfet $w $l 1 topc 1 botc 0]
        set units [list $dummy]
        set sides {}
        for {set group 0} {$group < $nf / 2} {incr group} {
            lappend units $unit_a $unit_b $unit_b $unit_a
            lappend sides A B B A
        }
        lappend units $dummy
        set row [place_row $units $x0 0.0 ${tag}_pair]
        set reach [expr {floor(($w / 2.0 - 0.16) * 100.0) / 100.0}]
        if {$reach < 0.4} {
            error "$pa: finger width $w um leaves no room for three tracks"
        }
        set sources {}
        set contacts {}
        foreach item [lrange $row 1 end-1] side $sides {
            set con [lindex $item 3]
            lappend contacts $con
            if {$side eq "A"} {
                lassign [via_stripes $con 0.0 $reach] found drains
                foreach x $drains {
                    draw::vwire m2 $x $reach $out_offset 0.32
                }
                strap_pads [dict get $con below] -$out_offset
            } else {
                lassign [via_stripes $con 0.0 -$reach] found drains
                foreach x $drains {
                    draw::vwire m2 $x -$out_offset -$reach 0.32
                }
                strap_pads [dict get $con above] $out_offset
            }
            lappend sources {*}$found
        }
        lassign [span $sources] lo hi
        draw::hwire m2 0.0 $lo $hi [expr {min(0.4, $reach - 0.16)}]
        lassign [pad_extremes $contacts] low high
        return [dict create x1 $x0 x2 [row_right $row] sources $sources \
            low [expr {min($low, -$out_offset - 0.2)}] high [expr {max($high, $out_offset + 0.2)}] \
            left_dummy [lindex $row 0 3] right_dummy [lindex $row end 3]]
    }

    # Units of a mirror output and its diode, which share a finger size.
    # Returns the output unit, the diode unit and the finger width.
    proc tail_units {tail diode} {
        lassign [finger_size $tail] wt lt nft
        lassign [finger_size $diode] wd ld nfd
        if {$wt != $wd || $lt != $ld} {
            error "$tail and $diode differ in finger size"
        }
        return [list [nfet $wt $lt $nft topc 1 botc 0] [nfet $wd $ld $nfd topc 1 botc 0] $wt]
    }

    # A tail row: diode then mirror output, gates on a bias track above the
    # pads, drains on a track above the row centre and sources below it.
    proc tail_row {tag tail diode x0 y} {
        lassign [tail_units $tail $diode] tunit dunit wt
        set row [place_row [list $dunit $tunit] $x0 $y ${tag}_tail]
        return [tail_wiring $row $wt $y]
    }

    proc tail_wiring {row w y} {
        set d [expr {min(1.0, floor(($w / 2.0 - 0.16) * 100.0) / 100.0)}]
        set drain_y [expr {$y + $d}]
        set source_y [expr {$y - $d}]
        set contacts {}
        foreach item $row {
            lappend contacts [lindex $item 3]
        }
        lassign [pad_extremes $contacts] low high
        set bias_y [expr {$high + 0.45}]
        set result [dict create drain_y $drain_y source_y $source_y bias_y $bias_y \
            bottom [dict get [lindex $contacts 0] bottom]]
        set pads {}
        set index 0
        foreach con $contacts {
            lassign [via_stripes $con $source_y $drain_y] sources drains
            dict set result sources_$index $sources
            dict set result drains_$index $drains
            strap_pads [dict get $con above] $bias_y
            foreach pad [dict get $con above] {
                lappend pads [lindex $pad 0]
            }
            incr index
        }
        lassign [span $pads] lo hi
        draw::hwire m2 $bias_y $lo $hi 0.32
        dict set result bias_span [list $lo $hi]
        # diode connection from its drain up to the bias track
        set diode_drains [dict get $result drains_0]
        draw::vwire m2 [lindex $diode_drains end] $drain_y $bias_y 0.32
        if {[llength $diode_drains] > 1} {
            draw::hwire m2 $drain_y [lindex $diode_drains 0] [lindex $diode_drains end] 0.4
        }
        dict set result x2 [row_right $row]
        return $result
    }

    # CAPACITORS AND RESISTORS

    proc res_array {names dummies} {
        set first [lindex $names 0]
        set l [size $first L]
        foreach name $names {
            check_model $name sky130_fd_pr__res_high_po_1p41
            if {[size $name L] != $l} {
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

    proc head_center {head} {
        return [expr {([lindex $head 1] + [lindex $head 2]) / 2.0}]
    }

    # Short a dummy resistor on metal2 from its bottom head to its top head.
    proc short_dummy {column} {
        lassign $column x low high
        set yb [head_center $low]
        set yt [head_center $high]
        draw::via1 $x $yb
        draw::via1 $x $yt
        draw::vwire m2 $x $yb $yt 0.32
    }

    # Place a resistor array, short its end dummies and return its columns.
    proc place_res_array {info instance x y dummies} {
        draw::place $info $instance $x $y
        set columns [res_heads $info $x $y]
        if {$dummies} {
            short_dummy [lindex $columns 0]
            short_dummy [lindex $columns end]
        }
        return $columns
    }

    proc cap_device {name} {
        check_model $name sky130_fd_pr__cap_mim_m3_1
        return [draw::device sky130_fd_pr__cap_mim_m3_1 w [size $name W] l [size $name L]]
    }

    # BUILD
    load ctle_core
    select top cell
    set ring_step [expr {$ring_margin + 0.6}]

    # FLAT BLOCK
    # One ring holds the pair row and, below it, XMDF, XMTFP, Rdeg and XMTFN.
    # Rdeg stands between the two tail drain tracks: its top head on SFP, its
    # bottom head linked to SFN.
    lassign [tail_units XMTFP XMDF] tunit dunit wt
    set rdeg [res_array XRDEG 0]
    set rdeg_gap 0.6
    lassign [dict get $rdeg extent] ra rb rc rd
    set rdeg_width [expr {$rc - $ra}]

    set tail_x0 0.0
    set tp_x0 [expr {$tail_x0 + [row_width [list $dunit]] + $unit_gap}]
    set rdeg_x0 [expr {$tp_x0 + [row_width [list $tunit]] + $rdeg_gap}]
    set tn_x0 [expr {$rdeg_x0 + $rdeg_width + $rdeg_gap}]
    set tail_x2 [expr {$tn_x0 + [row_width [list $tunit]]}]

    set flat [pair_row flat XM1P XM1N $rdeg_x0 1]
    set inn_x [middle_x $flat]
    if {[dict get $flat x2] > $tail_x2} {
        set tail_shift [expr {[dict get $flat x2] - $tail_x2}]
    } else {
        set tail_shift 0.0
    }

    # flat tails below the bottom gate tracks
    set probe [draw::mos_contacts $tunit 0 0]
    lassign [pad_extremes [list $probe [draw::mos_contacts $dunit 0 0]]] low pad_top
    set bias_y [expr {[dict get $flat ga_bot] - 0.75}]
    set ty [expr {$bias_y - 0.45 - $pad_top}]
    set diode_row [place_row [list $dunit] [expr {$tail_x0 + $tail_shift}] $ty flat_diode]
    set tp_row [place_row [list $tunit] [expr {$tp_x0 + $tail_shift}] $ty flat_tailp]
    set tn_row [place_row [list $tunit] [expr {$tn_x0 + $tail_shift}] $ty flat_tailn]
    set flat_tail [tail_wiring [concat $diode_row $tp_row $tn_row] $wt $ty]
    set sfp_tail_y [dict get $flat_tail drain_y]

    # Rdeg, top head on the SFP track
    set rdeg_x [expr {$rdeg_x0 + $tail_shift - $ra}]
    set probe_columns [res_heads $rdeg 0 0]
    lassign [lindex $probe_columns 0] head_x low high
    set rdeg_y [expr {$sfp_tail_y - [head_center $high]}]
    draw::place $rdeg RDEG $rdeg_x $rdeg_y
    lassign [lindex [res_heads $rdeg $rdeg_x $rdeg_y] 0] rdeg_head_x rdeg_low rdeg_high
    set rdeg_bottom_y [head_center $rdeg_low]

    # SFP: tail drains, Rdeg top head and one jog up to the pair's A sources
    set tp_drains [dict get $flat_tail drains_1]
    draw::hwire m2 $sfp_tail_y [lindex [span $tp_drains] 0] $rdeg_head_x 0.4
    draw::via1 $rdeg_head_x $sfp_tail_y
    lassign [span [dict get $flat sources_a]] lo hi
    draw::hwire m2 [dict get $flat source_a] $rdeg_head_x $lo [dict get $flat source_width]
    draw::vwire m3 $rdeg_head_x $sfp_tail_y [dict get $flat source_a] 0.4
    draw::via2 $rdeg_head_x $sfp_tail_y
    draw::via2 $rdeg_head_x [dict get $flat source_a]

    # SFN: tail drains, jogs up to the pair's B sources, link down to Rdeg's bottom head
    set tn_drains [dict get $flat_tail drains_2]
    set link_x [expr {$rdeg_x + $rc + $rdeg_gap / 2.0}]
    lassign [span $tn_drains] lo hi
    draw::hwire m2 $sfp_tail_y $link_x $hi 0.4
    lassign [span [dict get $flat sources_b]] blo bhi
    # A short pair row leaves too little of its B source track over the tail
    # for two jogs clear of the INN jumper, so the track is run on over the
    # right A unit and dummy, which carry no metal2 at that height.
    if {min($hi, $bhi) - max($lo, $blo) < 2.0} {
        set track_end [expr {min($hi, [dict get $flat x2] - 0.3)}]
        draw::hwire m2 [dict get $flat source_b] $bhi $track_end [dict get $flat source_width]
        set bhi $track_end
    }
    jogs [expr {max($lo, $blo)}] [expr {min($hi, $bhi)}] $sfp_tail_y [dict get $flat source_b] [list $inn_x]
    draw::via1 $rdeg_head_x $rdeg_bottom_y
    draw::hwire m2 $rdeg_bottom_y $rdeg_head_x $link_x 0.4
    draw::vwire m3 $link_x $rdeg_bottom_y $sfp_tail_y 0.4
    draw::via2 $link_x $rdeg_bottom_y
    draw::via2 $link_x $sfp_tail_y

    # flat ring
    set flat_left [expr {$tail_x0 + $tail_shift - $ring_step}]
    set flat_right [expr {max([dict get $flat x2], $tail_x2 + $tail_shift) + $ring_step}]
    set flat_top [expr {[dict get $flat ga_top] + 0.16 + $ring_step}]
    set rdeg_bottom [expr {$rdeg_y + $rb}]
    # poly resistors keep 0.48 um from any diffusion, the ring's tap included
    set flat_bottom [expr {min([dict get $flat_tail bottom] - $ring_step, $rdeg_bottom - 0.5 - 0.6)}]
    draw::ptap_ring $flat_left $flat_bottom $flat_right $flat_top
    tie_dummy [dict get $flat left_dummy] [expr {$flat_left + 0.3}]
    tie_dummy [dict get $flat right_dummy] [expr {$flat_right - 0.3}]

    # tail sources to the ring on both sides
    set tail_source_y [dict get $flat_tail source_y]
    set left_sources [concat [dict get $flat_tail sources_0] [dict get $flat_tail sources_1]]
    draw::hwire m2 $tail_source_y [expr {$flat_left + 0.3}] [lindex [span $left_sources] 1] 0.4
    draw::via1 [expr {$flat_left + 0.3}] $tail_source_y
    draw::hwire m2 $tail_source_y [lindex [span [dict get $flat_tail sources_2]] 0] [expr {$flat_right - 0.3}] 0.4
    draw::via1 [expr {$flat_right - 0.3}] $tail_source_y

    # INPUT TRUNKS
    # INN rises between the two B units rather than beside INP, so that its
    # gate tracks run beside INP's over those units only.
    set inp_x [expr {[dict get $flat x1] - 1.0}]
    gate_tracks $flat a $inp_x
    gate_tracks $flat b $inn_x

    # LINE OF PAIRS
    # boost, dummy and cross-coupled rows, rings sharing sides
    set blocks [dict create]
    set x [expr {$flat_right + $ring_margin}]
    set line_top $flat_top
    set line_bottom [expr {[dict get $flat ga_bot] - 0.16 - $ring_step}]
    # Ring a row that starts at x, tie its end dummies to the ring and note the ring's sides.
    proc ring_row {row x bottom top} {
        global ring_step
        set left [expr {$x - $ring_step}]
        set right [expr {[dict get $row x2] + $ring_step}]
        draw::ptap_ring $left $bottom $right $top
        tie_dummy [dict get $row left_dummy] [expr {$left + 0.3}]
        tie_dummy [dict get $row right_dummy] [expr {$right - 0.3}]
        dict set row left $left
        dict set row right $right
        return $row
    }

    foreach {tag pa pb} {boost XM2P XM2N dummy XM4P XM4N} {
        set row [ring_row [pair_row $tag $pa $pb $x 0] $x $line_bottom $line_top]
        dict set blocks $tag $row
        set x [expr {[dict get $row right] + $ring_margin}]
    }
    # a low ring, so that the loads above sit low
    set cross [cross_row cross XM3P XM3N $x]
    set cross_top [expr {[dict get $cross high] + $ring_step}]
    set cross [ring_row $cross $x $line_bottom $cross_top]
    set cross_right [dict get $cross right]

    # gate jumpers: GBN's between the B units, the others at the row's left end
    set jumpers [dict create]
    foreach {tag xb} [list boost [middle_x [dict get $blocks boost]] dummy {}] {
        set row [dict get $blocks $tag]
        set xa [expr {[dict get $row x1] - 0.3}]
        if {$xb eq ""} {
            set xb $xa
        }
        gate_tracks $row a $xa
        gate_tracks $row b $xb
        dict set jumpers $tag [list $xa $xb]
    }

    # SHUNT
    # XMSH sits at the end of the line in its own n-well, between the two output
    # tracks, which land on its stripes directly: even stripes on OUTP below,
    # odd stripes on OUTN above. Its gate tracks carry VSH out to the right.
    lassign [finger_size XMSH sky130_fd_pr__pfet_01v8] ws ls nfs
    check_reach XMSH $ws $shunt_cover
    set shunt_unit [draw::device sky130_fd_pr__pfet_01v8 w $ws l $ls nf $nfs guard 0 full_metal 1 \
        viadrn +$shunt_cover viasrc -$shunt_cover]
    set nring_left [expr {$cross_right + 0.8}]
    set shunt_x1 [expr {$nring_left + $ring_step}]
    set shunt_row [place_row [list $shunt_unit] $shunt_x1 0.0 shunt]
    set shunt_x2 [row_right $shunt_row]
    set shunt_con [lindex $shunt_row 0 3]
    lassign [via_stripes $shunt_con -$out_offset $out_offset] shunt_outp shunt_outn
    lassign [pad_extremes [list $shunt_con]] low high
    set vsh_top [expr {$high + 0.45}]
    set vsh_bot [expr {$low - 0.45}]
    strap_pads [dict get $shunt_con above] $vsh_top
    strap_pads [dict get $shunt_con below] $vsh_bot
    # The loads will sit centred over the shunt, and the VSH jumper stands
    # clear of the load drop that lands right of the row.
    set rl [res_array {XRLP1 XRLN1 XRLP2 XRLN2} 1]
    lassign [dict get $rl extent] a b c d
    set rl_x [expr {($shunt_x1 + $shunt_x2) / 2.0 - ($a + $c) / 2.0}]
    set last_drop [lindex [res_heads $rl $rl_x 0] end-1 0]
    set vsh_x [expr {max($shunt_x2 + 0.3, $last_drop + 0.9)}]
    set nring_right [expr {$vsh_x + 0.3 + $ring_step}]
    set nring_top [expr {$vsh_top + 0.16 + 0.3 + 0.6}]
    set nring_bottom [expr {$vsh_bot - 0.16 - 0.3 - 0.6}]
    set pin_right [expr {$nring_right + 1.5}]
    draw::hwire m2 $vsh_top [expr {$shunt_x1 + 0.2}] $pin_right 0.32
    draw::hwire m2 $vsh_bot [expr {$shunt_x1 + 0.2}] [expr {$vsh_x + 0.2}] 0.32
    draw::vwire m3 $vsh_x [expr {$vsh_bot - 0.2}] [expr {$vsh_top + 0.2}] 0.4
    draw::via2 $vsh_x $vsh_top
    draw::via2 $vsh_x $vsh_bot
    draw::ntap_ring $nring_left $nring_bottom $nring_right $nring_top

    # TAIL ROWS
    # Boost, dummy and cross-coupled tails in one ring below the line. A tail
    # that does not lie under its pair's sources reaches them through an L
    # whose run is on metal4, because it crosses the metal3 bias pins.
    set tails_top $line_bottom
    set tx [expr {$flat_right + $ring_margin}]
    set tail_rows [dict create]
    set tail_bias_y [expr {$tails_top - $ring_step - 0.2}]
    foreach {tag tail diode} {boost XMTB XMDB dummy XMTD XMDD cross XMTX XMDX} {
        lassign [finger_size $tail] w l nf
        set probe [draw::mos_contacts [nfet $w $l $nf topc 1 botc 0] 0 0]
        lassign [pad_extremes [list $probe]] low high
        set y [expr {$tail_bias_y - 0.45 - $high}]
        set result [tail_row $tag $tail $diode $tx $y]
        dict set tail_rows $tag $result
        set tx [expr {[dict get $result x2] + 1.0}]
    }
    set tails_right [expr {max($tx - 1.0 + $ring_step, $cross_right)}]
    set tails_bottom 1e9
    dict for {tag result} $tail_rows {
        set tails_bottom [expr {min($tails_bottom, [dict get $result bottom])}]
    }
    set tails_bottom [expr {$tails_bottom - $ring_step}]
    draw::ptap_ring [expr {$flat_right - 0.6}] $tails_bottom $tails_right $tails_top

    # Metal3 that crosses the tail ring, starting with the bias pins, which
    # are drawn last but known now.
    set taken {}
    dict for {tag result} $tail_rows {
        lappend taken [lindex [dict get $result bias_span] 0]
    }
    set link_y 0.8
    dict for {tag result} $tail_rows {
        set drains [dict get $result drains_1]
        lassign [span $drains] lo hi
        set drain_y [dict get $result drain_y]
        draw::hwire m2 $drain_y $lo $hi 0.4
        set source_y [dict get $result source_y]
        set sources [concat [dict get $result sources_0] [dict get $result sources_1]]
        lassign [span $sources] slo shi
        draw::hwire m2 $source_y [expr {$slo - 0.2}] [expr {$shi + 0.2}] 0.4
        if {$tag eq "cross"} {
            set pair_sources [dict get $cross sources]
        } else {
            set row [dict get $blocks $tag]
            set pair_sources [concat [dict get $row sources_a] [dict get $row sources_b]]
        }
        lassign [span $pair_sources] plo phi
        set a [expr {max($lo, $plo)}]
        set b [expr {min($hi, $phi)}]
        set avoid $taken
        if {[dict exists $jumpers $tag]} {
            lappend avoid {*}[dict get $jumpers $tag]
        }
        if {$b - $a >= 1.0 || ($b >= $a && [clear_of [expr {($a + $b) / 2.0}] $avoid 0.9])} {
            jogs $a $b $drain_y 0.0 $avoid
        } else {
            # Each link has its own metal4 height, because the runs of two
            # links can overlap when the tails are much longer than their pairs.
            if {$phi < $lo} {
                set xt [clear_x $lo $hi $taken]
                set xp [clear_x $phi $plo [concat $avoid [list $xt]]]
            } else {
                set xt [clear_x $hi $lo $taken]
                set xp [clear_x $plo $phi [concat $avoid [list $xt]]]
            }
            set yl [expr {$drain_y + $link_y}]
            set link_y [expr {$link_y + 0.8}]
            lappend taken $xp $xt
            draw::vwire m3 $xp $yl 0.0 0.4
            draw::via2 $xp 0.0
            draw::hwire m4 $yl [expr {min($xp, $xt) - 0.2}] [expr {max($xp, $xt) + 0.2}] 0.4
            draw::via3 $xp $yl
            draw::via3 $xt $yl
            draw::vwire m3 $xt $drain_y $yl 0.4
            draw::via2 $xt $drain_y
        }
    }
    # tail sources reach the ring's bottom side through metal2 straps
    dict for {tag result} $tail_rows {
        set source_y [dict get $result source_y]
        set sources [concat [dict get $result sources_0] [dict get $result sources_1]]
        foreach x [list [lindex [span $sources] 0] [lindex [span $sources] 1]] {
            draw::vwire m2 $x [expr {$tails_bottom + 0.3}] $source_y 0.32
            draw::via1 $x [expr {$tails_bottom + 0.3}]
        }
    }

    # BIAS PINS
    # metal3 drops to the bottom edge
    set cell_bottom [expr {min($tails_bottom, $flat_bottom) - 1.0}]
    set bias_pins [dict create]
    foreach {tag net} {boost IBB dummy IBD cross IBX} {
        set result [dict get $tail_rows $tag]
        set x [lindex [dict get $result bias_span] 0]
        draw::vwire m3 $x $cell_bottom [dict get $result bias_y] 0.4
        draw::via2 $x [dict get $result bias_y]
        dict set bias_pins $net $x
    }
    set x [lindex [dict get $flat_tail bias_span] 0]
    draw::vwire m3 $x $cell_bottom [dict get $flat_tail bias_y] 0.4
    draw::via2 $x [dict get $flat_tail bias_y]
    dict set bias_pins IBF $x

    # LOAD RESISTORS
    # Interdigitated as dummy N P P N dummy over the shunt, which leaves two
    # places where the heads of opposite outputs face each other. Each bottom
    # head drops on metal3 straight to its output track.
    lassign [dict get $rl extent] a b c d
    set rl_y [expr {max($cross_top, $nring_top + 0.2) + 0.8 - $b}]
    set columns [place_res_array $rl RL $rl_x $rl_y 1]
    set load_drops [dict create OUTP {} OUTN {}]
    foreach column [lrange $columns 1 end-1] net {OUTN OUTP OUTP OUTN} {
        lassign $column x low high
        set yv [head_center $low]
        set target [expr {$net eq "OUTN" ? $out_offset : -$out_offset}]
        draw::via12 $x $yv
        draw::vwire m3 $x $target $yv 0.4
        draw::via2 $x $target
        dict lappend load_drops $net $x
    }

    # VDD bar, rail and strap down to the n-tap ring
    set top_low [lindex $columns 0 2 1]
    set top_high [lindex $columns 0 2 2]
    set rail_y [expr {$top_high + 1.2}]
    set rail_left [lindex $columns 0 2 3]
    set strap_x [expr {$rl_x + $c + 0.6}]
    set rail_right [expr {$strap_x + 0.2}]
    draw::rect m1 $rail_left $top_low [lindex $columns end 2 4] $rail_y
    draw::rect m1 $rail_left [expr {$rail_y - 0.6}] $rail_right $rail_y
    draw::vwire m1 $strap_x [expr {$nring_top - 0.5}] $rail_y 0.4
    draw::hwire m1 [expr {$nring_top - 0.3}] [expr {$nring_right - 0.3}] [expr {$strap_x + 0.2}] 0.4

    # OUTPUT TRACKS
    set outn_xs [concat [dict get $flat drains_a] [dict get $blocks boost drains_a] \
        [dict get $blocks dummy drains_a] $shunt_outn [dict get $load_drops OUTN]]
    set outp_xs [concat [dict get $flat drains_b] [dict get $blocks boost drains_b] \
        [dict get $blocks dummy drains_b] $shunt_outp [dict get $load_drops OUTP]]
    set out_ends [dict create]
    foreach net {OUTN OUTP} xs [list $outn_xs $outp_xs] y [list $out_offset -$out_offset] {
        lassign [span $xs] lo hi
        draw::hwire m2 $y [expr {$lo - 0.2}] [expr {$hi + 0.2}] $out_width
        dict set out_ends $net [expr {$hi + 0.2}]
    }

    # BOOST-GATE BIAS RESISTORS
    # dummy RBP RBN dummy over the boost row, top heads on VCM
    set rb [res_array {XRBP XRBN} 1]
    lassign [dict get $rb extent] a b c d
    set boost [dict get $blocks boost]
    set rb_x [expr {[dict get $boost x1] + 0.3 - $a}]
    set rb_y [expr {$line_top + 0.8 - $b}]
    set rcolumns [place_res_array $rb RB $rb_x $rb_y 1]
    set gate_drops [dict create]
    foreach column [lrange $rcolumns 1 end-1] net {GBP GBN} key {ga_top gb_top} {
        lassign $column x low high
        set yv [head_center $low]
        draw::via12 $x $yv
        draw::vwire m3 $x [dict get $boost $key] $yv 0.4
        draw::via2 $x [dict get $boost $key]
        dict set gate_drops $net [list $x $yv]
    }
    set rtop_low [lindex $rcolumns 0 2 1]
    set rtop_high [lindex $rcolumns 0 2 2]
    set vcm_y [expr {($rtop_low + $rtop_high) / 2.0}]
    draw::rect m1 [lindex $rcolumns 0 2 3] $rtop_low [lindex $rcolumns end 2 4] $rtop_high
    # VCM to the dummy row's jumper
    set vcm_x [lindex [dict get $jumpers dummy] 0]
    set vcm_start [lindex $rcolumns end 0]
    draw::via12 $vcm_start $vcm_y
    draw::hwire m3 $vcm_y [expr {$vcm_start - 0.25}] [expr {$vcm_x + 0.2}] 0.4
    draw::vwire m3 $vcm_x [dict get $blocks dummy ga_top] $vcm_y 0.4

    # COUPLING CAPACITORS
    # Side by side above the rest, split between the two input trunks so that
    # each trunk rises straight into its bottom plate. The top plates reach the
    # resistor heads on metal4 from opposite sides.
    set cbp [cap_device XCBP]
    set cbn [cap_device XCBN]
    lassign [dict get $cbp extent] a b c d
    set cap_base [expr {max($rail_y, [lindex $rcolumns 0 2 2]) + 2.5}]
    set cap_y [expr {$cap_base - $b}]
    set cbn_x [expr {$inn_x - 1.0 - $a}]
    set cbp_x [expr {$cbn_x + $a - 1.5 - $c}]
    if {$inp_x < $cbp_x + $a + 1.0} {
        error "the INP trunk misses the bottom plate of CBP"
    }
    draw::place $cbp CBP $cbp_x $cap_y
    draw::place $cbn CBN $cbn_x $cap_y

    set trunk_low [expr {[dict get $flat ga_bot] - 0.2}]
    draw::vwire m3 $inp_x $trunk_low [expr {$cap_y + $b + 0.5}] 0.5
    draw::vwire m3 $inn_x [dict get $flat gb_top] [expr {$cap_y + $b + 0.5}] 0.5

    set run_y [expr {$cap_base - 0.8}]
    foreach info [list $cbp $cbn] x [list $cbp_x $cbn_x] net {GBP GBN} {
        lassign [draw::bounds [dict get $info mimcapcontact]] e f g h
        lassign [dict get $gate_drops $net] dx dy
        set plate_y [expr {$cap_y + $f + 0.5}]
        if {$net eq "GBP"} {
            set px [expr {$x + $g - 0.5}]
            set gbp_run [expr {max($px, $dx) + 0.25}]
        } else {
            set px [expr {min($dx + 1.0, $x + $g - 0.5)}]
            if {min($px, $dx) - 0.25 < $gbp_run + 0.3} {
                error "the GBN run on metal4 meets the GBP run"
            }
        }
        draw::vwire m4 $px $run_y $plate_y 0.5
        draw::hwire m4 $run_y [expr {min($px, $dx) - 0.25}] [expr {max($px, $dx) + 0.25}] 0.5
        draw::vwire m4 $dx $dy $run_y 0.4
        draw::via3 $dx $dy
    }

    # PORTS
    # every port and both boost gates labelled in the top cell
    draw::port VDD m1 $rail_left [expr {$rail_y - 0.3}] $rail_right $rail_y 1 inout power
    draw::port VSS m1 [expr {$flat_left + 0.6}] [expr {$flat_bottom + 0.15}] [expr {$flat_right - 0.6}] \
        [expr {$flat_bottom + 0.45}] 2 inout ground
    set index 3
    foreach {net x} [list INP $inp_x INN $inn_x] {
        draw::port $net m3 [expr {$x - 0.25}] [expr {$cap_base - 1.0}] [expr {$x + 0.25}] [expr {$cap_base - 0.5}] \
            $index input signal
        incr index
    }
    foreach {net y} [list OUTP -$out_offset OUTN $out_offset] {
        set x [dict get $out_ends $net]
        draw::port $net m2 [expr {$x - 0.5}] [expr {$y - 0.2}] $x [expr {$y + 0.2}] \
            $index output signal
        incr index
    }
    draw::port VCM m3 [expr {$vcm_x - 0.2}] [expr {$vcm_y - 0.2}] [expr {$vcm_x + 0.2}] [expr {$vcm_y + 0.2}] \
        $index input signal
    incr index
    draw::port VSH m2 [expr {$pin_right - 0.6}] [expr {$vsh_top - 0.16}] $pin_right [expr {$vsh_top + 0.16}] \
        $index input signal
    incr index
    foreach net {IBF IBB IBD IBX} {
        set x [dict get $bias_pins $net]
        draw::port $net m3 [expr {$x - 0.2}] $cell_bottom [expr {$x + 0.2}] [expr {$cell_bottom + 0.6}] \
            $index input signal
        incr index
    }
    foreach net {GBP GBN} {
        lassign [dict get $gate_drops $net] x y
        draw::label $net m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    # OUTPUT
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
