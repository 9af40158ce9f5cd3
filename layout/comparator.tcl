units microns
set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out

# ---- devices: name type w l D G S body [gdown]
# input pair: ABBA with a dummy at each end, gates taken down, away from tp and tn above;
# its cascodes MC1/MC2 in the same row
set pair {
    MXP0 pmos 20 1 vdd vdd vdd vdd gdown
    M1_0 pmos 20 1 dn inp tail vdd gdown
    M2_0 pmos 20 1 dp inn tail vdd gdown
    M2_1 pmos 20 1 dp inn tail vdd gdown
    M1_1 pmos 20 1 dn inp tail vdd gdown
    MXP1 pmos 20 1 vdd vdd vdd vdd gdown
    MC1 pmos 4 0.5 tn vss dn vdd
    MC2 pmos 4 0.5 tp vss dp vdd
}
# loads M3/M4 and cross fingers M10/M20 with the hysteresis fingers, interdigitated: the right
# half mirrors the left with tn and tp exchanged (centroids of M10, M20 at the centre, M3, M4
# 0.06 um off it, the hysteresis fingers 0.83 um; second moments about the centre equal for
# M10/M20 and for M3/M4), a dummy at each end. Fingers whose gates are on the same node sit side
# by side (gates on tp, tn: p p p p n n n n n n n n p p p | n n n p p p p p p p p n n n n), so
# only 5 of the 31 poly gaps lie between tp and tn, and those are widened (BGAP)
set half {M4 M20 M4 M20h M10h M3 M10 M3 M3 M10 M3 M10 M20 M20 M4}
set partner {M3 M4 M4 M3 M10 M20 M20 M10 M10h M20h M20h M10h}
array set pin {
    M3 {tn tn vss}  M4 {tp tp vss}  M10 {tp tn vss}  M20 {tn tp vss}
    M10h {h10 tn vss}  M20h {h20 tp vss}
}
set seq $half
foreach g [lreverse $half] {lappend seq [dict get $partner $g]}
set load [list MXL0 nmos 0.5 4.5 vss vss vss vss]
foreach g $seq {
    if {![info exists cnt($g)]} {set cnt($g) 0}
    lassign $pin($g) d gt s
    lappend load ${g}_$cnt($g) nmos 0.5 4.5 $d $gt $s vss
    incr cnt($g)
}
lappend load MXL1 nmos 0.5 4.5 vss vss vss vss
set nmisc {
    M6_0 nmos 0.3 2.7 pm tp vss vss
    M5_0 nmos 0.3 2.7 out tn vss vss
    M5_1 nmos 0.3 2.7 out tn vss vss
    M6_1 nmos 0.3 2.7 pm tp vss vss
    MS10 nmos 1 0.5 tp hyst_hv h10 vss sdown
    MS20 nmos 1 0.5 tn hyst_hv h20 vss sdown
    MLI1 nmos 1 0.5 hbl hyst_en vss vss
    MB0 nmos 1 4 ibias vbn vss vss
    MNB1 nmos 1 4 pb vbn vss vss
    R0 rppd 0.5 4 ibias - vbn vss
    MLN1 nmos 4 0.5 hyst_hvb hyst_en vss vss
    MLN2 nmos 4 0.5 hyst_hv hbl vss vss
}
# the output mirror M7/M8 first, next to the out and pm spines on the left (short out, pm tracks)
set pmisc {
    M7 pmos 1 4 pm pm vdd vdd
    M8 pmos 1 4 out pm vdd vdd
    MPB pmos 4 4 pb pb vdd vdd
    MPT_0 pmos 4 4 tail pb vdd vdd
    MPT_1 pmos 4 4 tail pb vdd vdd
    MPT_2 pmos 4 4 tail pb vdd vdd
    MPT_3 pmos 4 4 tail pb vdd vdd
    MPT_4 pmos 4 4 tail pb vdd vdd
    MLP1 pmos 0.5 4 hyst_hvb hyst_hv vdd vdd
    MLP2 pmos 0.5 4 hyst_hv hyst_hvb vdd vdd
    MLI2 pmos 2 0.5 hbl hyst_en vddl vddl
}
# rows bottom to top, each with its turn: 1 = devices turned 90 degrees (gate length upright,
# drain up, source strapped to the ring, which must be its body), for a short load row; 2 = turned
# and ringless, the whole row in one shared guard ring, each gate contacted once (on the right)
set rows [list [list 0 $pair] [list 2 $load] [list 0 $nmisc] [list 0 $pmisc]]
set ports {inp inn out dp dn hyst_en ibias vbn vdd vddl vss}

