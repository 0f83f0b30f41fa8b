#!/usr/bin/env tclsh
# Writes tap_buf.sch, pad_driver.sch, ring_buf.sch, gate_and.sch and dl_stage.sch beside this script: tclsh xschem/cells.tcl

set here [file dirname [file normalize [info script]]]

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

proc capacitor {name x y value net} {
    global lines
    lappend lines "C {devices/capa.sym} $x $y 0 0 {name=$name value=$value m=1}"
    label $x [expr {$y - 30}] $net
    label $x [expr {$y + 30}] VSS
}

# Drain and source areas of a device with nf fingers. A diffusion shared
# with the next device of a stack is counted on that device only, so the
# side named by shared (top or bottom) gets none here.
proc junction {type shared} {
    set drain {ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"}
    set source {as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"}
    set top [expr {$type eq "p" ? "source" : "drain"}]
    set side [expr {$shared eq "top" ? $top : ($shared eq "bottom" ? ($top eq "drain" ? "source" : "drain") : "")}]
    if {$side eq "drain"} {
        set drain {ad=0 pd=0}
    } elseif {$side eq "source"} {
        set source {as=0 ps=0}
    }
    return "$drain $source nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
}

# One transistor with a label on every pin. The kit's pfet has its source
# on top and the nfet its drain, so top and bottom are given as nets.
proc device {type name x y width top gate bottom {flavour ""} {nf 1} {shared ""} {length 0.15}} {
    global lines
    set model [expr {$type eq "p" ? "pfet_01v8" : "nfet_01v8"}]
    if {$flavour eq "hvt"} {
        append model _hvt
    }
    set bulk [expr {$type eq "p" ? "VDD" : "VSS"}]
    lappend lines "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name L=$length W=$width nf=$nf mult=1 [junction $type $shared] model=$model spiceprefix=X}"
    label [expr {$x + 20}] [expr {$y - 30}] $top
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 20}] [expr {$y + 30}] $bottom
    label [expr {$x + 20}] $y $bulk
}

# An inverter drawn with its input and output wires. A size is a width,
# or a width and a finger count.
proc inverter {name x y p n in out {flavour ""}} {
    global lines
    lassign [concat $p 1] wp nfp
    lassign [concat $n 1] wn nfn
    device p MP_$name $x $y $wp VDD $in $out $flavour $nfp
    device n MN_$name $x [expr {$y + 120}] $wn $out $in VSS "" $nfn
    lappend lines "N [expr {$x - 20}] $y [expr {$x - 20}] [expr {$y + 120}] {lab=$in}"
    lappend lines "N [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 90}] {lab=$out}"
}

# Two devices in series, drawn with the wire between them.
proc stack {type name x y width top upper lower bottom middle {nf 1}} {
    global lines
    device $type ${name}t $x $y $width $top $upper $middle "" $nf bottom
    device $type ${name}b $x [expr {$y + 120}] $width $middle $lower $bottom "" $nf
    lappend lines "N [expr {$x + 20}] [expr {$y + 30}] [expr {$x + 20}] [expr {$y + 90}] {lab=$middle}"
}

# Any number of devices in series from top to bottom, 120 apart and joined
# by wires. Each entry is {name gate width ?nf?}, and the inner nets are
# prefix1, prefix2 and so on. With bare_top the first device's top is
# carried by a neighbour.
proc series {type x y top bottom prefix devices {flavour ""} {bare_top 0}} {
    global lines
    set count [llength $devices]
    set upper $top
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $devices $i] name gate width nf
        if {$nf eq ""} {
            set nf 1
        }
        set lower [expr {$i == $count - 1 ? $bottom : "$prefix[expr {$i + 1}]"}]
        set shared [expr {$i > 0 || $bare_top ? "top" : ""}]
        set position [expr {$y + 120 * $i}]
        device $type $name $x $position $width $upper $gate $lower $flavour $nf $shared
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

proc finish {cell} {
    global lines here
    note -400 -300 "Written by xschem/cells.tcl. Change the script and run it again, not this file." 0.3
    set handle [open [file join $here $cell.sch] w]
    puts $handle [join $lines \n]
    close $handle
}

# Sizes shared by tap_buf and ring_buf
set input_inverter {4.0 2.2}

# TAP_BUF
begin
pins {T EN} {B}

note -300 -160 {INPUT} 0.3
note -300 -130 {the tap's only load. 4.0/2.2 is the load the taps carried before, so the
line's Td is unchanged. Both first stages have an off PMOS in standby
in half the copies, so they are hvt}
inverter s -200 0 {*}$input_inverter T sq hvt
inverter i 100 0 8.0 4.0 sq tn hvt

