units microns
set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

# ---- devices: name type w l D G S body flags, in rows bottom to top, left to right; flags name
# the terminals (d g s) taken into the channel below instead of the one above, and r puts the
# body stub on the ring's right. The limiter MPL alone below, its drain under MP1's; above it the
# first stage with the diode MDN beside MP1, then the vddl inverter at the right edge, beside
# dout; MDN's terminals go up, clear of its body stub, and the channel above holds pn, vdd, in, dout
set rows {
    {MPL pmos 0.3 17 pl vss o1 pn -}
    {MP1 pmos 0.5 0.5 pn in pl pn ds  MDN nmos 0.5 0.5 vdd vdd pn vss -  MN1 nmos 0.5 0.5 o1 in vss vss dsr
     MN2 nmos 0.5 0.5 vss o1 dout vss dg  MP2 pmos 1 0.5 dout o1 vddl vddl gsr}
}
set ports {in dout vdd vddl vss}
# space between the rings of two devices: NWell 0.62 um from a p tap (NW.f1); equal nmos abut
set NPGAP 2.1
set NNGAP 0.0
# the limiter's drain stub on MP1's source stub: pl is one metal2 column
set ALIGN {0 MPL d 1 MP1 s}
set ORDER(2) {pn vdd in dout}
set ORDER(1) {pl o1 vss vddl pn}

proc devcell {type w l} {
    global cells
    set key "$type $w $l"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::sg13_hv_$type w $w l $l nf 1 \
            guard 1 topc 1 botc 1 polycov 10 viagate 10]
    }
    return $cells($key)
}
# half sizes between ring centre lines, from the generator's drawing
proc geom {type w l} {
    return [list [expr {$l / 2.0 + 0.7}] [expr {$w / 2.0 + 0.59}]]
}

set TP 0.6 ;# track pitch
set TW 0.3 ;# track width
set SW 0.2 ;# stub width
proc rect {layer x1 y1 x2 y2} {
    lassign [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]] x1 x2
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
proc via {layer x y} {rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}

# ---- channels: chan(i) lies under row i and holds row i's bodies and row i-1's terminals
set nrows [llength $rows]
for {set i 0} {$i <= $nrows} {incr i} {set cnets($i) {}; set cbody($i) {}}
for {set i 0} {$i < $nrows} {incr i} {
    foreach {n t w l d g s b f} [lindex $rows $i] {
        if {$b ni $cbody($i) && ($w >= 0.5 || ($d ne $b && $s ne $b))} {lappend cbody($i) $b}
        foreach k {d g s} net [list $d $g $s] {
            set ch [expr {[string first $k $f] >= 0 ? $i : $i + 1}]
            if {$net ni $cnets($ch)} {lappend cnets($ch) $net}
        }
    }
}
# bodies on top, nearest the row above, unless the channel has its own order
for {set i 0} {$i <= $nrows} {incr i} {
    set ts [lsort [lmap n $cnets($i) {expr {$n in $cbody($i) ? [continue] : $n}}]]
    set tracks($i) [concat $ts [lsort $cbody($i)]]
    if {[info exists ORDER($i)]} {
        if {[lsort [lsearch -all -inline -not -exact $ORDER($i) -]] ne [lsort -unique $tracks($i)]} {
            error "channel $i: order $ORDER($i) lists other nets than $tracks($i)"
        }
        set tracks($i) $ORDER($i)
    }
}

# x of every device's centre, row by row; a row may start where ALIGN puts it
proc rowx {row x0} {
    global NPGAP NNGAP
    set x $x0; set pt ""; set xs {}
    foreach {name t w l d g s b f} $row {
        lassign [geom $t $w $l] hx hy
        if {$pt ne ""} {set x [expr {$x + ($t eq $pt ? $NNGAP : $NPGAP)}]}
        lappend xs [expr {$x + $hx}]
        set x [expr {$x + 2 * $hx}]
        set pt $t
    }
    return $xs
}
proc termx {row name k cx} {
    foreach {n t w l d g s b f} $row {
        if {$n eq $name} {
            set sx [expr {$l / 2.0 + 0.24}]
            return [expr {$cx + [dict get {d -1 g 0 s 1} $k] * $sx}]
        }
    }
}
for {set i 0} {$i < $nrows} {incr i} {set x0($i) 0.0}
lassign $ALIGN ra na ka rb nb kb
foreach {n cx} [concat {*}[lmap n [lmap {a b c d e f g h j} [lindex $rows $rb] {set a}] c [rowx [lindex $rows $rb] 0.0] {list $n $c}]] {
    if {$n eq $nb} {set xb [termx [lindex $rows $rb] $nb $kb $cx]}
}
set cxa [lindex [rowx [lindex $rows $ra] 0.0] 0]
set x0($ra) [expr {$xb - ([termx [lindex $rows $ra] $na $ka $cxa])}]

