#!/usr/bin/env tclsh
# Writes xor2.sch, ring_buf.sch, nand2.sch and nor2.sch beside this script: tclsh xschem/cells.tcl

set here [file dirname [file normalize [info script]]]

set junction {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}

# SCHEMATIC TEXT
proc begin {} {
    global lines labels
    set lines {{v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}}
    set labels 0
}

proc label {x y net {flip 0}} {
    global lines labels
    incr labels
    lappend lines "C {devices/lab_pin.sym} $x $y $flip 0 {name=l$labels lab=$net}"
}

proc pins {inputs outputs} {
    global lines
    set y 0
    set n 0
    foreach {symbol names} [list ipin $inputs opin $outputs iopin {VDD VSS}] {
        foreach name $names {
            incr n
            lappend lines "C {devices/$symbol.sym} -400 $y 0 0 {name=p$n lab=$name}"
            incr y 60
        }
    }
}

proc note {x y text {size 0.2}} {
    global lines
    lappend lines "T {$text} $x $y 0 0 $size $size {}"
}

# One transistor with a label on every pin. The kit's pfet has its source
# on top and the nfet its drain, so top and bottom are given as nets.
# A side named in bare shares its diffusion with the device beside it in a
# stack, which carries the area, so it gets none of its own.
proc device {type name x y width top gate bottom {flavour ""} {nf 1} {bare ""}} {
    global lines junction
    set model [expr {$type eq "p" ? "pfet_01v8" : "nfet_01v8"}]
    if {$flavour eq "hvt"} {
        append model _hvt
    }
    set bulk [expr {$type eq "p" ? "VDD" : "VSS"}]
    set areas $junction
    foreach side $bare {
        set drain [expr {($type eq "p") == ($side eq "bottom")}]
        if {$drain} {
            set areas [regsub {ad="[^"]*"} $areas ad=0]
            set areas [regsub {pd="[^"]*"} $areas pd=0]
        } else {
            set areas [regsub {as="[^"]*"} $areas as=0]
            set areas [regsub {ps="[^"]*"} $areas ps=0]
        }
    }
    lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=0.15 W=$width nf=$nf mult=1 $areas model=$model spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $top
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 20}] [expr {$y + 30}] $bottom
    label [expr {$x + 20}] $y $bulk
}

# An inverter drawn with its input and output wires.
proc inverter {name x y wp wn in out {flavour ""} {nfp 1} {nfn 1}} {
    global lines
    device p MP_$name $x $y $wp VDD $in $out $flavour $nfp
    device n MN_$name $x [expr {$y + 120}] $wn $out $in VSS "" $nfn
    lappend lines "N [expr {$x - 20}] $y [expr {$x - 20}] [expr {$y + 120}] {lab=$in}"
    lappend lines "N [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 90}] {lab=$out}"
}

# Series devices from top to bottom, 120 apart and joined by wires. Each
# entry is {name gate width ?nf?}, and the inner nets are prefix1, prefix2 and
# so on. With bare_top the first device's top is carried by a neighbour.
proc stack {type x y top bottom prefix devices {flavour ""} {bare_top 0}} {
    global lines
    set count [llength $devices]
    set upper $top
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $devices $i] name gate width nf
        if {$nf eq ""} {
            set nf 1
        }
        set lower [expr {$i == $count - 1 ? $bottom : "$prefix[expr {$i + 1}]"}]
        set bare {}
        if {$i > 0 || $bare_top} {
            lappend bare top
        }
        set position [expr {$y + 120 * $i}]
        device $type $name $x $position $width $upper $gate $lower $flavour $nf $bare
        if {$i > 0} {
            lappend lines "N [expr {$x + 20}] [expr {$position - 90}] [expr {$x + 20}] [expr {$position - 30}] {lab=$upper}"
        }
        set upper $lower
    }
}

proc wire {x1 y1 x2 y2 net} {
    global lines
    lappend lines "N $x1 $y1 $x2 $y2 {lab=$net}"
}

# A pass gate that is always on.
proc pass {name x y wn wp in out} {
    device n MN_$name $x $y $wn $in VDD $out
    device p MP_$name [expr {$x + 200}] $y $wp $in VSS $out
}

