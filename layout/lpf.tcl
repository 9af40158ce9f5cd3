units microns
set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out

# ---- resistors: name, bar length, bars, from, to; one row of upright rppd bars, left to right
# every resistor has an even number of bars, so both its ends are at the bottom; bars of one
# resistor join in a serpentine by metal1 at their heads, and ends on the same net join likewise
set res {
    R2_9 100 10 mean m9
    R2_8 100 10 m9 m8
    R2_7 100 10 m8 m7
    R2_6 100 10 m7 m6
    R2_5 100 10 m6 m5
    R2_4 100 10 m5 m4
    R2_3 100 10 m4 m3
    R2_2 100 10 m3 m2
    R2_1 100 10 m2 m1
    R2_0 100 10 m1 n1
    R1A 89.4 2 n1 pk
    R1B 91 10 n1 env
}
# capacitors over the bars (bottom plates on vss shield the bars from the top plates):
# name, side, top-plate net, left edge of its metal5 (each plate is its side plus 1.2 um); plates
# 10 um or wider keep 0.6 um from any metal5 that runs beside them over 10 um (Mn.f): C1A's
# 25.3 um plate ends at 71.2 um and C1B's 10.1 um plate begins 0.8 um on
set caps {
    C2 44.15 mean -0.5
    C1A 24.1 n1 45.9
    C1B 8.9 env 72.0
}
# ---- transistors: name type w l D G S body; the tie switch and its shifter, far from C2
set mos {
    MT nmos 1 0.5 n1 tie_hv mean vss
    MLN1 nmos 4 0.5 tie_x tie vss vss
    MLN2 nmos 4 0.5 tie_hv tie_b vss vss
    MLI1 nmos 1 0.5 tie_b tie vss vss
    MLI2 pmos 2 0.5 tie_b tie vddl vddl
    MLP1 pmos 0.5 4 tie_x tie_hv vdd vdd
    MLP2 pmos 0.5 4 tie_hv tie_x vdd vdd
}
set ports {pk env mean tie vdd vddl vss}
# channel under the bars, top to bottom: mean and env each between vss tracks, away from pk
# and from the switching nets; then the transistors' nets
set tracks1 {vss mean vss env vss n1 pk vss tie_hv tie_x tie_b tie vdd vddl}
set tracks0 {vss vddl vdd}

set P 0.86 ;# bar pitch: SalBlock and pSD of neighbours merge
set TP 0.6 ;# track pitch
set TW 0.3 ;# track width
set SW 0.2 ;# stub width
set GAP 3.0 ;# between rings of different devices
set MOSX 62.0 ;# the transistor row's left end
set CAPY 0.6 ;# bottom plates' lower edge: clear of the top-plate islands below

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc via {layer x y {h 0.1}} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}

# ---- generated cells; each bar is read back from a GDS that holds its EXTBlock (Magic writes
# none), wide enough to merge with its neighbours' (EXTB.b)
proc barcell {l} {
    global cells out P
    if {[info exists cells(r$l)]} {return $cells(r$l)}
    # no via1 and metal2 on the heads (under the metal2 minimum area): the ends with stubs get
    # their own
    set g [magic::gencell_makecell sg13g2::rppd w 0.5 l $l bar 0 guard 0 vias 0]
    load $g
    gds write $out/$g.gds
    set c rppd_bar[string map {. p} $l]
    set x [expr {$P / 2.0 + 0.05}]; set y [expr {$l / 2.0 + 0.61}]
    exec python3 -c "import klayout.db as db, sys
l = db.Layout(); l.read(sys.argv\[1\]); t = l.top_cell(); t.name = sys.argv\[2\]
t.shapes(l.layer(111, 0)).insert(db.DBox(-$x, -$y, $x, $y))
l.write(sys.argv\[3\])" $out/$g.gds $c $out/$c.gds
    gds readonly true
    gds read $out/$c.gds
    set cells(r$l) $c
    return $c
}
proc moscell {type w l} {
    global cells
    set key "$type $w $l"
    if {[info exists cells($key)]} {return $cells($key)}
    set pc [expr {$l >= 2 ? 10 : 100}]
    set cells($key) [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 guard 1 topc 1 botc 1 \
        polycov $pc viagate $pc]
    return $cells($key)
}
proc capcell {s} {
    global cells
    if {![info exists cells(c$s)]} {set cells(c$s) [magic::gencell_makecell sg13g2::cap_cmim w $s l $s]}
    return $cells(c$s)
}
foreach {nm l n a b} $res {barcell $l}
foreach {nm t w l d g s b} $mos {moscell $t $w $l}
foreach {nm s net x} $caps {capcell $s}

load lpf -silent

