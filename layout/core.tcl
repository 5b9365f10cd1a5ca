# Run from the repository root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl

# The supply edge's discharger has as many fingers as the schematic gives it: the count is read from the
# schematic's script, so the two cannot part.
set script [open xschem/gen_core.py]
if {![regexp {\nSUPPLY_KICK_FINGERS = ([0-9]+)} [read $script] -> supply_kick_fingers]} {
    error "xschem/gen_core.py: no SUPPLY_KICK_FINGERS"
}
close $script

set out build/layout
file delete -force $out
file mkdir $out
cd $out
load core -silent
units internal
drc off

# DRAWING PRIMITIVES
# Coordinates are in um; Magic's internal grid is 5 nm.
proc u {x} { return [expr {round($x * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc pad {layer x y half} { rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] }

proc via1 {x y} { pad metal1 $x $y 0.2; pad metal2 $x $y 0.2; pad via1 $x $y 0.13 }
proc via2 {x y} { pad metal2 $x $y 0.2; pad metal3 $x $y 0.2; pad via2 $x $y 0.14 }
proc via3 {x y} { pad metal3 $x $y 0.25; pad metal4 $x $y 0.25; pad via3 $x $y 0.16 }
proc mcon {x y} { pad locali $x $y 0.17; pad metal1 $x $y 0.17; pad viali $x $y 0.085 }

proc hwire {layer y x1 x2 width} { rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}] }
proc vwire {layer x y1 y2 width} { rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2 }

# DEVICES
# One cell definition per parameter set, placed with its origin at the device centre.
array set generated {}
proc device {name type x y args} {
    global generated
    set key "$type $args"
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$type tmp_$name {*}$args
        set generated($key) [instance list celldef tmp_$name]
        select cell tmp_$name
        delete
    }
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $generated($key) child 0 0
    identify $name
    select clear
}