# ring_buf repeats this inverter so that T16 carries the same load as the other taps.
set input_inverter {4.0 2.2}

proc finish {cell} {
    global lines here
    note -400 -300 "Written by xschem/cells.tcl. Change the script and run it again, not this file." 0.3
    set handle [open [file join $here $cell.sch] w]
    puts $handle [join $lines \n]
    close $handle
}

# XOR2
begin
pins {A B} {Y}

note -300 -160 {INPUT} 0.3
note -300 -130 {A tap's edge is slower than the tap spacing, so each input is squared up by a
inverter before it is split. 4.0/2.2 puts its threshold where the delay line's
slower rising taps and faster falling taps give equal pulse widths at tt}
inverter sa -200 0 {*}$input_inverter A xa
inverter sb -200 360 {*}$input_inverter B xb

note 100 -160 {SPLIT} 0.3
note 100 -130 {the inverter's NMOS is the wider so that its falling edge keeps pace with the
pass gate. True and complement then reach the core within a few ps}
inverter ia 100 0 2.0 2.2 xa at
pass ta 300 0 1.2 1.8 xa ac
inverter ib 100 360 2.0 2.2 xb bt
pass tb 300 360 1.2 1.8 xb bc

note 800 -160 {XNOR CORE} 0.3
note 800 -130 {every stack is repeated in the other order at the same width, so the device that
switches is on top in one copy and below in the other, whatever the input and its partner do.
The PMOS are hvt because half of them are off in standby (2.7 keeps the drive of 2.0 standard)}
set x 800
foreach {name top bottom} {u0 ac bc u1 bc ac u2 at bt u3 bt at} {
    device p MP_${name}t $x 0 2.7 VDD $top p$name hvt
    device p MP_${name}b $x 120 2.7 p$name $bottom z hvt
    incr x 250
}
set x 800
foreach {name top bottom} {d0 at bc d1 bc at d2 bt ac d3 ac bt} {
    device n MN_${name}t $x 360 1.2 z $top n$name
    device n MN_${name}b $x 480 1.2 n$name $bottom VSS
    incr x 250
}

note 1900 -160 {OUTPUT} 0.3
note 1900 -130 {3.6/1.6 into a nand2 input and 2 fF. The eight input cases lie within
13 ps of each other at tt, with sharp inputs}
inverter o 2000 0 3.6 1.6 z Y
finish xor2

# RING_BUF
begin
pins {IN RING} {OUT}

