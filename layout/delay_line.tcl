set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "build/layout"}]

# GEOMETRY HELPERS

proc um {value} {
    return "[format %.3f $value]um"
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}

proc via2 {x y} {
    box values [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

proc via3 {x y} {
    box values [um [expr {$x - 0.16}]] [um [expr {$y - 0.16}]] [um [expr {$x + 0.16}]] [um [expr {$y + 0.16}]]
    sky130::via3_draw
}

# Port on the top cell's own paint, drawn over the child's wire
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    port_label $name $layer $x1 $y1 $x2 $y2
}

# Contact pitch of the kit's generator. A multi-finger gate at L = 0.15 is
# stretched to 0.19 instead of the kit's 0.185, which keeps every edge on the
# 5 nm grid.
proc finger_pitch {l nf} {
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $half < 0.095} {set half 0.095}
    return [expr {2.0 * $half + 0.29}]
}

# DEVICE CELLS

# One cell for each device, drawn by the kit's generator with no guard ring
# and its gate contacts on one side only. Poly, li and metal1 bars tie the
# gate contacts together, because at L = 0.15 neighbouring contacts are
# closer than the poly and li spacing.
proc device_cell {name type w l nf side} {
    set pitch [finger_pitch $l $nf]
    set contact [expr {[string match *pfet* $type] ? 0.325 : 0.275}]
    set params [dict merge [sky130::${type}_defaults] [dict create \
        w $w l $l nf $nf guard 0 min_allc 0 min_effl 0.19 \
        gate_to_polycont $contact \
        topc [expr {$side eq "top"}] botc [expr {$side eq "bottom"}]]]
    load $name -quiet
    box values 0 0 0 0
    sky130::${type}_draw $params

    # The generator centres the bounding box, gate contacts included, so the
    # diffusion sits off the cell origin by half the contact overhang. The
    # PMOS gate contact is moved out from 0.32 to 0.325 to keep that offset on
    # the grid.
    set shift [expr {($contact + 0.035) / 2.0}]
    if {$side eq "top"} {
        set shift [expr {-$shift}]
        set gate [expr {$w / 2.0 + $contact}]
    } else {
        set gate [expr {-$w / 2.0 - $contact}]
    }
    set y [expr {$shift + $gate}]
    set pad [expr {$l > 0.33 ? $l / 2.0 : 0.165}]
    set x [expr {($nf - 1) * $pitch / 2.0 + $pad}]
    rect poly -$x [expr {$y - 0.165}] $x [expr {$y + 0.165}]
    rect li -$x [expr {$y - 0.085}] $x [expr {$y + 0.085}]
    rect m1 -$x [expr {$y - 0.115}] $x [expr {$y + 0.115}]
    return [list $pitch $gate $shift]
}

# Device with no gate contact, its diffusion centred on the origin. The gate
# is tied through a poly bus or a poly contact beside the device.
proc holder_cell {name type w} {
    set params [dict merge [sky130::${type}_defaults] [dict create \
        w $w l 0.15 nf 1 guard 0 min_allc 0 min_effl 0.19 topc 0 botc 0]]
    load $name -quiet
    box values 0 0 0 0
    sky130::${type}_draw $params
}

