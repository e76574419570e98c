file mkdir build/layout
cd build/layout
load notch_core
snap internal

# HELPERS
# Coordinates are in um.
proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Each device is made away from the layout and then moved, because the
# generator drops a new instance that lands exactly on an identical one.
proc place {name device params cx cy} {
    box -1000um -1000um -1000um -1000um
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    select cell $name
    set bbox [box values]
    set dx [expr {round($cx * 200 - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0)}]
    set dy [expr {round($cy * 200 - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0)}]
    move e ${dx}i
    move n ${dy}i
    select clear
}

# Via stack between two metals, centred on (x, y)
proc stack {x y from to} {
    set half [expr {$to == 5 ? 1.0 : 0.35}]
    set cut {1 0.2 2 0.2 3 0.25 4 0.7}
    set via {1 via1 2 via2 3 via3 4 via4}
    for {set m $from} {$m <= $to} {incr m} {
        r m$m [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
    for {set m $from} {$m < $to} {incr m} {
        set c [dict get $cut $m]
        r [dict get $via $m] [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# Small via1 on a 0.23 um finger strip
proc v1 {x y} {
    r m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    r m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    r via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    r m3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    r m2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    r via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}

proc tapbar {x1 y1 x2 y2} {
    r psd [expr {$x1 - 0.12}] [expr {$y1 - 0.12}] [expr {$x2 + 0.12}] [expr {$y2 + 0.12}]
    r psc $x1 $y1 $x2 $y2
    r li [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    r mcon $x1 $y1 $x2 $y2
    r m1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc tapring {x1 y1 x2 y2} {
    tapbar $x1 $y1 $x2 [expr {$y1 + 0.17}]
    tapbar $x1 [expr {$y2 - 0.17}] $x2 $y2
    tapbar $x1 $y1 [expr {$x1 + 0.17}] $y2
    tapbar [expr {$x2 - 0.17}] $y1 $x2 $y2
}

# FINGER GEOMETRY
# Strip k of an nf-finger device lies at x = (k - nf/2) * pitch from its
# centre. Fingers of L = 0.15 have their gate contacts alternately at the
# bottom (even fingers) and top (odd fingers). A single finger with its
# contact on top has its channel 0.155 um below the device centre.
proc pitch {l nf} {expr {$l >= 0.26 ? 0.79 : ($nf > 1 ? 0.48 : 0.44)}}
proc stripx {cx l nf k} {expr {$cx + ($k - $nf / 2.0) * [pitch $l $nf]}}
proc fingerx {cx l nf j} {expr {$cx + ($j - ($nf - 1) / 2.0) * [pitch $l $nf]}}
proc chan_lo {cy w nf} {expr {$nf > 1 ? $cy - $w / 2.0 : $cy - $w / 2.0 - 0.155}}
proc chan_hi {cy w nf} {expr {$nf > 1 ? $cy + $w / 2.0 : $cy + $w / 2.0 - 0.155}}

# Gate bars on metal 1 over the contact pads, joined at the left end when
# the pads alternate. Returns the left join's x.
proc gatebars {cx cy w l nf} {
    set top [chan_hi $cy $w $nf]
    set bot [chan_lo $cy $w $nf]
    set x1 [expr {[stripx $cx $l $nf 0] - 0.6}]
    set x2 [expr {[fingerx $cx $l $nf [expr {$nf - 1}]] + 0.2}]
    r m1 $x1 [expr {$top + 0.16}] $x2 [expr {$top + 0.39}]
    if {$nf > 1 && $l < 0.26} {
        r m1 $x1 [expr {$bot - 0.39}] $x2 [expr {$bot - 0.16}]
        r m1 $x1 [expr {$bot - 0.39}] [expr {$x1 + 0.3}] [expr {$top + 0.39}]
    }
    return [expr {$x1 + 0.15}]
}

# Via1 on every even (a) or odd (b) strip at height y, and a metal 2 bar over them
proc strapbar {cx l nf parity y height {left 0} {right 0}} {
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [stripx $cx $l $nf $k]
        v1 $x $y
        lappend xs $x
    }
    set x1 [expr {[lindex $xs 0] - 0.2 - $left}]
    set x2 [expr {[lindex $xs end] + 0.2 + $right}]
    r m2 $x1 [expr {$y - $height / 2.0}] $x2 [expr {$y + $height / 2.0}]
}

# CAPACITOR ARRAY
# Six rows of ten 13.5 x 13.5 um units. The outer ring is dummies. Columns 1
# to 4 hold C1 (top plate G, bottom plate S), columns 5 to 8 C2 and the bank
# (top plate S, bottom plate to VSS or a switch) in common centroid.
set px 17.76
set py 16.3
set bank {
    {B2 B1 B0 B2}
    {B1 B2 B2 C2}
    {C2 B2 B2 B1}
    {B2 B0 B1 B2}
}
proc ux {c} {global px; expr {$c * $px + 7.68}}
proc uy {r} {global py; expr {$r * $py + 6.95}}

for {set row 0} {$row < 6} {incr row} {
    for {set col 0} {$col < 10} {incr col} {
        if {$row == 0 || $row == 5 || $col == 0 || $col == 9} {
            set kind D
        } elseif {$col <= 4} {
            set kind [expr {($row == 1 && $col == 1) || ($row == 4 && $col == 4) ? "D" : "C1"}]
        } else {
            set kind [lindex $bank [expr {$row - 1}] [expr {$col - 5}]]
        }
        set unit($row,$col) $kind
        place cap_${row}_${col} cap_mim_m3_1 {w 13.5 l 13.5} [ux $col] [uy $row]
    }
}

# TOP PLATES
# Every live unit takes its top plate up to metal 5 in the row gap above it.
foreach key [array names unit] {
    lassign [split $key ,] row col
    set x [ux $col]
    set y [uy $row]
    if {$unit($key) eq "D"} {
        # dummy: top plate tied to its own bottom plate
        r m4 [expr {$x + 5.82}] [expr {$y - 4}] [expr {$x + 7.26}] [expr {$y + 4}]
        continue
    }
    r m4 [expr {$x - 2.0}] [expr {$y + 6.55}] [expr {$x + 0.6}] [expr {$y + 9.25}]
    r via4 [expr {$x - 1.7}] [expr {$y + 7.3}] [expr {$x + 0.3}] [expr {$y + 8.9}]
}

# G: row straps over C1 and a spine in the gap between columns 3 and 4
set gspine [expr {4 * $px - 1.2}]
for {set row 1} {$row <= 4} {incr row} {
    set cols {}
    for {set col 1} {$col <= 4} {incr col} {
        if {$unit($row,$col) eq "C1"} {lappend cols $col}
    }
    set x1 [expr {[ux [lindex $cols 0]] - 2.1}]
    set x2 [expr {max([ux [lindex $cols end]] + 0.7, $gspine + 1.25)}]
    set y [expr {[uy $row] + 8.1}]
    r m5 $x1 [expr {$y - 1.3}] $x2 [expr {$y + 1.3}]
}
set gtop [expr {[uy 4] + 9.4}]

# S: row straps over the bank and a spine in the gap between columns 4 and 5,
# which also takes the bottom plates of C1 through pads beside column 4
set sspine [expr {5 * $px - 1.2}]
for {set row 1} {$row <= 4} {incr row} {
    set y [expr {[uy $row] + 8.1}]
    r m5 [expr {$sspine - 1.25}] [expr {$y - 1.3}] [expr {[ux 8] + 0.7}] [expr {$y + 1.3}]
    if {$unit($row,4) eq "C1"} {
        set x [ux 4]
        set yc [uy $row]
        r m4 [expr {$x + 7.58}] [expr {$yc - 3}] [expr {$sspine + 1.0}] [expr {$yc + 3}]
        r via4 [expr {$sspine - 0.8}] [expr {$yc - 1}] [expr {$sspine + 0.8}] [expr {$yc + 1}]
    }
}
set stop [expr {[uy 4] + 9.4}]

# BOTTOM PLATES
# C1 bottom plates are strapped on metal 3, and so are the dummies.
proc hstrap {row col} {
    set y [uy $row]
    r m3 [expr {[ux $col] + 7.58}] [expr {$y - 3}] [expr {[ux [expr {$col + 1}]] - 7.58}] [expr {$y + 3}]
}
proc vstrap {row col} {
    set x [ux $col]
    r m3 [expr {$x + 2}] [expr {[uy $row] + 6.85}] [expr {$x + 5}] [expr {[uy [expr {$row + 1}]] - 6.85}]
}
for {set row 0} {$row < 6} {incr row} {
    for {set col 0} {$col < 10} {incr col} {
        set here $unit($row,$col)
        if {$col < 9} {
            set east $unit($row,[expr {$col + 1}])
            if {($here eq "C1" && $east eq "C1") || (($row == 0 || $row == 5) && $here eq "D" && $east eq "D")} {
                hstrap $row $col
            }
        }
        if {$row < 5} {
            set north $unit([expr {$row + 1}],$col)
            if {($here eq "C1" && $north eq "C1") || (($col == 0 || $col == 9) && $here eq "D" && $north eq "D")} {
                vstrap $row $col
            }
        }
    }
}
vstrap 0 1
vstrap 4 4

# Bank bottom plates drop to metal 2 tracks under each row, which run out to
# the right to one metal 3 collector for each bit.
set track {B0 -4.5 B1 -2.5 B2 -0.5 C2 1.5}
set collector {B0 178.0 B1 180.4 B2 182.8}
for {set row 1} {$row <= 4} {incr row} {
    foreach net {B0 B1 B2 C2} {
        set cols {}
        for {set col 5} {$col <= 8} {incr col} {
            if {$unit($row,$col) eq $net} {lappend cols $col}
        }
        if {$cols eq ""} continue
        set y [expr {[uy $row] + [dict get $track $net]}]
        foreach col $cols {
            via2 [expr {[ux $col] + 6.55}] $y
        }
        set x1 [expr {[ux [lindex $cols 0]] - 0.6}]
        if {$net eq "C2"} {
            # C2 returns to VSS through the dummy at the end of the row
            set x2 [expr {[ux 9] + 6.95}]
            via2 [expr {[ux 9] + 6.55}] $y
        } else {
            set xc [dict get $collector $net]
            set x2 [expr {$xc + 0.6}]
            via2 $xc $y
        }
        r m2 $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    }
}

# Spines down to Mf
set ym -8.0
r m5 [expr {$gspine - 1.25}] [expr {$ym - 1.0}] [expr {$gspine + 1.25}] $gtop
r m5 [expr {$sspine - 1.25}] [expr {$ym - 2.2}] [expr {$sspine + 1.25}] $stop

# MF
# Twelve 5 um fingers under column 4, gate from the left, source to the right
set xm [ux 4]
place mf nfet_01v8 {w 5 l 0.15 nf 12 guard 0} $xm $ym
set gjoin [gatebars $xm $ym 5 0.15 12]
set last [stripx $xm 0.15 12 12]
strapbar $xm 0.15 12 0 [expr {$ym - 1.2}] 1.0 0 [expr {$sspine - $last - 0.2}]
set first [stripx $xm 0.15 12 1]
strapbar $xm 0.15 12 1 [expr {$ym + 1.2}] 1.0 [expr {$first - 0.2 - 72.6}] 0
stack $gspine $ym 2 5
r m2 $gspine [expr {$ym - 0.3}] [expr {$gjoin + 0.16}] [expr {$ym + 0.3}]
v1 $gjoin $ym
stack $sspine [expr {$ym - 1.2}] 2 5
tapring [expr {$xm - 4.12}] [expr {$ym - 3.57}] [expr {$xm + 3.75}] [expr {$ym + 3.57}]

# Q DAC
# One row of W = 4, L = 0.5 unit fingers: base leg 14, Q0 to Q3 5, 10, 20
# and 40, spread over the row by error diffusion and mirrored about its
# centre, with two dummies at each end. Drains reach their leg's metal 2
# track inside the finger height; sources and dummies go down to VSS.
set y0 -26.0
set dacpitch 1.35
set legs {S NQ0 NQ1 NQ2 NQ3}
set halfcount {S 7 NQ0 2 NQ1 5 NQ2 10 NQ3 20}
set placed {S 0 NQ0 0 NQ1 0 NQ2 0 NQ3 0}
set left {}
for {set i 1} {$i <= 44} {incr i} {
    set best ""
    set bestdebt -1e9
    foreach leg $legs {
        set debt [expr {[dict get $halfcount $leg] * $i / 44.0 - [dict get $placed $leg]}]
        if {$debt > $bestdebt} {
            set best $leg
            set bestdebt $debt
        }
    }
    lappend left $best
    dict incr placed $best
}
set order [concat {VSS VSS} $left NQ0 [lreverse $left] {VSS VSS}]
set dactrack {S -1.6 NQ0 -0.85 NQ1 -0.1 NQ2 0.65 NQ3 1.4}

proc dacx {i} {global dacpitch; expr {22.0 + $i * $dacpitch}}
set n [llength $order]
for {set i 0} {$i < $n} {incr i} {
    set x [dacx $i]
    set net [lindex $order $i]
    place dac_$i nfet_01v8 {w 4 l 0.5 nf 1 guard 0 topc 1 botc 0} $x $y0
    r m1 [expr {$x - 0.51}] [expr {$y0 - 3.2}] [expr {$x - 0.28}] [expr {$y0 - 2.1}]
    if {$net eq "VSS"} {
        r m1 [expr {$x + 0.28}] [expr {$y0 - 3.2}] [expr {$x + 0.51}] [expr {$y0 - 2.1}]
        r m1 [expr {$x - 0.51}] [expr {$y0 + 1.7}] $x [expr {$y0 + 2.235}]
    } else {
        v1 [expr {$x + 0.395}] [expr {$y0 + [dict get $dactrack $net]}]
        if {![info exists trackstart($net)]} {set trackstart($net) [expr {$x + 0.195}]}
    }
}
r m1 20.43 [expr {$y0 - 3.4}] [expr {[dacx [expr {$n - 1}]] + 0.6}] [expr {$y0 - 3.0}]
r m1 [expr {[dacx 2] - 0.35}] [expr {$y0 + 2.005}] [expr {[dacx [expr {$n - 3}]] + 0.35}] [expr {$y0 + 2.235}]

# Q switches at the end of the row, between each leg's track and S
set cursor [expr {[dacx [expr {$n - 1}]] + 1.5}]
foreach k {0 1 2 3} nf {1 2 4 8} {
    set cx [expr {$cursor + 0.9 + $nf / 2.0 * [pitch 0.15 $nf]}]
    set cy [expr {$y0 - 0.1 + ($nf == 1 ? 0.155 : 0)}]
    set params [list w 12.5 l 0.15 nf $nf guard 0]
    if {$nf == 1} {lappend params topc 1 botc 0}
    place qsw_$k nfet_01v8 $params $cx $cy
    gatebars $cx $cy 12.5 0.15 $nf
    strapbar $cx 0.15 $nf 0 [expr {$y0 + [dict get $dactrack NQ$k]}] 0.4
    strapbar $cx 0.15 $nf 1 [expr {$y0 + [dict get $dactrack S]}] 0.4
    set trackend(NQ$k) [expr {[stripx $cx 0.15 $nf [expr {$nf - ($nf % 2)}]] + 0.2}]
    set trackend(S) [expr {[stripx $cx 0.15 $nf [expr {$nf - 1 + ($nf % 2)}]] + 0.2}]
    set qgate($k) [list $cx [expr {[chan_hi $cy 12.5 $nf] + 0.275}]]
    set cursor [expr {[stripx $cx 0.15 $nf $nf] + 0.5}]
}
foreach net $legs {
    set y [expr {$y0 + [dict get $dactrack $net]}]
    r m2 $trackstart($net) [expr {$y - 0.2}] $trackend($net) [expr {$y + 0.2}]
}
tapring 20.43 [expr {$y0 - 7.3}] [expr {$cursor + 0.6}] [expr {$y0 + 7.3}]

# S from Mf down to the DAC's S track
r m3 [expr {$sspine - 0.35}] [expr {$y0 - 1.6}] [expr {$sspine + 0.35}] [expr {$ym - 1.2}]
via2 $sspine [expr {$y0 - 1.6}]

# DAC REFERENCE
# Diode of 11 units and legs of 2, 4 and 8 units of W = 1, L = 0.5. Each
# leg's switch sits at the end of its leg, gate contact below, so the IQ gate
# bar runs over it.
set y1 -40.0
set refrow [concat {VSS VSS} [lrepeat 11 IQ] GAP [lrepeat 2 NR0] SW0 GAP [lrepeat 4 NR1] SW1 GAP [lrepeat 8 NR2] SW2 GAP {VSS VSS}]
set nref [llength $refrow]
for {set i 0} {$i < $nref} {incr i} {
    set x [dacx $i]
    set net [lindex $refrow $i]
    switch -glob $net {
        GAP {
            if {[lindex $refrow [expr {$i - 1}]] eq "IQ"} {
                v1 $x [expr {$y1 - 0.155}]
                r m1 [expr {$x - 0.13}] [expr {$y1 - 0.3}] [expr {$x + 0.13}] [expr {$y1 + 0.6}]
                set refend(IQ) [expr {$x + 0.2}]
            }
        }
        SW* {
            set k [string index $net 2]
            place rsw_$k nfet_01v8 {w 1 l 0.15 nf 1 guard 0 topc 0 botc 1} $x [expr {$y1 - 0.31}]
            v1 [expr {$x - 0.22}] [expr {$y1 - 0.155}]
            set refend(NR$k) [expr {$x - 0.02}]
            r m1 [expr {$x + 0.105}] [expr {$y1 + 0.3}] [expr {$x + 0.335}] [expr {$y1 + 0.6}]
            v1 $x [expr {$y1 - 1.0}]
            set rsw($k) $x
        }
        default {
            place ref_$i nfet_01v8 {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0} $x $y1
            r m1 [expr {$x - 0.51}] [expr {$y1 - 1.5}] [expr {$x - 0.28}] [expr {$y1 - 0.6}]
            if {$net eq "VSS"} {
                r m1 [expr {$x + 0.28}] [expr {$y1 - 1.5}] [expr {$x + 0.51}] [expr {$y1 - 0.6}]
                r m1 [expr {$x - 0.51}] [expr {$y1 + 0.25}] $x [expr {$y1 + 0.735}]
            } else {
                v1 [expr {$x + 0.395}] [expr {$y1 - 0.155}]
                if {![info exists refstart($net)]} {set refstart($net) [expr {$x + 0.195}]}
            }
        }
    }
}
foreach net {IQ NR0 NR1 NR2} {
    r m2 $refstart($net) [expr {$y1 - 0.355}] $refend($net) [expr {$y1 + 0.045}]
}
r m1 [expr {[dacx 2] - 0.35}] [expr {$y1 + 0.505}] [expr {[dacx [expr {$nref - 3}]] + 0.35}] [expr {$y1 + 0.735}]
tapring 20.43 [expr {$y1 - 1.6}] [expr {[dacx [expr {$nref - 1}]] + 1.2}] [expr {$y1 + 2.6}]

# IQ from the DAC gate bar to the reference gate bar
set xiq [dacx 2]
r m1 [expr {$xiq - 0.15}] [expr {$y0 + 2.2}] [expr {$xiq + 0.15}] [expr {$y0 + 3.2}]
stack $xiq [expr {$y0 + 3.5}] 1 3
r m1 [expr {$xiq - 0.15}] [expr {$y1 + 0.7}] [expr {$xiq + 0.15}] [expr {$y1 + 1.2}]
stack $xiq [expr {$y1 + 1.5}] 1 3
r m3 [expr {$xiq - 0.35}] [expr {$y1 + 1.5}] [expr {$xiq + 0.35}] [expr {$y0 + 3.5}]

# F INVERTERS
# Below each reference switch, nfet on top and pfet below, gate contacts
# facing. The output climbs on metal 2 to the switch's gate.
set fy {0 -9.8 1 -9.0 2 -8.2}
foreach k {0 1 2} {
    set xs $rsw($k)
    set xi [expr {$xs - 0.22}]
    place invn_$k nfet_01v8 {w 0.5 l 0.15 nf 1 guard 0 topc 0 botc 1} $xi [expr {$y1 - 2.505}]
    place invp_$k pfet_01v8 {w 1 l 0.15 nf 1 guard 1 topc 1 botc 0} $xi [expr {$y1 - 4.5}]
    r m1 [expr {$xi - 0.335}] [expr {$y1 - 2.2}] [expr {$xi - 0.105}] [expr {$y1 - 1.5}]
    v1 $xs [expr {$y1 - 2.35}]
    v1 $xs [expr {$y1 - 4.68}]
    r m2 [expr {$xs - 0.15}] [expr {$y1 - 4.81}] [expr {$xs + 0.15}] [expr {$y1 - 0.87}]
    r m1 [expr {$xi - 0.145}] [expr {$y1 - 3.9}] [expr {$xi + 0.145}] [expr {$y1 - 2.85}]
    r m1 [expr {$xi - 1.3}] [expr {$y1 - 3.3}] [expr {$xi - 0.1}] [expr {$y1 - 3.0}]
    stack [expr {$xi - 1.3}] [expr {$y1 - 3.15}] 1 3
    r mcon [expr {$xi - 0.305}] [expr {$y1 - 5.74}] [expr {$xi - 0.135}] [expr {$y1 - 5.57}]
    r m1 [expr {$xi - 0.335}] [expr {$y1 - 6.8}] [expr {$xi - 0.105}] [expr {$y1 - 5.1}]
    set yf [expr {$y1 + [dict get $fy $k]}]
    r m3 [expr {$xi - 1.65}] [expr {$yf - 0.2}] [expr {$xi - 0.95}] [expr {$y1 - 3.15}]
    set finv($k) [list [expr {$xi - 1.65}] $yf]
}
r m1 [expr {$rsw(0) - 1.5}] [expr {$y1 - 7.0}] 73.35 [expr {$y1 - 6.7}]

# VDD from Mf's drain bar to the inverters
via2 73.0 [expr {$ym + 1.2}]
r m3 72.65 [expr {$y1 - 6.85}] 73.35 [expr {$ym + 1.2}]
stack 73.0 [expr {$y1 - 6.85}] 1 3

# BANK SWITCHES
# Right of the bit collectors, 40 um fingers. Drain bars sit in the gaps
# between the array's metal 2 tracks.
set bankbar {0 33.0 1 46.0 2 62.0}
set cursor 186.0
foreach k {2 1 0} nf {12 6 3} {
    set cx [expr {$cursor + 0.9 + $nf / 2.0 * 0.48}]
    place bsw_$k nfet_01v8 [list w 40 l 0.15 nf $nf guard 0] $cx 48.0
    set jx [gatebars $cx 48.0 40 0.15 $nf]
    strapbar $cx 0.15 $nf 0 29.0 1.0
    set xc [dict get $collector B$k]
    set yb [dict get $bankbar $k]
    set x1 [stripx $cx 0.15 $nf 1]
    strapbar $cx 0.15 $nf 1 $yb 1.0 [expr {$x1 - 0.2 - $xc + 0.35}] 0
    via2 $xc $yb
    r m1 [expr {$jx - 0.15}] 26.5 [expr {$jx + 0.15}] 27.7
    stack $jx 26.2 1 3
    lassign $finv($k) xf yf
    r m3 [expr {$jx - 0.35}] [expr {$yf - 0.2}] [expr {$jx + 0.35}] 26.2
    r m3 $xf [expr {$yf - 0.2}] [expr {$jx + 0.35}] [expr {$yf + 0.2}]
    set fport($k) [list $jx 10.0]
    set cursor [expr {[stripx $cx 0.15 $nf $nf] + 1.0}]
}
set bankend [expr {$cursor - 0.8}]
r m2 173.65 28.5 $bankend 29.5
via2 174.0 29.0
tapring 185.3 24.8 [expr {$bankend + 0.8}] 69.1
v1 185.385 29.0
foreach net {B0 B1 B2} lo {18.4 20.4 22.4} hi {68.0 70.0 72.0} {
    set xc [dict get $collector $net]
    r m3 [expr {$xc - 0.35}] $lo [expr {$xc + 0.35}] $hi
}

# VSS TIES
r m1 [expr {$xm - 0.25}] [expr {$y0 + 7.2}] [expr {$xm + 0.25}] [expr {$ym - 3.45}]
r m3 [expr {[ux 1] - 0.35}] [expr {$y0 + 7.215}] [expr {[ux 1] + 0.35}] 0.5
stack [ux 1] [expr {$y0 + 7.215}] 1 3
r m1 20.37 [expr {$y1 + 2.5}] 20.66 [expr {$y0 - 7.2}]

# PORTS
proc pin {name index layer x y} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    port make $index
}
pin G 1 m5 $gspine -3.0
pin IQ 2 m3 $xiq -30.5
pin VDD 3 m3 73.0 -30.0
pin VSS 4 m1 20.515 -26.0
foreach k {0 1 2} {
    lassign $fport($k) x y
    pin F$k [expr {5 + $k}] m3 $x $y
}
foreach k {0 1 2 3} {
    lassign $qgate($k) x y
    pin Q$k [expr {8 + $k}] m1 $x $y
}
box [format %.3fum $sspine] -20.0um [format %.3fum $sspine] -20.0um
label S c m3

select top cell
writeall force
gds write notch_core
quit -noprompt