note -300 -160 {INPUT} 0.3
note -300 -130 {xor2's input inverter, so T16 carries the same load as T0 to T15}
inverter s -200 0 {*}$input_inverter IN inb
inverter i 100 0 2.7 2.2 inb int hvt

note 400 -160 {GATE BY RING} 0.3
note 400 -130 {low outside ring mode, so the counter sees no pulse-mode edges.
PMOS after the input are hvt and 1.35 times wider, since they are off in standby}
device p MP_n0 400 0 2.7 VDD int nd hvt
device p MP_n1 650 0 2.0 VDD RING nd hvt
device n MN_n0 400 240 1.2 nd int ns
device n MN_n1 400 360 1.2 ns RING VSS

note 900 -160 {OUTPUT} 0.3
note 900 -130 {drives the counter's prescaler flop and about 20 fF of wire}
inverter o 1000 0 4.9 1.6 nd OUT hvt
finish ring_buf

# NAND2
# Both orders of the NMOS stack at the same width, so either input switches
# the top device in one copy and the bottom one in the other.
begin
pins {A B} {Y}
note -300 -160 {NAND2} 0.3
note -300 -130 {4.0 against 1.0: a pulse keeps its width within a few ps at tt, into a nor2 or
gate_and's BURST input, so the tree's intervals stay even from code 17 to 28}
device p MP_a 0 0 4.0 VDD A Y
device p MP_b 250 0 4.0 VDD B Y
device n MN_0t 0 240 1.0 Y A n0
device n MN_0b 0 360 1.0 n0 B VSS
device n MN_1t 250 240 1.0 Y B n1
device n MN_1b 250 360 1.0 n1 A VSS
finish nand2

# NOR2
begin
pins {A B} {Y}
note -300 -160 {NOR2} 0.3
note -300 -130 {both orders of the PMOS stack, as in nand2. 3.0 against 1.2 holds the width of
a low pulse into the last nand2}
device p MP_0t 0 0 3.0 VDD A p0
device p MP_0b 0 120 3.0 p0 B Y
device p MP_1t 250 0 3.0 VDD B p1
device p MP_1b 250 120 3.0 p1 A Y
device n MN_a 0 360 1.2 Y A VSS
device n MN_b 250 360 1.2 Y B VSS
finish nor2

# GATE_AND
begin
pins {PU STBY RING} {EN}

note -300 -260 {LINE CLEAN} 0.3
note -300 -230 {RING clears it, and PU or STBY high sets it once RING is low. The arm latch
waits for it, so a PU low phase in which RING fell never arms: ring edges may still be in the line}
stack p -200 0 VDD cleanb clean_p {{MP_cs STBY 1.0} {MP_cp PU 1.0} {MP_cc clean 1.0}} hvt
device n MN_cs -200 480 0.42 cleanb STBY VSS
device n MN_cp 50 480 0.42 cleanb PU VSS
device n MN_cc 300 480 0.42 cleanb clean VSS
wire -180 450 320 450 cleanb
wire -180 270 -180 450 cleanb
stack p 550 0 VDD clean clean_q {{MP_lr RING 1.0} {MP_lb cleanb 1.0}} hvt
device n MN_lr 550 360 0.42 clean RING VSS
device n MN_lb 800 360 0.42 clean cleanb VSS
wire 570 150 570 330 clean
wire 570 330 820 330 clean

note 1100 -260 {ARM} 0.3
note 1100 -230 {arm = not (STBY or RING or armb and (PU or cleanb)). It sets only while PU is low and
the line is clean, and STBY or RING clears it at once. STBY forces both latches, so an operating
point in standby leaves neither metastable. armb and armed buffer it into the NAND}
stack p 1200 0 VDD arm_top arm_p {{MP_as STBY 1.0} {MP_ar RING 1.0}} hvt
device p MP_ah 1200 240 1.0 arm_top armb arm hvt 1 top
stack p 1450 240 arm_top arm arm_q {{MP_ap PU 1.0} {MP_ac cleanb 1.0}} hvt 1
wire 1220 210 1470 210 arm_top
wire 1220 270 1220 450 arm
wire 1220 450 1470 450 arm
device n MN_as 1200 600 2.0 arm STBY VSS
device n MN_ar 1450 600 2.0 arm RING VSS
device n MN_ah 1700 600 0.42 arm armb arm_n
device n MN_ap 1700 720 0.42 arm_n PU VSS "" 1 top
device n MN_ac 1950 720 0.42 arm_n cleanb VSS "" 1 top
wire 1220 570 1720 570 arm
wire 1720 630 1720 690 arm_n
wire 1720 690 1970 690 arm_n
inverter hold 2200 0 6.0 1.0 arm armb hvt
inverter armed 2200 360 4.0 16.0 armb armed hvt

note 2500 -260 {ENABLE} 0.3
note 2500 -230 {EN = PU and armed into 17 tap_buf NAND inputs and the row, about 1.3 pF. armed is
static by the time PU rises, so it sits at the bottom of the stack. Both stages favour the edge that
raises EN, which reaches 0.9 VDD at T1's end of the row 85 ps ahead of T1 at ff_cold, code 63.
MP_na, 48 um, drops EN 0.2 to 0.4 ns after RING or STBY rises. PMOS off in standby are hvt}
device p MP_np 2600 0 16.0 VDD PU enb "" 2
device p MP_na 2850 0 48.0 VDD armed enb "" 6
wire 2620 30 2870 30 enb
stack n 2600 240 enb VSS enable_n {{MN_np PU 64.0 8} {MN_na armed 64.0 8}}
wire 2620 30 2620 210 enb
inverter drive 3100 0 320.0 80.0 enb EN hvt 32 8
finish gate_and
