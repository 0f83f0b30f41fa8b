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

proc port_label {name layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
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
    # leg  pmos_w  nmos_w  nf  pmos_gate  nmos_gate
    set legs {
        b  11.0  4.62  2  {EN1 ENB1}  VDD
        0   1.0  0.42  1  ENB0  EN0
        1   2.0  0.84  1  ENB1  EN1
        2   4.0  1.68  1  ENB2  EN2
        3   4.0  1.68  2  ENB3  EN3
        4   8.0  3.36  2  ENB4  EN4
        5   8.0  3.36  4  ENB5  EN5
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

        set x [expr {$x + $column + 1.0}]
    }
    set right [expr {$x - 1.0}]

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
    set tap_x [expr {$right + 1.8}]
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
    port_label IN m1 $start [expr {$in_bar - 0.2}] [expr {$start + 0.4}] [expr {$in_bar + 0.2}]
    port_label OUT m2 [expr {$out_x - 0.2}] [expr {$nout_y + 1.0}] [expr {$out_x + 0.2}] [expr {$nout_y + 1.4}]
    port_label VDD m2 0.9 [expr {$vdd_y - 0.4}] 1.2 [expr {$vdd_y + 0.4}]
    port_label VSS m2 0.9 [expr {$vss_y - 0.3}] 1.2 [expr {$vss_y + 0.18}]
}

# MAIN

draw_dl_stage
load dl_stage
select top cell
expand
gds write $build/dl_stage.gds

# DRC
# The check runs on a flat copy, because each device cell alone has no tap
# and reports latch-up and well errors that the stage resolves.
flatten dl_stage_flat
load dl_stage_flat
select top cell
drc style drc(full)
drc check
drc catchup
puts "DRC_COUNT [drc list count total]"
puts "DRC_WHY [drc listall why]"
quit -noprompt
