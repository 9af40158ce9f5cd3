units microns
set out [file normalize [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]]
set lefdir [file normalize [expr {[info exists env(LEF_DIR)] ? $env(LEF_DIR) : "build/lef"}]]
file mkdir $out $lefdir
addpath $out
drc off

# ---- the five drawn blocks: instance, cell, orientation; 90v maps a block's (x, y) to (y, x),
# so the comparator's inputs face the lpf's ports and its load nodes face the DAC's below it
set blocks {xpd peakdet 0  xlpf lpf 0  xcmp comparator 90v  xdac trimdac 90v  xob outbuf 0}
set ports {rf_in dout tie hyst_en trim0 trim1 trim2 trim3 trim4 trim5 ibias vdd vddl vss}

foreach {inst cell o} $blocks {
    set bcell($inst) $cell; set borient($inst) $o
    load $cell
    select top cell
    set cbox($cell) [box values]
    set f [open $out/$cell.mag]
    set scale 0.01
    foreach line [split [read $f] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> x1 y1 x2 y2 name]} {
            set lab($cell,$name) [list [expr {($x1 + $x2) * $scale / 2}] [expr {($y1 + $y2) * $scale / 2}]]
        }
    }
    close $f
}
file delete -force $out/auburn_demod.mag
load auburn_demod -silent
select top cell

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
        [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    paint $layer
}
proc via {layer x y {h 0.1}} {rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}
# a wire of width w along a row or a column; its ends pass the end points by w/2 (via endcaps)
proc h {layer y x1 x2 {w 0.3}} {
    rect $layer [expr {min($x1, $x2) - $w / 2}] [expr {$y - $w / 2}] [expr {max($x1, $x2) + $w / 2}] [expr {$y + $w / 2}]
}
proc v {layer x y1 y2 {w 0.3}} {
    rect $layer [expr {$x - $w / 2}] [expr {min($y1, $y2) - $w / 2}] [expr {$x + $w / 2}] [expr {max($y1, $y2) + $w / 2}]
}

# ---- placement: a block's bounding box, turned, with its lower left corner at (X, Y)
proc turn {o x y} {return [expr {$o eq "90v" ? [list $y $x] : [list $x $y]}]}
proc place {inst X Y} {
    global bcell borient cbox tf
    set cell $bcell($inst); set o $borient($inst)
    lassign $cbox($cell) x1 y1 x2 y2
    lassign [turn $o $x1 $y1] tx1 ty1
    lassign [turn $o $x2 $y2] tx2 ty2
    set ox [expr {$X - $tx1}]; set oy [expr {$Y - $ty1}]
    set tf($inst) [list $cell $o $ox $oy]
    box values [format %.3fum $ox] [format %.3fum $oy] [format %.3fum $ox] [format %.3fum $oy]
    getcell $cell $o child 0 0
    identify $inst
}
# a point of a block, in the macro; a port of a block; its box x1 y1 x2 y2
proc pt {inst x y} {
    global tf
    lassign $tf($inst) cell o ox oy
    lassign [turn $o $x $y] tx ty
    return [list [expr {$ox + $tx}] [expr {$oy + $ty}]]
}
proc pin {inst name} {
    global tf lab
    return [pt $inst {*}$lab([lindex $tf($inst) 0],$name)]
}
proc bb {inst} {
    global tf cbox
    lassign $cbox([lindex $tf($inst) 0]) x1 y1 x2 y2
    lassign [pt $inst $x1 $y1] a b
    lassign [pt $inst $x2 $y2] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}
proc px {inst name} {return [lindex [pin $inst $name] 0]}
proc py {inst name} {return [lindex [pin $inst $name] 1]}

set EDGE 2.0 ;# blocks from the macro's edge
set CLR 1.5 ;# top-level metal from a block, away from its ports
set RW 2.0 ;# rail width: about 15 ohm end to end, 0.15 mV at 10 uA
set RP 3.0 ;# rail pitch

