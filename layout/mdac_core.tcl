# MDAC core layout

set out build/layout/mdac_core.gds

# Array and column grid, in um. Metal3 that is not a unit's own bottom plate
# must keep 1.34 um from its MIM layer, which sets the pitch.
set px 11.0
set py 9.6
set x0 2.0
set y0 10.0
set center [expr {$x0 + 2.5 * $px + 4.075}]
set xtrack [expr {$x0 + 5 * $px + 10.41}]
set xleftnmos [expr {$xtrack + 6.4}]
set xleftpmos [expr {$xleftnmos + 2.6}]
set xrightpmos [expr {$xleftpmos + 2.42}]
set xrightnmos [expr {$xrightpmos + 3.44}]
set xjog [expr {2 * $xrightpmos - $xtrack + 1.2}]
set xend [expr {$xjog + 1.8}]
set ytop [expr {$y0 + 5 * $py + 9.7}]
set yland [expr {$ytop + 0.85}]
set ymax [expr {$ytop + 5.6}]

# Bottom-plate buses under the array, and reference joins below them
set band {BSP -1.6 BFP -2.6 BSN -3.6 BFN -4.6}
set join {VREFP -6.0 VCM -7.0 VREFN -8.0}

# Column tracks, counted from the array outward on each side
set tracks(P) {BSP BFP INP VREFP VCM VREFN OUTP}
set tracks(N) {BSN BFN INN VREFN VCM VREFP OUTN}

# Switch rows from the top: cap-side net, other net, gates, P and N device names
set rows {
    1 BS IN PH1 PH1B {MNSP MPSP MNSN MPSN}
    2 BF IN PH1 PH1B {MNFP MPFP MNFN MPFN}
    3 BS REF3 DP DPB {MNPP MPPP MNPN MPPN}
    4 BS VCM DZ DZB {MNZP MPZP MNZN MPZN}
    5 BS REF5 DM DMB {MNMP MPMP MNMN MPMN}
    6 BF OUT PH2 PH2B {MNOP MPOP MNON MPON}
}

# Cs and Cf units of the P side by row in columns 1 and 2, mirrored on the N side
set pattern {1 {S F} 2 {F S} 3 {F S} 4 {S F}}