note 400 -160 {GATE BY EN} 0.3
note 400 -130 {EN is static through a burst and sits next to ground. In standby the
output is high, so these PMOS see no drain voltage and stay standard}
device p MP_ga 400 0 12.0 VDD tn gb "" 2
device p MP_gb 650 0 0.42 VDD EN gb "" 1 "" 1.0
note 650 80 {MP_gb is weak on purpose. When EN falls with PRF, every odd B is high,
and a fast EN would drop all eight OUT-side window gates at once and kick the
load by about 110 mV at tt. A weak MP_gb leaves them to fall with their own taps}
stack n MN_g 400 240 14.0 gb tn EN VSS gm 2
lappend lines "N 420 30 420 210 {lab=gb}"

note 900 -160 {WINDOW GATE} 0.3
note 900 -130 {drives one 110 um window gate and about 45 fF of wire, near 0.3 pF.
64/32 gives B edges near 100 ps at ss_hot, and a slower B costs the
window most of its Td. B is low in standby, so the PMOS is hvt}
inverter o 1000 0 {64 8} {32 6} gb B hvt
finish tap_buf

# PAD_DRIVER
begin
pins {B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16} {OUT}

note -300 -160 {PULL-UP} 0.3
note -300 -130 {always on, ratioed against one window. It also shunts the load, so a
stronger pull-up loses swing, and a weaker one lets OUT sink through the
burst and shrinks the last cycles. 100 um is the best of 70 to 130 at ss_hot}
device p MP_up -200 0 100 VDD VSS OUT "" 20

note 100 -160 {WINDOWS} 0.3
note 100 -130 {window k pulls OUT low while B(2k+1) and B(2k+2) are both high. The
ground-side gate is already high when the OUT-side gate rises, so every
falling edge of OUT starts from a discharged middle node. 110 um holds the
smallest cycle near 490 mV at ss_hot on both channels}
for {set k 0} {$k < 8} {incr k} {
    set x [expr {200 + 250 * $k}]
    stack n MN_w$k $x 240 110 OUT B[expr {2 * $k + 1}] B[expr {2 * $k + 2}] VSS m$k 22
}
finish pad_driver

# RING_BUF
begin
pins {IN RING} {OUT}

