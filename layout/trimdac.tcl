units microns
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# ---- devices: one generated cell for each size
proc devcell {type w l} {
    global cells
    set key "$type $w $l"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 \
            guard 1 topc 1 botc 1]
    }
    return $cells($key)
}
# half pitch between ring centre lines, from the generator's drawing
proc geom {type w l} {
    return [list [expr {$l / 2.0 + 0.7}] [expr {$w / 2.0 + 0.59}]]
}

# ---- rows, bottom to top: name type w l body {device D G S ...}
set rows {}
lappend rows [list ref_n nmos 1 4 vss {MNR3 sr3 vbn vss  MNR2 sr2 vbn sr3  MNR1 sr1 vbn sr2  MNR0 pr vbn sr1}]
lappend rows [list ref_p pmos 2 4 vdd {MPR pr pr vdd  MPM vbd pr vdd}]
set ip {}; set in {}; set sw {}
for {set k 0} {$k < 6} {incr k} {
    lappend ip MI${k}p tb$k trim$k vddl
    lappend in MI${k}n tb$k trim$k vss
    lappend sw MSP$k tp trim$k u$k  MSN$k tn tb$k u$k
}
lappend sw MSD tn vddl ud
lappend rows [list inv_p pmos 1 0.5 vddl $ip]
lappend rows [list inv_n nmos 0.5 0.5 vss $in]
lappend rows [list switch nmos 1 0.5 vss $sw]

# ---- the unit array: 4 x 21 slots in point-symmetric pairs, dummies around
# pairs sorted by distance from the centre; the nearest holds bit 0 and the fixed unit,
# the farthest the two spare dummies; each group's pairs spread evenly over the rest.
set AR 4; set AC 21; set px 2.18; set py 23.0
set reps {}
for {set k 0} {$k < $AR * $AC / 2} {incr k} {
    set r [expr {$k / $AC}]; set c [expr {$k % $AC}]
    set d [expr {hypot(($r - ($AR - 1) / 2.0) * $py, ($c - ($AC - 1) / 2.0) * $px)}]
    lappend reps [list $d $r $c]
}
set reps [lsort -real -index 0 $reps]
set seq {}
foreach {grp n} {u5 16 vbd 9 u4 8 u3 4 u2 2 u1 1} {
    for {set i 0} {$i < $n} {incr i} {lappend seq [list [expr {($i + 0.5) * 40.0 / $n}] $grp]}
}
set seq [lsort -real -index 0 $seq]
set order [list {u0 ud}]
foreach s $seq {lappend order [list [lindex $s 1] [lindex $s 1]]}
lappend order {dummy dummy}
foreach rep $reps grp $order {
    lassign $rep d r c
    set slot($r,$c) [lindex $grp 0]
    set slot([expr {$AR - 1 - $r}],[expr {$AC - 1 - $c}]) [lindex $grp 1]
}
set ndummy 0; set nd 0
foreach k {0 1 2 3 4 5} {set nu($k) 0}
proc dummy {} {global ndummy; incr ndummy; return [list MX$ndummy vss vss vss]}
proc drow {n} {set d {}; for {set c 0} {$c < $n} {incr c} {lappend d {*}[dummy]}; return $d}
lappend rows [list array_dummy nmos 1 16 vss [drow [expr {$AC + 2}]]]
for {set r 0} {$r < $AR} {incr r} {
    set devs [dummy]
    for {set c 0} {$c < $AC} {incr c} {
        set g $slot($r,$c)
        switch -glob $g {
            ud {lappend devs MU6 ud vbd vss}
            u? {set k [string index $g 1]; lappend devs MU${k}_$nu($k) $g vbd vss; incr nu($k)}
            vbd {lappend devs MD$nd vbd vbd vss; incr nd}
            dummy {lappend devs {*}[dummy]}
        }
    }
    lappend devs {*}[dummy]
    lappend rows [list array_$r nmos 1 16 vss $devs]
}
lappend rows [list array_dummy nmos 1 16 vss [drow [expr {$AC + 2}]]]