proc ongrid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid [expr {min($x1, $x2)}]]um [ongrid [expr {min($y1, $y2)}]]um \
        [ongrid [expr {max($x1, $x2)}]]um [ongrid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc pad {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

proc hwire {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Paint a via with its landing pads. The via1 pads are stretched along the
# wire below, vertical or horizontal, to meet the one-sided enclosure rule.
proc via {kind x y {along v}} {
    switch $kind {
        via1 {
            if {$along eq "v"} {
                pad metal1 $x $y 0.26 0.32
                pad metal2 $x $y 0.32 0.26
            } else {
                pad metal1 $x $y 0.32 0.26
                pad metal2 $x $y 0.26 0.32
            }
        }
        via2 {
            pad metal2 $x $y 0.37 0.37
            pad metal3 $x $y 0.37 0.37
        }
        via3 {
            pad metal3 $x $y 0.5 0.5
            pad metal4 $x $y 0.4 0.4
        }
        via4 {
            pad metal4 $x $y 1.18 1.18
            pad metal5 $x $y 1.8 1.8
        }
    }
    set size [dict get {via1 0.26 via2 0.28 via3 0.32 via4 1.18} $kind]
    pad $kind $x $y $size $size
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc device {name kind x y args} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
}

# Place a 7.75 um MIM unit by its plate boundary. A flipped unit has its
# bottom-plate strip on the left.
proc unit {name x y flip} {
    if {$flip} {
        set x [expr {$x - 1.46}]
    }
    device $name cap_mim_m3_1 $x $y w 7.75 l 7.75
    if {$flip} {
        select cell $name
        sideways
        select clear
    }
}

proc mirror {x} {
    global center
    return [expr {2 * $center - $x}]
}

proc label_port {name layer x y} {
    box values [ongrid [expr {$x - 0.1}]]um [ongrid [expr {$y - 0.1}]]um \
        [ongrid [expr {$x + 0.1}]]um [ongrid [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

drc off
load mdac_core
box values 0 0 0 0

# Place the capacitor array
puts "mdac_core: capacitor array"
set count(S,P) 0
set count(F,P) 0
set count(S,N) 0
set count(F,N) 0
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {$x0 + $c * $px}]
        set y [expr {$y0 + $r * $py}]
        set flip [expr {$c <= 2}]
        if {$r >= 1 && $r <= 4 && $c >= 1 && $c <= 4} {
            set side [expr {$c <= 2 ? "P" : "N"}]
            set column [expr {$c <= 2 ? $c : 5 - $c}]
            set kind [lindex [dict get $pattern $r] [expr {$column - 1}]]
            incr count($kind,$side)
            unit XC$kind$side$count($kind,$side) $x $y $flip
            set role($r,$c) $kind
        } else {
            unit XDUM${r}_$c $x $y $flip
            set role($r,$c) D
        }
    }
}

# Connect each active top plate up to metal5
for {set r 1} {$r <= 4} {incr r} {
    for {set c 1} {$c <= 4} {incr c} {
        via via4 [expr {$x0 + $c * $px + 4.075}] [expr {$y0 + $r * $py + 4.075}]
    }
}

# Run the Cs and Cf bottom-plate lines under each column's strip margin.
# Cs takes the inner line in columns 1 and 4 and the outer line in columns
# 2 and 3, so both nets see the same wiring next to the top plates.
puts "mdac_core: bottom-plate wiring"
set ylinetop [expr {$y0 + 4 * $py + 4.4}]
foreach c {1 2 3 4} order {{S F} {F S} {F S} {S F}} {
    set x [expr {$x0 + $c * $px}]
    set side [expr {$c <= 2 ? "P" : "N"}]
    if {$side eq "P"} {
        set lines [list [expr {$x - 0.15}] [expr {$x - 0.7}]]
    } else {
        set lines [list [expr {$x + 8.3}] [expr {$x + 8.85}]]
    }
    foreach kind $order xline $lines {
        set net B$kind$side
        set yband [expr {$y0 + [dict get $band $net]}]
        vwire metal2 $xline [expr {$yband - 0.25}] $ylinetop 0.3
        stack $xline $yband 2 4
        lappend bandx($net) $xline
        for {set r 1} {$r <= 4} {incr r} {
            if {$role($r,$c) eq $kind} {
                via via2 $xline [expr {$y0 + $r * $py + 4.075}]
            }
        }
    }
}

# Tie the dummy ring on metal4: each dummy's plates shorted, neighbours joined
puts "mdac_core: dummy ring"
proc plate {c} {
    global x0 px
    set x [expr {$x0 + $c * $px}]
    if {$c <= 2} {
        return [list [expr {$x - 1.44}] [expr {$x + 7.755}]]
    }
    return [list [expr {$x + 0.395}] [expr {$x + 9.59}]]
}
for {set r 0} {$r < 6} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        if {$role($r,$c) ne "D"} {
            continue
        }
        set y [expr {$y0 + $r * $py}]
        lassign [plate $c] left right
        rect metal4 $left [expr {$y + 3.5}] $right [expr {$y + 4.65}]
    }
}
foreach r {0 5} {
    set y [expr {$y0 + $r * $py}]
    for {set c 0} {$c < 5} {incr c} {
        rect metal4 [lindex [plate $c] 1] [expr {$y + 3.5}] \
            [lindex [plate [expr {$c + 1}]] 0] [expr {$y + 4.65}]
    }
}
foreach c {0 5} {
    set x [expr {$x0 + $c * $px + 4.075}]
    for {set r 0} {$r < 5} {incr r} {
        set y [expr {$y0 + $r * $py}]
        rect metal4 [expr {$x - 0.6}] [expr {$y + 7.7}] [expr {$x + 0.6}] [expr {$y + $py + 0.45}]
    }
}

# Run VSS above the array and tie the corner dummies to it
set xvssp $xleftnmos
set xvssn [expr {$xrightnmos + 1.58}]
hwire metal2 [expr {$x0 + 3.0}] [expr {$xvssn + 0.2}] $ytop 0.4
foreach c {0 5} {
    set x [expr {$x0 + $c * $px + 4.075}]
    rect metal4 [expr {$x - 0.6}] [expr {$y0 + 5 * $py + 7.7}] [expr {$x + 0.6}] [expr {$ytop + 0.2}]
    stack $x $ytop 2 4
}
label_port VSS metal2 [expr {$x0 + 3.2}] $ytop

# Place the summing-node switches above the array
puts "mdac_core: summing-node switches"
set xmb 18.6
set xmd 21.0
device XMBP nfet_01v8 $xmb $ytop w 2 l 0.15 nf 1 topc 1 botc 0 viagb 100
device XMDP nfet_01v8 $xmd $ytop w 1 l 0.15 nf 1 topc 1 botc 0 viagb 100
device XMDN nfet_01v8 [mirror [expr {$xmd + 1.58}]] $ytop w 1 l 0.15 nf 1 topc 1 botc 0 viagb 100
device XMBN nfet_01v8 [mirror [expr {$xmb + 1.58}]] $ytop w 2 l 0.15 nf 1 topc 1 botc 0 viagb 100

# Tie their rings to VSS and wire sources, drains and gates
foreach x [list $xmb $xmd [mirror [expr {$xmd + 1.58}]] [mirror [expr {$xmb + 1.58}]]] {
    via via1 [expr {$x + 0.79}] $ytop h
}
set xsp [expr {$x0 + $px + 4.075}]
set xsn [mirror $xsp]
hwire metal2 $xsp [expr {$xmd + 1.21}] $yland 0.4
hwire metal2 [mirror [expr {$xmd + 1.21}]] $xsn $yland 0.4
foreach x [list [expr {$xmb + 0.57}] [expr {$xmd + 0.57}] [expr {$xmd + 1.01}]] {
    via via1 $x $yland
    via via1 [mirror $x] $yland
}
set yvcmi [expr {$ytop + 2.0}]
hwire metal2 [expr {$xmb + 0.81}] [mirror [expr {$xmb + 0.81}]] $yvcmi 0.4
via via1 [expr {$xmb + 1.01}] $yvcmi
via via1 [mirror [expr {$xmb + 1.01}]] $yvcmi
label_port VCMI_MDAC metal2 $center $yvcmi
foreach x [list $xmb $xmd] net {PH1E PH1EB} ygate {4.2 5.0} ybottom {2.635 1.635} {
    set yline [expr {$ytop + $ygate}]
    hwire metal2 [expr {$x + 0.59}] [mirror [expr {$x + 0.59}]] $yline 0.4
    foreach xg [list [expr {$x + 0.79}] [mirror [expr {$x + 0.79}]]] {
        vwire metal1 $xg [expr {$ytop + $ybottom}] [expr {$yline + 0.16}] 0.29
        via via1 $xg $yline
    }
    label_port $net metal2 $center $yline
}

# Bring the summing nodes up on metal5 from the top plates to the switches
foreach xs [list $xsp [expr {$xsp + $px}] [mirror [expr {$xsp + $px}]] $xsn] {
    vwire metal5 $xs [expr {$y0 + $py + 3.175}] [expr {$yland + 0.9}] 1.8
}
hwire metal5 [expr {$xsp - 0.9}] [expr {$xsp + $px + 0.9}] $yland 1.8
hwire metal5 [mirror [expr {$xsp + $px + 0.9}]] [expr {$xsn + 0.9}] $yland 1.8
stack $xsp $yland 2 5
stack $xsn $yland 2 5
label_port SUMP metal5 [expr {$xsp + $px / 2.0}] $yland
label_port SUMN metal5 [mirror [expr {$xsp + $px / 2.0}]] $yland

# Place the switch column: each row holds the P gate and its N mirror
puts "mdac_core: switch column"
proc track {side index} {
    global xtrack xrightpmos
    set x [expr {$xtrack + 0.9 * $index}]
    if {$side eq "P"} {
        return $x
    }
    return [expr {2 * $xrightpmos - $x}]
}
proc track_of {side net} {
    global tracks
    return [track $side [lsearch $tracks($side) $net]]
}
foreach {k cap other gaten gatep names} $rows {
    set y [expr {$y0 + (6 - $k) * $py}]
    set yrow($k) $y
    lassign $names pn pp nn np
    device X$pn nfet_01v8_lvt $xleftnmos $y w 6 l 0.15 nf 1 topc 1 botc 0 viagl 100
    device X$pp pfet_01v8_lvt $xleftpmos $y w 6 l 0.35 nf 2 topc 0 botc 1 viagr 100
    device X$np pfet_01v8_lvt $xrightpmos $y w 6 l 0.35 nf 2 topc 0 botc 1 viagl 100
    device X$nn nfet_01v8_lvt $xrightnmos $y w 6 l 0.15 nf 1 topc 1 botc 0 viagr 100

    # Join the two PMOS fingers' gates
    foreach x [list $xleftpmos $xrightpmos] {
        rect metal1 [expr {$x + 0.735}] [expr {$y + 0.35}] [expr {$x + 1.685}] [expr {$y + 0.68}]
    }

    # Strap each gate pair's cap side and other side out to its tracks
    foreach side {P N} {
        set capnet $cap$side
        set othernet [dict get [list IN IN$side OUT OUT$side VCM VCM \
            REF3 [expr {$side eq "P" ? "VREFP" : "VREFN"}] \
            REF5 [expr {$side eq "P" ? "VREFN" : "VREFP"}]] $other]
        set xcap [track_of $side $capnet]
        set xother [track_of $side $othernet]
        set ycap [expr {$y + 2.5}]
        set yother [expr {$y + 4.7}]
        if {$side eq "P"} {
            set capstrips [list [expr {$xleftnmos + 1.01}] [expr {$xleftpmos + 1.21}]]
            set otherstrips [list [expr {$xleftnmos + 0.57}] [expr {$xleftpmos + 0.57}] [expr {$xleftpmos + 1.85}]]
        } else {
            set capstrips [list [expr {$xrightnmos + 0.57}] [expr {$xrightpmos + 1.21}]]
            set otherstrips [list [expr {$xrightnmos + 1.01}] [expr {$xrightpmos + 0.57}] [expr {$xrightpmos + 1.85}]]
        }
        foreach net [list $capnet $othernet] xt [list $xcap $xother] \
            yy [list $ycap $yother] strips [list $capstrips $otherstrips] {
            set xs [concat $strips $xt]
            hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $yy 0.4
            foreach xstrip $strips {
                via via1 $xstrip $yy
            }
            via via2 $xt $yy
            lappend reach($side,$net) $yy
        }
    }

    # Run the gate lines out to the right edge
    set yn [expr {$y + 6.75}]
    set yp [expr {$y + 0.515}]
    hwire metal2 [expr {$xleftnmos + 0.59}] $xend $yn 0.4
    hwire metal2 [expr {$xleftpmos + 1.01}] $xend $yp 0.4
    via via1 [expr {$xleftnmos + 0.79}] $yn h
    via via1 [expr {$xrightnmos + 0.79}] $yn h
    via via1 [expr {$xleftpmos + 1.21}] $yp h
    via via1 [expr {$xrightpmos + 1.21}] $yp h
    if {$k != 2} {
        label_port $gaten metal2 [expr {$xend - 0.2}] $yn
        label_port $gatep metal2 [expr {$xend - 0.2}] $yp
    }
}

# Join the phi1 gate lines of rows 1 and 2
foreach x [list $xjog [expr {$xjog + 0.9}]] dy {6.75 0.515} {
    vwire metal3 $x [expr {$yrow(2) + $dy}] [expr {$yrow(1) + $dy}] 0.4
    via via2 $x [expr {$yrow(2) + $dy}]
    via via2 $x [expr {$yrow(1) + $dy}]
}

# Tie the NMOS rings to VSS and the shared PMOS ring side to VDD
set ybottom [expr {$y0 - 0.115}]
vwire metal1 $xvssp $ybottom [expr {$ytop + 0.2}] 0.23
vwire metal1 $xvssn $ybottom [expr {$ytop + 0.2}] 0.23
via via1 $xvssp $ytop
via via1 $xvssn $ytop
set xvdd [expr {$xleftpmos + 2.42}]
vwire metal1 $xvdd [expr {$y0 - 0.8}] [expr {$yrow(1) + 7.285}] 0.23
label_port VDD metal1 $xvdd [expr {$y0 - 0.6}]

# Run the bottom-plate buses and reference joins, then the tracks
puts "mdac_core: buses and tracks"
foreach {net dy} $band {
    set side [string index $net end]
    set yband [expr {$y0 + $dy}]
    set xt [track_of $side $net]
    set xs [concat $bandx($net) $xt]
    hwire metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $yband 0.6
    via via3 $xt $yband
    lappend reach($side,$net) $yband
}
foreach {net dy} $join {
    set yjoin [expr {$y0 + $dy}]
    set xp [track_of P $net]
    set xn [track_of N $net]
    hwire metal2 [expr {$xp - 0.2}] [expr {$xn + 0.2}] $yjoin 0.4
    via via2 $xp $yjoin
    via via2 $xn $yjoin
    lappend reach(P,$net) $yjoin
    lappend reach(N,$net) $yjoin
    label_port $net metal2 [expr {($xp + $xn) / 2.0}] $yjoin
}
foreach side {P N} {
    lappend reach($side,IN$side) [expr {$ymax - 0.2}]
    lappend reach($side,OUT$side) [expr {$y0 - 8.8}]
    foreach net $tracks($side) {
        set x [track_of $side $net]
        set ys $reach($side,$net)
        vwire metal3 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] 0.4
    }
    label_port IN$side metal3 [track_of $side IN$side] [expr {$ymax - 0.3}]
    label_port OUT$side metal3 [track_of $side OUT$side] [expr {$y0 - 8.7}]
}

# Write the layout
file mkdir [file dirname $out]
gds write $out
puts "mdac_core: wrote $out"
quit -noprompt