# ---- channel y: under the bars (channel 1), the transistor row, under it (channel 0)
set y [expr {-0.425 - 0.575}]
foreach net $tracks1 {lappend ty1($net) $y; set y [expr {$y - $TP}]}
set rowtop [expr {$y - 0.1}]
set rowh 0.0
foreach {nm t w l d g s b} $mos {set rowh [expr {max($rowh, $w + 1.18)}]}
set rowy [expr {$rowtop - $rowh}]
set y [expr {$rowy - $TP}]
foreach net $tracks0 {lappend ty0($net) $y; set y [expr {$y - $TP}]}
set ybot [expr {$y + $TP / 2.0}]
proc t1 {net} {global ty1; return [lindex $ty1($net) 0]}
# the vss track nearest each net, for the stubs of the transistor row
proc t1low {net} {global ty1; return [lindex $ty1($net) end]}

# ---- bars
set k 0
set ends {}
set lprev ""
foreach {nm l n a b} $res {
    set c $cells(r$l)
    # one empty slot where the bar length changes: the longer bar's SalBlock keeps 0.2 um from
    # the shorter one's head (Sal.d)
    if {$lprev ne "" && $l != $lprev} {incr k}
    set lprev $l
    for {set j 0} {$j < $n} {incr j} {
        set x [expr {$k * $P}]
        box values [format %.3fum $x] [format %.3fum [expr {$l / 2.0}]] [format %.3fum $x] [format %.3fum [expr {$l / 2.0}]]
        getcell $c child 0 0
        identify ${nm}_$j
        if {$j > 0} {
            # serpentine: top heads after an even bar, bottom heads after an odd one
            set yh [expr {$j % 2 ? $l : 0.0}]
            set s [expr {$j % 2 ? 1 : -1}]
            set ya [expr {$yh + $s * 0.095}]; set yb [expr {$yh + $s * 0.385}]
            rect metal1 [expr {$x - $P - 0.23}] [expr {min($ya, $yb)}] [expr {$x + 0.23}] [expr {max($ya, $yb)}]
        }
        lappend barx($nm) $x
        incr k
    }
    lappend ends [list $a [lindex $barx($nm) 0]] [list $b [lindex $barx($nm) end]]
}
set xbars [expr {($k - 1) * $P}]
# bottom ends: neighbours on one net joined by metal1; each group on a tracked net sends one stub
set groups {}
foreach e $ends {
    lassign $e net x
    if {[llength $groups] && [lindex $groups end 0] eq $net && abs([lindex $groups end end] - $x) < 2 * $P + 0.01} {
        set g [lindex $groups end]
        rect metal1 [expr {[lindex $g end] - 0.23}] -0.385 [expr {$x + 0.23}] -0.095
        lset groups end [concat $g $x]
    } else {
        lappend groups [list $net $x]
    }
}
foreach g $groups {
    set net [lindex $g 0]
    if {![info exists ty1($net)]} continue
    set x [lindex $g 1]
    set ty [t1 $net]
    rect metal2 [expr {$x - 0.15}] [expr {$ty - 0.15}] [expr {$x + 0.15}] -0.09
    rect metal1 [expr {$x - 0.23}] -0.385 [expr {$x + 0.23}] -0.095
    via via1 $x -0.24
    via via2 $x $ty
    lappend span($net) $x
}

