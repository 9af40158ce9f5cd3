units microns
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# ---- generated cells; rhigh is read back from a GDS that holds its nSD and EXTBlock (Magic writes neither)
proc devcell {type w l} {
    global cells out
    set key "$type $w $l"
    if {[info exists cells($key)]} {return $cells($key)}
    switch $type {
        rhigh {
            set g [magic::gencell_makecell sg13g2::rhigh w $w l $l bar 0 guard 0]
            load $g
            gds write $out/$g.gds
            set c rhigh_[string map {. p} $l]
            # nSD and EXTBlock over the body's pSD, as the kit's cell draws them
            exec python3 -c "import klayout.db as db, sys
l = db.Layout(); l.read(sys.argv\[1\]); t = l.top_cell(); t.name = sys.argv\[2\]
b = t.bbox_per_layer(l.layer(14, 0))
for ld in ((7, 0), (111, 0)): t.shapes(l.layer(*ld)).insert(b)
l.write(sys.argv\[3\])" $out/$g.gds $c $out/$c.gds
            gds readonly true
            gds read $out/$c.gds
        }
        cmim {set c [magic::gencell_makecell sg13g2::cap_cmim w $w l $l]}
        default {
            set c [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 guard 1 topc 1 botc 1]
        }
    }
    set cells($key) $c
    return $c
}
# half sizes between ring centre lines (MOS), of the bar (rhigh, turned) and of the plate (cmim)
proc geom {type w l} {
    switch $type {
        rhigh {return [list [expr {$l / 2.0 + 1.0}] 1.0]}
        cmim {return [list [expr {$w / 2.0 + 1.2}] [expr {$l / 2.0 + 0.06}]]}
        default {return [list [expr {$l / 2.0 + 0.7}] [expr {$w / 2.0 + 0.59}]]}
    }
}

# ---- rows, bottom to top: {device type w l nets...}; MOS nets D G S B, rhigh ends, cmim top bottom
set rows {}
# sink and mirrors on the substrate
lappend rows {{MS nmos 0.95 4 pk vbn vss vss} {MN1 nmos 0.5 58 p1 vbn vss vss} {MK nmos 0.5 20 p1 ks rep vss}}
lappend rows {{MP1 pmos 1 4 p1 p1 vdd vdd} {MP2 pmos 4 4 rep p1 vdd vdd} {MP3 pmos 1 4 vc p1 vdd vdd}
    {MPK pmos 0.5 20 ks p1 vdd vdd}}
# MDET, its cascode and the diodes in one isolated p-well on pk; MR beside it, outside, turned alike
lappend rows {{MDET nmos 10 0.45 dd g pk pk} {MC nmos 10 0.45 vdd vc dd pk} {MD1 nmos 0.5 4 vc vc m pk}
    {MD2 nmos 0.5 4 m m pk pk} {- gap 5.0} {MR nmos 1.2 6 rep rep vss vss}}
# RKS as six equal bars in series (lvs merges them), RB one bar
set n ks
for {set k 0} {$k < 6} {incr k} {
    set m [expr {$k < 5 ? "ks$k" : "vss"}]
    lappend rows [list [list RKS$k rhigh 0.5 169.1 $n $m]]
    set n $m
}
# RB turned with its g end on the left, so that g's track is short (rep, held by CREP, runs the bar's length)
lappend rows {{RB rhigh 0.5 169 g rep}}
# CC at the rf_in edge, its bottom plate on in; CH as two plates (the kit's cmim stops at 30 um)
lappend rows {{CC cmim 23.1 23.1 g in} {CREP cmim 23.1 23.1 rep vss} {CKS cmim 25.8 25.8 ks vdd}
    {CH0 cmim 23.12 23.12 pk vss} {CH1 cmim 23.12 23.12 pk vss}}
set isorow 2
set ports {in pk vbn vdd vss}

# ---- geometry
set TP 0.6 ;# track pitch
set TW 0.3 ;# track width
set SW 0.2 ;# stub width
set GAP 1.0 ;# between the rings of two MOS devices
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc via {layer x y {h 0.1}} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
# Metal4 and Metal5 pads round a Via4 (V4.c1 endcaps)
proc via4 {x y} {
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    via via4 $x $y
}