# SPINES AND TRACKS
# Every net has one vertical metal2 spine in the bus to the right; metal3
# tracks run from the devices to their spine.
set spine_x0 0
set spine_pitch 1.2
# Bus order, left to right. The filter's nodes come first: a track that ran past
# other spines to reach them would pick up every net it crosses.
set spine_order {vfilt vmid vss vcore vdd dbase}
foreach stem {dtrim code} { for {set bit 0} {$bit < 6} {incr bit} { lappend spine_order $stem$bit } }
for {set bit 0} {$bit < 6} {incr bit} { lappend spine_order code${bit}_n }
lappend spine_order test_en test_en_n timer bypass mirror gate_mid gate_low sense bypass_n detect good bad
for {set step 1} {$step < 12} {incr step} { lappend spine_order limit$step }
for {set bit 0} {$bit < 6} {incr bit} { lappend spine_order kick${bit}r kick${bit}f }
lappend spine_order kick_test kick_supply
array set spine_span {}
proc spine {net} {
    global spine_x0 spine_pitch spine_order
    set index [lsearch -exact $spine_order $net]
    if {$index < 0} { error "net $net has no spine" }
    return [expr {$spine_x0 + $index * $spine_pitch}]
}
proc reach {net y} {
    global spine_span
    if {[info exists spine_span($net)]} {
        lassign $spine_span($net) low high
        set spine_span($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set spine_span($net) [list $y $y]
    }
}
proc track {net y x1} {
    set x [spine $net]
    hwire metal3 $y $x1 $x 0.4
    via2 $x $y
    reach $net $y
}

# Terminal on metal1 up to a metal3 track
proc drop {x y} { via1 $x $y; via2 $x $y }

# Device rows: the gate goes up to the channel above, source and drain down to the channel below.
proc gate_up {x ytop chan net} {
    set ytrack [attach $chan $net $x]
    rect metal1 [expr {$x - 0.16}] [expr {$ytop + 0.2}] [expr {$x + 0.16}] [expr {$ytop + 0.75}]
    via1 $x [expr {$ytop + 0.55}]
    vwire metal2 $x [expr {$ytop + 0.55}] $ytrack 0.26
    via2 $x $ytrack
}
# Narrow pads, so that the two columns of a 0.15 um gate clear each other
proc strip_down {x y chan net} {
    set ytrack [attach $chan $net $x]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    pad via1 $x $y 0.13
    vwire metal2 $x $y $ytrack 0.26
    rect metal2 [expr {$x - 0.14}] [expr {$ytrack - 0.2}] [expr {$x + 0.14}] [expr {$ytrack + 0.2}]
    pad metal3 $x $ytrack 0.2
    pad via2 $x $ytrack 0.14
}

# NATIVE ARRAY
# 4 rows of 17 units between dummy columns. Each bit's units sit symmetric
# about the array centre (B base, 0 to 5 trim bits). A unit is drawn as two
# fingers of 15 um, source outside, so that every point of its diffusion lies
# within 15 um of a substrate tap.
set native {w 15 l 1.8 nf 2 guard 0}
set unit_pitch 5.2
set row_pitch 18.5
set columns 19
set pattern {
    55543144255555234
    5B43B434B55555554
    455555550434B34B5
    43255555244134555
}
set track_offset {vss -6 vcore -4.5 dbase -3 dtrim0 -1.5 dtrim1 0 dtrim2 1.5 dtrim3 3 dtrim4 4.5 dtrim5 6}
set array_right [expr {($columns - 1) * $unit_pitch + 2.7}]
set load_x [expr {$array_right + 4.0}]
set spine_x0 [expr {$load_x + 5.0}]

set row 0
foreach line $pattern {
    set y [expr {$row * $row_pitch}]
    foreach {net offset} $track_offset { track $net [expr {$y + $offset}] -5.0 }
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $unit_pitch}]
        if {$column == 0 || $column == $columns - 1} {
            set source vss
            set drain vss
        } else {
            set code [string index $line [expr {$column - 1}]]
            set source vcore
            set drain [expr {$code eq "B" ? "dbase" : "dtrim$code"}]
        }
        device native_${row}_$column sky130_fd_pr__nfet_05v0_nvt $x $y {*}$native
        # gates to the outer sources over the top contacts
        rect metal1 [expr {$x - 2.205}] [expr {$y + 7.3}] [expr {$x - 1.6}] [expr {$y + 7.89}]
        rect metal1 [expr {$x + 1.6}] [expr {$y + 7.3}] [expr {$x + 2.205}] [expr {$y + 7.89}]
        drop [expr {$x - 2.09}] [expr {$y + [dict get $track_offset $source]}]
        drop [expr {$x + 2.09}] [expr {$y + [dict get $track_offset $source]}]
        drop $x [expr {$y + [dict get $track_offset $drain]}]
    }
    incr row
}

# substrate taps between the rows, tied to vss on the left
set tap_left -4.5
set tap_offset [expr {$row_pitch / 2.0}]
for {set row 0} {$row <= 4} {incr row} {
    set y [expr {$row * $row_pitch - $tap_offset}]
    rect mvpsubdiff $tap_left [expr {$y - 0.3}] $array_right [expr {$y + 0.3}]
    rect mvpsubdiffcont [expr {$tap_left + 0.2}] [expr {$y - 0.1}] [expr {$array_right - 0.2}] [expr {$y + 0.1}]
    rect locali $tap_left [expr {$y - 0.2}] $array_right [expr {$y + 0.2}]
    mcon [expr {$tap_left + 0.4}] $y
}
vwire metal1 [expr {$tap_left + 0.4}] -$tap_offset [expr {4 * $row_pitch - $tap_offset}] 0.34
for {set row 0} {$row < 4} {incr row} { drop [expr {$tap_left + 0.4}] [expr {$row * $row_pitch - 6}] }