# Poly contact with an mcon, for a via1 on top
proc poly_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    paint pc
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    box values [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# Contact column k of a device centred at xc
proc contact_x {xc pitch nf k} {
    return [expr {$xc + ($k - $nf / 2.0) * $pitch}]
}

# Centre the diffusion of a device cell at (xc, yc)
proc place {name xc yc shift} {
    set yc [expr {$yc - $shift}]
    box values [um $xc] [um $yc] [um $xc] [um $yc]
    getcell $name child 0 0
}

# Tap column with its metal1 strip and a via to the supply strap
proc tap {diffusion contact x bottom top strap} {
    rect $diffusion [expr {$x - 0.205}] [expr {$bottom - 0.12}] [expr {$x + 0.205}] [expr {$top + 0.12}]
    rect $contact [expr {$x - 0.085}] $bottom [expr {$x + 0.085}] $top
    rect li [expr {$x - 0.085}] [expr {$bottom - 0.08}] [expr {$x + 0.085}] [expr {$top + 0.08}]
    box values [um [expr {$x - 0.085}]] [um $bottom] [um [expr {$x + 0.085}]] [um $top]
    sky130::mcon_draw vert
    rect m1 [expr {$x - 0.18}] [expr {min($bottom - 0.06, $strap - 0.13)}] [expr {$x + 0.18}] [expr {max($top + 0.06, $strap + 0.13)}]
    via1 $x $strap
}

# STAGE

# Every leg is a stack: enable device at the rail, input device at OUT. The
# outer contacts go to the rail on an enable device and to the stack node on
# an input device, so OUT gets the fewest drain contacts, as the schematic's
# ad and pd assume.
proc draw_dl_stage {} {
    # Legs 3 and 5 keep 4.0 and 8.0 um fingers although the rows would take
    # 8.0 and 10.67 um. With the wider fingers the model's width bins made
    # leg 5 stronger than legs 0 to 4 plus one unit, and the step from code
    # 31 to 32 reached 6.1% at ff_cold. Legs 0 to 3 are wider than binary,
    # as the schematic gives them.
    # leg  pmos_w  nmos_w  nf  pmos_gate  nmos_gate
    set legs {
        b  11.0   4.62  2  {EN1 ENB1}  VDD
        0   1.26  0.53  1  ENB0  EN0
        1   2.38  1.0   1  ENB1  EN1
        2   4.4   1.85  1  ENB2  EN2
        3   4.24  1.78  2  ENB3  EN3
        4   8.0   3.36  2  ENB4  EN4
        5   8.0   3.36  4  ENB5  EN5
    }
    set top_tracks {EN1 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5}
    set bottom_tracks {EN0 EN1 EN2 EN3 EN4 EN5}

    # ROWS
    set pmos_top 0.0                                  ;# enable PMOS diffusion tops
    set pmos_node [expr {$pmos_top - 11.5}]           ;# PMOS stack node bar
    set pin_bottom [expr {$pmos_node - 11.5}]         ;# input PMOS diffusion bottoms
    set in_bar [expr {$pin_bottom - 1.0}]
    set nin_top [expr {$pin_bottom - 2.2}]            ;# input NMOS diffusion tops
    set nmos_node [expr {$nin_top - 5.12}]
    set nen_bottom [expr {$nmos_node - 5.12}]         ;# enable NMOS diffusion bottoms
    set vdd_y [expr {$pmos_top - 0.5}]
    set pout_y [expr {$pin_bottom + 0.5}]
    set nout_y [expr {$nin_top - 0.21}]
    set vss_y [expr {$nen_bottom + 0.21}]

    # DEVICES AND LOCAL WIRING
    load dl_stage -quiet
    set start 3.4
    set x $start
    set gate_stubs {}
    set in_stubs {}
    set hold_drains {}
    foreach {leg pw nw nf pgate ngate} $legs {
        set pe_pitch [finger_pitch 0.4 $nf]
        set pi_pitch [finger_pitch 0.15 $nf]
        set pe_width [expr {$nf * $pe_pitch + 0.29}]
        set enables [llength $pgate]
        set column [expr {$enables * $pe_width + ($enables - 1) * 0.6}]
        set xc [expr {$x + $column / 2.0}]

        set pe [device_cell dl_pe_$leg sky130_fd_pr__pfet_01v8 $pw 0.4 $nf top]
        set pi [device_cell dl_pi_$leg sky130_fd_pr__pfet_01v8 $pw 0.15 $nf bottom]
        set ni [device_cell dl_ni_$leg sky130_fd_pr__nfet_01v8 $nw 0.15 $nf top]
        set ne [device_cell dl_ne_$leg sky130_fd_pr__nfet_01v8 $nw 0.4 $nf bottom]
        load dl_stage -quiet

        # enable PMOS, one or two in parallel
        set node_left $xc
        set node_right $xc
        for {set i 0} {$i < $enables} {incr i} {
            set ex [expr {$x + $pe_width / 2.0 + $i * ($pe_width + 0.6)}]
            place dl_pe_$leg $ex [expr {$pmos_top - $pw / 2.0}] [lindex $pe 2]
            for {set k 0} {$k <= $nf} {incr k} {
                set cx [contact_x $ex $pe_pitch $nf $k]
                if {$k % 2 == 0} {
                    via1 $cx $vdd_y
                } else {
                    rect m1 [expr {$cx - 0.115}] [expr {$pmos_node - 0.15}] [expr {$cx + 0.115}] [expr {$pmos_top - $pw}]
                    set node_left [expr {min($node_left, $cx)}]
                    set node_right [expr {max($node_right, $cx)}]
                }
            }
            lappend gate_stubs $ex [expr {$pmos_top - $pw / 2.0 + [lindex $pe 1]}] [lindex $pgate $i] top
        }

        # input PMOS
        place dl_pi_$leg $xc [expr {$pin_bottom + $pw / 2.0}] [lindex $pi 2]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [contact_x $xc $pi_pitch $nf $k]
            if {$k % 2 == 0} {
                rect m1 [expr {$cx - 0.115}] [expr {$pin_bottom + $pw}] [expr {$cx + 0.115}] [expr {$pmos_node + 0.15}]
                set node_left [expr {min($node_left, $cx)}]
                set node_right [expr {max($node_right, $cx)}]
            } else {
                via1 $cx $pout_y
            }
        }
        rect m1 [expr {$node_left - 0.115}] [expr {$pmos_node - 0.15}] [expr {$node_right + 0.115}] [expr {$pmos_node + 0.15}]
        lappend in_stubs $xc [expr {$pin_bottom + $pw / 2.0 + [lindex $pi 1]}]

        # input NMOS
        place dl_ni_$leg $xc [expr {$nin_top - $nw / 2.0}] [lindex $ni 2]
        set node_left $xc
        set node_right $xc
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [contact_x $xc $pi_pitch $nf $k]
            if {$k % 2 == 0} {
                rect m1 [expr {$cx - 0.115}] [expr {$nmos_node - 0.15}] [expr {$cx + 0.115}] [expr {$nin_top - $nw}]
                set node_left [expr {min($node_left, $cx)}]
                set node_right [expr {max($node_right, $cx)}]
            } else {
                via1 $cx $nout_y
            }
        }
        lappend in_stubs $xc [expr {$nin_top - $nw / 2.0 + [lindex $ni 1]}]

        # enable NMOS
        place dl_ne_$leg $xc [expr {$nen_bottom + $nw / 2.0}] [lindex $ne 2]
        for {set k 0} {$k <= $nf} {incr k} {
            set cx [contact_x $xc $pe_pitch $nf $k]
            if {$k % 2 == 0} {
                via1 $cx $vss_y
            } else {
                rect m1 [expr {$cx - 0.115}] [expr {$nen_bottom + $nw}] [expr {$cx + 0.115}] [expr {$nmos_node + 0.15}]
                set node_left [expr {min($node_left, $cx)}]
                set node_right [expr {max($node_right, $cx)}]
            }
        }
        rect m1 [expr {$node_left - 0.115}] [expr {$nmos_node - 0.15}] [expr {$node_right + 0.115}] [expr {$nmos_node + 0.15}]
        set ne_gate [expr {$nen_bottom + $nw / 2.0 + [lindex $ne 1]}]
        if {$ngate eq "VDD"} {
            rect m1 1.32 [expr {$ne_gate - 0.115}] $xc [expr {$ne_gate + 0.115}]
        } else {
            lappend gate_stubs $xc $ne_gate $ngate bottom
        }
        if {$leg ne "b"} {
            lappend hold_drains $leg [contact_x $xc $pe_pitch $nf 1]
        }

        set x [expr {$x + $column + 1.0}]
    }
    set right [expr {$x - 1.0}]
    set tap_x [expr {$right + 1.8}]

    # HOLDERS
    # Each holder sits on its leg's first enable node strap, and the PMOS side
    # mirrors the NMOS side about its node bar. The cut-off devices stand
    # right of leg 5 and take their rail from the tap column.
    holder_cell dl_hold_p sky130_fd_pr__pfet_01v8 0.42
    holder_cell dl_hold_n sky130_fd_pr__nfet_01v8 0.42
    holder_cell dl_cut_p sky130_fd_pr__pfet_01v8 0.84
    holder_cell dl_cut_n sky130_fd_pr__nfet_01v8 0.84
    load dl_stage -quiet
    set hold_pitch [finger_pitch 0.15 1]
    set cut_gate [expr {$tap_x - 0.67 - $hold_pitch / 2.0}]
    set cut_drain [expr {$cut_gate - $hold_pitch / 2.0}]
    set cut_source [expr {$cut_gate + $hold_pitch / 2.0}]
    set pick_x [expr {([dict get $hold_drains 1] + [dict get $hold_drains 2]) / 2.0}]
    foreach {side node dir split} [list p $pmos_node 1 0 n $nmos_node -1 1] {
        set row [expr {$node + $dir * 0.63}]         ;# holders and their shared source
        set bus [expr {$node + $dir * 1.18}]         ;# holder gates, poly
        set split_y [expr {$node + $dir * 2.28}]     ;# the one holder with its own cut-off
        set cut_y [expr {$node - $dir * 0.32}]       ;# ACTB or ACT

        # holders
        set first {}
        foreach {leg drain} $hold_drains {
            set gate [expr {$drain - $hold_pitch / 2.0}]
            set source [expr {$drain - $hold_pitch}]
            place dl_hold_$side $gate $row 0
            rect poly [expr {$gate - 0.075}] [expr {min($row, $bus)}] [expr {$gate + 0.075}] [expr {max($row, $bus)}]
            if {$leg == $split} {
                rect m1 [expr {$source - 0.115}] [expr {min($row, $split_y)}] [expr {$source + 0.115}] [expr {max($row, $split_y)}]
                via1 $source $split_y
                set split_source $source
            } else {
                via1 $source $row
                if {$first eq ""} {set first $source}
            }
        }
        set gates [lmap {leg drain} $hold_drains {expr {$drain - $hold_pitch / 2.0}}]
        rect poly [expr {[lindex $gates 0] - 0.075}] [expr {$bus - 0.165}] [expr {[lindex $gates end] + 0.075}] [expr {$bus + 0.165}]
        poly_contact $pick_x $bus
        via1 $pick_x $bus
        rect m2 [expr {$pick_x - 0.2}] [expr {$bus - 0.2}] [expr {$pick_x + 0.2}] [expr {$bus + 0.2}]

        # cut-off devices
        place dl_cut_$side $cut_gate $row 0
        place dl_hold_$side $cut_gate $split_y 0
        rect poly [expr {$cut_gate - 0.075}] [expr {min($cut_y, $split_y)}] [expr {$cut_gate + 0.075}] [expr {max($cut_y, $split_y)}]
        poly_contact $cut_gate $cut_y
        via1 $cut_gate $cut_y
        foreach {y half} [list $row 0.42 $split_y 0.21] {
            via1 $cut_drain $y
            rect m1 [expr {$cut_source - 0.115}] [expr {$y - $half}] [expr {$tap_x + 0.18}] [expr {$y + $half}]
        }

        # rails
        rect m2 [expr {$first - 0.13}] [expr {$row - 0.15}] [expr {$cut_drain + 0.13}] [expr {$row + 0.15}]
        rect m2 [expr {$split_source - 0.13}] [expr {$split_y - 0.15}] [expr {$cut_drain + 0.13}] [expr {$split_y + 0.15}]
        dict set holder_y $side $bus
        dict set holder_y $side-cut $cut_y
    }

    # CODE BUS
    set width [expr {$right + 2.6}]
    foreach name $top_tracks {
        dict set track_y $name top [expr {$pmos_top + 1.2 + 0.7 * [lsearch $top_tracks $name]}]
    }
    foreach name $bottom_tracks {
        dict set track_y $name bottom [expr {$nen_bottom - 1.2 - 0.7 * [lsearch $bottom_tracks $name]}]
    }
    dict for {name sides} $track_y {
        dict for {side y} $sides {
            rect m2 0 [expr {$y - 0.18}] $width [expr {$y + 0.18}]
        }
    }
    foreach {sx sy name side} $gate_stubs {
        set ty [dict get $track_y $name $side]
        rect m1 [expr {$sx - 0.18}] [expr {min($sy, $ty)}] [expr {$sx + 0.18}] [expr {max($sy, $ty)}]
        via1 $sx $ty
    }

    # ACT AND ACTB
    foreach {name side} {ACTB p-cut ACT n-cut} {
        set y [dict get $holder_y $side]
        rect m2 0 [expr {$y - 0.18}] $width [expr {$y + 0.18}]
    }

    # EN1 appears in both bands and is joined at the left edge
    set en1_top [dict get $track_y EN1 top]
    set en1_bottom [dict get $track_y EN1 bottom]
    rect m1 0.3 $en1_bottom 0.66 $en1_top
    via1 0.48 $en1_top
    via1 0.48 $en1_bottom

    # INPUT
    rect m1 $start [expr {$in_bar - 0.2}] $right [expr {$in_bar + 0.2}]
    foreach {sx sy} $in_stubs {
        rect m1 [expr {$sx - 0.15}] [expr {min($sy, $in_bar)}] [expr {$sx + 0.15}] [expr {max($sy, $in_bar)}]
    }

    # OUTPUT
    set out_x [expr {$right + 0.8}]
    rect m2 $start [expr {$pout_y - 0.4}] [expr {$out_x + 0.2}] [expr {$pout_y + 0.4}]
    rect m2 $start [expr {$nout_y - 0.18}] [expr {$out_x + 0.2}] [expr {$nout_y + 0.18}]
    rect m2 [expr {$out_x - 0.2}] [expr {$nout_y - 0.18}] [expr {$out_x + 0.2}] [expr {$pout_y + 0.4}]

    # SUPPLY STRAPS
    rect m2 0 [expr {$vdd_y - 0.4}] $width [expr {$vdd_y + 0.4}]
    rect m2 0 [expr {$vss_y - 0.3}] $width [expr {$vss_y + 0.18}]

    # TAPS
    # Both rows are tapped at both ends to keep every diffusion within the
    # 15 um latch-up distance of a tap. The well runs edge to edge so that
    # abutted stages share one well.
    rect nwell 0 [expr {$pin_bottom - 0.6}] $width [expr {$pmos_top + 0.6}]
    foreach x [list 1.5 $tap_x] {
        tap nsd nsc $x [expr {$pin_bottom + 0.1}] [expr {$pmos_top - 0.1}] $vdd_y
    }
    foreach x [list 2.6 $tap_x] {
        tap psd psc $x [expr {$nen_bottom + 0.1}] [expr {$nin_top - 0.1}] $vss_y
    }
    rect m1 1.32 [expr {$nen_bottom - 0.275 - 0.115}] 1.68 $vdd_y

    # PORTS
    dict for {name sides} $track_y {
        set side [lindex [dict keys $sides] 0]
        set y [dict get $sides $side]
        port_label $name m2 0.9 [expr {$y - 0.18}] 1.2 [expr {$y + 0.18}]
    }
    foreach {name side} {ACTB p-cut ACT n-cut} {
        set y [dict get $holder_y $side]
        port_label $name m2 0.9 [expr {$y - 0.18}] 1.2 [expr {$y + 0.18}]
    }
    foreach {name side} {HP p HN n} {
        set y [dict get $holder_y $side]
        port_label $name m2 [expr {$pick_x - 0.2}] [expr {$y - 0.2}] [expr {$pick_x + 0.2}] [expr {$y + 0.2}]
    }
    port_label IN m1 $start [expr {$in_bar - 0.2}] [expr {$start + 0.4}] [expr {$in_bar + 0.2}]
    port_label OUT m2 [expr {$out_x - 0.2}] [expr {$nout_y + 1.0}] [expr {$out_x + 0.2}] [expr {$nout_y + 1.4}]
    port_label VDD m2 0.9 [expr {$vdd_y - 0.4}] 1.2 [expr {$vdd_y + 0.4}]
    port_label VSS m2 0.9 [expr {$vss_y - 0.3}] 1.2 [expr {$vss_y + 0.18}]

    return [dict create width $width start $start in_y $in_bar out_x $out_x \
        out_y $nout_y pout_y $pout_y nin_top $nin_top tracks $track_y vdd_y $vdd_y vss_y $vss_y \
        bottom [expr {[dict get $track_y EN5 bottom] - 0.18}] \
        hold_x $pick_x hp_y [dict get $holder_y p] hn_y [dict get $holder_y n] \
        act_y [dict get $holder_y n-cut] actb_y [dict get $holder_y p-cut]]
}