# every generated cell first: making one loads it for editing
foreach row $rows {
    foreach dev $row {
        lassign $dev name type w l
        if {$type ne "gap"} {devcell $type $w $l}
    }
}
load peakdet -silent
select top cell
set nrows [llength $rows]
# first pass: x of every device, the nets of each channel (chan i lies under row i)
for {set i 0} {$i <= $nrows} {incr i} {set cnets($i) {}}
proc addnet {i net} {
    global cnets
    if {$net ne "in" && [lsearch $cnets($i) $net] < 0} {lappend cnets($i) $net}
}
for {set i 0} {$i < $nrows} {incr i} {
    set x 0.0
    set hmax 0.0
    foreach dev [lindex $rows $i] {
        lassign $dev name type w l
        if {$type eq "gap"} {set x [expr {$x + $w}]; continue}
        lassign [geom $type $w $l] hx hy
        set cx($name) [expr {$x + $hx}]
        set x [expr {$x + 2 * $hx + ($type in {nmos pmos} ? $GAP : 0)}]
        set hmax [expr {max($hmax, $hy)}]
        set nets [lrange $dev 4 end]
        switch $type {
            cmim {foreach net $nets {addnet $i $net}}
            rhigh {foreach net $nets {addnet [expr {$i + 1}] $net}}
            default {
                foreach net [lrange $nets 0 2] {addnet [expr {$i + 1}] $net}
                addnet $i [lindex $nets 3]
            }
        }
    }
    set rowh($i) $hmax
    set roww($i) $x
}
# the isolated well's ring goes to vdd in the channel under it
addnet $isorow vdd
set ISO 2.5 ;# actives to the nwell ring's outer edge

# g carries the carrier (about 2.2 V peak to peak) and ks rests at vss through RKS's megohms with
# CKS's top plate on it: both go to the outside, ks beside vss, g one empty track beyond, and an
# empty track on ks's other side, so that no high-impedance net takes the carrier or pk's ripple
# (design review R21: ks below vss puts more than vdd across CKS)
proc ordered {nets} {
    set rest [lsort [lsearch -all -inline -not -regexp $nets {^(g|vss|ks)$}]]
    foreach n {ks vss g} {if {$n in $nets} {lappend rest $n}}
    return $rest
}
set y 0.0
for {set i 0} {$i <= $nrows} {incr i} {
    set k 0
    foreach net [ordered $cnets($i)] {
        # one empty track before ks and before g
        if {$net in {g ks}} {incr k}
        set tracky($i,$net) [expr {round(($y + $TP * ($k + 1)) / 0.005) * 0.005}]
        lappend netch($net) $i
        incr k
    }
    set y [expr {$y + $TP * ($k + 1)}]
    if {$i == $nrows} break
    if {$i == $isorow} {set y [expr {$y + $ISO + 1.5}]}
    set rowy($i) [expr {$y + $rowh($i)}]
    set y [expr {$y + 2 * $rowh($i)}]
    if {$i == $isorow} {set y [expr {$y + $ISO + 1.5}]}
}
set ytop $y