# LOAD
# Diode-connected pfet_01v8_hvt beside the array, two fingers with the
# source in the middle, in its own n-well tied to vcore. Above it in the same
# well, a 4.1 um copy with its gate at vss passes the core current in the
# ratio of the widths to the timer's mirror on net sense.
set load_y [expr {$tap_offset - 2.05}]
set load_w 69.6
set finger [expr {$load_w / 2.0}]
device load sky130_fd_pr__pfet_01v8_hvt $load_x $load_y w $finger l 0.4 nf 2 guard 0
set top [expr {$load_y + $finger / 2.0}]
set bottom [expr {$load_y - $finger / 2.0}]
rect metal1 [expr {$load_x - 0.805}] [expr {$top - 0.2}] [expr {$load_x - 0.4}] [expr {$top + 0.435}]
rect metal1 [expr {$load_x + 0.4}] [expr {$top - 0.2}] [expr {$load_x + 0.805}] [expr {$top + 0.435}]
rect metal1 [expr {$load_x - 0.805}] [expr {$bottom + 0.2}] [expr {$load_x - 0.4}] [expr {$bottom - 0.435}]
rect metal1 [expr {$load_x + 0.4}] [expr {$bottom + 0.2}] [expr {$load_x + 0.805}] [expr {$bottom - 0.435}]
set copy_y 28.2
device load_copy sky130_fd_pr__pfet_01v8_hvt $load_x $copy_y w 4.1 l 0.4 nf 1 guard 0
set copy_top [expr {$copy_y + 2.05}]
rect metal1 [expr {$load_x - 0.2}] [expr {$copy_top + 0.2}] [expr {$load_x + 0.2}] [expr {2 * $row_pitch - 5.8}]
rect metal1 [expr {$load_x - 0.16}] [expr {$copy_y - 2.25}] [expr {$load_x + 0.16}] [expr {$copy_y - 2.65}]
drop $load_x [expr {2 * $row_pitch - 6}]
foreach {net dx dy} {vcore -0.345 -1.3 sense 0.345 1.0} {
    set x [expr {$load_x + $dx}]
    set y [expr {$copy_y + $dy}]
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]
    drop $x $y
    track $net $y [expr {$x - 0.2}]
}
rect nwell [expr {$load_x - 2.0}] [expr {$bottom - 1.2}] [expr {$load_x + 3.0}] [expr {$copy_top + 1.2}]
rect nsubdiff [expr {$load_x + 1.7}] $bottom [expr {$load_x + 2.3}] $top
rect nsubdiffcont [expr {$load_x + 1.9}] [expr {$bottom + 0.2}] [expr {$load_x + 2.1}] [expr {$top - 0.2}]
rect locali [expr {$load_x + 1.8}] $bottom [expr {$load_x + 2.2}] $top
rect viali [expr {$load_x + 1.91}] [expr {$bottom + 0.3}] [expr {$load_x + 2.09}] [expr {$top - 0.3}]
rect metal1 [expr {$load_x + 1.85}] [expr {$bottom + 0.2}] [expr {$load_x + 2.15}] [expr {$top - 0.2}]
foreach row {0 1} {
    set y [expr {$row * $row_pitch}]
    drop $load_x [expr {$y - 4.5}]
    drop [expr {$load_x - 0.69}] [expr {$y - 6}]
    drop [expr {$load_x + 0.69}] [expr {$y - 6}]
    drop [expr {$load_x + 2.0}] [expr {$y - 4.5}]
}

# DEVICE ROWS
# A channel holds one metal3 track a net, 0.8 um apart downwards from its top.
# Each track runs from its leftmost terminal to the net's spine.
array set channels {}
array set attached {}
proc channel {name top nets} {
    global channels
    set y $top
    foreach net $nets {
        dict set channels($name) $net $y
        set y [expr {$y - 0.8}]
    }
    return [expr {$y + 0.8}]
}
proc attach {chan net x} {
    global channels attached
    lappend attached($chan,$net) $x
    return [dict get $channels($chan) $net]
}
proc close_channels {} {
    global channels attached
    foreach key [array names attached] {
        lassign [split $key ,] chan net
        track $net [dict get $channels($chan) $net] [expr {[tcl::mathfunc::min {*}$attached($key)] - 0.2}]
    }
}

