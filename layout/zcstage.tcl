# Run from the project root with Magic on the kit's sky130A technology:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/zcstage.tcl
# Sizes and connections are read from the schematic netlist, so the two cannot drift apart.

set netlist build/xschem/zcstage.spice
set outdir build/layout
file mkdir $outdir
# cells are made afresh, a stale .mag would be loaded and drawn over
file delete {*}[glob -nocomplain $outdir/*.mag]
snap internal

# netlist
proc read_devices {path} {
    set f [open $path]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text { } text
    set devices [dict create]
    foreach line [split $text \n] {
        if {![string match X* $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set nodes {}
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string match sky130_fd_pr__* $word]} {set model $word; break}
            lappend nodes $word
        }
        set w 0; set l 0; set nf 1
        regexp { W=([0-9.]+)} $line -> w
        regexp { L=([0-9.]+)} $line -> l
        regexp { nf=([0-9]+)} $line -> nf
        dict set devices [string range [lindex $words 0] 1 end] \
            [dict create model $model nodes $nodes w $w l $l nf $nf]
    }
    return $devices
}
set devices [read_devices $netlist]
cd $outdir

proc g {v} {return [format %.3f [expr {round($v * 200) / 200.0}]]}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1, $x2)}]]um [g [expr {min($y1, $y2)}]]um [g [expr {max($x1, $x2)}]]um [g [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]}

proc via1 {x y} {
    square metal1 $x $y 0.16
    square metal2 $x $y 0.16
    square via1 $x $y 0.13
}

proc mcon {x y} {
    square metal1 $x $y 0.16
    square viali $x $y 0.085
}

# bounding box of one layer inside a region, in um
proc extent {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    select clear
    select area $layer
    set b [select bbox]
    select clear
    return [lmap v $b {expr {$v * 0.005}}]
}

# device measurement, drawn once in a scratch cell
set measured [dict create]
proc params {model w l} {
    set base [string range $model 14 end]
    if {$base eq "res_high_po"} {set base res_high_po_0p35}
    set p [sky130::sky130_fd_pr__${base}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf 1
    return [list sky130::sky130_fd_pr__${base}_draw $p]
}

proc draw {model w l x y} {
    global measured
    set cell [dict get $measured "$model $w $l" cell]
    getcell $cell child 0 0 parent [g $x]um [g $y]um
}

proc measure {model w l} {
    global measured
    set key "$model $w $l"
    if {[dict exists $measured $key]} {return [dict get $measured $key]}
    set cell [string map {. p} "[string range $model 14 end]_w${w}_l${l}"]
    load $cell
    box 0 0 0 0
    lassign [params $model $w $l] command p
    $command $p
    save $cell
    set fixed [property FIXED_BBOX]
    set bx [expr {[lindex $fixed 2] * 0.005}]
    set by [expr {[lindex $fixed 3] * 0.005}]
    set m [dict create bx $bx by $by]
    if {[string match *fet* $model]} {
        lassign [extent metal1 0.001 -0.005 [expr {$bx - 0.2}] 0.005] x1 - x2 -
        dict set m pad [expr {($x1 + $x2) / 2.0}]
        lassign [extent metal1 -0.005 [expr {$w / 2.0 + 0.01}] 0.005 [expr {$by - 0.1}]] - y1 - y2
        dict set m gate [expr {($y1 + $y2) / 2.0}]
    } elseif {[string match *res* $model]} {
        lassign [extent metal1 -0.005 0.01 0.005 [expr {$by - 0.1}]] - y1 - y2
        dict set m term [expr {($y1 + $y2) / 2.0}]
        dict set m reach [expr {($y2 - $y1) / 2.0 + 0.5}]
    } else {
        dict set m capm [extent mimcap -20 -20 20 20]
        dict set m plate [extent metal3 -20 -20 20 20]
        set right [lindex [dict get $m capm] 2]
        dict set m strip [extent metal4 [expr {$right + 0.1}] -20 20 20]
    }
    dict set m cell $cell
    dict set measured $key $m
    return $m
}

# row placement: every slot records its pins as {net x y layer}; slots hang from y = 0,
# so that the stubs of short devices are as short as those of the tall ones
proc start_cell {name} {
    global pins cursor rowtop
    load $name
    set pins {}
    set cursor 0.0
    set rowtop 0.0
}

proc pin {net x y {layer metal2}} {
    global pins
    lappend pins [list $net $x $y $layer]
}

proc top {y} {
    global rowtop
    if {$y > $rowtop} {set rowtop $y}
}

proc mos {model w l d gate s b} {
    global cursor
    set m [measure $model $w $l]
    set bx [dict get $m bx]
    set by [dict get $m by]
    set half [expr {$bx + 0.76}]
    set x [expr {$cursor + $half}]
    set y [expr {-$by - 0.4}]
    load_edit
    draw $model $w $l $x $y
    set pad [dict get $m pad]
    foreach {side net} [list -1 $d 1 $s] {
        set stub [expr {$x + $side * ($bx + 0.5)}]
        rect metal1 [expr {$x + $side * $pad}] [expr {$y - 0.13}] $stub [expr {$y + 0.13}]
        via1 $stub $y
        pin $net $stub $y
    }
    # the unused lower gate contact is widened to the minimum metal1 area
    set low [expr {$y - [dict get $m gate]}]
    rect metal1 [expr {$x - 0.145}] [expr {$low - 0.215}] [expr {$x + 0.145}] [expr {$low + 0.115}]
    set gy [expr {$y + [dict get $m gate] + 0.09}]
    via1 $x $gy
    pin $gate $x $gy
    set bulk [expr {$x + $bx - 0.25}]
    mcon $bulk [expr {$y + $by}]
    via1 $bulk [expr {$y + $by}]
    pin $b $bulk [expr {$y + $by}]
    if {[string match *pfet* $model]} {
        rect nwell $cursor [expr {$y - $by - 0.265}] [expr {$cursor + 2 * $half}] [expr {$y + $by + 0.265}]
    }
    top [expr {$y + $by + 0.4}]
    set cursor [expr {$cursor + 2 * $half}]
}

# a mim capacitor reached on metal4: top plate and the bottom-plate strip
proc mim {w l plate bottom} {
    global cursor
    set m [measure sky130_fd_pr__cap_mim_m3_1 $w $l]
    lassign [dict get $m plate] px1 py1 px2 py2
    set x [expr {$cursor + 0.6 - $px1}]
    set y [expr {-$py2 - 0.4}]
    load_edit
    draw sky130_fd_pr__cap_mim_m3_1 $w $l $x $y
    lassign [dict get $m capm] cx1 - cx2 -
    lassign [dict get $m strip] sx1 - sx2 -
    pin $plate [expr {$x + ($cx1 + $cx2) / 2.0}] $y metal4
    pin $bottom [expr {$x + ($sx1 + $sx2) / 2.0}] $y metal4
    top [expr {$y + $py2 + 0.4}]
    set cursor [expr {$cursor + 1.2 + $px2 - $px1}]
}

proc load_edit {} {
    global editcell
    load $editcell
}

# one mos per finger, so that fingers can be interleaved
proc device {name {finger 0}} {
    global devices
    set dev [dict get $devices $name]
    set model [dict get $dev model]
    set nodes [dict get $dev nodes]
    if {[string match *cap_mim* $model]} {
        mim [dict get $dev w] [dict get $dev l] {*}$nodes
        return
    }
    lappend ::here $name
    set w [expr {[dict get $dev w] / [dict get $dev nf]}]
    mos $model $w [dict get $dev l] {*}$nodes
}

proc fingers {name} {
    global devices
    for {set i 0} {$i < [dict get $devices $name nf]} {incr i} {device $name $i}
}

# two matched resistors, each four series segments, interleaved ABABABAB
proc resistor_pair {first second} {
    global devices cursor
    set a [dict get $devices $first]
    set b [dict get $devices $second]
    lappend ::here $first $second
    set l [expr {[dict get $a l] / 4.0}]
    set m [measure sky130_fd_pr__res_high_po [dict get $a w] $l]
    set bx [dict get $m bx]
    set by [dict get $m by]
    set term [dict get $m term]
    set reach [dict get $m reach]
    set pitch [expr {2 * $bx}]
    set x0 [expr {$cursor + 0.8 + $bx}]
    set y [expr {-$by - 0.4}]
    load_edit
    for {set i 0} {$i < 8} {incr i} {
        draw sky130_fd_pr__res_high_po [dict get $a w] $l [expr {$x0 + $i * $pitch}] $y
    }
    set upper [expr {$y + $term}]
    set lower [expr {$y - $term}]
    set x [lmap i {0 1 2 3 4 5 6 7} {expr {$x0 + $i * $pitch}}]
    # first resistor on metal1 detours, second on metal2 at the pads
    foreach {i j level} {0 2 lower 4 6 lower 2 4 upper} {
        set pad [set $level]
        set away [expr {$level eq "upper" ? $pad + $reach : $pad - $reach}]
        rect metal1 [expr {[lindex $x $i] - 0.16}] [expr {min($pad, $away) - 0.16}] \
            [expr {[lindex $x $i] + 0.16}] [expr {max($pad, $away) + 0.16}]
        rect metal1 [expr {[lindex $x $j] - 0.16}] [expr {min($pad, $away) - 0.16}] \
            [expr {[lindex $x $j] + 0.16}] [expr {max($pad, $away) + 0.16}]
        rect metal1 [lindex $x $i] [expr {$away - 0.16}] [lindex $x $j] [expr {$away + 0.16}]
    }
    foreach {i j level} {1 3 lower 5 7 lower 3 5 upper} {
        set pad [set $level]
        via1 [lindex $x $i] $pad
        via1 [lindex $x $j] $pad
        rect metal2 [lindex $x $i] [expr {$pad - 0.16}] [lindex $x $j] [expr {$pad + 0.16}]
    }
    lassign [dict get $a nodes] plus minus body
    foreach i {0 6} net [list $plus $minus] {
        via1 [lindex $x $i] $upper
        pin $net [lindex $x $i] $upper
    }
    lassign [dict get $b nodes] plus minus body
    foreach i {1 7} net [list $plus $minus] {
        via1 [lindex $x $i] $upper
        pin $net [lindex $x $i] $upper
    }
    set bulk [expr {$x0 + $bx}]
    mcon $bulk [expr {$y + $by}]
    via1 $bulk [expr {$y + $by}]
    pin $body $bulk [expr {$y + $by}]
    top [expr {$y + $by + 0.4}]
    set cursor [expr {$cursor + 1.6 + 8 * $pitch}]
}

# channel: one metal3 track for each net, stubs reach it through via2 (metal2) or via3 (metal4);
# the first tracks are given in order, nets listed together share a track, and "-" leaves a track
# empty; the other nets are packed above them, each on the lowest track where it fits. Pins at
# "up" belong to the row above the channel and rise to its top on metal4
proc channel {first} {
    global pins rowtop ctop
    set spans [dict create]
    foreach p $pins {
        lassign $p net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x - 0.19)}] [expr {max($x2, $x + 0.19)}]]
        } else {
            dict set spans $net [list [expr {$x - 0.19}] [expr {$x + 0.81}]]
        }
    }
    set occupied [dict create]
    set tracks [dict create]
    set index 0
    foreach group $first {
        foreach net $group {
            if {$net eq "-" || ![dict exists $spans $net]} continue
            if {![fits $occupied $index [dict get $spans $net]]} {error "nets sharing a track overlap: $group"}
            dict lappend occupied $index [dict get $spans $net]
            dict set tracks $net $index
        }
        incr index
    }
    foreach {net span} [lsort -stride 2 -index {1 0} -real $spans] {
        if {[dict exists $tracks $net]} continue
        for {set t $index} {![fits $occupied $t $span]} {incr t} {}
        dict lappend occupied $t $span
        dict set tracks $net $t
    }
    set base [expr {$rowtop + 1.0}]
    set count [expr {max($index, [tcl::mathfunc::max -1 {*}[dict values $tracks]] + 1)}]
    set ctop [expr {$base + 0.7 * $count + 0.3}]
    dict for {net t} $tracks {
        set ty [expr {$base + 0.7 * $t}]
        dict set tracks $net $ty
        lassign [dict get $spans $net] x1 x2
        rect metal3 $x1 [expr {$ty - 0.17}] $x2 [expr {$ty + 0.17}]
    }
    foreach p $pins {
        lassign $p net x y layer
        set ty [dict get $tracks $net]
        if {$y eq "up"} {
            set y $ctop
            set layer metal4
        }
        if {$layer eq "metal2"} {
            rect metal2 [expr {$x - 0.1}] [expr {min($y, $ty)}] [expr {$x + 0.1}] [expr {max($y, $ty)}]
            square metal2 $x $ty 0.185
            square metal3 $x $ty 0.17
            square via2 $x $ty 0.14
        } else {
            rect metal4 [expr {$x - 0.2}] [expr {min($y, $ty)}] [expr {$x + 0.2}] [expr {max($y, $ty)}]
            square metal4 $x $ty 0.2
            square metal3 $x $ty 0.19
            square via3 $x $ty 0.16
        }
    }
    return $tracks
}

proc fits {occupied t span} {
    lassign $span x1 x2
    if {![dict exists $occupied $t]} {return 1}
    foreach other [dict get $occupied $t] {
        if {$x1 < [lindex $other 1] + 0.5 && [lindex $other 0] < $x2 + 0.5} {return 0}
    }
    return 1
}

# metal2 down to metal4 at the channel top, where a pin of the row above lands
proc landing {x y} {
    square metal2 $x $y 0.185
    square via2 $x $y 0.14
    square metal3 $x $y 0.25
    square via3 $x $y 0.16
    square metal4 $x $y 0.2
}

# common-centroid capacitors: ABBA over BAAB inside a ring of dummies, all on one unit; the array
# stands on the channel at x0, so it is called once for its pins before the channel is drawn, and
# once with the channel top as bottom to draw it and drop its pins there
proc capacitor_array {x0 {bottom ""}} {
    global devices
    set w [dict get $devices C1A w]
    set m [measure sky130_fd_pr__cap_mim_m3_1 $w $w]
    lassign [dict get $m plate] px1 py1 px2 py2
    lassign [dict get $m capm] cx1 cy1 cx2 cy2
    lassign [dict get $m strip] sx1 - sx2 -
    # rows further apart than columns: a bottom-plate tab must clear the next row's capm by 1.34 um
    set pitch 12.0
    set rowpitch 12.6
    set ax [expr {$x0 + 3.0}]
    set ay [expr {$bottom eq "" ? 0 : $bottom + 3.0}]
    set cx [lmap c {0 1 2 3 4 5} {expr {$ax - $px1 + $c * $pitch}}]
    set cy [lmap r {0 1 2 3} {expr {$ay - $py1 + $r * $rowpitch}}]
    set plate [expr {($cx1 + $cx2) / 2.0}]
    set tab [expr {$sx1 - 0.9}]
    set gap01 [expr {[lindex $cy 0] + $rowpitch / 2.0}]
    set gap12 [expr {$gap01 + $rowpitch}]
    set gap23 [expr {$gap12 + $rowpitch}]
    set left [expr {$ax - 1.0}]
    set right [expr {[lindex $cx 5] + $px2 + 3.0}]
    set exit [expr {[lindex $cx 5] + $px2 + 1.2}]

    # bottom plates drop at the left, X past the dummy column on the right; a C2B drop at the right
    # would run beside X and add to C2 alone
    set tie [expr {([lindex $cx 0] + [lindex $cx 1]) / 2.0}]
    set drops [list C1B $left C2B [expr {$left + 1.0}] VSS $tie]
    if {$bottom eq ""} {
        foreach {net x} $drops {pin $net $x up}
        pin X $exit up
        return [list $left [expr {$right + 0.5}]]
    }

    load_edit
    set units {2 {C1A C2A C2B C1B} 1 {C2C C1C C1D C2D}}
    for {set r 0} {$r < 4} {incr r} {
        for {set c 0} {$c < 6} {incr c} {
            set x [lindex $cx $c]
            set y [lindex $cy $r]
            draw sky130_fd_pr__cap_mim_m3_1 $w $w $x $y
            if {[dict exists $units $r] && $c >= 1 && $c <= 4} {
                set name [lindex [dict get $units $r] [expr {$c - 1}]]
                set net [lindex [dict get $devices $name nodes] 1]
                # top plate to the X bus between the real rows, bottom plate away from it
                set toward [expr {$r == 1 ? 1 : -1}]
                rect metal4 [expr {$x + $plate - 0.8}] $y [expr {$x + $plate + 0.8}] $gap12
                set bus [expr {$r == 1 ? $gap01 : $gap23}]
                set lane [expr {$net eq "C1B" ? 0.6 : -0.6}]
                set lane [expr {$bus + $toward * $lane}]
                rect metal3 [expr {$x + $tab - 0.3}] $y [expr {$x + $tab + 0.3}] [expr {$lane - $toward * 0.3}]
                rect metal2 [expr {$x + $tab - 0.3}] [expr {$lane - 0.2}] [expr {$x + $tab + 0.3}] [expr {$lane + 0.2}]
                square via2 [expr {$x + $tab}] $lane 0.14
                dict set lanes $net $r $lane
            } else {
                # dummy: top plate joined to its bottom-plate strip
                rect metal4 [expr {$x + $cx2 - 0.4}] [expr {$y - 0.5}] [expr {$x + $sx2}] [expr {$y + 0.5}]
            }
        }
    }

    # bottom-plate buses: C1B joined at the left, C2B at the right; the lower C2B lane also
    # reaches the left, below the end of the C1B join
    set c1 [dict get $lanes C1B]
    set c2 [dict get $lanes C2B]
    foreach r {1 2} {
        rect metal2 [expr {$left - 0.2}] [expr {[dict get $c1 $r] - 0.2}] [expr {[lindex $cx 4] + $tab + 0.3}] [expr {[dict get $c1 $r] + 0.2}]
        set from [expr {$r == 1 ? $left + 0.8 : [lindex $cx 1] + $tab - 0.3}]
        rect metal2 $from [expr {[dict get $c2 $r] - 0.2}] [expr {$right + 0.2}] [expr {[dict get $c2 $r] + 0.2}]
    }
    rect metal2 [expr {$left - 0.2}] [dict get $c1 1] [expr {$left + 0.2}] [dict get $c1 2]
    rect metal2 [expr {$right - 0.2}] [dict get $c2 1] [expr {$right + 0.2}] [dict get $c2 2]
    dict set lanes VSS 1 [lindex $cy 0]
    square metal2 $tie [lindex $cy 0] 0.2
    square via2 $tie [lindex $cy 0] 0.14
    foreach {net x} $drops {
        set lane [dict get $lanes $net 1]
        rect metal2 [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $lane
        landing $x $bottom
    }

    # X bus on metal4 between the real rows, out past the dummy column and down
    rect metal4 [expr {[lindex $cx 1] + $plate - 0.8}] [expr {$gap12 - 0.5}] [expr {$exit + 0.2}] [expr {$gap12 + 0.5}]
    rect metal4 [expr {$exit - 0.2}] $bottom [expr {$exit + 0.2}] $gap12

    # dummy ring on metal3, tied to VSS at its lower left
    foreach r {0 3} {
        rect metal3 [lindex $cx 0] [expr {[lindex $cy $r] - 0.5}] [lindex $cx 5] [expr {[lindex $cy $r] + 0.5}]
    }
    foreach c {0 5} {
        rect metal3 [expr {[lindex $cx $c] - 0.5}] [lindex $cy 0] [expr {[lindex $cx $c] + 0.5}] [lindex $cy 3]
    }
}

# nets that leave the cell being drawn: ports, and nets of devices drawn elsewhere
proc leaves {net} {
    global users here ports
    if {$net in $ports} {return 1}
    foreach name [dict get $users $net] {
        if {$name ni $here} {return 1}
    }
    return 0
}

# a block: one row under its own channel; nets that leave it rise on metal4 to its top edge,
# at its east end or, if listed in west ("*" for all), at its west end
proc block {name body first {west {}}} {
    global editcell pins cursor here ctop
    set editcell $name
    start_cell $name
    set here {}
    uplevel #0 $body
    set east [expr {$cursor + 0.5}]
    set edge -0.5
    set exits [dict create]
    foreach p $pins {
        set net [lindex $p 0]
        if {[dict exists $exits $net] || ![leaves $net]} continue
        if {$west eq "*" || $net in $west} {
            set edge [expr {$edge - 0.9}]
            set x $edge
        } else {
            set x $east
            set east [expr {$east + 0.9}]
        }
        dict set exits $net $x
    }
    dict for {net x} $exits {pin $net $x up}
    channel $first
    set height [expr {$ctop + 1.0}]
    dict for {net x} $exits {rect metal4 [expr {$x - 0.2}] $ctop [expr {$x + 0.2}] $height}
    save $name
    return [list $exits $height [expr {$edge - 0.5}] $east $here]
}

# a block turned upside down on the channel at x, its exits land on the channel top
proc stand {name info x} {
    global upper east here
    lassign $info exits height west right members
    set x [expr {$x - $west}]
    dict for {net ex} $exits {pin $net [expr {$x + $ex}] up}
    lappend upper [list stand_draw $name $x $height]
    lappend here {*}$members
    set east [expr {max($east, $x + $right)}]
    return [expr {$x + $right}]
}

proc stand_draw {name x height} {
    global ctop
    load_edit
    getcell $name v child 0 0 parent [g $x]um [g [expr {$ctop + $height}]]um
}

# gate booster, drawn once from the SAMPLE copy with its nets renamed
# the gate drive sits at the right, next to the exits, to keep the boosted node small
set booster_devices {MNINV%D1 MPINV%D1 MPINV%D2 MNINV%D2 MNNOR%B0 MPNOR%B0 MPNOR%B1 MNNOR%B1
    MBOT CB MCHG MPASS MPOFF MPG MIN MPROT MOFF}
proc booster_ports {role} {
    global devices
    set enable [lindex [dict get $devices MPG$role nodes] 1]
    set enable_n [lindex [dict get $devices MOFF$role nodes] 1]
    set source [lindex [dict get $devices MIN$role nodes] 2]
    return [list EN $enable EN_N $enable_n SRC $source GATE ${role}_GATE VDD VDD VSS VSS]
}

proc booster_members {role} {
    global booster_devices
    lmap name $booster_devices {
        expr {[string first % $name] >= 0 ? [string map [list % $role] $name] : "$name$role"}
    }
}

proc booster_cell {} {
    global devices booster_devices editcell pins cursor rowtop
    set ports [booster_ports SAMPLE]
    set rename [dict create]
    dict for {port net} $ports {dict set rename $net $port}
    set saved $devices
    foreach name $booster_devices full [booster_members SAMPLE] {
        set dev [dict get $saved $full]
        set nodes [lmap n [dict get $dev nodes] {
            expr {[dict exists $rename $n] ? [dict get $rename $n] : [string map {SAMPLE_ {}} $n]}
        }]
        dict set devices $name [dict replace $dev nodes $nodes]
    }
    set editcell zcstage_booster
    start_cell zcstage_booster
    foreach name $booster_devices {device $name}
    set nets {}
    foreach p $pins {
        if {[lindex $p 0] ni $nets} {lappend nets [lindex $p 0]}
    }
    # exit stubs end above the channel, where the level above picks them up
    set height [expr {$rowtop + 1.5 + 0.7 * [llength $nets]}]
    set exits [dict create]
    set x [expr {$cursor + 0.5}]
    foreach port {EN EN_N SRC GATE VDD VSS} {
        dict set exits $port $x
        pin $port $x $height
        set x [expr {$x + 0.6}]
    }
    # boosted nodes on the lowest tracks, their wiring divides the boost
    channel {GATE TOP BOT PG VSS VDD}
    save zcstage_booster
    set devices $saved
    return [list $exits $height [expr {$x + 0.5}]]
}

# a booster and the switches that it drives; mirrored, it stands right of its switches,
# so that the boosted gate leaves it on the side where they are
proc booster {role switches {mirrored 0}} {
    global cursor editcell here booster
    lassign $booster exits height width
    if {$mirrored} {foreach name $switches {fingers $name}}
    set x [expr {$cursor + 0.5}]
    load $editcell
    if {$mirrored} {
        getcell zcstage_booster h child 0 0 parent [g [expr {$x + $width}]]um [g [expr {-$height}]]um
    } else {
        getcell zcstage_booster child 0 0 parent [g $x]um [g [expr {-$height}]]um
    }
    dict for {port net} [booster_ports $role] {
        set ex [dict get $exits $port]
        pin $net [expr {$mirrored ? $x + $width - $ex : $x + $ex}] 0
    }
    lappend here {*}[booster_members $role]
    top 0
    set cursor [expr {$x + $width}]
    if {!$mirrored} {foreach name $switches {fingers $name}}
}

set ports {IN LOOP OUT VCM VREFP VREFN SAMPE SAMP AMP PRESET RAMP LOOPEN HI LO FRC FHI FLO
    VBP VBPC VBN VDD VSS}
set users [dict create]
dict for {name dev} $devices {
    foreach net [lsort -unique [dict get $dev nodes]] {dict lappend users $net $name}
}
set booster [booster_cell]

# detector: top-plate switch, input pair, two resistor-loaded gain stages, mirror stage and
# output latch in one short row; its high-impedance nodes take the lowest tracks with an empty
# track on each side, because their wiring sets the detector delay, and the two sides of a gain
# stage lie two tracks apart, because coupling between them counts twice
set latch {MOS1 MOS2 MOSRST MNINVFIRE1 MPINVFIRE1 MNNANDFIRESET0 MPNANDFIRESET0 MNNANDFIRESET1
    MPNANDFIRESET1 MNNANDFIRERST0 MNNANDFIRERST1 MPNANDFIRERST0 MPNANDFIRERST1}
set detector [block zcstage_detector {
    fingers MTOPN
    fingers MTOPP
    fingers MPATAIL
    # input pair interdigitated ABBA
    device MPA1 0
    device MPA2 0
    device MPA2 1
    device MPA1 1
    resistor_pair RPA1 RPA2
    device MPB1
    device MPB2
    fingers MPBTAIL
    resistor_pair RPB1 RPB2
    # mirror stage with its loads and clamp beside it, the tail ahead of it, because the
    # mirror nodes and the latch input move slowest
    foreach name {MPCTAIL MPCLOAD1 MPC1 MPC2 MPCLOAD2 MPCLAMP} {fingers $name}
    foreach name $latch {fingers $name}
} {{PRE_N1 MIR_O} - {PRE_M1 DET_Q} - {PRE_N2 MIR_D} - {PRE_M2 DET_N} - FIRE - VSS X VDD} {X}]

# stage: switches and boosters in a row under the channel; standing on the channel, the capacitor
# array over the bottom-plate switches, then the detector and the logic
set ramp {MCASOUT MCOTN MCOTP MCOUP MNNORON0 MPNORON0 MPNORON1 MNNORON1 MNINVON1 MPINVON1 MRAMP
    MCASDUMP MCDTN MCDTP MCDUP MNINVON2 MPINVON2 MNINVON3 MPINVON3}
set drawn [concat [lindex $detector 4] $ramp {C1A C1B C1C C1D C2A C2B C2C C2D MS1 MS2 MLOOP MFB MDACZ
    MDACP MDACN MPRESET MCOMP}]
foreach role {SAMPLE LOOP FEEDBACK DACMID} {lappend drawn {*}[booster_members $role]}
set logic [block zcstage_logic {
    foreach name [dict keys $devices] {
        if {$name ni $drawn} {fingers $name}
    }
} {} *]

set editcell zcstage
start_cell zcstage
set here {}
set upper {}
set east 0.0
booster LOOP MLOOP
booster SAMPLE {MS2 MS1}
# the array's west edge over MS2, so that the bottom plates drop onto their sampling switches
set array_x [expr {$cursor - 7.0}]
foreach name {MDACN MDACP} {fingers $name}
booster DACMID MDACZ 1
booster FEEDBACK MFB 1
foreach name {MPRESET MCOMP} {fingers $name}
foreach name $ramp {fingers $name}
lassign [capacitor_array $array_x] - array_east
lappend upper "capacitor_array $array_x \$ctop"
set detector_east [stand zcstage_detector $detector [expr {$array_east + 1.0}]]
stand zcstage_logic $logic [expr {$detector_east + 1.0}]

# bottom plates, boosted gates, input, output, X and the ramp's stop path on the lowest tracks,
# each with an empty track beside it, because their wiring loads the ramp or delays its stop
set tracks [channel {{LOOP_GATE SAMPLE_GATE DACMID_GATE FEEDBACK_GATE RAMP_S} - {C1B CAS_OUT} -
    {C2B OUT CAS_DUMP} - {IN X ON} - ON_N - FIRE - VSS VDD}]
foreach command $upper {uplevel #0 $command}

# ports labelled on their tracks
set index 0
foreach port $ports {
    set p [lsearch -index 0 -inline $pins $port]
    set ty [dict get $tracks $port]
    box [g [expr {[lindex $p 1] - 0.15}]]um [g [expr {$ty - 0.15}]]um [g [expr {[lindex $p 1] + 0.15}]]um [g [expr {$ty + 0.15}]]um
    label $port n metal3
    port make [incr index]
}

select top cell
gds write zcstage.gds
puts "zcstage: [dict size $devices] instances, [llength $pins] terminals, [dict size $tracks] tracks"
quit -noprompt