# ---- place the devices and their stubs: {net x y0 layer}, up into channel i + 1 or down into i
foreach i [lsort -integer [array names rowy]] {
    foreach dev [lindex $rows $i] {
        lassign $dev name type w l
        if {$type eq "gap"} continue
        set nets [lrange $dev 4 end]
        set x0 $cx($name); set y0 $rowy($i)
        box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x0] [format %.3fum $y0]
        set cell [devcell $type $w $l]
        if {$type eq "rhigh"} {getcell $cell 90 child 0 0} else {getcell $cell child 0 0}
        identify $name
        switch $type {
            rhigh {
                lassign $nets a b
                set ex [expr {$l / 2.0 + 0.28}]
                lappend up([expr {$i + 1}]) [list $a [expr {$x0 - $ex}] $y0 metal2]
                lappend up([expr {$i + 1}]) [list $b [expr {$x0 + $ex}] $y0 metal2]
            }
            cmim {
                lassign $nets top bot
                set yb [expr {$y0 - $l / 2.0}]
                # bottom plate: via4 just inside the plate's lower edge
                if {$bot ne "in"} {
                    via4 [expr {$x0 + 3}] [expr {$yb + 0.4}]
                    lappend dn($i) [list $bot [expr {$x0 + 3}] [expr {$yb + 0.4}] metal4]
                } else {
                    set inpin [list [expr {$x0 - $w / 2.0 + 0.5}] $y0]
                }
                # top plate: a TopMetal1 tab out below the plate, down through Metal5 to Metal4
                set tx [expr {$x0 - 3}]
                rect metal6 [expr {$tx - 1.0}] [expr {$yb - 3.2}] [expr {$tx + 1.0}] [expr {$yb + 2.5}]
                rect metal5 [expr {$tx - 0.6}] [expr {$yb - 3.0}] [expr {$tx + 0.6}] [expr {$yb - 1.4}]
                via via5 $tx [expr {$yb - 2.2}] 0.31
                via4 $tx [expr {$yb - 2.2}]
                lappend dn($i) [list $top $tx [expr {$yb - 2.2}] metal4]
            }
            default {
                lassign $nets d g s b
                lassign [geom $type $w $l] hx hy
                # short gates: the lower gate contact's metal2 made up to its minimum area
                if {$l < 1} {rect metal2 [expr {$x0 - 0.14}] [expr {$y0 - $w / 2.0 - 0.7}] [expr {$x0 + 0.14}] [expr {$y0 - $w / 2.0 - 0.16}]}
                # drain and source stubs start above that contact's metal2
                set sx [expr {$l / 2.0 + 0.24}]
                set yp [expr {$y0 - $w / 2.0 + ($w >= 2 ? 0.35 : 0.03)}]
                lappend up([expr {$i + 1}]) [list $d [expr {$x0 - $sx}] $yp metal2]
                lappend up([expr {$i + 1}]) [list $g $x0 [expr {$y0 + $w / 2.0 + 0.1}] metal2]
                lappend up([expr {$i + 1}]) [list $s [expr {$x0 + $sx}] $yp metal2]
                # ring to the body track below, beside the gate
                set bx [expr {$x0 - $hx + 0.4}]; set by [expr {$y0 - $hy}]
                rect metal1 [expr {$bx - 0.48}] [expr {$by - 0.105}] [expr {$bx + 0.16}] [expr {$by + 0.105}]
                via via1 $bx $by
                lappend dn($i) [list $b $bx [expr {$by + 0.15}] metal2]
            }
        }
    }
}