proc mos {name type x y w l above gate source drain below} {
    device $name $type $x $y w $w l $l nf 1 guard 0
    set strip [expr {$l / 2.0 + 0.145}]
    gate_up $x [expr {$y + $w / 2.0}] $above $gate
    rect metal1 [expr {$x - 0.16}] [expr {$y - $w / 2.0 - 0.2}] [expr {$x + 0.16}] [expr {$y - $w / 2.0 - 0.6}]
    strip_down [expr {$x - $strip}] $y $below $source
    strip_down [expr {$x + $strip}] $y $below $drain
}

# Tap strip along a row, tied to a track through metal1
proc tap {diff cont x1 x2 y chan net} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cont [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    set x [expr {$x1 + 0.3}]
    mcon $x $y
    set ytrack [attach $chan $net $x]
    vwire metal1 $x $y $ytrack 0.34
    drop $x $ytrack
}

set codes {code0 code1 code2 code3 code4 code5}
set inverted {code0_n code1_n code2_n code3_n code4_n code5_n}
set dtrims {dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5}
set kicks {}
for {set bit 0} {$bit < 6} {incr bit} { lappend kicks kick${bit}r kick${bit}f }
lappend kicks kick_test kick_supply

# TRIM SWITCHES, BYPASS GATE AND KEEPER, PMOS
# Per bit an inverter code_b -> code_b_n and a pfet_01v8_hvt switch from vdd
# to the bit's drain bus; then the test_en inverter, the base units' switch
# from vdd to dbase, the pull-ups of the
# bypass gate, the timer's keeper and the bypass gate's inverter.
set bottom [channel ptop -12 [concat $codes $inverted test_en test_en_n timer bypass good vss]]
set prow [expr {$bottom - 2.0}]
set bottom [channel pbot [expr {$prow - 2.8}] [concat vdd $inverted test_en_n $dtrims dbase bypass timer bypass_n]]
for {set bit 0} {$bit <= 6} {incr bit} {
    set x [expr {$bit * 5.0}]
    if {$bit < 6} {
        set in code$bit
        set out code${bit}_n
        mos switch$bit sky130_fd_pr__pfet_01v8_hvt [expr {$x + 2.5}] $prow 1.5 0.6 ptop $out vdd dtrim$bit pbot
    } else {
        set in test_en
        set out test_en_n
    }
    mos inv_p$bit sky130_fd_pr__pfet_01v8 $x $prow 0.42 0.5 ptop $in vdd $out pbot
}
mos base_switch sky130_fd_pr__pfet_01v8_hvt 33.0 $prow 1.5 0.6 ptop vss vdd dbase pbot
mos gate_p1 sky130_fd_pr__pfet_01v8_hvt 37.0 $prow 0.42 2 ptop timer vdd bypass pbot
mos gate_p2 sky130_fd_pr__pfet_01v8 41.0 $prow 0.42 0.5 ptop test_en_n vdd bypass pbot
mos gate_p5 sky130_fd_pr__pfet_01v8 44.0 $prow 0.42 0.5 ptop good vdd bypass pbot
mos keeper sky130_fd_pr__pfet_01v8_hvt 51.0 $prow 0.55 8 ptop bypass vdd timer pbot
mos bypass_inv_p sky130_fd_pr__pfet_01v8 58.0 $prow 0.42 1 ptop bypass vdd bypass_n pbot
rect nwell -3.0 [expr {$prow - 2.6}] 61.0 [expr {$prow + 1.6}]
tap nsubdiff nsubdiffcont -2.5 60.5 [expr {$prow - 1.9}] pbot vdd