# ---- generated cells; rppd is read back from a GDS that holds its EXTBlock (Magic writes none)
proc devcell {type w l {shared 0}} {
    global cells out
    set key "$type $w $l $shared"
    if {[info exists cells($key)]} {return $cells($key)}
    if {$type eq "rppd"} {
        set g [magic::gencell_makecell sg13g2::rppd w $w l $l bar 0 guard 1]
        load $g
        gds write $out/$g.gds
        # EXTBlock: the resistor's poly grown by 0.18 um (the kit's Rppd rules), in a renamed copy
        set c rppd_extb
        set x [expr {$w / 2.0 + 0.18}]; set y [expr {$l / 2.0 + 0.61}]
        exec python3 -c "import klayout.db as db, sys
l = db.Layout(); l.read(sys.argv\[1\]); t = l.top_cell(); t.name = sys.argv\[2\]
t.shapes(l.layer(111, 0)).insert(db.DBox(-$x, -$y, $x, $y))
l.write(sys.argv\[3\])" $out/$g.gds $c $out/$c.gds
        gds readonly true
        gds read $out/$c.gds
    } elseif {$shared} {
        # a finger of the shared-ring row: no ring of its own, one minimum gate contact (its poly
        # head and metal beside the gate are the load nodes' largest wiring)
        set c [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 guard 0 topc 1 botc 0 \
            polycov 10 viagate 10]
    } else {
        # long gates (l >= 2 um): a minimum contact at each end, less metal on the gate nodes
        # (M5/M6 on tn/tp 2.0 -> 1.0 fF a gate, M7/M8 on pm)
        set pc [expr {$l >= 2 ? 10 : 100}]
        set c [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 guard 1 topc 1 botc 1 \
            polycov $pc viagate $pc]
    }
    set cells($key) $c
    return $c
}
# half sizes between ring centre lines
proc geom {type w l {shared 0}} {
    global PITCH
    if {$shared} {return [list [expr {$l / 2.0 + 0.7}] [expr {$PITCH / 2.0}]]}
    if {$type eq "rppd"} {return [list [expr {$w / 2.0 + 0.56}] [expr {$l / 2.0 + 0.99}]]}
    return [list [expr {$l / 2.0 + 0.7}] [expr {$w / 2.0 + 0.59}]]
}