note -300 -160 {INPUT} 0.3
note -300 -130 {a tap buffer's input size, as on every tap}
inverter s -200 0 {*}$input_inverter IN inb
inverter i 100 0 2.7 2.2 inb int hvt

note 400 -160 {GATE BY RING} 0.3
note 400 -130 {low outside ring mode, so the counter sees no pulse-mode edges.
PMOS after the input are hvt and 1.35 times wider, since they are off in standby}
device p MP_n0 400 0 2.7 VDD int nd hvt
device p MP_n1 650 0 2.0 VDD RING nd hvt
device n MN_n0 400 240 1.2 nd int ns "" 1 bottom
device n MN_n1 400 360 1.2 ns RING VSS

note 900 -160 {OUTPUT} 0.3
note 900 -130 {drives the counter's prescaler flop and about 20 fF of wire}
inverter o 1000 0 4.9 1.6 nd OUT hvt
finish ring_buf

# GATE_AND
begin
pins {PU STBY RING} {EN}

note -300 -260 {LINE CLEAN} 0.3
note -300 -230 {RING clears it, and PU or STBY high sets it once RING is low. The arm latch
waits for it, so a PU low phase in which RING fell never arms: ring edges may still be in the line}
series p -200 0 VDD cleanb clean_p {{MP_cs STBY 1.0} {MP_cp PU 1.0} {MP_cc clean 1.0}} hvt
device n MN_cs -200 480 0.42 cleanb STBY VSS
device n MN_cp 50 480 0.42 cleanb PU VSS
device n MN_cc 300 480 0.42 cleanb clean VSS
wire -180 450 320 450 cleanb
wire -180 270 -180 450 cleanb
series p 550 0 VDD clean clean_q {{MP_lr RING 1.0} {MP_lb cleanb 1.0}} hvt
device n MN_lr 550 360 0.42 clean RING VSS
device n MN_lb 800 360 0.42 clean cleanb VSS
wire 570 150 570 330 clean
wire 570 330 820 330 clean

note 1100 -260 {ARM} 0.3
note 1100 -230 {arm = not (STBY or RING or armb and (PU or cleanb)). It sets only while PU is low and
the line is clean, and STBY or RING clears it at once. STBY forces both latches, so an operating
point in standby leaves neither metastable. armb and armed buffer it into the NAND}
series p 1200 0 VDD arm_top arm_p {{MP_as STBY 1.0} {MP_ar RING 1.0}} hvt
device p MP_ah 1200 240 1.0 arm_top armb arm hvt 1 top
series p 1450 240 arm_top arm arm_q {{MP_ap PU 1.0} {MP_ac cleanb 1.0}} hvt 1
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
series n 2600 240 enb VSS enable_n {{MN_np PU 64.0 8} {MN_na armed 64.0 8}}
wire 2620 30 2620 210 enb
inverter drive 3100 0 {320.0 32} {80.0 8} enb EN hvt
finish gate_and

# DL_STAGE
# One leg: a PMOS stack from VDD to OUT and an NMOS stack from OUT to VSS,
# drawn in a column with the wires between the stacked devices.
proc stage_leg {x name pw pnf nw nnf pgates ngate} {
    set p p$name
    set n n$name
    set first [expr {[llength $pgates] > 1 ? "MPE_${name}0" : "MPE_$name"}]
    device p $first $x 0 $pw VDD [lindex $pgates 0] $p "" $pnf "" 0.4
    device p MPI_$name $x 120 $pw $p IN OUT "" $pnf top
    device n MNI_$name $x 240 $nw OUT IN $n "" $nnf bottom
    device n MNE_$name $x 360 $nw $n $ngate VSS "" $nnf "" 0.4
    wire [expr {$x + 20}] 30 [expr {$x + 20}] 90 $p
    wire [expr {$x + 20}] 150 [expr {$x + 20}] 210 OUT
    wire [expr {$x + 20}] 270 [expr {$x + 20}] 330 $n
    if {[llength $pgates] > 1} {
        device p MPE_${name}1 [expr {$x + 200}] 0 $pw VDD [lindex $pgates 1] $p "" $pnf "" 0.4
        wire [expr {$x + 20}] 30 [expr {$x + 220}] 30 $p
    }
}

# Holders of one code leg, right of its column
proc stage_holders {x name hold_p hold_n} {
    set xh [expr {$x + 200}]
    device p MPH_$name $xh 0 0.42 $hold_p HP p$name
    device n MNH_$name $xh 360 0.42 n$name HN $hold_n
    wire [expr {$x + 20}] 30 [expr {$xh + 20}] 30 p$name
    wire [expr {$x + 20}] 330 [expr {$xh + 20}] 330 n$name
}

begin
pins {IN HN HP ACT ACTB EN0 EN1 EN2 EN3 EN4 EN5 ENB0 ENB1 ENB2 ENB3 ENB4 ENB5} {OUT}

note -300 -230 {LEGS} 0.3
note -300 -200 {Enables at L = 0.4 set the unit drive without loading the taps, and the input devices
sit next to OUT, so an enabled leg keeps its stack nodes at the rails. PMOS are 2.4 times the
NMOS for equal edges. The base leg has 22 units, so Td(0)/Td(63) is near 85/22. Its PMOS
enables are a pair on EN1 and ENB1, one of which is low at every code, and code_drv drives
both high in standby. Legs 0 to 3 are drawn 26, 19, 10 and 6% wider than binary, because a
narrow leg drives less per micron and gives up its held stack nodes' charge when enabled.
At binary widths the extracted row stepped 5.6% from code 15 to 16 at ss_hot}
note -300 560 {HOLDERS} 0.3
note -300 590 {A disabled leg's stack nodes would float, and the first edge after a rest charged them
through the input devices from OUT, 2.5 to 4.5% slower than a running edge at tt. Each code
leg has a minimum NMOS from its NMOS stack node and a minimum PMOS from its PMOS stack node,
gated by the tap two stages back (HN and HP). That tap changes one stage delay before IN, so a
holder is on only while its leg's input device is off and never joins a rail to OUT, which
an always-on holder would, making each disabled leg a weak leg and the code step 4.7%.
ACT and ACTB cut the holders off in standby, where a node held at its rail would leak through
the off input device. Leg 0's PMOS and leg 1's NMOS, which code_drv keeps on in standby,
have their own cut-off device, so they cannot pull the other legs' nodes to the rails}

set x 0
foreach {leg pw pnf nw nnf pgates ngate} {
    b 22.0 2 9.24 2 {EN1 ENB1} VDD
    0 1.26 1 0.53 1 ENB0 EN0
    1 2.38 1 1.0 1 ENB1 EN1
    2 4.4 1 1.85 1 ENB2 EN2
    3 8.48 2 3.56 2 ENB3 EN3
    4 16.0 2 6.72 2 ENB4 EN4
    5 32.0 4 13.44 4 ENB5 EN5
} {
    stage_leg $x $leg $pw $pnf $nw $nnf $pgates $ngate
    note $x -60 [expr {$leg eq "b" ? "base, 22 units" : "[expr {1 << $leg}] units"}]
    if {$leg ne "b"} {
        stage_holders $x $leg [expr {$leg eq "0" ? "hold_p0" : "hold_p"}] [expr {$leg eq "1" ? "hold_n1" : "hold_n"}]
    }
    set x [expr {$x + 600}]
}

# standby cut-off
device p MPA_0 $x 0 0.42 VDD ACTB hold_p0
device p MPA $x 120 0.84 VDD ACTB hold_p
device n MNA_1 $x 240 0.42 hold_n1 ACT VSS
device n MNA $x 360 0.84 hold_n ACT VSS
note $x -60 {standby cut-off}
finish dl_stage