# TRIM INVERTERS, BYPASS GATE, RE-ARM AND TIMER DISCHARGE, NMOS
set bottom [channel ntop [expr {$bottom - 1.0}] [concat $codes test_en test_en_n timer bypass $kicks bypass_n bad]]
set nrow [expr {$bottom - 2.0}]
set bottom [channel nbot [expr {$nrow - 2.8}] [concat vss $inverted test_en_n timer bypass gate_mid gate_low bypass_n]]
for {set bit 0} {$bit <= 6} {incr bit} {
    set x [expr {$bit * 5.0}]
    set in [expr {$bit < 6 ? "code$bit" : "test_en"}]
    mos inv_n$bit sky130_fd_pr__nfet_01v8 $x $nrow 0.42 0.5 ntop $in vss ${in}_n nbot
}
mos gate_n1 sky130_fd_pr__nfet_01v8 35.0 $nrow 0.42 1 ntop timer gate_mid bypass nbot
mos gate_n2 sky130_fd_pr__nfet_01v8 39.0 $nrow 0.42 1 ntop test_en_n gate_low gate_mid nbot
set x 43.0
foreach kick $kicks {
    mos rearm_$kick sky130_fd_pr__nfet_01v8_lvt $x $nrow 0.42 1 ntop $kick vss timer nbot
    set x [expr {$x + 3.0}]
}
# The supply edge's discharger's further fingers, b onwards
for {set finger 1} {$finger < $supply_kick_fingers} {incr finger} {
    mos rearm_kick_supply_[string index abcdefgh $finger] sky130_fd_pr__nfet_01v8_lvt $x $nrow 0.42 1 ntop kick_supply vss timer nbot
    set x [expr {$x + 3.0}]
}
mos empty_timer sky130_fd_pr__nfet_01v8_lvt $x $nrow 0.42 1 ntop bad vss timer nbot
set x [expr {$x + 3.0}]
mos fall_end sky130_fd_pr__nfet_01v8 $x $nrow 0.42 0.5 ntop bypass_n vss gate_low nbot
set x [expr {$x + 3.0}]
mos bypass_inv_n sky130_fd_pr__nfet_01v8 $x $nrow 0.42 1 ntop bypass vss bypass_n nbot
tap psubdiff psubdiffcont -2.5 [expr {$x + 1.5}] [expr {$nrow - 1.9}] nbot vss

# TIMER MIRROR AND SUPPLY GOOD, PMOS
# The mirror's diode, the timer's eight fingers and the detector's two, all
# of one size, then the detector's comparator and inverter.
set bottom [channel mtop [expr {$bottom - 1.0}] {mirror detect good}]
set mrow [expr {$bottom - 2.4}]
set bottom [channel mbot [expr {$mrow - 3.0}] {vdd mirror timer detect good bad}]
set x 3.0
foreach {name drain} {mirror_p mirror timer_p1 timer timer_p2 timer timer_p3 timer timer_p4 timer timer_p5 timer
        timer_p6 timer timer_p7 timer timer_p8 timer detect_p1 detect detect_p2 detect} {
    mos $name sky130_fd_pr__pfet_01v8 $x $mrow 0.42 1 mtop mirror vdd $drain mbot
    set x [expr {$x + 6.0}]
}
set x [expr {$x - 0.5}]
mos good_p sky130_fd_pr__pfet_01v8_lvt $x $mrow 0.42 2 mtop detect vdd good mbot
set x [expr {$x + 4.0}]
mos bad_p sky130_fd_pr__pfet_01v8 $x $mrow 0.42 0.5 mtop good vdd bad mbot
rect nwell -3.0 [expr {$mrow - 2.6}] [expr {$x + 3.0}] [expr {$mrow + 1.8}]
tap nsubdiff nsubdiffcont -2.5 [expr {$x + 2.5}] [expr {$mrow - 1.9}] mbot vdd