# CHAIN

# A dummy stage on the left, so S1 to S16 all have a stage on both sides.
# S17 and S18 follow T16 and drive the loop's return (RET), so T16 carries a
# stage input and a tap wire like every other tap, and the long return hangs
# on S18 instead. The row starts at x = 0 and S0 is placed to its left one
# level up. The stage's tracks, straps and well run edge to edge, so abutted
# copies share them and no bus is drawn here.
proc draw_dl_chain {stage} {
    foreach key {width start in_y out_x out_y pout_y nin_top tracks vdd_y vss_y bottom
            hold_x hp_y hn_y act_y actb_y} {
        set $key [dict get $stage $key]
    }
    set names [list D0]
    for {set k 1} {$k <= 18} {incr k} {lappend names S$k}

    load dl_chain -quiet
    set k 0
    foreach name $names {
        set x [expr {$k * $width}]
        box values [um $x] 0 [um $x] 0
        getcell dl_stage child 0 0
        identify $name
        incr k
    }

    # STAGE TO STAGE
    # OUT leaves on metal2 at the height of the input bar and drops onto the
    # next stage's bar just inside its left edge.
    set in_via [expr {$start + 0.5}]
    for {set k 1} {$k < 18} {incr k} {
        set x [expr {$k * $width}]
        set next [expr {$x + $width}]
        rect m2 [expr {$x + $out_x - 0.2}] [expr {$in_y - 0.15}] [expr {$next + $in_via}] [expr {$in_y + 0.15}]
        via1 [expr {$next + $in_via}] $in_y
    }

    # DUMMY INPUT
    # The substrate tap column at x = 2.6 is already on VSS, so it is carried
    # up in metal1 to the input bar.
    foreach k {0} {
        set x [expr {$k * $width}]
        rect m1 [expr {$x + 2.42}] [expr {$nin_top - 0.2}] [expr {$x + 2.78}] [expr {$in_y + 0.2}]
        rect m1 [expr {$x + 2.42}] [expr {$in_y - 0.2}] [expr {$x + $start + 0.4}] [expr {$in_y + 0.2}]
    }

    # T0
    # S1's input is carried on metal3 over the first dummy to the row's left
    # edge, where S0 drives it.
    set x $width
    set t0_x [expr {$x + 0.8}]
    via1 [expr {$x + $in_via}] $in_y
    rect m2 [expr {$t0_x - 0.14}] [expr {$in_y - 0.15}] [expr {$x + $in_via}] [expr {$in_y + 0.15}]
    via2 $t0_x $in_y
    rect m3 0 [expr {$in_y - 0.2}] [expr {$t0_x + 0.2}] [expr {$in_y + 0.2}]

    # TAPS
    # Every tap drops on metal3 from the corner of its stage's OUT wire to the
    # bottom edge, so all sixteen wires have the same length and pitch.
    for {set k 1} {$k <= 16} {incr k} {
        set tx [expr {$k * $width + $out_x}]
        via2 $tx $out_y
        rect m3 [expr {$tx - 0.2}] $bottom [expr {$tx + 0.2}] [expr {$out_y + 0.2}]
    }

    # HOLDER GATES
    # Tap k feeds the holders two stages on, on metal4 that changes track
    # halfway, so every tap from T0 over the dummy to T16 has the same wire.
    # S1's holders take P, which comes in on track b from the left edge, and
    # the dummy ties HP to VDD and HN to VSS.
    set track_a [expr {$pout_y + 1.5}]
    set track_b [expr {$pout_y + 2.5}]
    set jog [expr {($hold_x + $out_x) / 2.0}]
    for {set k 0} {$k <= 16} {incr k} {
        set rise [expr {$k * $width + $out_x}]
        set cross [expr {($k + 1) * $width + $jog}]
        set drop [expr {($k + 2) * $width + $hold_x}]
        rect m3 [expr {$rise - 0.2}] [expr {$out_y - 0.2}] [expr {$rise + 0.2}] [expr {$track_a + 0.2}]
        via3 $rise $track_a
        rect m4 [expr {$rise - 0.2}] [expr {$track_a - 0.2}] [expr {$cross + 0.2}] [expr {$track_a + 0.2}]
        rect m4 [expr {$cross - 0.2}] [expr {$track_a - 0.2}] [expr {$cross + 0.2}] [expr {$track_b + 0.2}]
        rect m4 [expr {$cross - 0.2}] [expr {$track_b - 0.2}] [expr {$drop + 0.2}] [expr {$track_b + 0.2}]
        via3 $drop $track_b
        rect m3 [expr {$drop - 0.2}] [expr {$hn_y - 0.2}] [expr {$drop + 0.2}] [expr {$hp_y + 0.2}]
        via2 $drop $hp_y
        via2 $drop $hn_y
    }
    set drop [expr {$width + $hold_x}]
    rect m4 0 [expr {$track_b - 0.2}] [expr {$drop + 0.2}] [expr {$track_b + 0.2}]
    via3 $drop $track_b
    rect m3 [expr {$drop - 0.2}] [expr {$hn_y - 0.2}] [expr {$drop + 0.2}] [expr {$hp_y + 0.2}]
    via2 $drop $hp_y
    via2 $drop $hn_y
    foreach k {0} {
        set x [expr {$k * $width + $hold_x}]
        foreach {from to} [list $hp_y $vdd_y $hn_y $vss_y] {
            via2 $x $from
            via2 $x $to
            rect m3 [expr {$x - 0.2}] [expr {min($from, $to) - 0.2}] [expr {$x + 0.2}] [expr {max($from, $to) + 0.2}]
        }
    }

    # PORTS
    port_label T0 m3 0 [expr {$in_y - 0.2}] 0.4 [expr {$in_y + 0.2}]
    port_label P m4 0 [expr {$track_b - 0.2}] 0.4 [expr {$track_b + 0.2}]
    for {set k 1} {$k <= 16} {incr k} {
        set tx [expr {$k * $width + $out_x}]
        port_label T$k m3 [expr {$tx - 0.2}] $bottom [expr {$tx + 0.2}] [expr {$bottom + 0.4}]
    }
    set ret_x [expr {18 * $width + $out_x}]
    pin RET m2 [expr {$ret_x - 0.2}] [expr {$out_y + 1.0}] [expr {$ret_x + 0.2}] [expr {$out_y + 1.4}]
    foreach name {EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5} {
        set sides [dict get $tracks $name]
        set y [dict get $sides [lindex [dict keys $sides] 0]]
        port_label $name m2 0.9 [expr {$y - 0.18}] 1.2 [expr {$y + 0.18}]
    }
    port_label ACT m2 0.9 [expr {$act_y - 0.18}] 1.2 [expr {$act_y + 0.18}]
    port_label ACTB m2 0.9 [expr {$actb_y - 0.18}] 1.2 [expr {$actb_y + 0.18}]
    port_label VDD m2 0.9 [expr {$vdd_y - 0.4}] 1.2 [expr {$vdd_y + 0.4}]
    port_label VSS m2 0.9 [expr {$vss_y - 0.3}] 1.2 [expr {$vss_y + 0.18}]

    return [dict create pitch $width tap_length [expr {$out_y - $bottom}] ret_x $ret_x \
        hold_y $track_b]
}

