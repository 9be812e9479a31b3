# Block simulations that give the model its parameters at one corner: OTA gain,
# settling, kT/C and OTA noise from .noise, and fixed-seed draws of comparator
# offsets at v, DAC1 units and ladder segments

source [file join [file dirname [info script]] whole_circuit.tcl]

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# signoff's header text; with a seed, mismatch on and that seed, and without
# one, mismatch off. The OTA decks need it off: with mismatch their
# common-mode loop gain measure fails in four of five samples at tt.
proc blocks::header {{seed ""}} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)]} {
            error "$name is not set: run this bench through signoff"
        }
    }
    set channel [open $env(SIGNOFF_HEADER) r]
    set text [read $channel]
    close $channel
    if {![regsub -line {^\.param MC_MM_SWITCH=\d+} $text ".param MC_MM_SWITCH=[expr {$seed ne {}}]" text]} {
        error "no MC_MM_SWITCH in the header"
    }
    if {$seed ne ""} {
        if {![regsub -line {seed=\d+} $text "seed=$seed" text]} {
            set text "$text\n.option seed=$seed"
        }
    }
    return $text
}

# a block deck of benches/ with its own cell includes dropped, since the
# netlist that signoff wrote holds every cell
proc blocks::bench_deck {bench header {extra ""}} {
    variable root
    global env
    set channel [open [file join $root benches $bench.sp] r]
    set lines [split [read $channel] "\n"]
    close $channel
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+\S*build/} $line]} {
            continue
        }
        if {$extra ne "" && [string trim $line] eq ".endc"} {
            lappend body $extra
        }
        lappend body $line
    }
    return [join [list [lindex $lines 0] $header ".include $env(SIGNOFF_NETLIST)" {*}$body] "\n"]
}

proc blocks::write_header {folder name text} {
    set file [file join $folder $name]
    set channel [open $file w]
    puts $channel $text
    close $channel
    return $file
}

# output noise of the integrating phase of each OTA bench, 10 Hz to 10 MHz;
# below 10 Hz the bench's 1 Tohm bias resistors would dominate
proc blocks::ota {folder which header} {
    set extra "noise v(obp,obn) vib1 dec 10 10 10meg\nlet noise_rms = onoise_total\nprint noise_rms"
    set seconds [whole::run $folder $which [bench_deck $which $header $extra]]
    return [dict create gain_db [whole::logged $folder $which gain_db] \
        noise_rms [whole::logged $folder $which noise_rms] seconds $seconds]
}

proc blocks::settle {folder header} {
    set seconds [whole::run $folder settle [bench_deck settle $header]]
    return [dict create error_pct [whole::logged $folder settle error_pct] seconds $seconds]
}

# kT/C of one side of Cs (seven units) and of C1, each behind a kit switch
# that is on, integrated by .noise far past the RC corner
proc blocks::sampling_noise {folder header} {
    global env
    set text [join [list "cunning-pair sampled noise of Cs and C1" $header ".include $env(SIGNOFF_NETLIST)" {
Vgate gate 0 {vdd}
Vsource source 0 dc 0.9 ac 1
Xs1 source gate top1 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCs0 top1 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1
XCs1 top1 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1
XCs2 top1 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1
XCs3 top1 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1
XCs4 top1 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1
XCs5 top1 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1
XCs6 top1 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1
Xs2 source gate top2 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1 top2 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
.control
set num_threads=1
op
noise v(top1) vsource dec 20 1k 1e12
let cs_ktc = onoise_total^2
print cs_ktc
noise v(top2) vsource dec 20 1k 1e12
let c1_ktc = onoise_total^2
print c1_ktc
.endc
.end}] "\n"]
    set seconds [whole::run $folder sampling $text]
    return [dict create cs_ktc [whole::logged $folder sampling cs_ktc] \
        c1_ktc [whole::logged $folder sampling c1_ktc] seconds $seconds]
}