# TIMER MIRROR AND SUPPLY GOOD, NMOS
# The load copy's diode, its 1:1 output into the pfet diode, and the
# detector's sink and inverter.
set bottom [channel qtop [expr {$bottom - 1.0}] {sense good}]
set qrow [expr {$bottom - 2.4}]
set bottom [channel qbot [expr {$qrow - 3.0}] {vss sense mirror good bad}]
set x 3.0
foreach {name drain} {sense_diode sense mirror_out mirror} {
    mos $name sky130_fd_pr__nfet_01v8 $x $qrow 0.42 1 qtop sense vss $drain qbot
    set x [expr {$x + 6.0}]
}
set x [expr {$x + 2.0}]
mos good_n sky130_fd_pr__nfet_01v8 $x $qrow 0.42 2 qtop sense vss good qbot
set x [expr {$x + 6.5}]
mos bad_n sky130_fd_pr__nfet_01v8 $x $qrow 0.42 0.5 qtop good vss bad qbot
tap psubdiff psubdiffcont -2.5 [expr {$x + 1.5}] [expr {$qrow - 1.9}] qbot vss

# LIMITER
# Twelve 10 um nfets in series from gate_low to vss, gates on vcore, in three rows.
set chain gate_low
for {set step 1} {$step < 12} {incr step} { lappend chain limit$step }
lappend chain vss
for {set half 0} {$half < 3} {incr half} {
    set bottom [channel ltop$half [expr {$bottom - 1.0}] {vcore}]
    set lrow [expr {$bottom - 2.0}]
    set bottom [channel lbot$half [expr {$lrow - 2.8}] [lsort -unique [concat [lrange $chain [expr {4 * $half}] [expr {4 * $half + 4}]] vss]]]
    for {set step 0} {$step < 4} {incr step} {
        set index [expr {4 * $half + $step}]
        mos limit_$index sky130_fd_pr__nfet_01v8 [expr {8.0 + 18.0 * $step}] $lrow 0.42 10 ltop$half vcore \
            [lindex $chain [expr {$index + 1}]] [lindex $chain $index] lbot$half
    }
    tap psubdiff psubdiffcont -2.5 [expr {8.0 + 18.0 * 3 + 8.5}] [expr {$lrow - 1.9}] lbot$half vss
}

# KICK PULL-DOWNS AND DIP DISCHARGE
# Native pull-downs clear the kick nodes, and a long native from the timer to
# vdd empties the timer into a supply dip.
set bottom [channel htop [expr {$bottom - 1.0}] {vss timer}]
set hrow [expr {$bottom - 9.5}]
set bottom [channel hbot [expr {$hrow - 10.5}] [concat vdd timer $kicks vss]]
set x 10.0
foreach kick $kicks {
    mos pulldown_$kick sky130_fd_pr__nfet_05v0_nvt $x $hrow 1 4 htop vss vss $kick hbot
    set x [expr {$x + 6.0}]
}
set x [expr {$x + 2.0}]
mos dip_native sky130_fd_pr__nfet_05v0_nvt $x $hrow 1 8 htop timer timer vdd hbot
set x [expr {$x + 8.0}]
foreach side {-9.0 9.0} {
    set y [expr {$hrow + $side}]
    rect mvpsubdiff -2.5 [expr {$y - 0.3}] [expr {$x - 2.0}] [expr {$y + 0.3}]
    rect mvpsubdiffcont -2.3 [expr {$y - 0.1}] [expr {$x - 2.2}] [expr {$y + 0.1}]
    rect locali -2.5 [expr {$y - 0.2}] [expr {$x - 2.0}] [expr {$y + 0.2}]
}
foreach side {-9.0 9.0} { mcon -2.2 [expr {$hrow + $side}] }
set ytrack [attach hbot vss -2.2]
vwire metal1 -2.2 [expr {$hrow + 9.0}] $ytrack 0.34
drop -2.2 $ytrack