# ---- geometry: rows stacked with a channel of tracks under each row and one above the top
set TP 0.6 ;# track pitch
set TW 0.3 ;# track width
set SW 0.2 ;# stub width
proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# channels: chan(i) lies under row i; its nets: row i-1's terminals and row i's body
set nrows [llength $rows]
for {set i 0} {$i <= $nrows} {incr i} {set cnets($i) {}; set cbody($i) {}}
# array rows are turned 90 degrees (gate length upright): drain up, gate bar on the right,
# source strapped to the ring below (every unit's source is vss), ring tied up once a row
for {set i 0} {$i < $nrows} {incr i} {
    lassign [lindex $rows $i] rname type w l body devs
    set rot($i) [string match array* $rname]
    if {!$rot($i)} {lappend cbody($i) $body}
    foreach {n d g s} $devs {
        foreach net [expr {$rot($i) ? [list $d $g $body] : [list $d $g $s]}] {
            if {[lsearch $cnets([expr {$i + 1}]) $net] < 0} {lappend cnets([expr {$i + 1}]) $net}
        }
    }
}
# tracks: the body net on top (nearest the row above); tp and tn a pair, one empty track apart
for {set i 0} {$i <= $nrows} {incr i} {
    set b [lindex $cbody($i) 0]
    set ts [lsort [lsearch -all -inline -not -exact $cnets($i) $b]]
    if {[lsearch $ts tp] >= 0} {set ts [concat tp - tn [lsearch -all -inline -not -regexp $ts {^t[pn]$}]]}
    if {$b ne ""} {lappend ts $b}
    set tracks($i) $ts
}
load trimdac -silent
select top cell
set y 0.0
set xmax 0.0
for {set i 0} {$i < $nrows} {incr i} {
    # channel under row i
    set n [llength $tracks($i)]
    set k 0
    foreach net $tracks($i) {
        set ty [expr {$y + $TP * ($k + 1)}]
        set ty [expr {round($ty / 0.005) * 0.005}]
        set tracky($i,$net) $ty
        lappend netch($net) $i
        incr k
    }
    set y [expr {$y + $TP * ($n + 1)}]
    lassign [lindex $rows $i] rname type w l body devs
    lassign [geom $type $w $l] hx hy
    if {$rot($i)} {lassign [list $hy $hx] hx hy}
    set cell [devcell $type $w $l]
    set rowy($i) [expr {$y + $hy}]
    set x 0.0
    set first 1
    foreach {name d g s} $devs {
        set cx [expr {$x + $hx}]
        set cy $rowy($i)
        lappend place [list $name $cell $cx $cy $rot($i)]
        if {$rot($i)} {
            if {$s ne $body} {error "$name: a turned device needs its source on its body"}
            lappend stubs([expr {$i + 1}]) [list $d $cx [expr {$cy + $l / 2.0 + 0.1}]]
            lappend stubs([expr {$i + 1}]) [list $g [expr {$cx + $w / 2.0 + 0.29}] [expr {$cy + 0.1}]]
            lappend m2fill [list [expr {$cx + $w / 2.0 + 0.075}] [expr {$cy - 0.1}] [expr {$cx + $w / 2.0 + 0.39}] [expr {$cy + 0.3}]]
            lappend m1fill [list [expr {$cx - $w / 2.0 + 0.07}] [expr {$cy - $l / 2.0 - 0.78}] [expr {$cx + $w / 2.0 - 0.07}] [expr {$cy - $l / 2.0 - 0.04}]]
            lappend m1fill [list [expr {$cx - $w / 2.0 - 0.6}] [expr {$cy - $l / 2.0 - 0.78}] [expr {$cx + $w / 2.0 + 0.6}] [expr {$cy - $l / 2.0 - 0.62}]]
            if {$first} {
                set bx [expr {$cx - $hx}]; set by [expr {$cy + $hy - 0.21}]
                lappend stubs([expr {$i + 1}]) [list $body $bx [expr {$by - 0.15}]]
                lappend m1fill [list [expr {$bx - 0.105}] [expr {$cy + $hy - 0.46}] [expr {$bx + 0.105}] [expr {$cy + $hy + 0.08}]]
                lappend v1fill [list $bx $by]
                set first 0
            }
            set x [expr {$x + 2 * $hx}]
            continue
        }
        # short gates: the lower gate contact's metal2 made up to its minimum area
        if {$l < 1} {lappend m2fill [list [expr {$cx - 0.14}] [expr {$cy - $w / 2.0 - 0.615}] [expr {$cx + 0.14}] [expr {$cy - $w / 2.0 - 0.075}]]}
        # stubs up: drain (left), gate (centre), source (right), into channel i + 1
        set sx [expr {$l / 2.0 + 0.24}]
        set yp [expr {$cy - $w / 2.0 + 0.03}]
        lappend stubs([expr {$i + 1}]) [list $d [expr {$cx - $sx}] $yp]
        lappend stubs([expr {$i + 1}]) [list $g $cx [expr {$cy + $w / 2.0 + 0.1}]]
        lappend stubs([expr {$i + 1}]) [list $s [expr {$cx + $sx}] $yp]
        # ring to the body track: a via beside the gate, once a row
        if {$first} {
            lappend bstubs($i) [list $body [expr {$cx - $hx + 0.4}] [expr {$cy - $hy}]]
            set first 0
        }
        set x [expr {$x + 2 * $hx}]
    }
    set rowx($i) $x
    set xmax [expr {max($xmax, $x)}]
    set y [expr {$y + 2 * $hy}]
}
# channel above the top row
set i $nrows
set k 0
foreach net $tracks($i) {
    set tracky($i,$net) [expr {round(($y + $TP * ($k + 1)) / 0.005) * 0.005}]
    lappend netch($net) $i
    incr k
}
set ytop [expr {$y + $TP * ([llength $tracks($i)] + 1)}]