# The offset deck: each comparator is one qslice with its own summing
# capacitors, every loop term at the common mode, and bench sources with 5 ns
# edges behind 2 kohm for the even path's slots. Threshold pins are servoed by
# a successive approximation as in the comparator_summing testbench.
proc blocks::offset_text {count} {
    set text {
.param tclk = 62.5u
.param tfirst = 45u
.param first_step = 24m
.param dmove = 0.2u
.param vcm = 0.9
Vgate gate 0 PULSE(0 1 {tfirst + tclk + dmove} 20n 20n 60n {tclk})
.func after(t) {floor((t - tfirst - dmove + 50n)/tclk)}
.func stepsize(m) {m < 1 ? 0 : first_step*pow(0.5, m - 1)}
.func servo(q, t) {1n*stepsize(after(t))*tanh(20*(q/vdd - 0.5))*v(gate)/80n}

Vdd vdd 0 PWL(0 0 10u {vdd})

* slots of the even quantizer around the clk rise at tfirst + n tclk
Vstrobe strobe_source 0 PULSE(0 {vdd} {tfirst} 5n 5n 0.16u {tclk})
Vpre pre_source 0 PULSE(0 {vdd} {tfirst - tclk/2 + 0.83u} 5n 5n {tclk/2 - 0.46u} {tclk})
Vrstt rstt_source 0 PULSE({vdd} 0 {tfirst - tclk/2 + 3.2u} 5n 5n {tclk/2 - 2.6u} {tclk})
Vrst rst_source 0 PULSE({vdd} 0 {tfirst - tclk/2 + 3.205u} 5n 5n {tclk/2 - 2.605u} {tclk})
Vrstb rstb_source 0 PULSE(0 {vdd} {tfirst - tclk/2 + 3.205u} 5n 5n {tclk/2 - 2.605u} {tclk})
Vevl evl_source 0 PULSE(0 {vdd} {tfirst - tclk/2 + 3.21u} 5n 5n {tclk/2 - 2.84u} {tclk})
Vevlb evlb_source 0 PULSE({vdd} 0 {tfirst - tclk/2 + 3.21u} 5n 5n {tclk/2 - 2.84u} {tclk})
Rstrobe strobe_source strobe 2k
Rpre pre_source pre 2k
Rrstt rstt_source rstt 2k
Rrst rst_source rst 2k
Rrstb rstb_source rstb 2k
Revl evl_source evl 2k
Revlb evlb_source evlb 2k
cstrobe strobe 0 50f
crst rst 0 50f
crstb rstb 0 50f
crstt rstt 0 50f
cevl evl 0 50f
cevlb evlb 0 50f

* loop terms at the common mode behind the OTA and switch impedance
Vmid mid_source 0 {vcm}
Rap mid_source ap 3k
Ran mid_source an 3k
Rcp mid_source cp 3k
Rcn mid_source cn 3k
Ry2xp mid_source y2xp 3k
Ry2xn mid_source y2xn 3k
cap ap 0 100f
can an 0 100f
ccp cp 0 100f
ccn cn 0 100f
Vvcmq vcmq_source 0 {vrefn + 5*(vrefp - vrefn)/14}
Rvcmq vcmq_source vcmq 100k
cvcmq vcmq 0 1p

* preamplifier bias as in the quantizer
Ibias ibias 0 100n
XMb1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb2 vbn ibias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb3 vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
}
    set saves {}
    for {set k 1} {$k <= $count} {incr k} {
        append text [string map [list @ $k] {
Bservo@ 0 t@ I = servo(v(q@), time)
Ct@ t@ 0 1n
Btp@ tp@_source 0 V = vcm + v(t@)/2
Btn@ tn@_source 0 V = vcm - v(t@)/2
Rtp@ tp@_source tp@ 400k
Rtn@ tn@_source tn@ 400k
Xslice@ ap an cp cn tp@ tn@ y2xp y2xn vcmq rst rstb rstt evl evlb strobe pre vbn q@ vdd 0 qslice
cq@ q@ 0 5f
}]
        lappend saves "v(t$k)"
    }
    return [list $text $saves]
}

# DAC1 units of both paths (nine per side) and the 14 ladder segments, each
# its own instance so that each draws its own mismatch
proc blocks::unit_text {} {
    set text "\n* DAC1 units, read at 1 MHz\n"
    foreach side {e o} {
        for {set k 0} {$k < 9} {incr k} {
            foreach plate {p n} {
                set name $side$k$plate
                append text "Vu$name u$name 0 dc 0 ac 1\n"
                append text "XCu$name u$name 0 sky130_fd_pr__cap_mim_m3_1 W=5.2 L=5.2 MF=1 m=1\n"
            }
        }
    }
    append text "\n* ladder segments, each across 57.1 mV\n"
    for {set k 0} {$k < 14} {incr k} {
        append text "Vr$k r$k 0 dc 0.0571\n"
        append text "XR$k r$k 0 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1\n"
    }
    return $text
}

# one draw: offsets at v of 14 comparators (seven a path), DAC1 unit weights
# and ladder segment weights, each normalised to its mean
proc blocks::draw {folder seed} {
    global env
    set name draw$seed
    lassign [offset_text 14] offsets saves
    set control "\n.options method=gear reltol=1e-3 bypass=0 trtol=1\n.control\nset num_threads=1\n"
    append control "op\n"
    for {set k 0} {$k < 14} {incr k} {
        append control "let segment$k = 0.0571 / abs(i(vr$k))\nprint segment$k\n"
    }
    append control "ac lin 1 1meg 1meg\n"
    foreach side {e o} {
        for {set k 0} {$k < 9} {incr k} {
            append control "let unit_$side$k = (abs(i(vu${side}${k}p)) + abs(i(vu${side}${k}n))) / (4 * pi * 1e6)\nprint unit_$side$k\n"
        }
    }
    append control "save [join $saves { }]\ntran 1u 483.5u 0 2u uic\nlet last = length(v(t1)) - 1\n"
    for {set k 1} {$k <= 14} {incr k} {
        append control "let offset$k = -1000*v(t$k)\[last\]\nprint offset$k\n"
    }
    append control ".endc\n"
    set text [join [list "cunning-pair model draw $seed: comparator offsets, DAC1 units, ladder segments" \
        [header $seed] ".include $env(SIGNOFF_NETLIST)" $offsets [unit_text] $control ".end"] "\n"]
    set seconds [whole::run $folder $name $text]

    set result [dict create seconds $seconds]
    for {set k 1} {$k <= 14} {incr k} {
        set side [expr {$k <= 7 ? "e" : "o"}]
        set index [expr {$k <= 7 ? $k : $k - 7}]
        dict set result offset_$side$index [expr {[whole::logged $folder $name offset$k] / 1000.0}]
    }
    set units {}
    foreach side {e o} {
        for {set k 0} {$k < 9} {incr k} {
            lappend units [whole::logged $folder $name unit_$side$k]
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$units] / [llength $units]}]
    set n 0
    foreach side {e o} {
        for {set k 0} {$k < 9} {incr k} {
            dict set result unit_$side$k [expr {[lindex $units $n] / $mean}]
            incr n
        }
    }
    set segments {}
    for {set k 0} {$k < 14} {incr k} {
        lappend segments [whole::logged $folder $name segment$k]
    }
    set mean [expr {[tcl::mathop::+ {*}$segments] / 14.0}]
    for {set k 0} {$k < 14} {incr k} {
        dict set result segment$k [expr {[lindex $segments $k] / $mean}]
    }
    return $result
}