# ---- floorplan: peakdet south-west, the lpf above it with their east faces aligned, the
# comparator east of the lpf's port corner, the DAC below the comparator, outbuf east of it
place xpd $EDGE $EDGE
lassign [bb xpd] - - xface ptop
lassign $cbox(lpf) x1 y1 x2 y2
place xlpf [expr {$xface - ($x2 - $x1)}] [expr {$ptop + 5.0}]
lassign [bb xlpf] - - - ltop
# channel east of both: rails vss vdd vddl, then pk, its shield and tie
set xvss [expr {$xface + $CLR + $RW / 2}]
set xvdd [expr {$xvss + $RP}]
set xvddl [expr {$xvdd + $RP}]
set xpk [expr {$xvddl + $RW / 2 + 1.15}]
set xsh [expr {$xpk + 1.2}]
set xtie [expr {$xsh + 1.2}]
# the comparator: mean meets inn 1.2 um below inn's label, env meets inp 1.2 um lower
set ymean [py xlpf mean]
set yenv [py xlpf env]
lassign $cbox(comparator) x1 y1 x2 y2
lassign $lab(comparator,inn) innx -
set cy0 [expr {$ymean + 1.2 - $innx + $x1}]
# the pair: tp to dp, tn to dn, each 0.9 um sideways in the gap, crossing once
lassign $lab(comparator,dp) - dpy
lassign $lab(trimdac,tp) - tpy
lassign $lab(trimdac,tn) - tny
lassign $lab(comparator,dn) - dny
set dx [expr {($tpy + $tny - $dpy - $dny) / 2.0}]
set GAP 5.0 ;# DAC to comparator: vbn and the pair's crossing
lassign $cbox(trimdac) tx1 ty1 tx2 ty2
set dw [expr {$xtie + 2.5}]
place xdac $dw [expr {$cy0 - $GAP - ($tx2 - $tx1)}]
lassign [bb xdac] - dbot deast dtop
place xcmp [expr {$dw + $dx + [lindex $cbox(comparator) 1] - $ty1}] $cy0
lassign [bb xcmp] cw cb ce ct
set XE [expr {$deast + $EDGE}]
set YT [expr {$ltop + 11.0}]

# ---- supplies: three rails in the channel, three east of the comparator, joined by three
# along the north edge; the channel's rails end at the north edge as the supply ports
set yr(vddl) [expr {$ltop + 3.0}]
set yr(vdd) [expr {$ltop + 6.0}]
set yr(vss) [expr {$ltop + 9.0}]
set xjog [expr {$ce + 1.45}]
set xe(vss) [expr {$ce + 3.85}]
set xe(vdd) [expr {$xe(vss) + $RP}]
set xe(vddl) [expr {$xe(vdd) + $RP}]
set xc(vss) $xvss; set xc(vdd) $xvdd; set xc(vddl) $xvddl
set ytie [expr {$dbot - 10.0}]
foreach net {vss vdd vddl} {
    set y0 [expr {$net eq "vss" ? $ytie - 0.75 : $dbot + 0.45}]
    v metal4 $xc($net) $y0 [expr {$YT - $RW / 2}] $RW
    v metal4 $xe($net) [expr {$cb - 0.2}] [expr {$yr($net) + $RW / 2}] $RW
    h metal5 $yr($net) [expr {$xvss - $RW / 2}] [expr {$xe(vddl) + $RW / 2}] $RW
    foreach x [list $xc($net) $xe($net)] {via via4 $x $yr($net) 0.8}
}
# peakdet and lpf supplies to the channel; lpf vss tracks beside env and mean run on with them
foreach {inst net} {xpd vdd xpd vss xlpf vdd xlpf vddl} {
    h metal3 [py $inst $net] $xface $xc($net)
    via via3 $xc($net) [py $inst $net]
}
# the DAC's rails leave its west face on metal4, then hop over tie on metal5
foreach net {vss vddl vdd} {
    set y [py xdac $net]
    h metal4 $y [px xdac $net] [expr {$dw - 1.2}]
    via via4 [expr {$dw - 1.2}] $y
    h metal5 $y [expr {$dw - 1.2}] $xc($net)
    via via4 $xc($net) $y
}
# the comparator's rails leave its east face; vddl and vdd hop over the vss rail on metal5
foreach {net xv} [list vss - vddl [expr {$ce + 1.75}] vdd [expr {$ce + 2.35}]] {
    set y [py xcmp $net]
    set x0 [expr {$net eq "vdd" ? $ce - 1.0 : [px xcmp $net]}]
    if {$xv eq "-"} {h metal4 $y $x0 $xe(vss); continue}
    h metal4 $y $x0 $xv
    via via4 $xv $y
    h metal5 $y $xv $xe($net)
    via via4 $xe($net) $y
}
# outbuf: east of the rails, clear above hyst_en's line; out reaches its input after a jog
set hy [py xcmp hyst_en]
place xob [expr {$xe(vddl) + $RW / 2 + $CLR}] [expr {$hy + 1.8}]
lassign [bb xob] ow - oe -
foreach net {vss vddl vdd} {
    h metal3 [py xob $net] $ow $xe($net)
    via via3 $xe($net) [py xob $net]
}