# ---- the isolated p-well: nBuLay under an nwell ring, the p-well painted inside
set ax1 1e9; set ax2 -1e9
foreach dev [lindex $rows $isorow] {
    lassign $dev name type w l
    if {$type ne "nmos" || [lindex $dev 7] ne "pk"} continue
    lassign [geom $type $w $l] hx hy
    set ax1 [expr {min($ax1, $cx($name) - $hx - 0.3)}]
    set ax2 [expr {max($ax2, $cx($name) + $hx + 0.3)}]
}
set ay1 [expr {$rowy($isorow) - $rowh($isorow) - 0.3}]
set ay2 [expr {$rowy($isorow) + $rowh($isorow) + 0.3}]
set NW 2.0 ;# ring width; its tap 0.8 inside each edge (NWell over a thick-oxide tie 0.62)
set ox1 [expr {$ax1 - $ISO}]; set ox2 [expr {$ax2 + $ISO}]
set oy1 [expr {$ay1 - $ISO}]; set oy2 [expr {$ay2 + $ISO}]
rect dnwell [expr {$ox1 + 0.4}] [expr {$oy1 + 0.4}] [expr {$ox2 - 0.4}] [expr {$oy2 - 0.4}]
rect pwell [expr {$ox1 + $NW}] [expr {$oy1 + $NW}] [expr {$ox2 - $NW}] [expr {$oy2 - $NW}]
foreach {x1 y1 x2 y2} [list $ox1 $oy1 $ox2 [expr {$oy1 + $NW}]  $ox1 [expr {$oy2 - $NW}] $ox2 $oy2 \
        $ox1 $oy1 [expr {$ox1 + $NW}] $oy2  [expr {$ox2 - $NW}] $oy1 $ox2 $oy2] {
    rect nwell $x1 $y1 $x2 $y2
}
set t1 [expr {$ox1 + 0.8}]; set t2 [expr {$ox2 - 0.8}]
set u1 [expr {$oy1 + 0.8}]; set u2 [expr {$oy2 - 0.8}]
foreach {x1 y1 x2 y2} [list $t1 $u1 $t2 [expr {$u1 + 0.4}]  $t1 [expr {$u2 - 0.4}] $t2 $u2 \
        $t1 $u1 [expr {$t1 + 0.4}] $u2  [expr {$t2 - 0.4}] $u1 $t2 $u2] {
    rect hvnsubdiff $x1 $y1 $x2 $y2
    rect hvnsubdiffcont [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}
set bx [expr {$t1 + 1.0}]; set by [expr {$u1 + 0.2}]
via via1 $bx $by
lappend dn($isorow) [list vdd $bx [expr {$by + 0.15}] metal2]
set isobox [list [expr {$ox2 - $ox1 - 0.8}] [expr {$oy2 - $oy1 - 0.8}]]

# ---- spines: one metal4 column left of the block for each net with tracks in more than one channel
set sx -1.0
foreach net [ordered [array names netch]] {
    if {[llength [lsort -unique $netch($net)]] > 1} {
        # an empty column before ks's spine, and either side of g's
        if {$net in {g ks}} {set sx [expr {$sx - $TP}]}
        set spinex($net) $sx
        set sx [expr {$sx - ($net eq "g" ? 2 : 1) * $TP}]
    }
}
set xleft [expr {$sx - 0.5}]
set xright 0.0
foreach i [array names roww] {set xright [expr {max($xright, $roww($i))}]}

# ---- stubs, vias and tracks
for {set i 0} {$i <= $nrows} {incr i} {
    foreach net $cnets($i) {set tx1($net) 1e9; set tx2($net) -1e9}
    set pins {}
    if {[info exists up($i)]} {foreach p $up($i) {lappend pins [concat $p up]}}
    if {[info exists dn($i)]} {foreach p $dn($i) {lappend pins [concat $p dn]}}
    foreach p $pins {
        lassign $p net x y0 layer dir
        set ty $tracky($i,$net)
        set w2 [expr {$layer eq "metal4" ? 0.15 : $SW / 2}]
        if {$dir eq "up"} {
            rect $layer [expr {$x - $w2}] $y0 [expr {$x + $w2}] [expr {$ty + 0.15}]
        } else {
            rect $layer [expr {$x - $w2}] [expr {$ty - 0.15}] [expr {$x + $w2}] $y0
        }
        via [expr {$layer eq "metal4" ? "via3" : "via2"}] $x $ty
        set tx1($net) [expr {min($tx1($net), $x)}]; set tx2($net) [expr {max($tx2($net), $x)}]
    }
    foreach net $cnets($i) {
        set ty $tracky($i,$net)
        set x1 $tx1($net); set x2 $tx2($net)
        if {[info exists spinex($net)]} {
            set x1 $spinex($net)
            via via3 $x1 $ty
        }
        if {$net in $ports} {set x2 $xright}
        rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $TW / 2}] [expr {$x2 + 0.15}] [expr {$ty + $TW / 2}]
        set trk($net) [list $x2 $ty]
    }
}
foreach net [array names spinex] {
    set ys {}
    foreach i $netch($net) {lappend ys $tracky($i,$net)}
    set x $spinex($net)
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# ---- ports, on metal in the top cell, in the schematic's order; in on CC's bottom plate at the edge
set idx 1
foreach net $ports {
    if {$net eq "in"} {
        lassign $inpin x ty
        set layer metal5
    } else {
        lassign $trk($net) x ty
        set layer metal3
    }
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$ty - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$ty + 0.1}]]
    label $net center $layer
    port make $idx
    incr idx
}
# inner nets named as in the schematic (for the extracted netlist and its probes)
foreach net {p1 rep ks g vc m dd} {
    lassign $trk($net) x ty
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$ty - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$ty + 0.1}]]
    label $net center metal3
}
puts "peakdet: [format %.2f [expr {$xright - $xleft}]] x [format %.2f $ytop] um; isolbox nBuLay [format {%.2f x %.2f} {*}$isobox] um"
select top cell
save $out/peakdet
foreach c [cellname list allcells] {
    if {[string match sg13_hv_* $c] || [string match cap_cmim* $c] || [string match rhigh_* $c]} {load $c; save $out/$c}
}
quit -noprompt