# S0

# One tri-state bank of S0, drawn like the legs of dl_stage. The order
# argument names the NMOS device placed next to OUT. The PRF bank has its
# input devices there and the loop bank its enable devices, which keeps the
# idle loop bank's NMOS stack nodes off T0. The loop bank's enable gates then
# leave through the gap left of each leg, past the input device at VSS.
proc draw_mux_bank {legs x rows order input} {
    dict with rows {}
    if {$order eq "input"} {
        lassign {ni 0.15 ne 0.4} upper upper_l lower lower_l
    } else {
        lassign {ne 0.15 ni 0.15} upper upper_l lower lower_l
    }
    set gate_stubs {}
    set in_stubs {}
    foreach {leg pw pnf nw nnf pgate ngate} $legs {
        set pe_pitch [finger_pitch 0.4 $pnf]
        set pi_pitch [finger_pitch 0.15 $pnf]
        set upper_pitch [finger_pitch $upper_l $nnf]
        set lower_pitch [finger_pitch $lower_l $nnf]
        set column [expr {max($pnf * $pe_pitch, $nnf * [finger_pitch 0.4 $nnf]) + 0.29}]
        set xc [expr {$x + $column / 2.0}]

        set pe [device_cell mux_pe_$leg sky130_fd_pr__pfet_01v8 $pw 0.4 $pnf top]
        set pi [device_cell mux_pi_$leg sky130_fd_pr__pfet_01v8 $pw 0.15 $pnf bottom]
        set nu [device_cell mux_${upper}_$leg sky130_fd_pr__nfet_01v8 $nw $upper_l $nnf top]
        set nl [device_cell mux_${lower}_$leg sky130_fd_pr__nfet_01v8 $nw $lower_l $nnf bottom]
        load dl_mux_stage -quiet

        # enable PMOS
        place mux_pe_$leg $xc [expr {$pmos_top - $pw / 2.0}] [lindex $pe 2]
        set node_left $xc
        set node_right $xc
        for {set k 0} {$k <= $pnf} {incr k} {
            set cx [contact_x $xc $pe_pitch $pnf $k]
            if {$k % 2 == 0} {
                via1 $cx $vdd_y
            } else {
                rect m1 [expr {$cx - 0.115}] [expr {$pmos_node - 0.15}] [expr {$cx + 0.115}] [expr {$pmos_top - $pw}]
                set node_left [expr {min($node_left, $cx)}]
                set node_right [expr {max($node_right, $cx)}]
            }
        }
        lappend gate_stubs $xc [expr {$pmos_top - $pw / 2.0 + [lindex $pe 1]}] $pgate

        # input PMOS
        place mux_pi_$leg $xc [expr {$pin_bottom + $pw / 2.0}] [lindex $pi 2]
        for {set k 0} {$k <= $pnf} {incr k} {
            set cx [contact_x $xc $pi_pitch $pnf $k]
            if {$k % 2 == 0} {
                rect m1 [expr {$cx - 0.115}] [expr {$pin_bottom + $pw}] [expr {$cx + 0.115}] [expr {$pmos_node + 0.15}]
                set node_left [expr {min($node_left, $cx)}]
                set node_right [expr {max($node_right, $cx)}]
            } else {
                via1 $cx $pout_y
            }
        }
        rect m1 [expr {$node_left - 0.115}] [expr {$pmos_node - 0.15}] [expr {$node_right + 0.115}] [expr {$pmos_node + 0.15}]
        lappend in_stubs $xc [expr {$pin_bottom + $pw / 2.0 + [lindex $pi 1]}]

        # NMOS at OUT
        place mux_${upper}_$leg $xc [expr {$nin_top - $nw / 2.0}] [lindex $nu 2]
        set node_left $xc
        set node_right $xc
        for {set k 0} {$k <= $nnf} {incr k} {
            set cx [contact_x $xc $upper_pitch $nnf $k]
            if {$k % 2 == 0} {
                rect m1 [expr {$cx - 0.115}] [expr {$nmos_node - 0.15}] [expr {$cx + 0.115}] [expr {$nin_top - $nw}]
                set node_left [expr {min($node_left, $cx)}]
                set node_right [expr {max($node_right, $cx)}]
            } else {
                via1 $cx $nout_y
            }
        }
        set upper_gate [expr {$nin_top - $nw / 2.0 + [lindex $nu 1]}]

        # NMOS at VSS
        place mux_${lower}_$leg $xc [expr {$nen_bottom + $nw / 2.0}] [lindex $nl 2]
        for {set k 0} {$k <= $nnf} {incr k} {
            set cx [contact_x $xc $lower_pitch $nnf $k]
            if {$k % 2 == 0} {
                via1 $cx $vss_y
            } else {
                rect m1 [expr {$cx - 0.115}] [expr {$nen_bottom + $nw}] [expr {$cx + 0.115}] [expr {$nmos_node + 0.15}]
                set node_left [expr {min($node_left, $cx)}]
                set node_right [expr {max($node_right, $cx)}]
            }
        }
        rect m1 [expr {$node_left - 0.115}] [expr {$nmos_node - 0.15}] [expr {$node_right + 0.115}] [expr {$nmos_node + 0.15}]
        set lower_gate [expr {$nen_bottom + $nw / 2.0 + [lindex $nl 1]}]

        # NMOS gates
        if {$order eq "input"} {
            lappend in_stubs $xc $upper_gate
            lappend gate_stubs $xc $lower_gate $ngate
        } else {
            set lane [expr {$x - 0.5}]
            rect m1 [expr {$lane - 0.18}] [expr {$upper_gate - 0.115}] $xc [expr {$upper_gate + 0.115}]
            lappend gate_stubs $lane [expr {$upper_gate + 0.115}] $ngate
            lappend gate_stubs $xc $lower_gate $input
        }

        set x [expr {$x + $column + 1.0}]
    }
    return [list [expr {$x - 1.0}] $gate_stubs $in_stubs]
}