# REPLICA STACK
# 64 bypass switches in series on one diffusion strip, drain end on detect,
# source end on vcore, gates on a poly bar tied to vdd. The strip has no
# contacts between gates, so each gap is one internal node.
set replica_n 64
set bottom [channel rtop [expr {$bottom - 1.0}] {vdd}]
set rrow [expr {$bottom - 2.4}]
set bottom [channel rbot [expr {$rrow - 2.0}] {detect vcore vss}]
set rx 10.0
set gate_pitch 0.36
set rend [expr {$rx + 1.0 + ($replica_n - 1) * $gate_pitch + 0.15}]
rect ndiffusion $rx [expr {$rrow - 0.21}] $rend [expr {$rrow + 0.21}]
for {set step 0} {$step < $replica_n} {incr step} {
    set gx [expr {$rx + 0.5 + $step * $gate_pitch}]
    rect nfetlvt $gx [expr {$rrow - 0.21}] [expr {$gx + 0.15}] [expr {$rrow + 0.21}]
    rect poly $gx [expr {$rrow + 0.21}] [expr {$gx + 0.15}] [expr {$rrow + 0.45}]
    rect poly $gx [expr {$rrow - 0.21}] [expr {$gx + 0.15}] [expr {$rrow - 0.36}]
}
# gate bar, contacted at its left end
set bar_left [expr {$rx + 0.5}]
set bar_right [expr {$rend - 0.5}]
rect poly $bar_left [expr {$rrow + 0.45}] $bar_right [expr {$rrow + 0.9}]
set px [expr {$bar_left + 0.3}]
set py [expr {$rrow + 0.675}]
pad pcontact $px $py 0.085
pad locali $px $py 0.17
mcon $px $py
gate_up $px [expr {$rrow + 0.3}] rtop vdd
# ends: drain on detect at the left, source on vcore at the right
foreach {ex net} [list [expr {$rx + 0.25}] detect [expr {$rend - 0.25}] vcore] {
    pad ndcontact $ex $rrow 0.085
    pad locali $ex $rrow 0.17
    mcon $ex $rrow
    strip_down $ex $rrow rbot $net
}
tap psubdiff psubdiffcont [expr {$rx - 1.0}] [expr {$rend + 1.0}] [expr {$rrow - 1.3}] rbot vss

# FILTER
# Two pseudo-resistor sections above the array, each in its own n-well tied
# to its source, the NMOS bypass switches, and the gate on vmid that bypass_n
# drives once the switches are off. vfilt has the bottom track, next to vss;
# bypass_n has a channel of its own, 1.2 um above vcore, and vmid's gate track
# has vss between it and the bypass gate's.
set bottom [channel fbot 66.6 {vcore vmid vss vfilt}]
set frow 69.8
channel fret 67.8 {bypass_n}
channel ftop [expr {$frow + 2.2}] {vmid vss bypass}
foreach {name x source drain} {ladder1 40.0 vcore vmid ladder2 56.0 vmid vfilt} {
    mos $name sky130_fd_pr__pfet_01v8_hvt $x $frow 0.6 8 ftop vss $source $drain fbot
    rect nwell [expr {$x - 6.2}] [expr {$frow - 1.5}] [expr {$x + 4.8}] [expr {$frow + 1.5}]
    rect nsubdiff [expr {$x - 5.6}] [expr {$frow - 0.8}] [expr {$x - 5.1}] [expr {$frow + 0.8}]
    rect nsubdiffcont [expr {$x - 5.435}] [expr {$frow - 0.6}] [expr {$x - 5.265}] [expr {$frow + 0.6}]
    rect locali [expr {$x - 5.52}] [expr {$frow - 0.7}] [expr {$x - 5.18}] [expr {$frow + 0.7}]
    mcon [expr {$x - 5.35}] $frow
    hwire metal1 $frow [expr {$x - 5.35}] [expr {$x - 4.145}] 0.34
}
mos bypass1 sky130_fd_pr__nfet_01v8_lvt 66.0 $frow 0.42 0.15 ftop bypass vcore vmid fbot
mos bypass2 sky130_fd_pr__nfet_01v8_lvt 68.5 $frow 0.42 0.15 ftop bypass vcore vfilt fbot
mos return_vmid sky130_fd_pr__nfet_01v8 71.5 $frow 0.42 0.5 ftop vmid bypass_n bypass_n fret
tap psubdiff psubdiffcont 64.5 76.0 [expr {$frow - 1.6}] fbot vss

