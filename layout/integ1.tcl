file mkdir build/layout
cd build/layout
drc off
snap internal
cellname rename (UNNAMED) integ1
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

set ports {vinp vinn vrefp vrefn vcm vcmi s0 s1 s2 s3 s4 s5 s6 s7 pa pab pat pb pbb pbt clr
    outp outn ibias vdd vss}

# geometry helpers, microns
proc q {v} {
    return [format %.3fum [expr {round($v * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [q $x1] [q $y1] [q $x2] [q $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc pad {layer x y} {
    rect $layer [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
}

proc abutment {name} {
    lassign [instance list abutment $name] x1 y1 x2 y2
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# pin bookkeeping: net, x, y, kind (li, m1 or m4), channel
set pins {}
set row 0
set rowx 0
set rowy 0
set rowtop 0

proc pin {net x y kind} {
    global pins row
    lappend pins [list $net $x $y $kind $row]
}

proc grow {y} {
    global rowtop
    if {$y > $rowtop} {set rowtop $y}
}

proc skip {gap} {
    global rowx
    set rowx [expr {$rowx + $gap}]
}

# one finger, gate contact on top only, so that the source can leave below
# type: nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt
# The generator centres the device with its gate contact, so the diffusion
# sits below the cell centre by the shift, and the gate contact begins one
# gap above the diffusion contacts (both read from the generator's output).
proc mos {name type w l d g s b} {
    global rowx rowy
    set w [expr {double($w)}]
    set l [expr {double($l)}]
    box [q $rowx] [q $rowy] [q $rowx] [q $rowy]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf 1 botc 0
    lassign [abutment $name] x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2}]
    set cy [expr {($y1 + $y2) / 2}]
    if {[string match n* $type]} {
        set shift 0.155
        set gap 0.16
    } else {
        set shift 0.18
        set gap 0.205
    }
    set top [expr {$cy + $w / 2 - $shift}]
    set bottom [expr {$cy - $w / 2 - $shift}]
    set sdx [expr {$l / 2 + 0.145}]

    set dx [expr {$cx + $sdx}]
    pad metal1 $dx [expr {($top + $bottom) / 2}]
    pin $d $dx [expr {($top + $bottom) / 2}] m1

    set sx [expr {$cx - $sdx}]
    rect metal1 [expr {$sx - 0.115}] [expr {$bottom - 0.55}] [expr {$sx + 0.115}] $bottom
    pad metal1 $sx [expr {$bottom - 0.35}]
    pin $s $sx [expr {$bottom - 0.35}] m1

    set gy [expr {$top + $gap + 0.115}]
    set gx [expr {$dx + 0.6}]
    rect metal1 $cx [expr {$gy - 0.085}] [expr {$gx + 0.16}] [expr {$gy + 0.085}]
    pad metal1 $gx $gy
    pin $g $gx $gy m1

    pin $b $x1 $cy li
    grow $y2
    skip [expr {$x2 - $x1 + 0.8}]
}

proc dummy {name type w l net} {
    mos $name $type $w $l $net $net $net $net
}

# MIM unit, top plate first as in the schematic
proc cap {name w top bottom} {
    global rowx rowy
    set w [expr {double($w)}]
    box [q $rowx] [q $rowy] [q $rowx] [q $rowy]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    lassign [abutment $name] x1 y1 x2 y2
    set cx [expr {$x1 + $w / 2 + 0.93}]
    set cy [expr {($y1 + $y2) / 2}]
    pin $top [expr {$cx - 0.73}] [expr {$cy + $w / 2 - 0.3}] m4
    pin $bottom [expr {$cx + $w / 2 + 0.67}] [expr {$cy + $w / 2}] m4
    grow [expr {$cy + $w / 2 + 0.2}]
    skip [expr {$w + 1.86 + 1.2}]
}

# res_high_po 0.35 um in segments of 20 um joined in series by metal1
# straps, alternately at the bottom and the top, so that both ends are on top
proc resistor {name segments a b} {
    global rowx rowy
    set xs {}
    for {set i 0} {$i < $segments} {incr i} {
        box [q $rowx] [q $rowy] [q $rowx] [q $rowy]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 ${name}_$i l 20 guard 0
        lassign [abutment ${name}_$i] x1 y1 x2 y2
        set cx [expr {($x1 + $x2) / 2}]
        set cy [expr {($y1 + $y2) / 2}]
        lappend xs $cx
        grow $y2
        skip 2.0
    }
    set up [expr {$cy + 11.5}]
    set down [expr {$cy - 11.5}]
    for {set i 0} {$i < $segments - 1} {incr i} {
        set y [expr {$i % 2 == 0 ? $down : $up}]
        rect metal1 [expr {[lindex $xs $i] - 0.125}] [expr {$y - 0.15}] \
            [expr {[lindex $xs [expr {$i + 1}]] + 0.125}] [expr {$y + 0.15}]
    }
    set first [lindex $xs 0]
    set last [lindex $xs end]
    pad metal1 $first [expr {$cy + 10.7}]
    pin $a $first [expr {$cy + 10.7}] m1
    if {$segments % 2 == 0} {
        pad metal1 $last [expr {$cy + 10.7}]
        pin $b $last [expr {$cy + 10.7}] m1
    } else {
        # odd count ends below: jog right and come up beside the body
        set y [expr {$cy - 10.7}]
        rect metal1 [expr {$last - 0.125}] [expr {$y - 0.15}] [expr {$last + 0.96}] [expr {$y + 0.15}]
        pad metal1 [expr {$last + 0.8}] $y
        pin $b [expr {$last + 0.8}] $y m1
        skip 0.8
    }
}

# kit inverter with a tap cell before it
proc inverter {name a y} {
    global rowx rowy
    box [q $rowx] [q $rowy] [q $rowx] [q $rowy]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1
    skip 0.46
    box [q $rowx] [q $rowy] [q $rowx] [q $rowy]
    getcell sky130_fd_sc_hd__inv_1
    identify $name
    pin $a [expr {$rowx + 0.445}] [expr {$rowy + 1.19}] li
    pin $y [expr {$rowx + 0.905}] [expr {$rowy + 1.36}] li
    grow [expr {$rowy + 2.72}]
    skip 1.38
}

proc tap {} {
    global rowx rowy
    box [q $rowx] [q $rowy] [q $rowx] [q $rowy]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1
    set x [expr {$rowx + 0.23}]
    skip 0.46
    return $x
}

# Every pin is carried up on metal2 (metal4 from a capacitor) into the
# channel above its row, where each net has one metal3 track. A net that
# reaches more than one channel, and every port, has a vertical metal2 trunk
# at the left edge that joins its tracks. Tracks and trunks stand 1.4 um
# apart, well over the metal pitch, because coupling that differs between the
# two halves' nets integrates into an offset of y1 every period.
set pitch 1.4
set channel_base {}
set channel_nets {}

proc end_row {} {
    global pins row rowx rowy rowtop channel_base channel_nets
    set nets {}
    foreach p $pins {
        if {[lindex $p 4] == $row && [lsearch $nets [lindex $p 0]] < 0} {lappend nets [lindex $p 0]}
    }
    set base [expr {$rowtop + 1.0}]
    lappend channel_base $base
    lappend channel_nets $nets
    set rowy [expr {$base + $::pitch * [llength $nets] + 1.2}]
    set rowtop $rowy
    set rowx 0
    incr row
}

proc nwell_over {x1 x2} {
    global rowy rowtop
    rect nwell [expr {$x1 - 0.35}] [expr {$rowy - 0.35}] [expr {$x2 + 0.35}] [expr {$rowtop + 0.35}]
}

# std cells: the clear inverter and one per DAC1 unit
set vpwr_x [tap]
for {set k 0} {$k < 8} {incr k} {
    inverter u${k}_x1 s$k u${k}_sb
}
inverter i_x1 clr clrb
set vgnd_x [tap]
pad metal1 $vpwr_x [expr {$rowy + 2.72}]
pin vdd $vpwr_x [expr {$rowy + 2.72}] m1
pad metal1 $vgnd_x $rowy
pin vss $vgnd_x $rowy m1
end_row

# DAC1 unit switches, NMOS
for {set k 0} {$k < 8} {incr k} {
    mos u${k}_m2 nfet_01v8 0.42 0.15 u${k}_bp u${k}_sb rng vss
    mos u${k}_m3 nfet_01v8_lvt 0.42 0.15 u${k}_bp pa vcm vss
    mos u${k}_m5 nfet_01v8 0.42 0.15 u${k}_bn s$k rng vss
    mos u${k}_m6 nfet_01v8_lvt 0.42 0.15 u${k}_bn pa vcm vss
}
end_row

# PMOS switches in one well
set x0 $rowx
mos i_m1 pfet_01v8 1 0.15 rpg pbb vrefp vdd
mos i_m6 pfet_01v8 0.84 0.15 bsp pab vinp vdd
mos i_m9 pfet_01v8 0.84 0.15 bsn pab vinn vdd
for {set k 0} {$k < 8} {incr k} {
    mos u${k}_m1 pfet_01v8 0.42 0.15 u${k}_bp u${k}_sb rpg vdd
    mos u${k}_m4 pfet_01v8 0.42 0.15 u${k}_bn s$k rpg vdd
}
nwell_over $x0 [expr {$rowx - 0.8}]
end_row

# sampling and reference switches, NMOS
mos i_m2 nfet_01v8 1 0.15 rng pb vrefn vss
mos i_m3 nfet_01v8_lvt 0.42 0.15 rpg pa vcm vss
mos i_m4 nfet_01v8_lvt 0.42 0.15 rng pa vcm vss
mos i_m5 nfet_01v8 0.84 0.15 bsp pa vinp vss
mos i_m7 nfet_01v8_lvt 0.84 0.15 bsp pb vcm vss
mos i_m8 nfet_01v8 0.84 0.15 bsn pa vinn vss
mos i_m10 nfet_01v8_lvt 0.84 0.15 bsn pb vcm vss
end_row

# Cs and DAC1 of both sides in one array, a ring of dummy units around it.
# Sides alternate as a checkerboard and each side takes its DAC1 and Cs
# units in turn, so that every unit has the other side's units beside it.
set order {u0 s0 u1 s1 u2 s2 u3 s3 u4 s4 u5 s5 u6 s6 u7 f}
set taken(p) 0
set taken(n) 0
set dummies 0
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 10} {incr c} {
        if {$r == 0 || $r == 5 || $c == 0 || $c == 9} {
            cap d_c[incr dummies] 5.2 vss vss
            continue
        }
        set side [expr {($r + $c) % 2 == 0 ? "p" : "n"}]
        set unit [lindex $order $taken($side)]
        incr taken($side)
        set top t$side
        switch -glob $unit {
            u* {cap ${unit}_c$side 5.2 $top ${unit}_b$side}
            s* {cap i_cs$side[string index $unit 1] 5.2 $top bs$side}
            f  {cap i_cf$side 5.2 $top [expr {$side eq "p" ? "rpg" : "rng"}]}
        }
    }
    end_row
}

# Ci of each side as two halves of equal area, ABBA between the halves
cap i_cipa 14.03 sn outp
cap i_cina 14.03 sp outn
cap i_cinb 14.03 sp outn
cap i_cipb 14.03 sn outp
end_row

# ota1 NMOS: loads mirrored about the centre between dummies, second stage,
# CMFB switches, then the top-plate and clear switches of integ1
dummy o_dl nfet_01v8 2 2 vss
mos o_m3 nfet_01v8 2 2 o_ap o_ap vss vss
mos o_m4 nfet_01v8 1.8 2 o_ap o_an vss vss
mos o_m14 nfet_01v8 1.8 2 o_an o_ap vss vss
mos o_m13 nfet_01v8 2 2 o_an o_an vss vss
dummy o_dr nfet_01v8 2 2 vss
skip 1.0
mos o_m6 nfet_01v8 12 1 outp o_ap vss vss
mos o_m7 nfet_01v8 12 1 outn o_an vss vss
mos o_m21 nfet_01v8 0.42 0.15 o_sp pa vcm vss
mos o_m24 nfet_01v8 0.42 0.15 o_sp pb outp vss
mos o_m31 nfet_01v8 0.42 0.15 o_sn pa vcm vss
mos o_m34 nfet_01v8 0.42 0.15 o_sn pb outn vss
mos i_m11 nfet_01v8 0.42 0.15 tp pat vcmi vss
mos i_m12 nfet_01v8 0.42 0.15 tp pbt sn vss
mos i_m13 nfet_01v8 0.42 0.15 tn pat vcmi vss
mos i_m14 nfet_01v8 0.42 0.15 tn pbt sp vss
mos i_m15 nfet_01v8 0.42 0.15 sn clr outp vss
mos i_m17 nfet_01v8 0.42 0.15 sp clr outn vss
end_row

# ota1 and clear PMOS on vdd, then the input pair in its own well on the tail
set x0 $rowx
mos o_mb pfet_01v8 2 2 ibias ibias vdd vdd
mos o_m5 pfet_01v8 1.2 2 o_tail ibias vdd vdd
mos o_m8 pfet_01v8 5 2 outp o_cmg vdd vdd
mos o_m9 pfet_01v8 5 2 outn o_cmg vdd vdd
mos o_m22 pfet_01v8 0.42 0.15 o_sp pab vcm vdd
mos o_m23 pfet_01v8 0.42 0.15 o_sbp pab ibias vdd
mos o_m25 pfet_01v8 0.42 0.15 o_sp pbb outp vdd
mos o_m26 pfet_01v8 0.42 0.15 o_sbp pbb o_cmfb vdd
mos o_m32 pfet_01v8 0.42 0.15 o_sn pab vcm vdd
mos o_m33 pfet_01v8 0.42 0.15 o_sbn pab ibias vdd
mos o_m35 pfet_01v8 0.42 0.15 o_sn pbb outn vdd
mos o_m36 pfet_01v8 0.42 0.15 o_sbn pbb o_cmfb vdd
mos i_m16 pfet_01v8 0.42 0.15 sn clrb outp vdd
mos i_m18 pfet_01v8 0.42 0.15 sp clrb outn vdd
nwell_over $x0 [expr {$rowx - 0.8}]
skip 2.5
set x0 $rowx
# each pair device is two 5 um halves, ABBA
dummy o_pl pfet_01v8_lvt 5 1 o_tail
mos o_m1a pfet_01v8_lvt 5 1 o_ap sp o_tail o_tail
mos o_m2a pfet_01v8_lvt 5 1 o_an sn o_tail o_tail
mos o_m2b pfet_01v8_lvt 5 1 o_an sn o_tail o_tail
mos o_m1b pfet_01v8_lvt 5 1 o_ap sp o_tail o_tail
dummy o_pr pfet_01v8_lvt 5 1 o_tail
nwell_over $x0 [expr {$rowx - 0.8}]

# The CMFB capacitors and the gate resistor stand in the same row as their
# switches, because wiring capacitance on the switched plates moves the
# output common mode.
skip 2.0
cap o_c5 3.2 o_sbp o_sp
cap o_c3 4.5 o_cmfb outp
cap o_c4 4.5 o_cmfb outn
cap o_c6 3.2 o_sbn o_sn
resistor o_r1 1 o_cmg o_cmfb
end_row

# ota1 Miller nulling resistors
resistor o_r2 10 o_zp o_ap
skip 1.0
resistor o_r3 10 o_zn o_an
end_row

# ota1 Miller capacitors
cap o_c1 14.5 o_zp outp
cap o_c2 14.5 o_zn outn
end_row

# trunks for nets in more than one channel, and for every port; the
# summing, output and ota1 inner nets take the places nearest the devices
set channels_of [dict create]
foreach p $pins {
    dict lappend channels_of [lindex $p 0] [lindex $p 4]
}
set trunk_x [dict create]
set k 0
set near {tp tn sn sp outp outn o_ap o_an o_sp o_sn o_tail o_zp o_zn}
foreach net [concat $near [lsort [dict keys $channels_of]]] {
    if {[dict exists $trunk_x $net] || ![dict exists $channels_of $net]} continue
    set used [lsort -unique [dict get $channels_of $net]]
    if {[llength $used] > 1 || [lsearch $ports $net] >= 0} {
        dict set trunk_x $net [expr {-2.0 - $pitch * $k}]
        incr k
    }
}

# channel tracks and the stubs that reach them
set track_y [dict create]
for {set ch 0} {$ch < [llength $channel_base]} {incr ch} {
    set base [lindex $channel_base $ch]
    set i 0
    foreach net [lindex $channel_nets $ch] {
        set y [expr {$base + 0.6 + $pitch * $i}]
        dict lappend track_y $net $y
        set xs {}
        foreach p $pins {
            lassign $p pnet x py kind pch
            if {$pnet ne $net || $pch != $ch} continue
            lappend xs $x
            if {$kind eq "m4"} {
                rect metal4 [expr {$x - 0.15}] [expr {$py - 0.15}] [expr {$x + 0.15}] $y
                square metal4 $x $y 0.17
                square via3 $x $y 0.16
                continue
            }
            if {$kind eq "li"} {
                square viali $x $py 0.085
                pad metal1 $x $py
            }
            square via1 $x $py 0.13
            pad metal2 $x $py
            rect metal2 [expr {$x - 0.1}] $py [expr {$x + 0.1}] $y
            square metal2 $x $y 0.185
            square via2 $x $y 0.14
        }
        if {[dict exists $trunk_x $net]} {lappend xs [dict get $trunk_x $net]}
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.2}]
        incr i
    }
}

dict for {net x} $trunk_x {
    set ys [lsort -real [dict get $track_y $net]]
    rect metal2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.185}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.185}]
    foreach y $ys {
        square metal2 $x $y 0.185
        square via2 $x $y 0.14
    }
}

# ports, labelled on their trunks in schematic order
set index 1
foreach net $ports {
    set x [dict get $trunk_x $net]
    set y [lindex [lsort -real [dict get $track_y $net]] 0]
    box [q [expr {$x - 0.15}]] [q [expr {$y - 0.185}]] [q [expr {$x + 0.15}]] [q [expr {$y + 0.185}]]
    label $net c metal2
    port make $index
    incr index
}

select top cell
drc on
writeall force
gds write integ1.gds
quit -noprompt