# ---- pk: peakdet's east face to the lpf's, up the channel
set y1 [py xpd pk]; set y2 [py xlpf pk]
h metal3 $y1 $xface $xpk
via via3 $xpk $y1
v metal4 $xpk $y1 $y2
via via3 $xpk $y2
h metal3 $y2 $xface $xpk
# ---- env and mean: straight across, each between vss tracks; mean ends on inn, env hops inn on metal4
set xin [px xcmp inn]
set xip [px xcmp inp]
h metal3 $ymean $xface $xin
h metal3 $yenv $xface [expr {$cw - 0.9}]
via via3 [expr {$cw - 0.9}] $yenv
h metal4 $yenv [expr {$cw - 0.9}] $xip
via via3 $xip $yenv
foreach y [list [expr {$ymean + 0.6}] [expr {$ymean - 0.6}] [expr {$yenv - 0.6}]] {
    h metal3 $y $xface [expr {$cw - 1.8}]
    via via3 $xvss $y
}

# ---- tie: under the channel on metal2 with a vss track over it where it passes pk, down the
# channel beside a vss column, then east on metal5 over a vss strip where it crosses vbn
set yt [py xlpf tie]
h metal3 $yt $xface [expr {$xface + 0.5}]
via via2 [expr {$xface + 0.5}] $yt
h metal2 $yt [expr {$xface + 0.5}] $xtie
via via2 $xtie $yt
v metal3 $xtie $yt [expr {$yt - 0.3}]
via via3 $xtie $yt
h metal3 $yt $xvss [expr {$xsh + 0.3}]
via via3 $xvss $yt
v metal4 $xsh [expr {[py xpd pk] - 0.15}] $yt
via via3 $xsh $yt
v metal4 $xtie $yt [expr {$ytie + 2.5}]
via via4 $xtie [expr {$ytie + 2.5}]
v metal5 $xtie [expr {$ytie + 2.5}] $ytie
h metal5 $ytie $xtie $XE
h metal4 $ytie [expr {$xvss - $RW / 2}] [expr {[px xdac vbn] + 1.5}] 1.5

# ---- vbn: peakdet to the DAC's vbn track at its south face; from the track's far end over the
# DAC (metal4, which it does not use there) to the gap, then along the gap to the comparator's
set xv [px xdac vbn]
h metal3 [py xpd vbn] $xface $xv
v metal3 $xv [py xpd vbn] $dbot
# track ends, from the leaves: DAC vbn 19.05 um, tp and tn 23.41 um, comparator ibias 43.61 um (x)
lassign [pt xdac 19.05 0] - yvt
set yg [expr {$dtop + 0.7}]
via via3 $xv [expr {$yvt - 0.15}]
v metal4 $xv [expr {$yvt - 0.15}] $yg
via via3 $xv $yg
h metal3 $yg $xv [px xcmp vbn]
v metal3 [px xcmp vbn] $yg $cb

# ---- dp and dn: from the DAC's tp and tn over the DAC on metal4; in the gap tp steps east on
# metal4 and tn west on metal5, so that they cross once at equal lengths
lassign [pt xdac 23.41 0] - ytt
set yt0 [expr {$ytt - 0.15}]
set ydd [expr {$cb - 0.8}]
set xtp [px xdac tp]; set xtn [px xdac tn]; set xdp [px xcmp dp]; set xdn [px xcmp dn]
foreach x [list $xtp $xtn] {via via3 $x $yt0}
set ya [expr {$yg + 1.2}]
v metal4 $xtp $yt0 $ya
h metal4 $ya $xtp $xdp
v metal4 $xdp $ya $ydd
set yb [expr {$ya - 0.9}]
set yc [expr {$ya + 0.9}]
v metal4 $xtn $yt0 $yb
via via4 $xtn $yb
v metal5 $xtn $yb $yc
h metal5 $yc $xtn $xdn
v metal5 $xdn $yc [expr {$ydd - 0.6}]
via via4 $xdn [expr {$ydd - 0.6}]
v metal4 $xdn [expr {$ydd - 0.6}] $ydd
foreach x [list $xdp $xdn] {
    via via3 $x $ydd
    v metal3 $x $ydd $cb
}

# ---- ibias: from its track's far end over the comparator (metal4, unused there) to the north edge
lassign [pt xcmp 43.61 0] - yib
set xib [px xcmp ibias]
via via3 $xib [expr {$yib - 0.15}]
v metal4 $xib [expr {$yib - 0.15}] [expr {$YT - 0.15}]