# S0 keeps the rails, rows and well of dl_stage, so it can take the left end
# of the row. Its code tracks stop short of the right edge, because the first
# stage's EN tracks start at the same heights.
proc draw_dl_mux_stage {} {
    # PRF bank at 2.0 times the PMOS and 1.6 times the NMOS width of a stage,
    # with the base PMOS at 2.5 times.
    # The loop bank's fingers are dl_stage's. Widths that do not split into
    # fingers on the 10 nm grid are rounded per finger (PMOS p4 and p5, NMOS
    # pb and p4), at most 0.14% off the schematic.
    # leg  pmos_w  pmos_nf  nmos_w  nmos_nf  pmos_gate  nmos_gate
    set prf_legs {
        pb  11.0   5  3.70  4  BPB    BP
        p0   2.0   1  0.67  1  ENPB0  ENP0
        p1   4.0   1  1.34  1  ENPB1  ENP1
        p2   8.0   1  2.69  1  ENPB2  ENP2
        p3   8.0   2  2.69  2  ENPB3  ENP3
        p4  10.67  3  3.58  3  ENPB4  ENP4
        p5  10.67  6  4.30  5  ENPB5  ENP5
    }
    set loop_legs {
        lb  11.0   2  4.62  2  BLB    BL
        l0   1.0   1  0.42  1  ENLB0  ENL0
        l1   2.0   1  0.84  1  ENLB1  ENL1
        l2   4.0   1  1.68  1  ENLB2  ENL2
        l3   4.0   2  1.68  2  ENLB3  ENL3
        l4   8.0   2  3.36  2  ENLB4  ENL4
        l5   8.0   4  3.36  4  ENLB5  ENL5
    }
    set top_tracks {BPB ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5 BLB ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5}
    set bottom_tracks {T16 BP ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 BL ENL0 ENL1 ENL2 ENL3 ENL4 ENL5}

    # ROWS
    set pmos_top 0.0
    set pmos_node [expr {$pmos_top - 11.5}]
    set pin_bottom [expr {$pmos_node - 11.5}]
    set in_bar [expr {$pin_bottom - 1.0}]
    set nin_top [expr {$pin_bottom - 2.2}]
    set nmos_node [expr {$nin_top - 5.12}]
    set nen_bottom [expr {$nmos_node - 5.12}]
    set vdd_y [expr {$pmos_top - 0.5}]
    set pout_y [expr {$pin_bottom + 0.5}]
    set nout_y [expr {$nin_top - 0.21}]
    set vss_y [expr {$nen_bottom + 0.21}]
    set rows [dict create pmos_top $pmos_top pmos_node $pmos_node pin_bottom $pin_bottom \
        nin_top $nin_top nmos_node $nmos_node nen_bottom $nen_bottom \
        vdd_y $vdd_y pout_y $pout_y nout_y $nout_y vss_y $vss_y]

    # BANKS
    load dl_mux_stage -quiet
    set start 3.0
    lassign [draw_mux_bank $prf_legs $start $rows input P] prf_right prf_stubs prf_in
    set middle_tap [expr {$prf_right + 1.2}]
    set loop_start [expr {$middle_tap + 1.7}]
    lassign [draw_mux_bank $loop_legs $loop_start $rows enable T16] right loop_stubs loop_in
    set width [expr {$right + 3.6}]

    # CODE BUS
    foreach name $top_tracks {
        dict set track_y $name [expr {$pmos_top + 1.2 + 0.7 * [lsearch $top_tracks $name]}]
    }
    foreach name $bottom_tracks {
        dict set track_y $name [expr {$nen_bottom - 1.2 - 0.7 * [lsearch $bottom_tracks $name]}]
    }
    dict for {name y} $track_y {
        rect m2 0 [expr {$y - 0.18}] [expr {$width - 0.3}] [expr {$y + 0.18}]
    }
    foreach {sx sy name} [concat $prf_stubs $loop_stubs] {
        set ty [dict get $track_y $name]
        rect m1 [expr {$sx - 0.18}] [expr {min($sy, $ty)}] [expr {$sx + 0.18}] [expr {max($sy, $ty)}]
        via1 $sx $ty
    }

    # INPUTS
    set t16_x [expr {$right + 2.8}]
    rect m1 $start [expr {$in_bar - 0.2}] $prf_right [expr {$in_bar + 0.2}]
    rect m1 $loop_start [expr {$in_bar - 0.2}] [expr {$t16_x + 0.18}] [expr {$in_bar + 0.2}]
    foreach {sx sy} [concat $prf_in $loop_in] {
        rect m1 [expr {$sx - 0.15}] [expr {min($sy, $in_bar)}] [expr {$sx + 0.15}] [expr {max($sy, $in_bar)}]
    }
    set t16_y [dict get $track_y T16]
    rect m1 [expr {$t16_x - 0.18}] $t16_y [expr {$t16_x + 0.18}] [expr {$in_bar + 0.2}]
    via1 $t16_x $t16_y

    # OUTPUT
    set out_x [expr {$right + 0.8}]
    rect m2 $start [expr {$pout_y - 0.4}] [expr {$out_x + 0.2}] [expr {$pout_y + 0.4}]
    rect m2 $start [expr {$nout_y - 0.18}] [expr {$out_x + 0.2}] [expr {$nout_y + 0.18}]
    rect m2 [expr {$out_x - 0.2}] [expr {$nout_y - 0.18}] [expr {$out_x + 0.2}] [expr {$pout_y + 0.4}]

    # SUPPLY STRAPS
    rect m2 0 [expr {$vdd_y - 0.4}] $width [expr {$vdd_y + 0.4}]
    rect m2 0 [expr {$vss_y - 0.3}] $width [expr {$vss_y + 0.18}]

    # TAPS
    # A third column between the banks keeps every diffusion within the
    # latch-up distance of a tap.
    rect nwell 0 [expr {$pin_bottom - 0.6}] $width [expr {$pmos_top + 0.6}]
    foreach x [list 1.5 $middle_tap [expr {$right + 1.8}]] {
        tap nsd nsc $x [expr {$pin_bottom + 0.1}] [expr {$pmos_top - 0.1}] $vdd_y
        tap psd psc $x [expr {$nen_bottom + 0.1}] [expr {$nin_top - 0.1}] $vss_y
    }

    # PORTS
    dict for {name y} $track_y {
        port_label $name m2 0.9 [expr {$y - 0.18}] 1.2 [expr {$y + 0.18}]
    }
    port_label P m1 $start [expr {$in_bar - 0.2}] [expr {$start + 0.4}] [expr {$in_bar + 0.2}]
    port_label OUT m2 [expr {$out_x - 0.2}] [expr {$nout_y + 1.0}] [expr {$out_x + 0.2}] [expr {$nout_y + 1.4}]
    port_label VDD m2 0.9 [expr {$vdd_y - 0.4}] 1.2 [expr {$vdd_y + 0.4}]
    port_label VSS m2 0.9 [expr {$vss_y - 0.3}] 1.2 [expr {$vss_y + 0.18}]

    return [dict create width $width start $start in_y $in_bar out_x $out_x \
        tracks $track_y vdd_y $vdd_y vss_y $vss_y]
}