load outbuf -silent
select top cell
set y 0.0
set xmax 0.0
for {set i 0} {$i < $nrows} {incr i} {
    set k 0
    foreach net $tracks($i) {
        set tracky($i,$net) [expr {round(($y + $TP * ($k + 1)) / 0.005) * 0.005}]
        if {$net ne "-"} {lappend netch($net) $i}
        incr k
    }
    set y [expr {$y + $TP * ([llength $tracks($i)] + 1)}]
    set hmax 0.0
    foreach {n t w l d g s b f} [lindex $rows $i] {set hmax [expr {max($hmax, [lindex [geom $t $w $l] 1])}]}
    foreach {name t w l d g s b f} [lindex $rows $i] cx [rowx [lindex $rows $i] $x0($i)] {
        lassign [geom $t $w $l] hx hy
        set cy [expr {$y + $hmax}]
        lappend place [list $name [devcell $t $w $l] $cx $cy]
        # short gates: the gate contact without a stub made up to the metal2 minimum area
        if {$l < 1 && [string first g $f] < 0} {lappend m2fill [list [expr {$cx - 0.14}] [expr {$cy - $w / 2.0 - 0.615}] [expr {$cx + 0.14}] [expr {$cy - $w / 2.0 - 0.075}]]}
        if {$l < 1 && [string first g $f] >= 0} {lappend m2fill [list [expr {$cx - 0.14}] [expr {$cy + $w / 2.0 + 0.075}] [expr {$cx + 0.14}] [expr {$cy + $w / 2.0 + 0.615}]]}
        # stubs: drain (left), gate (centre), source (right), up into channel i + 1 or down into i
        set sx [expr {$l / 2.0 + 0.24}]
        foreach k {d g s} net [list $d $g $s] dx [list [expr {-$sx}] 0 $sx] {
            set down [expr {[string first $k $f] >= 0}]
            if {$k eq "g"} {
                set y0 [expr {$down ? $cy - $w / 2.0 - 0.1 : $cy + $w / 2.0 + 0.1}]
            } else {
                set y0 [expr {$down ? $cy + $w / 2.0 - 0.03 : $cy - $w / 2.0 + 0.03}]
            }
            if {$down} {
                lappend dstubs($i) [list $net [expr {$cx + $dx}] $y0]
            } else {
                lappend stubs([expr {$i + 1}]) [list $net [expr {$cx + $dx}] $y0]
            }
        }
        # ring down to its body track; a narrow device's ring is joined to the source on its body
        set side [expr {[string first r $f] >= 0 ? 1 : -1}]
        if {$w >= 0.5 || ($d ne $b && $s ne $b)} {lappend bstubs($i) [list $b [expr {$cx + $side * ($hx - 0.4)}] [expr {$cy - $hy}] $side]}
        # narrow devices: drain and source pads made up to the metal1 minimum area; a source on the
        # body is joined to the ring
        if {$w < 0.5} {
            foreach sg {-1 1} net [list $d $s] {
                if {$net eq $b} {
                    lappend m1fill [list [expr {$cx + $sg * ($l / 2.0 + 0.04)}] [expr {$cy - 0.105}] [expr {$cx + $sg * ($hx + 0.08)}] [expr {$cy + 0.105}]]
                } else {
                    lappend m1fill [list [expr {$cx + $sg * ($hx - 0.26)}] [expr {$cy - 0.105}] [expr {$cx + $sg * ($l / 2.0 + 0.04)}] [expr {$cy + 0.105}]]
                    lappend m1fill [list [expr {$cx + $sg * ($hx - 0.26)}] [expr {$cy - 0.16}] [expr {$cx + $sg * ($l / 2.0 + 0.12)}] [expr {$cy + 0.16}]]
                }
            }
        }
        set xmax [expr {max($xmax, $cx + $hx)}]
    }
    set y [expr {$y + 2 * $hmax}]
}
set i $nrows
set k 0
foreach net $tracks($i) {
    set tracky($i,$net) [expr {round(($y + $TP * ($k + 1)) / 0.005) * 0.005}]
    if {$net ne "-"} {lappend netch($net) $i}
    incr k
}
set ytop [expr {$y + $TP * ([llength $tracks($i)] + 1)}]