# ---- out and hyst_en leave the comparator on metal5, over vss strips on metal4 that shield the
# comparator's top tracks (tail, pb) from them; their columns end at 68.99 and 73.19 um (y)
set yo [py xcmp out]
lassign [pt xcmp [lindex $lab(comparator,out) 0] 68.99] xo -
lassign [pt xcmp [lindex $lab(comparator,hyst_en) 0] 73.19] xh -
set yob [py xob in]
via via4 [expr {$xo - 0.15}] $yo
h metal5 $yo [expr {$xo - 0.15}] $xjog
h metal4 $yo [expr {$xo + 0.6}] $xe(vss) 0.6
v metal5 $xjog $yo $yob
via via4 $xjog $yob
h metal4 $yob $xjog [expr {$xjog + 0.6}]
via via3 [expr {$xjog + 0.6}] $yob
h metal3 $yob [expr {$xjog + 0.6}] $ow
via via4 [expr {$xh - 0.15}] $hy
h metal5 $hy [expr {$xh - 0.15}] $XE
h metal4 $hy [expr {$xh + 0.45}] $xe(vss)
h metal3 [py xob dout] [px xob dout] $XE

# ---- trims: metal5 stubs down from the DAC's trim columns (it has no metal5), east below it;
# the easternmost turns highest, so that none crosses another
for {set k 0} {$k < 6} {incr k} {
    lassign $lab(trimdac,trim$k) lx ly
    lassign [pt xdac $lx [expr {$ly + 7.2 + 0.6 * $k}]] x y
    set yk [expr {$ytie + 2.0 + 1.2 * $k}]
    via via4 $x $y
    v metal5 $x $y $yk
    h metal5 $yk $x $XE
    set trk(trim$k) [list $XE $yk metal5]
}

# ---- ports at the edges, in the order of spice/auburn_demod.spice; rf_in on CC's bottom plate
lassign [pin xpd in] xi yi
rect metal5 0 [expr {$yi - 0.5}] [expr {$xi + 0.5}] [expr {$yi + 0.5}]
set trk(rf_in) [list 0.15 $yi metal5]
set trk(dout) [list [expr {$XE - 0.15}] [py xob dout] metal3]
set trk(tie) [list [expr {$XE - 0.15}] $ytie metal5]
set trk(hyst_en) [list [expr {$XE - 0.15}] $hy metal5]
for {set k 0} {$k < 6} {incr k} {lset trk(trim$k) 0 [expr {$XE - 0.15}]}
set trk(ibias) [list $xib [expr {$YT - 0.15}] metal4]
foreach net {vdd vddl vss} {set trk($net) [list $xc($net) [expr {$YT - 0.15}] metal4]}
set use {rf_in analog dout signal tie signal hyst_en signal ibias analog vdd power vddl power vss ground}
set idx 1
foreach net $ports {
    lassign $trk($net) x y layer
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net center $layer
    port make $idx
    port class [expr {$net eq "dout" ? "output" : ($net in {vdd vddl vss} ? "inout" : "input")}]
    port use [expr {[dict exists $use $net] ? [dict get $use $net] : "signal"}]
    incr idx
}
# inner nets named as in spice/auburn_demod.spice
foreach {net x y layer} [list pk $xpk [expr {([py xpd pk] + [py xlpf pk]) / 2}] metal4 \
        env [expr {$xface + 3}] $yenv metal3 mean [expr {$xface + 3}] $ymean metal3 \
        vbn $xv [expr {$yg - 5}] metal4 out $xjog [expr {$yo + 2}] metal5 \
        dp $xdp [expr {$ydd - 1}] metal4 dn $xdn [expr {$yc + 0.4}] metal5] {
    box values [format %.3fum [expr {$x - 0.1}]] [format %.3fum [expr {$y - 0.1}]] \
        [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y + 0.1}]]
    label $net center $layer
}
# the LEF's size: the bounding box from the origin
select top cell
lassign [box values] - - W H
property FIXED_BBOX "0 0 $W $H"
puts "auburn_demod: [format %.2f $W] x [format %.2f $H] um ([format %.0f [expr {$W * $H}]] um2)"
# saved from its folder, so that the cell (and its LEF macro) is not named by the path
select top cell
set here [pwd]
cd $out
save auburn_demod
cd $here
lef write $lefdir/auburn_demod.lef -hide
quit -noprompt