# ROW

# S0 takes the left end and the chain abuts it at the same rail heights, so
# the straps and the well run through. S0's code tracks stop 0.3 um short of
# the joint, which keeps them off the first stage's tracks.
proc draw_dl_row {stage mux chain} {
    set pitch [dict get $chain pitch]
    set x0 [dict get $mux width]
    set mux_out [dict get $mux out_x]
    set in_y [dict get $stage in_y]
    set out_y [dict get $stage out_y]
    set pout_y [dict get $stage pout_y]
    set bottom [dict get $stage bottom]
    set vdd_y [dict get $stage vdd_y]
    set vss_y [dict get $stage vss_y]
    set taps {}
    for {set k 0} {$k <= 16} {incr k} {
        lappend taps [expr {$x0 + $k * $pitch + [dict get $stage out_x]}]
    }

    load dl_row -quiet
    box values 0 0 0 0
    getcell dl_mux_stage child 0 0
    identify S0
    box values [um $x0] 0 [um $x0] 0
    getcell dl_chain child 0 0
    identify CHAIN

    # T0
    # S0's OUT joins the chain's T0 wire. A second metal3 wire at the tap
    # height feeds a T0 tap over the first dummy, drawn like the other sixteen.
    set t0_x [lindex $taps 0]
    via2 $mux_out $in_y
    via2 $mux_out $out_y
    rect m3 [expr {$mux_out - 0.2}] [expr {$in_y - 0.2}] [expr {$x0 + 0.4}] [expr {$in_y + 0.2}]
    rect m3 [expr {$mux_out - 0.2}] [expr {$out_y - 0.2}] [expr {$t0_x + 0.2}] [expr {$out_y + 0.2}]
    rect m3 [expr {$t0_x - 0.2}] $bottom [expr {$t0_x + 0.2}] [expr {$out_y + 0.2}]

    # S1 HOLDERS
    # P rises on metal3 from its bar at S0's left end and runs on metal4 to
    # the chain's holder track.
    set hold_y [dict get $chain hold_y]
    set rise_x [expr {[dict get $mux start] + 0.2}]
    via1 $rise_x $in_y
    via2 $rise_x $in_y
    rect m3 [expr {$rise_x - 0.2}] [expr {$in_y - 0.2}] [expr {$rise_x + 0.2}] [expr {$hold_y + 0.2}]
    via3 $rise_x $hold_y
    rect m4 [expr {$rise_x - 0.2}] [expr {$hold_y - 0.2}] [expr {$x0 + 0.4}] [expr {$hold_y + 0.2}]

    # RETURN
    # The return runs on metal4 over the VDD strap, clear of the metal3 taps,
    # and drops on metal3 at both ends: from S18's OUT, and onto S0's loop
    # input track just left of S0's OUT.
    set ret_x [expr {$x0 + [dict get $chain ret_x]}]
    set riser [expr {$mux_out - 0.95}]
    set loop_y [dict get $mux tracks T16]
    via2 $ret_x $pout_y
    via2 $riser $loop_y
    rect m3 [expr {$ret_x - 0.2}] $pout_y [expr {$ret_x + 0.2}] $vdd_y
    rect m3 [expr {$riser - 0.2}] $loop_y [expr {$riser + 0.2}] $vdd_y
    via3 $ret_x $vdd_y
    via3 $riser $vdd_y
    rect m4 [expr {$riser - 0.3}] [expr {$vdd_y - 0.3}] [expr {$ret_x + 0.3}] [expr {$vdd_y + 0.3}]

    # PORTS
    set mux_tracks [dict get $mux tracks]
    set stage_tracks [dict get $stage tracks]
    set start [dict get $mux start]
    pin P m1 $start [expr {$in_y - 0.2}] [expr {$start + 0.4}] [expr {$in_y + 0.2}]
    set k 0
    foreach tx $taps {
        pin T$k m3 [expr {$tx - 0.2}] $bottom [expr {$tx + 0.2}] [expr {$bottom + 0.4}]
        incr k
    }
    foreach name {EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5} {
        set sides [dict get $stage_tracks $name]
        set y [dict get $sides [lindex [dict keys $sides] 0]]
        pin $name m2 [expr {$x0 + 0.9}] [expr {$y - 0.18}] [expr {$x0 + 1.2}] [expr {$y + 0.18}]
    }
    foreach name {ENP0 ENP1 ENP2 ENP3 ENP4 ENP5 ENPB0 ENPB1 ENPB2 ENPB3 ENPB4 ENPB5
            ENL0 ENL1 ENL2 ENL3 ENL4 ENL5 ENLB0 ENLB1 ENLB2 ENLB3 ENLB4 ENLB5 BP BPB BL BLB} {
        set y [dict get $mux_tracks $name]
        pin $name m2 0.9 [expr {$y - 0.18}] 1.2 [expr {$y + 0.18}]
    }
    foreach {name key} {ACT act_y ACTB actb_y} {
        set y [dict get $stage $key]
        pin $name m2 [expr {$x0 + 0.9}] [expr {$y - 0.18}] [expr {$x0 + 1.2}] [expr {$y + 0.18}]
    }
    set y [dict get $mux_tracks T16]
    pin RET m2 0.9 [expr {$y - 0.18}] 1.2 [expr {$y + 0.18}]
    pin VDD m2 0.9 [expr {$vdd_y - 0.4}] 1.2 [expr {$vdd_y + 0.4}]
    pin VSS m2 0.9 [expr {$vss_y - 0.3}] 1.2 [expr {$vss_y + 0.18}]

    return [dict create return_length [expr {$ret_x - $riser}]]
}

# MAIN

set stage [draw_dl_stage]
set mux [draw_dl_mux_stage]
set chain [draw_dl_chain $stage]
set row [draw_dl_row $stage $mux $chain]
puts "TAP_PITCH [format %.3f [dict get $chain pitch]]"
puts "TAP_LENGTH [format %.3f [dict get $chain tap_length]]"
puts "RETURN_LENGTH [format %.3f [dict get $row return_length]]"
foreach cell {dl_stage dl_mux_stage dl_chain dl_row} {
    load $cell
    select top cell
    expand
    puts "BBOX $cell [lmap value [box values] {magic::i2u $value}]"
    gds write $build/$cell.gds
}

# DRC
# The check runs on flat copies, because each device cell alone has no tap
# and reports latch-up and well errors that the stage resolves.
drc style drc(full)
foreach cell {dl_stage dl_mux_stage dl_chain dl_row} {
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell
    drc check
    drc catchup
    puts "DRC_COUNT $cell [drc list count total]"
    puts "DRC_WHY $cell [drc listall why]"
    load $cell
}
quit -noprompt