# ---- transistor row: rings bottom-aligned, stubs up from drain, gate and source, ring down
set x $MOSX
set prev ""
foreach {nm t w l d g s b} $mos {
    set key "$t $w $l"
    set hx [expr {$l / 2.0 + 0.7}]; set hy [expr {$w / 2.0 + 0.59}]
    if {$prev ne "" && $prev ne $key} {set x [expr {$x + $GAP}]}
    set cx [expr {$x + $hx}]; set cy [expr {$rowy + $hy}]
    box values [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    getcell $cells($key) child 0 0
    identify $nm
    set sx [expr {$l / 2.0 + 0.24}]
    set yp [expr {$cy - $w / 2.0 + 0.03}]
    foreach {net sxx y0} [list $d [expr {$cx - $sx}] $yp $g $cx [expr {$cy + $w / 2.0 + 0.1}] $s [expr {$cx + $sx}] $yp] {
        set ty [expr {$net eq "vss" ? [t1low vss] : [t1 $net]}]
        rect metal2 [expr {$sxx - $SW / 2}] $y0 [expr {$sxx + $SW / 2}] [expr {$ty + 0.15}]
        via via2 $sxx $ty
        lappend span($net) $sxx
        if {$net eq "vss"} {lappend lowspan $sxx}
    }
    # short gates: the lower gate contact's metal2 made up to its minimum area
    if {$l < 1} {rect metal2 [expr {$cx - 0.14}] [expr {$cy - $w / 2.0 - 0.615}] [expr {$cx + 0.14}] [expr {$cy - $w / 2.0 - 0.075}]}
    if {$l >= 2} {rect metal2 [expr {$cx - 0.28}] [expr {$cy - $w / 2.0 - 0.365}] [expr {$cx + 0.28}] [expr {$cy - $w / 2.0 - 0.075}]}
    if {$prev ne $key} {
        set bx [expr {$cx - $hx + 0.4}]
        set ty [lindex $ty0($b) 0]
        rect metal2 [expr {$bx - $SW / 2}] [expr {$ty - 0.15}] [expr {$bx + $SW / 2}] [expr {$rowy + 0.15}]
        rect metal1 [expr {$bx - 0.48}] [expr {$rowy - 0.105}] [expr {$bx + 0.16}] [expr {$rowy + 0.105}]
        via via1 $bx $rowy
        via via2 $bx $ty
        lappend span0($b) $bx
    }
    set x [expr {$cx + $hx}]
    set prev $key
}
set xmos $x
set xright [expr {max($xbars + 1.0, $xmos + 0.5)}]

# ---- capacitors: bottom plates to the top vss track, top plates by TopMetal1 to an island
# over their net's track
set yv [t1 vss]
foreach {nm s net xl} $caps {
    set h [expr {$s / 2.0 + 0.6}]
    set cx [expr {$xl + $h}]; set cy [expr {$CAPY + $h}]
    box values [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    getcell $cells(c$s) child 0 0
    identify $nm
    # bottom plate: a metal4 riser from the vss track
    set vx [expr {$xl + 1.0}]
    rect metal4 [expr {$vx - 0.15}] [expr {$yv - 0.15}] [expr {$vx + 0.15}] [expr {$CAPY + 0.9}]
    via via3 $vx $yv
    via via4 $vx [expr {$CAPY + 0.6}]
    lappend span(vss) $vx
    # top plate: island over the net's track, TopMetal1 up into the plate
    set ix [expr {$xl + $h + ($nm eq "C2" ? 8.0 : 0.0)}]
    set ty [t1 $net]
    # Magic holds one contact type a tile, so via3, via4 and TopVia1 step up side by side
    via via3 $ix $ty
    rect metal4 [expr {$ix - 0.2}] [expr {$ty - 0.15}] [expr {$ix + 0.2}] [expr {$ty + 0.7}]
    rect metal5 [expr {$ix - 0.31}] [expr {$ty + 0.35}] [expr {$ix + 0.31}] [expr {$ty + 1.42}]
    via via4 $ix [expr {$ty + 0.5}]
    via via5 $ix [expr {$ty + 1.06}] 0.31
    rect metal6 [expr {$ix - 0.82}] [expr {$ty + 0.2}] [expr {$ix + 0.82}] $cy
    lappend span($net) $ix
}

# ---- spines: vss, vdd and vddl join their tracks of both channels on metal4, left of the row
set sx [expr {$MOSX - 1.0}]
foreach net {vss vddl vdd} {
    set spinex($net) $sx
    lappend span($net) $sx
    lappend span0($net) $sx
    set sx [expr {$sx - $TP}]
}
foreach net {vss vddl vdd} {
    set ys [concat $ty1($net) $ty0($net)]
    set x $spinex($net)
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    foreach y $ys {via via3 $x $y}
}

# ---- tracks; ports and the vss tracks run to the right edge, the shields along the whole row
foreach net [lsort -unique $tracks1] {
    foreach y $ty1($net) {
        set xs $span($net)
        if {$net eq "vss"} {lappend xs -0.5}
        set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
        if {$net in $ports} {set x2 $xright}
        rect metal3 [expr {$x1 - 0.15}] [expr {$y - $TW / 2}] [expr {$x2 + 0.15}] [expr {$y + $TW / 2}]
    }
    set trk($net) [list $xright [lindex $ty1($net) 0]]
}
foreach net $tracks0 {
    set y [lindex $ty0($net) 0]
    set x1 [tcl::mathfunc::min {*}$span0($net)]; set x2 [tcl::mathfunc::max {*}$span0($net)]
    rect metal3 [expr {$x1 - 0.15}] [expr {$y - $TW / 2}] [expr {$x2 + 0.15}] [expr {$y + $TW / 2}]
}

# ---- ports, on metal in the top cell, in the schematic's order
set idx 1
foreach net $ports {
    lassign $trk($net) x ty
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$ty - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$ty + 0.1}]]
    label $net center metal3
    port make $idx
    incr idx
}
set ytop [expr {100 + 0.61}]
puts [format "lpf: %.2f x %.2f um" [expr {$xright + 0.65}] [expr {$ytop - $ybot}]]
select top cell
save $out/lpf
foreach c [cellname list allcells] {
    if {[string match sg13_hv_* $c] || [string match cap_cmim_* $c] || [string match rppd_* $c]} {load $c; save $out/$c}
}
quit -noprompt