close_channels

# CAPACITORS
# One column beside the bus, so that no track crosses another bottom plate.
# The bypass gate's 32 x 32 um is drawn as two plates of 25.6 x 20 um, the
# same area, since the kit's plate ends at 30 um.
# The bottom plate's metal3 runs straight out to its spine; the top plate
# leaves on metal4 above the plate and drops to a metal3 track.
proc mim {name x y w l top bottom} {
    device $name sky130_fd_pr__cap_mim_m3_1 $x $y w $w l $l
    set plate_x [expr {$x - 0.73}]
    set exit_y [expr {$y + $l / 2.0 + 2.0}]
    rect metal4 [expr {$plate_x - 0.5}] [expr {$y + $l / 2.0 - 1.0}] [expr {$plate_x + 0.5}] [expr {$exit_y + 0.25}]
    via3 $plate_x $exit_y
    track $top $exit_y [expr {$plate_x - 0.25}]
    track $bottom $y [expr {$x + $w / 2.0 + 0.5}]
}

set y 75.0
foreach {name w top bottom} {
    filter2 22 vfilt vss
    filter1 22 vmid vss
    timer 16 timer vss
    gate_a 25.6 vdd bypass
    gate_b 25.6 vdd bypass
} {
    set l [expr {$w < 25 ? $w : 20.0}]
    set y [expr {$y + $l / 2.0 + 0.2}]
    mim cap_$name [expr {$spine_x0 - 3.0 - $w / 2.0}] $y $w $l $top $bottom
    set y [expr {$y + $l / 2.0 + 3.6}]
}
foreach kick $kicks {
    set kick_w 8.0
    if {$kick eq "kick_test"} {
        set source test_en_n
    } elseif {$kick eq "kick_supply"} {
        set source vdd
        set kick_w 16.0
    } else {
        set bit [string index $kick 4]
        set source [expr {[string index $kick 5] eq "r" ? "code$bit" : "code${bit}_n"}]
    }
    set y [expr {$y + $kick_w / 2.0 + 0.2}]
    mim cap_$kick [expr {$spine_x0 - 3.0 - $kick_w / 2.0}] $y $kick_w $kick_w $kick $source
    set y [expr {$y + $kick_w / 2.0 + 3.6}]
}

# SPINES
foreach net $spine_order {
    lassign $spine_span($net) low high
    vwire metal2 [spine $net] [expr {$low - 0.5}] [expr {$high + 0.5}] 0.5
}

# LABELS
# Ports in the schematic's order, then the inner nets, so that probes and
# the extracted netlist keep the schematic's names.
set ports {vdd vss code0 code1 code2 code3 code4 code5 test_en vcore vfilt}
set index 1
foreach net $ports {
    lassign $spine_span($net) low high
    set x [spine $net]
    rect metal2 [expr {$x - 0.25}] [expr {$low - 0.5}] [expr {$x + 0.25}] [expr {$low - 0.1}]
    label $net c metal2
    port make $index
    incr index
}
foreach net $spine_order {
    if {[lsearch -exact $ports $net] >= 0} { continue }
    lassign $spine_span($net) low high
    set x [spine $net]
    rect metal2 [expr {$x - 0.25}] [expr {$low - 0.5}] [expr {$x + 0.25}] [expr {$low - 0.1}]
    label $net c metal2
}

# OUTPUT
select top cell
writeall force
gds write core.gds
quit -noprompt