foreach p $place {
    lassign $p name cell cx cy
    box values [format %.3fum $cx] [format %.3fum $cy] [format %.3fum $cx] [format %.3fum $cy]
    getcell $cell child 0 0
    identify $name
}
foreach r $m2fill {rect metal2 {*}$r}
if {[info exists m1fill]} {foreach r $m1fill {rect metal1 {*}$r}}

# ---- spines on the left, one metal4 column for each net in more than one channel
set sx -1.0
foreach net [lsort [array names netch]] {
    if {[llength [lsort -unique $netch($net)]] > 1} {
        set spinex($net) $sx
        set sx [expr {$sx - $TP}]
    }
}
set xleft [expr {$sx - 0.5}]

# ---- stubs, vias and tracks; metal2 stubs of different nets must not meet
set m2 {}
for {set i 0} {$i <= $nrows} {incr i} {
    foreach net $tracks($i) {set tx1($net) 1e9; set tx2($net) -1e9}
    if {[info exists stubs($i)]} {
        foreach st $stubs($i) {
            lassign $st net x y0
            set ty $tracky($i,$net)
            rect metal2 [expr {$x - $SW / 2}] $y0 [expr {$x + $SW / 2}] [expr {$ty + 0.15}]
            via via2 $x $ty
            lappend m2 [list $net $x $y0 [expr {$ty + 0.15}]]
            set tx1($net) [expr {min($tx1($net), $x)}]; set tx2($net) [expr {max($tx2($net), $x)}]
        }
    }
    if {[info exists dstubs($i)]} {
        foreach st $dstubs($i) {
            lassign $st net x y0
            set ty $tracky($i,$net)
            rect metal2 [expr {$x - $SW / 2}] [expr {$ty - 0.15}] [expr {$x + $SW / 2}] $y0
            via via2 $x $ty
            lappend m2 [list $net $x [expr {$ty - 0.15}] $y0]
            set tx1($net) [expr {min($tx1($net), $x)}]; set tx2($net) [expr {max($tx2($net), $x)}]
        }
    }
    if {[info exists bstubs($i)]} {
        foreach st $bstubs($i) {
            lassign $st net x y0 side
            set ty $tracky($i,$net)
            rect metal2 [expr {$x - $SW / 2}] [expr {$ty - 0.15}] [expr {$x + $SW / 2}] [expr {$y0 + 0.15}]
            rect metal1 [expr {$x + $side * 0.48}] [expr {$y0 - 0.105}] [expr {$x - $side * 0.16}] [expr {$y0 + 0.105}]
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
        if {[info exists spinex($net)]} {
            set x1 $spinex($net)
            via via3 $x1 $ty
        } elseif {$net in $ports && $net ne "dout"} {
            set x1 $xleft
        } elseif {$net eq "dout"} {
            set x2 [expr {$xmax + 0.3}]
        }
        if {$x2 - $x1 < 0.3} {set x2 [expr {$x1 + 0.3}]} ;# metal3 minimum area
        rect metal3 [expr {$x1 - 0.15}] [expr {$ty - $TW / 2}] [expr {$x2 + 0.15}] [expr {$ty + $TW / 2}]
        set trk($net) [list [expr {$net eq "dout" ? $x2 : $x1}] $ty]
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
foreach a $m2 {
    foreach b $m2 {
        lassign $a na xa ya1 ya2; lassign $b nb xb yb1 yb2
        if {$na ne $nb && abs($xa - $xb) < 0.41 && $ya1 < $yb2 + 0.21 && $yb1 < $ya2 + 0.21} {
            puts "outbuf: metal2 stubs of $na and $nb meet at x $xa, y $ya1"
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
puts "outbuf: [expr {$xmax + 0.45 - $xleft}] x $ytop um, [llength $place] devices"
select top cell
save $out/outbuf
foreach c [cellname list allcells] {
    if {[string match sg13_hv_* $c]} {load $c; save $out/$c}
}
quit -noprompt