# noise sigmas per sample from kT/C of one side of Cs and of C1 (V^2) and the
# OTAs' integrated output noise (V rms)
proc blocks::noise_estimates {cs_ktc c1_ktc ota1_rms ota2_rms} {
    # Differential input-referred variance of integ1 per sample: both sides,
    # the sampling and the integrating phase, with DAC1's nine units charged
    # alongside the seven of Cs. integ2 takes C1 and its two C2 units.
    set sample_variance [expr {2.0 * 2.0 * $cs_ktc * (1.0 + 9.0 / 7.0)}]

    # An OTA's output noise at the end of its phase is kept on the integrating
    # capacitor only in the share that flowed through the input capacitors,
    # r / (1 + r) with r their ratio to it (16/14 for integ1, 3 for integ2).
    set y1_noise [expr {$ota1_rms * (16.0 / 14.0) / (1.0 + 16.0 / 14.0)}]
    set y2_variance [expr {2.0 * 2.0 * $c1_ktc * 3.0 + ($ota2_rms * 0.75) ** 2}]
    return [dict create sample_noise [expr {sqrt($sample_variance)}] \
        y1_noise $y1_noise y2_noise [expr {sqrt($y2_variance)}]]
}

# the corner's parameters of the model: gains, settling, noise and clipping;
# with settle 0 the settling error, about 3e-6 at tt, is taken as zero and its
# five-minute transient is not run
proc blocks::corner {folder {with_settle 1}} {
    global env
    set header [header]
    set ota1 [ota $folder ota1 $header]
    set ota2 [ota $folder ota2 $header]
    if {$with_settle} {
        set settle [settle $folder $header]
    } else {
        set settle [dict create error_pct 0.0 seconds 0.0]
    }
    set sampling [sampling_noise $folder $header]

    set cs_ktc [dict get $sampling cs_ktc]
    set c1_ktc [dict get $sampling c1_ktc]
    set noise [noise_estimates $cs_ktc $c1_ktc [dict get $ota1 noise_rms] [dict get $ota2 noise_rms]]

    # outputs clip 0.2 V inside either rail, per side
    set vdd $env(SIGNOFF_VDD)
    set swing [expr {min(0.9 - 0.2, $vdd - 0.2 - 0.9)}]

    set seconds 0.0
    foreach part [list $ota1 $ota2 $settle $sampling] {
        set seconds [expr {$seconds + [dict get $part seconds]}]
    }
    return [dict create \
        gain1_db [dict get $ota1 gain_db] gain2_db [dict get $ota2 gain_db] \
        settle_pct [dict get $settle error_pct] \
        cs_ktc $cs_ktc c1_ktc $c1_ktc \
        ota1_noise [dict get $ota1 noise_rms] ota2_noise [dict get $ota2 noise_rms] \
        sample_noise [dict get $noise sample_noise] \
        y1_noise [dict get $noise y1_noise] \
        y2_noise [dict get $noise y2_noise] \
        clip [expr {2.0 * $swing}] \
        seconds $seconds]
}

# plusargs of the model from the corner and one draw
proc blocks::parameters {corner draw {noise 1}} {
    set parameters [dict create \
        gain1 [expr {10 ** ([dict get $corner gain1_db] / 20.0)}] \
        gain2 [expr {10 ** ([dict get $corner gain2_db] / 20.0)}] \
        settle1 [expr {[dict get $corner settle_pct] / 100.0}] \
        clip [dict get $corner clip]]
    if {$noise} {
        foreach name {sample_noise y1_noise y2_noise} {
            dict set parameters $name [dict get $corner $name]
        }
    }
    if {$draw ne ""} {
        dict for {key value} $draw {
            if {$key ne "seconds"} {
                dict set parameters $key $value
            }
        }
    }
    return $parameters
}