# ---- geometry
set TP 0.6 ;# track pitch
set TW 0.3 ;# track width
set SW 0.2 ;# stub width
set GAP 3.0 ;# between rings of different devices in a row
set PITCH 1.26 ;# finger pitch in the shared ring: poly heads 0.21 apart
set REND 1.15 ;# shared ring's centre line from the end fingers' centres (pSD.j margin)
set XOFF 0.095 ;# a ringless finger's active centre lies this far left of its cell's origin
array set RT {tp 2.7} ;# in-row track of the shared-ring row, above the fingers' centre
# extra space at the five places, left to right, where a finger gated by tp meets one gated by tn
# (poly 0.21 um apart couples 0.28 fF): 0.4 um at the hysteresis fingers and the centre, 0.2 um
# at the other two; 0.4 = 2 x 0.2 keeps the centroids of M10 and M20 at the row's centre
set BGAP {0.4 0.2 0.4 0.2 0.4}
# the nmos row starts 0.75 um in: the switches' source stubs down to h10, h20 clear the load row's
# stubs by 0.21 um or more, and its body stub lands on the left dummy's vss stub
array set XSTART {2 0.75}
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc via {layer x y} {rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc parse {row} {
    set devs {}
    set i 0
    while {$i < [llength $row]} {
        set d [lrange $row $i [expr {$i + 7}]]
        set f [lindex $row [expr {$i + 8}]]
        if {$f eq "gdown"} {lappend d 1; incr i 9} elseif {$f eq "sdown"} {lappend d 2; incr i 9} else {lappend d 0; incr i 8}
        lappend devs $d
    }
    return $devs
}
foreach row $rows {
    set sh [expr {[lindex $row 0] == 2}]
    foreach dv [parse [lindex $row 1]] {lassign $dv nm t w l; devcell $t $w $l $sh}
}
# place rows in x first: stubs per channel (up from row i into channel i + 1, down into i)
set nrows [llength $rows]
for {set i 0} {$i <= $nrows} {incr i} {set up($i) {}; set dn($i) {}; set bd($i) {}}
for {set i 0} {$i < $nrows} {incr i} {
    set x [expr {[info exists XSTART($i)] ? $XSTART($i) : 0.0}]; set prev ""; set hmax 0.0
    lassign [lindex $rows $i] rot($i) row
    set sh [expr {$rot($i) == 2}]
    foreach dv [parse $row] {
        lassign $dv nm t w l d g s b gd
        lassign [geom $t $w $l $sh] hx hy
        if {$rot($i)} {lassign [list $hy $hx] hx hy}
        set key "$t $w $l $sh"
        if {$prev ne "" && $prev ne $key} {set x [expr {$x + $GAP}]}
        if {$sh && $prev eq ""} {set ringxl($i) $x; set x [expr {$x + $REND - $hx}]; set nb 0; set pg ""}
        if {$sh} {
            if {$pg in {tp tn} && $g in {tp tn} && $g ne $pg} {
                set x [expr {$x + [lindex $BGAP $nb]}]
                incr nb
            }
            set pg $g
        }
        set cx [expr {$x + $hx}]
        lappend devx($i) [list $nm $cells($key) $cx $hy $t $w $l $d $g $s $b $gd [expr {$prev ne $key}]]
        set hmax [expr {max($hmax, 2 * $hy)}]
        set x [expr {$cx + $hx}]
        set prev $key
    }
    if {$sh} {
        if {$nb != [llength $BGAP]} {error "row $i: $nb tp/tn gate boundaries, BGAP lists [llength $BGAP]"}
        set x [expr {$x + $REND - $hx}]; set ringxr($i) $x; set x [expr {$x + 0.15}]
    }
    set rowh($i) $hmax
    set rowx($i) $x
}
# gate blocks of the shared-ring row: runs of side-by-side fingers whose gates are on tp or on tn;
# each block's riser is the finger nearest its middle whose drain is on the block's node
set SY [expr {4.5 / 2.0 + 0.7 + 0.35}] ;# gate straps' centre line above the row base
for {set i 0} {$i < $nrows} {incr i} {
    if {$rot($i) != 2} continue
    set k -1; set prevg ""
    foreach dv $devx($i) {
        lassign $dv nm cell cx hy t w l d g
        if {$g ni {tp tn}} {set prevg ""; continue}
        if {$g ne $prevg} {incr k; set blkg($i,$k) $g}
        set blk($nm) $k
        lappend blkdev($i,$k) [list $nm $cx $d]
        set prevg $g
    }
    for {set j 0} {$j <= $k} {incr j} {
        set xs [lmap e $blkdev($i,$j) {lindex $e 1}]
        set mid [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set best ""; set bdist 1e9
        foreach e $blkdev($i,$j) {
            lassign $e nm cx d
            if {$d eq $blkg($i,$j) && abs($cx - $mid) < $bdist} {set best $nm; set bdist [expr {abs($cx - $mid)}]}
        }
        if {$best eq ""} {error "gate block $j of row $i has no finger with its drain on $blkg($i,$j)"}
        set blkriser($best) 1
    }
    set nblk($i) [expr {$k + 1}]
}
# stub lists: {net x y-relative-to-row-base direction}
for {set i 0} {$i < $nrows} {incr i} {
    foreach dv $devx($i) {
        lassign $dv nm cell cx hy t w l d g s b gd first
        set cy $hy
        if {$rot($i) == 2} {
            # shared ring: tp runs on metal3 in the row, just above the drain pads; tn on a track
            # of the channel above, 2.9 um from tp, past h10 and h20 (tp sets the slower edge, so
            # tp gets the short wiring and tn the long). Each block of side-by-side fingers with one
            # gate node has a metal2 gate strap at mid-height (over its own gates) with one riser:
            # on a tn block an M3's drain column (M3 drains go down over their own tn gates to the
            # strap), on a tp block an M4's gate column. So only the tn risers and the M20 drains
            # cross the tp track, and no stub runs over a gate of the other node
            if {$s ne $b} {error "$nm: a turned device needs its source on its body"}
            if {$l < 2} {error "$nm: turned devices are drawn for l >= 2 um"}
            lappend m2fill($i) [list [expr {$cx + $w / 2.0 + 0.075}] [expr {$cy + 0.1}] [expr {$cx + $w / 2.0 + 0.39}] [expr {$cy + 0.615}]]
            lappend m2fill($i) [list [expr {$cx - $w / 2.0 + 0.03}] [expr {$cy - $l / 2.0 - 0.45}] [expr {$cx + $w / 2.0 - 0.03}] [expr {$cy - $l / 2.0 - 0.09}]]
            lappend m1($i) [list [expr {$cx - $w / 2.0 + 0.07}] [expr {$cy - $l / 2.0 - 0.78}] [expr {$cx + $w / 2.0 - 0.07}] [expr {$cy - $l / 2.0 - 0.04}]]
            set gx [expr {$cx + $w / 2.0 + 0.29}]
            set ytop [expr {$cy + $l / 2.0 + 0.09}]
            set riser [expr {[info exists blkriser($nm)]}]
            if {$g eq "tn" && $d eq "tn"} {
                # M3: drain column down to the strap, and up to the tn track if it is the riser
                set dx [expr {$cx - 0.12}]
                if {$riser} {
                    lappend up([expr {$i + 1}]) [list $d $dx [expr {$SY - 0.15}]]
                } else {
                    lappend rs($i) [list $d $dx [expr {$SY - 0.15}] [expr {$cy + $l / 2.0 + 0.29}]]
                }
            } elseif {$d eq "tp"} {
                lappend rs($i) [list $d $cx [expr {$ytop - 0.2}] [expr {$cy + $RT($d) + 0.15}]]
                lappend rv($i) [list $d $cx [expr {$cy + $RT($d)}]]
            } else {
                lappend up([expr {$i + 1}]) [list $d $cx [expr {$cy + $l / 2.0 + 0.1}]]
            }
            if {$g in {tp tn}} {
                lappend strap($i,$blk($nm)) $cx
                if {$riser && $g eq "tp"} {
                    lappend rs($i) [list $g $gx [expr {$cy + 0.3}] [expr {$cy + $RT(tp) + 0.15}]]
                    lappend rv($i) [list $g $gx [expr {$cy + $RT(tp)}]]
                }
            } elseif {$d eq $g} {
                # a dummy: gate joined to the drain pad beside the device
                lappend m2fill($i) [list [expr {$cx + $w / 2.0 + 0.19}] [expr {$cy + 0.3}] [expr {$cx + $w / 2.0 + 0.39}] [expr {$cy + $l / 2.0 + 0.29}]]
                lappend m2fill($i) [list $cx [expr {$cy + $l / 2.0 + 0.09}] [expr {$cx + $w / 2.0 + 0.39}] [expr {$cy + $l / 2.0 + 0.29}]]
            } else {
                lappend up([expr {$i + 1}]) [list $g $gx [expr {$cy + 0.3}]]
            }
            # the shared ring's contact strip below is metal1 along the row; one body stub
            # rises from the ring's top side, where the row above takes its body down
            if {$first} {
                set bx [expr {$ringxl($i) + 0.4}]; set by [expr {$cy + $hy}]
                lappend up([expr {$i + 1}]) [list $b $bx [expr {$by - 0.15}]]
                lappend m1($i) [list [expr {$ringxl($i) - 0.08}] [expr {$by - 0.105}] [expr {$bx + 0.16}] [expr {$by + 0.105}]]
                lappend v1($i) [list $bx $by]
            }
            continue
        }
        if {$rot($i)} {
            # turned: drain pad on top, gate bar on the right, source strapped to the ring below
            if {$s ne $b} {error "$nm: a turned device needs its source on its body"}
            lappend up([expr {$i + 1}]) [list $d $cx [expr {$cy + $l / 2.0 + 0.1}]]
            if {$l < 2} {error "$nm: turned devices are drawn for l >= 2 um"}
            lappend m2fill($i) [list [expr {$cx + $w / 2.0 + 0.075}] [expr {$cy + 0.1}] [expr {$cx + $w / 2.0 + 0.39}] [expr {$cy + 0.615}]]
            if {$d eq $g} {
                # diode: gate joined to the drain pad beside the device, one stub up
                lappend m2fill($i) [list [expr {$cx + $w / 2.0 + 0.19}] [expr {$cy + 0.3}] [expr {$cx + $w / 2.0 + 0.39}] [expr {$cy + $l / 2.0 + 0.29}]]
                lappend m2fill($i) [list $cx [expr {$cy + $l / 2.0 + 0.09}] [expr {$cx + $w / 2.0 + 0.39}] [expr {$cy + $l / 2.0 + 0.29}]]
            } else {
                lappend up([expr {$i + 1}]) [list $g [expr {$cx + $w / 2.0 + 0.29}] [expr {$cy + 0.3}]]
            }
            lappend m2fill($i) [list [expr {$cx - $w / 2.0 + 0.03}] [expr {$cy - $l / 2.0 - 0.45}] [expr {$cx + $w / 2.0 - 0.03}] [expr {$cy - $l / 2.0 - 0.09}]]
            lappend m1($i) [list [expr {$cx - $w / 2.0 + 0.07}] [expr {$cy - $l / 2.0 - 0.78}] [expr {$cx + $w / 2.0 - 0.07}] [expr {$cy - $l / 2.0 - 0.04}]]
            lappend m1($i) [list [expr {$cx - $w / 2.0 - 0.6}] [expr {$cy - $l / 2.0 - 0.78}] [expr {$cx + $w / 2.0 + 0.6}] [expr {$cy - $l / 2.0 - 0.62}]]
            if {$first} {
                set bx [expr {$cx - $hx}]; set by [expr {$cy + $hy - 0.21}]
                lappend up([expr {$i + 1}]) [list $b $bx [expr {$by - 0.15}]]
                lappend m1($i) [list [expr {$bx - 0.105}] [expr {$cy + $hy - 0.46}] [expr {$bx + 0.105}] [expr {$cy + $hy + 0.08}]]
                lappend v1($i) [list $bx $by]
            }
            continue
        }
        if {$t eq "rppd"} {
            lappend up([expr {$i + 1}]) [list $d $cx [expr {$cy + $l / 2.0 + 0.24}]]
            lappend up([expr {$i + 1}]) [list $s [expr {$cx + 0.6}] [expr {$cy - $l / 2.0 - 0.425}]]
            lappend jog($i) [list [expr {$cx - 0.18}] [expr {$cy - $l / 2.0 - 0.425}] [expr {$cx + 0.7}] [expr {$cy - $l / 2.0 - 0.055}]]
        } else {
            set sx [expr {$l / 2.0 + 0.24}]
            set yp [expr {$cy - $w / 2.0 + 0.03}]
            lappend up([expr {$i + 1}]) [list $d [expr {$cx - $sx}] $yp]
            if {$gd == 2} {
                lappend dn($i) [list $s [expr {$cx + $sx}] [expr {$cy + $w / 2.0 - 0.03}]]
            } else {
                lappend up([expr {$i + 1}]) [list $s [expr {$cx + $sx}] $yp]
            }
            if {$gd == 1} {
                lappend dn($i) [list $g $cx [expr {$cy - $w / 2.0 - 0.1}]]
            } else {
                lappend up([expr {$i + 1}]) [list $g $cx [expr {$cy + $w / 2.0 + 0.1}]]
            }
            if {$l < 1} {lappend m2fill($i) [list [expr {$cx - 0.14}] [expr {$cy - $w / 2.0 - 0.615}] [expr {$cx + 0.14}] [expr {$cy - $w / 2.0 - 0.075}]]}
            # the minimum gate contacts of long gates: the unused lower pad made up to the metal2 area
            if {$l >= 2 && !$gd} {lappend m2fill($i) [list [expr {$cx - 0.28}] [expr {$cy - $w / 2.0 - 0.365}] [expr {$cx + 0.28}] [expr {$cy - $w / 2.0 - 0.075}]]}
            # narrow devices: drain pad made up to the metal1 minimum area, source joined to the ring
            if {$w < 0.5} {
                if {$s ne $b} {error "$nm: a narrow device needs its source on its body"}
                set hx [lindex [geom $t $w $l] 0]
                lappend m1($i) [list [expr {$cx - $hx + 0.26}] [expr {$cy - 0.105}] [expr {$cx - $l / 2.0 - 0.04}] [expr {$cy + 0.105}]]
                lappend m1($i) [list [expr {$cx - $hx + 0.26}] [expr {$cy - 0.16}] [expr {$cx - $l / 2.0 - 0.12}] [expr {$cy + 0.16}]]
                lappend m1($i) [list [expr {$cx + $l / 2.0 + 0.04}] [expr {$cy - 0.105}] [expr {$cx + $hx + 0.08}] [expr {$cy + 0.105}]]
            }
        }
        if {$first} {lappend bd($i) [list $b [expr {$cx - [lindex [geom $t $w $l] 0] + 0.4}] 0.0]}
    }
}
# tracks: nets of up stubs, then of down stubs, then bodies (nearest the row above)
for {set i 0} {$i <= $nrows} {incr i} {
    set u {}; set dw {}; set bb {}
    foreach s $up($i) {lappend u [lindex $s 0]}
    foreach s $dn($i) {lappend dw [lindex $s 0]}
    foreach s $bd($i) {lappend bb [lindex $s 0]}
    set bb [lsort -unique $bb]
    set dw [lsort -unique [lmap n $dw {expr {$n in $bb ? [continue] : $n}}]]
    set u [lsort -unique [lmap n $u {expr {$n in $bb || $n in $dw ? [continue] : $n}}]]
    # tp and tn side by side at the bottom, an empty track on each side of each
    # out and pm (swinging with the output) likewise kept off their neighbours, pb above all
    set q {}
    if {"tp" in $u && "tn" in $u} {lappend q tp - - tn - -} elseif {"tp" in $u || "tn" in $u} {lappend q {*}[lmap n {tp tn} {expr {$n in $u ? $n : [continue]}}] -}
    foreach n {out pm} {if {$n in $u} {lappend q $n - -}}
    if {$q ne ""} {set u [concat - $q [lmap n $u {expr {$n in {tp tn out pm} ? [continue] : $n}}]]}
    set tracks($i) [concat $u $dw $bb]
    # above the shared-ring row: h10 (on tp through its switch) next to the row's tp track, then
    # h20 (on tn through its switch) and tn, 2.9 um from tp; vss on top, where the bodies of the
    # row above come down
    if {$i > 0 && [lindex $rows [expr {$i - 1}] 0] == 2} {
        set tracks($i) [concat h10 - - h20 tn - vss [lmap n $tracks($i) {expr {$n in {h10 h20 vss tn -} ? [continue] : $n}}]]
    }
    puts "channel $i: $tracks($i)"
}
load comparator -silent
set y 0.0
for {set i 0} {$i <= $nrows} {incr i} {
    set k 0
    foreach net $tracks($i) {
        set tracky($i,$net) [expr {round(($y + $TP * ($k + 1)) / 0.005) * 0.005}]
        if {$net ne "-"} {lappend netch($net) $i}
        incr k
    }
    set y [expr {$y + $TP * ([llength $tracks($i)] + 1)}]
    if {$i < $nrows} {set rowy($i) $y; set y [expr {$y + $rowh($i)}]}
}
set ytop $y

# ---- place the devices
for {set i 0} {$i < $nrows} {incr i} {
    foreach dv $devx($i) {
        lassign $dv nm cell cx hy
        set cy [expr {$rowy($i) + $hy}]
        box values [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
        if {$rot($i) == 2} {
            set ox [expr {$cx + $XOFF}]
            box values [format %.3fum $ox] [format %.3fum $cy] [format %.3fum $ox] [format %.3fum $cy]
        }
        if {$rot($i)} {getcell $cell 90 child 0 0} else {getcell $cell child 0 0}
        identify $nm
    }
    if {$rot($i) == 2} {
        # the shared guard ring: tap 0.3 um wide on the centre lines, a contact strip in each side
        set xl $ringxl($i); set xr $ringxr($i)
        set yb $rowy($i); set yt [expr {$rowy($i) + $rowh($i)}]
        rect pwell [expr {$xl - 0.46}] [expr {$yb - 0.46}] [expr {$xr + 0.46}] [expr {$yt + 0.46}]
        foreach {a b c d} [list $xl $yb $xr $yb  $xl $yt $xr $yt  $xl $yb $xl $yt  $xr $yb $xr $yt] {
            rect hvpsubdiff [expr {$a - 0.15}] [expr {$b - 0.15}] [expr {$c + 0.15}] [expr {$d + 0.15}]
        }
        foreach yy [list $yb $yt] {
            rect hvpsubdiffcont [expr {$xl + 0.31}] [expr {$yy - 0.08}] [expr {$xr - 0.31}] [expr {$yy + 0.08}]
        }
        foreach xx [list $xl $xr] {
            rect hvpsubdiffcont [expr {$xx - 0.08}] [expr {$yb + 0.31}] [expr {$xx + 0.08}] [expr {$yt - 0.31}]
            foreach yy [list $yb $yt] {
                rect metal1 [expr {$xx - 0.08}] [expr {$yy - 0.08}] [expr {$xx + 0.08}] [expr {$yy + 0.08}]
                rect metal1 [expr {min($xx, $xx + ($xx == $xl ? 0.39 : -0.39))}] [expr {$yy - 0.08}] [expr {max($xx, $xx + ($xx == $xl ? 0.39 : -0.39))}] [expr {$yy + 0.08}]
                rect metal1 [expr {$xx - 0.08}] [expr {min($yy, $yy + ($yy == $yb ? 0.39 : -0.39))}] [expr {$xx + 0.08}] [expr {max($yy, $yy + ($yy == $yb ? 0.39 : -0.39))}]
            }
        }
    }
    if {[info exists m1($i)]} {foreach r $m1($i) {lassign $r a b c d; rect metal1 $a [expr {$b + $rowy($i)}] $c [expr {$d + $rowy($i)}]}}
    if {[info exists v1($i)]} {foreach r $v1($i) {lassign $r a b; via via1 $a [expr {$b + $rowy($i)}]}}
    if {[info exists m2fill($i)]} {foreach r $m2fill($i) {lassign $r a b c d; rect metal2 $a [expr {$b + $rowy($i)}] $c [expr {$d + $rowy($i)}]}}
    if {[info exists jog($i)]} {foreach r $jog($i) {lassign $r a b c d; rect metal2 $a [expr {$b + $rowy($i)}] $c [expr {$d + $rowy($i)}]}}
}

# ---- spines
# tp and tn rise on metal4 from the cascodes' drains, not on the left
foreach dv $devx(0) {
    lassign $dv nm cell cx hy t w l
    if {$nm eq "MC1"} {set spinex(tn) [expr {$cx - $l / 2.0 - 0.24}]}
    if {$nm eq "MC2"} {set spinex(tp) [expr {$cx - $l / 2.0 - 0.24}]}
}
# out and pm rise at the drains of M5_0 and M6_0, under M8's and M7's (out sets the rising edge:
# about 4.4 ns a fF at tt, against 2.3 on tp)
foreach dv [concat {*}[lmap i [lsort -integer [array names devx]] {set devx($i)}]] {
    lassign $dv nm cell cx hy t w l
    if {$nm eq "M5_0"} {set spinex(out) [expr {$cx - $l / 2.0 - 0.24}]}
    if {$nm eq "M6_0"} {set spinex(pm) [expr {$cx - $l / 2.0 - 0.24}]}
}
set sx -1.0
foreach net [lsort [array names netch]] {
    if {$net ni {tp tn out pm} && [llength [lsort -unique $netch($net)]] > 1} {
        set quiet [expr {$net in {out pm}}]
        if {$quiet} {set sx [expr {$sx - $TP}]}
        set spinex($net) $sx
        set sx [expr {$sx - ($quiet ? 3 : 1) * $TP}]
    }
}
set xleft [expr {$sx - 0.5}]
set xright 0.0
for {set i 0} {$i < $nrows} {incr i} {set xright [expr {max($xright, $rowx($i))}]}

# ---- stubs, vias, tracks; metal2 stubs of different nets must not meet
set m2 {}
for {set i 0} {$i <= $nrows} {incr i} {
    foreach net $tracks($i) {set tx1($net) 1e9; set tx2($net) -1e9}
    set below [expr {$i > 0 ? $rowy([expr {$i - 1}]) : 0.0}]
    foreach st $up($i) {
        lassign $st net x y0
        set y0 [expr {$y0 + $below}]
        set ty $tracky($i,$net)
        rect metal2 [expr {$x - $SW / 2}] $y0 [expr {$x + $SW / 2}] [expr {$ty + 0.15}]
        via via2 $x $ty
        lappend m2 [list $net $x $y0 [expr {$ty + 0.15}]]
        set tx1($net) [expr {min($tx1($net), $x)}]; set tx2($net) [expr {max($tx2($net), $x)}]
    }
    if {$i < $nrows} {
        foreach st $dn($i) {
            lassign $st net x y0
            set y0 [expr {$y0 + $rowy($i)}]
            set ty $tracky($i,$net)
            rect metal2 [expr {$x - $SW / 2}] [expr {$ty - 0.15}] [expr {$x + $SW / 2}] $y0
            via via2 $x $ty
            lappend m2 [list $net $x [expr {$ty - 0.15}] $y0]
            set tx1($net) [expr {min($tx1($net), $x)}]; set tx2($net) [expr {max($tx2($net), $x)}]
        }
        foreach st $bd($i) {
            lassign $st net x
            set y0 $rowy($i)
            set ty $tracky($i,$net)
            rect metal2 [expr {$x - $SW / 2}] [expr {$ty - 0.15}] [expr {$x + $SW / 2}] [expr {$y0 + 0.15}]
            rect metal1 [expr {$x - 0.48}] [expr {$y0 - 0.105}] [expr {$x + 0.16}] [expr {$y0 + 0.105}]
            via via1 $x $y0
            via via2 $x $ty
            lappend m2 [list $net $x [expr {$ty - 0.15}] [expr {$y0 + 0.15}]]
            set tx1($net) [expr {min($tx1($net), $x)}]; set tx2($net) [expr {max($tx2($net), $x)}]
        }
    }
    foreach net $tracks($i) {
        if {$net eq "-"} continue
        set ty $tracky($i,$net)
        set x1 $tx1($net); set x2 $tx2($net)
        if {$net in {tp tn}} {
            set x1 [expr {min($tx1(tp), $tx1(tn))}]; set x2 [expr {max($tx2(tp), $tx2(tn))}]
        }
        if {$net in {tp tn}} {
            set x1 [expr {min($x1, $spinex(tp), $spinex(tn))}]; set x2 [expr {max($x2, $spinex(tp), $spinex(tn))}]
            via via3 $spinex($net) $ty
        } elseif {[info exists spinex($net)]} {
            set x1 [expr {min($x1, $spinex($net))}]; set x2 [expr {max($x2, $spinex($net))}]
            via via3 $spinex($net) $ty
        } elseif {$net in {inp inn}} {
            set x2 [expr {max($tx2(inp), $tx2(inn)) + 1.0}]
        } elseif {$net in $ports} {
            set x1 $xleft
        }
        if {$x2 - $x1 < 0.3} {set x2 [expr {$x1 + 0.3}]} ;# metal3 minimum area
        rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $TW / 2}] [expr {$x2 + 0.15}] [expr {$ty + $TW / 2}]
        set trk($net) [list [expr {$net in {inp inn} ? $x2 : $x1}] $ty]
        if {$net in {tp tn}} {set trk($net) [list $spinex($net) $ty]}
    }
}
# in-row stubs, vias and tracks of the shared-ring row; tp and tn meet their spines there
for {set i 0} {$i < $nrows} {incr i} {
    if {![info exists rs($i)]} continue
    foreach st $rs($i) {
        lassign $st net x y1 y2
        set y1 [expr {$y1 + $rowy($i)}]; set y2 [expr {$y2 + $rowy($i)}]
        rect metal2 [expr {$x - $SW / 2}] $y1 [expr {$x + $SW / 2}] $y2
        lappend m2 [list $net $x $y1 $y2]
    }
    for {set j 0} {$j < $nblk($i)} {incr j} {
        set xs $strap($i,$j)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.22}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.64}]
        rect metal2 $x1 [expr {$rowy($i) + $SY - 0.15}] $x2 [expr {$rowy($i) + $SY + 0.15}]
    }
    foreach net {tp} {set rx1($net) $spinex($net); set rx2($net) $spinex($net)}
    foreach vv $rv($i) {
        lassign $vv net x ty
        set ty [expr {$ty + $rowy($i)}]
        via via2 $x $ty
        set rty($net) $ty
        set rx1($net) [expr {min($rx1($net), $x)}]; set rx2($net) [expr {max($rx2($net), $x)}]
    }
    foreach net {tp} {
        rect metal3 [expr {$rx1($net) - 0.15}] [expr {$rty($net) - $TW / 2}] [expr {$rx2($net) + 0.15}] [expr {$rty($net) + $TW / 2}]
        via via3 $spinex($net) $rty($net)
        lappend rowtrk($net) $rty($net)
    }
}
foreach net [array names spinex] {
    set ys {}
    if {[info exists rowtrk($net)]} {lappend ys {*}$rowtrk($net)}
    foreach i $netch($net) {lappend ys $tracky($i,$net)}
    set x $spinex($net)
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    set trk($net) [list $x [tcl::mathfunc::min {*}$ys] metal4]
}
foreach a $m2 {
    foreach b $m2 {
        lassign $a na xa ya1 ya2; lassign $b nb xb yb1 yb2
        if {$na ne $nb && abs($xa - $xb) < 0.41 && $ya1 < $yb2 + 0.21 && $yb1 < $ya2 + 0.21} {
            puts "comparator: metal2 stubs of $na and $nb meet at x $xa, y $ya1"
        }
    }
}

# ---- ports, on metal in the top cell, in the schematic's order
set idx 1
foreach net $ports {
    lassign $trk($net) x ty layer
    if {$layer eq ""} {set layer metal3}
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$ty - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$ty + 0.1}]]
    label $net center $layer
    port make $idx
    incr idx
}
puts "comparator: [expr {$xright - $xleft}] x $ytop um"
select top cell
save $out/comparator
foreach c [cellname list allcells] {
    if {[string match sg13_hv_* $c] || [string match rppd_* $c]} {load $c; save $out/$c}
}
quit -noprompt