# ---- place the devices
foreach p $place {
    lassign $p name cell cx cy r
    box values [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    if {$r} {getcell $cell 90 child 0 0} else {getcell $cell child 0 0}
    identify $name
}
proc via {layer x y} {rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
foreach r $m2fill {rect metal2 {*}$r}
foreach r $m1fill {rect metal1 {*}$r}
foreach r $v1fill {via via1 {*}$r}

# ---- spines: one metal4 column for each net with tracks in more than one channel
set sx -1.0
foreach net [lsort [array names netch]] {
    set chs [lsort -integer -unique $netch($net)]
    if {[llength $chs] > 1} {
        set spinex($net) $sx
        set sx [expr {$sx - $TP}]
    }
}
set xleft [expr {$sx - 0.5}]

# ---- stubs, vias and tracks
for {set i 0} {$i <= $nrows} {incr i} {
    foreach net $tracks($i) {set tx1($net) 1e9; set tx2($net) -1e9}
    if {[info exists stubs($i)]} {
        foreach st $stubs($i) {
            lassign $st net x y0
            set ty $tracky($i,$net)
            rect metal2 [expr {$x - $SW / 2}] $y0 [expr {$x + $SW / 2}] [expr {$ty + 0.15}]
            via via2 $x $ty
            set tx1($net) [expr {min($tx1($net), $x)}]; set tx2($net) [expr {max($tx2($net), $x)}]
        }
    }
    if {[info exists bstubs($i)]} {
        foreach st $bstubs($i) {
            lassign $st net x y0
            set ty $tracky($i,$net)
            rect metal2 [expr {$x - $SW / 2}] [expr {$ty - 0.15}] [expr {$x + $SW / 2}] [expr {$y0 + 0.15}]
            rect metal1 [expr {$x - 0.48}] [expr {$y0 - 0.105}] [expr {$x + 0.16}] [expr {$y0 + 0.105}]
            via via1 $x $y0
            via via2 $x $ty
            set tx1($net) [expr {min($tx1($net), $x)}]; set tx2($net) [expr {max($tx2($net), $x)}]
        }
    }
    foreach net $tracks($i) {
        if {$net eq "-"} continue
        set ty $tracky($i,$net)
        set x1 $tx1($net); set x2 $tx2($net)
        if {[info exists spinex($net)]} {
            set x1 [expr {$spinex($net)}]
            via via3 $x1 $ty
        } elseif {$net in {tp tn}} {
            set x1 [expr {min($tx1(tp), $tx1(tn))}]; set x2 [expr {max($tx2(tp), $tx2(tn))}]
        } elseif {$net eq "vbn"} {
            set x1 $xleft
        }
        rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $TW / 2}] [expr {$x2 + 0.15}] [expr {$ty + $TW / 2}]
        set trk($net) [list $x1 $ty]
    }
}
foreach net [array names spinex] {
    set ys {}
    foreach i $netch($net) {lappend ys $tracky($i,$net)}
    set x $spinex($net)
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    set trk($net) [list $x [tcl::mathfunc::min {*}$ys] metal4]
}

# ---- ports, on metal in the top cell, in the schematic's order
set idx 1
foreach net {tp tn trim0 trim1 trim2 trim3 trim4 trim5 vbn vdd vddl vss} {
    lassign $trk($net) x ty layer
    if {$layer eq ""} {set layer metal3; set x [expr {$x - 0.05}]}
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$ty - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$ty + 0.1}]]
    label $net center $layer
    port make $idx
    incr idx
}
puts "trimdac: [expr {$xmax - $xleft}] x $ytop um, [llength $place] devices"
select top cell
save $out/trimdac
foreach c [cellname list allcells] {
    if {[string match sg13_hv_* $c]} {load $c; save $out/$c}
}
quit -noprompt
