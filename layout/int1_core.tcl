# int1 core layout

# Write into a staging folder and move the files into build/layout at the end, so
# that a simulation reading the cell while it is rebuilt still finds a whole cell.
file mkdir build/layout/staging
cd build/layout/staging
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }

# NMOS face the channel from below, PMOS from above. Every source, drain and gate
# column rises on its own metal2 line to a metal3 track of its net, and a net seen by
# both rows joins its two tracks with one metal4 jumper.
set grid 0.005
set nmosTop -2.0
set trackPitch 0.8
set trackWidth 0.4
set deviceGap 1.0

# kit cells: resistor segments and the MIM plates
foreach {w l} {1.0 25.0 1.0 18.75 0.35 34.0 1.0 5.0} {
    load [format "int1_core_rhp_%s_%s" [string map {. p} $w] [string map {. p} $l]] -silent
    sky130::sky130_fd_pr__res_high_po_0p35_draw [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] [list w $w l $l guard 0]]
    save
}
foreach size {23 7} {
    load int1_core_mim$size -silent
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $size l $size]]
    save
}
load int1_core -silent

set terminals {}
set verticals {}
set netsN {}
set netsP {}

proc snapped {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [snapped [expr {min($x1, $x2)}]]
    set xb [snapped [expr {max($x1, $x2)}]]
    set ya [snapped [expr {min($y1, $y2)}]]
    set yb [snapped [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# record a terminal that needs a vertical to its track
proc terminal {net x y side layer} {
    global terminals netsN netsP
    lappend terminals [list $net $x $y $side $layer]
    if {$side eq "n"} {
        if {[lsearch -exact $netsN $net] < 0} { lappend netsN $net }
    } else {
        if {[lsearch -exact $netsP $net] < 0} { lappend netsP $net }
    }
}

# via stack from metal1 at a point up to the layer of its vertical
proc stack {x y layer} {
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    square via1 $x $y 0.13
    if {$layer == 4} {
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.31}] [expr {$x + 0.2}] [expr {$y + 0.31}]
        square via2 $x $y 0.14
        square via3 $x $y 0.16
    }
}

# MOS transistor with one gate net and a net for every diffusion column.
# Local u runs along the row of fingers and v along each finger; v = wf faces the channel.
proc mos {type x0 yChannel wf l cols gate mirror layer {dummies 0}} {
    set nf [expr {[llength $cols] - 1}]
    set pitch [expr {$l + 0.29}]
    set umax [expr {$nf * $pitch + 0.29}]
    set umin -0.8
    if {$dummies} {
        set umax [expr {$umax + 0.3 + $l}]
        set umin [expr {min($umin, -0.3 - $l)}]
    }
    if {[string match n* $type]} {
        set side n
        set diff ndiff
        set diffc ndiffc
        set sv 1.0
    } else {
        set side p
        set diff pdiff
        set diffc pdiffc
        set sv -1.0
    }
    set sx [expr {$mirror ? -1.0 : 1.0}]
    set ux [expr {$mirror ? $x0 + $umax : $x0 - $umin}]
    set vy [expr {$yChannel - $sv * $wf}]
    set X [list apply {{ux sx u} {expr {$ux + $sx * $u}}} $ux $sx]
    set Y [list apply {{vy sv v} {expr {$vy + $sv * $v}}} $vy $sv]

    # diffusion and gates
    rect $diff [{*}$X 0] [{*}$Y 0] [{*}$X [expr {$nf * $pitch + 0.29}]] [{*}$Y $wf]
    for {set k 0} {$k < $nf} {incr k} {
        set u1 [expr {0.29 + $k * $pitch}]
        set u2 [expr {$u1 + $l}]
        rect poly [{*}$X $u1] [{*}$Y -0.13] [{*}$X $u2] [{*}$Y [expr {$wf + 0.2}]]
        rect $type [{*}$X $u1] [{*}$Y 0] [{*}$X $u2] [{*}$Y $wf]
    }
    if {$dummies} {
        foreach u1 [list [expr {-0.3 - $l}] [expr {$nf * $pitch + 0.59}]] {
            rect poly [{*}$X $u1] [{*}$Y -0.13] [{*}$X [expr {$u1 + $l}]] [{*}$Y [expr {$wf - 0.05}]]
        }
    }

    # gate bar and contact
    set lastGate [expr {0.29 + ($nf - 1) * $pitch + $l}]
    rect poly [{*}$X -0.765] [{*}$Y [expr {$wf + 0.2}]] [{*}$X $lastGate] [{*}$Y [expr {$wf + 0.47}]]
    set gx [{*}$X -0.6]
    set gy [{*}$Y [expr {$wf + 0.335}]]
    rect li [expr {$gx - 0.085}] [expr {$gy - 0.17}] [expr {$gx + 0.085}] [expr {$gy + 0.17}]
    rect m1 [expr {$gx - 0.2}] [expr {$gy - 0.2}] [expr {$gx + 0.2}] [expr {$gy + 0.2}]
    square pc $gx $gy 0.085
    square mcon $gx $gy 0.085
    stack $gx $gy $layer
    terminal $gate $gx $gy $side $layer

    # diffusion columns
    for {set k 0} {$k <= $nf} {incr k} {
        set uc [expr {0.145 + $k * $pitch}]
        set cx [{*}$X $uc]
        set cy [{*}$Y [expr {$wf / 2.0}]]
        rect m1 [expr {$cx - 0.13}] [{*}$Y 0] [expr {$cx + 0.13}] [{*}$Y $wf]
        rect li [expr {$cx - 0.085}] [{*}$Y -0.02] [expr {$cx + 0.085}] [{*}$Y [expr {$wf + 0.02}]]
        rect $diffc [expr {$cx - 0.085}] [{*}$Y 0.06] [expr {$cx + 0.085}] [{*}$Y [expr {$wf - 0.06}]]
        rect mcon [expr {$cx - 0.085}] [{*}$Y 0.06] [expr {$cx + 0.085}] [{*}$Y [expr {$wf - 0.06}]]
        stack $cx $cy $layer
        terminal [lindex $cols $k] $cx $cy $side $layer
    }
    return [expr {$x0 + $umax - $umin}]
}

# width of a MOS from its columns, gate length and dummies
proc moswidth {cols l {dummies 0}} {
    set nf [expr {[llength $cols] - 1}]
    set umax [expr {$nf * ($l + 0.29) + 0.29}]
    set umin -0.8
    if {$dummies} {
        set umax [expr {$umax + 0.3 + $l}]
        set umin [expr {min($umin, -0.3 - $l)}]
    }
    return [expr {$umax - $umin}]
}

# mirrored pair about the axis, the left one ending at -offset
proc pair {type yChannel wf l colsLeft gateLeft colsRight gateRight offset layer {dummies 0}} {
    global deviceGap
    set width [moswidth $colsLeft $l $dummies]
    mos $type [expr {-$offset - $width}] $yChannel $wf $l $colsLeft $gateLeft 0 $layer $dummies
    mos $type $offset $yChannel $wf $l $colsRight $gateRight 1 $layer $dummies
    return [expr {$offset + $width + $deviceGap}]
}

# single device at a cursor, growing away from the axis
proc single {side type yChannel wf l cols gate cursor} {
    global deviceGap
    set width [moswidth $cols $l]
    if {$side eq "left"} {
        mos $type [expr {-$cursor - $width}] $yChannel $wf $l $cols $gate 0 2
    } else {
        mos $type $cursor $yChannel $wf $l $cols $gate 1 2
    }
    return [expr {$cursor + $width + $deviceGap}]
}

# input pair: cross-coupled quad of 4 x 5/2 units, two rows, poly dummies
set quadGap 0.6
set lowerTop [expr {$nmosTop - 5.0 - 1.5}]
pair nfetlvt $nmosTop 5.0 2.0 {TAIL DA TAIL DA TAIL} GP {TAIL DB TAIL DB TAIL} GN $quadGap 2 1
pair nfetlvt $lowerTop 5.0 2.0 {TAIL DB TAIL DB TAIL} GN {TAIL DA TAIL DA TAIL} GP $quadGap 4 1
set quadWall [expr {$quadGap + [moswidth {TAIL DA TAIL DA TAIL} 2.0 1] + 0.5}]
set nCursor [expr {$quadWall + 0.41 + 0.8}]

# NMOS pairs mirrored about the axis
foreach spec {
    {nfetlvt 5.0 0.5 {FA DA FA} VCI {FB DB FB} VCI}
    {nfetlvt 4.0 0.35 {INP GP INP} PH1 {INN GN INN} PH1}
    {nfetlvt 4.0 0.35 {INP GN INP} PH2 {INN GP INN} PH2}
    {nfet 4.0 1.0 {DN1 NA} VCN {DN2 NB} VCN}
    {nfet 2.0 0.15 {DN1 Y1} PH1 {DN2 Y2} PH1}
    {nfet 2.0 0.15 {DN1 Y2} PH2 {DN2 Y1} PH2}
    {nfetlvt 4.0 2.0 {X1 Y1} VBNAB {X2 Y2} VBNAB}
    {nfetlvt 4.0 1.0 {VSS OUTP VSS OUTP} Y1 {VSS OUTN VSS OUTN} Y2}
    {nfetlvt 4.0 1.0 {DS CT} CMG {DR CT} VCM}
    {nfet 2.0 2.0 {CT VSS CT} VBN {CT VSS CT} VBN}
    {nfet 0.42 0.15 {Y1 VSS NA} ENAB {Y2 VSS NB} ENAB}
} {
    lassign $spec type wf l colsLeft gateLeft colsRight gateRight
    set nCursor [pair $type $nmosTop $wf $l $colsLeft $gateLeft $colsRight $gateRight $nCursor 2]
}

# poly resistors as straight segments in series, top ends toward the channel
set segmentPitch(0.35) 1.0
set segmentPitch(1.0) 1.8
proc resistor {w l count xEnd side endA endB} {
    global segmentPitch
    set seg [expr {double($l) / $count}]
    set cell [format "int1_core_rhp_%s_%s" [string map {. p} $w] [string map {. p} $seg]]
    set half [expr {$seg / 2.0 + 1.0}]
    set yCenter [expr {-1.6 - $seg / 2.0 - 2.08}]
    set pitch $segmentPitch($w)
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$side eq "left" ? $xEnd - $k * $pitch : $xEnd + $k * $pitch}]
        lappend xs $x
        box values [snapped $x]um [snapped $yCenter]um [snapped $x]um [snapped $yCenter]um
        getcell $cell child 0 0
    }
    set top [expr {$yCenter + $half}]
    set bottom [expr {$yCenter - $half}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set y [expr {$k % 2 == 0 ? $bottom : $top}]
        rect m1 [lindex $xs $k] [expr {$y - 0.15}] [lindex $xs [expr {$k + 1}]] [expr {$y + 0.15}]
    }
    set xa [lindex $xs 0]
    set xb [lindex $xs end]
    set yb [expr {$count % 2 == 0 ? $top : $bottom}]
    foreach {x y net} [list $xa $top $endA $xb $yb $endB] {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
        stack $x $y 2
        terminal $net $x $y n 2
    }
    return [expr {$side eq "left" ? $xb - $pitch - 1.5 : $xb + $pitch + 1.5}]
}

# xhigh_po resistor as one serpentine of runs at the 0.35 um segment pitch, both
# heads at the top, so that the extraction gives one device and not one a run
proc serpentine {run count xEnd side endA endB} {
    global segmentPitch
    set w 0.35
    set pitch $segmentPitch($w)
    # The heads sit 0.5 um lower than a kit segment's, so that their implant
    # clears the guard ring's.
    set yCenter [expr {-2.1 - $run / 2.0 - 2.08}]
    set top [expr {$yCenter + $run / 2.0}]
    set bottom [expr {$yCenter - $run / 2.0}]
    set xs {}
    set sign [expr {$side eq "left" ? -1.0 : 1.0}]
    # The head runs stand 0.6 um further out, so that the implant around each head
    # clears the bridge beside it.
    for {set k 0} {$k < $count} {incr k} {
        set extra [expr {$k == 0 ? 0.0 : ($k == $count - 1 ? 1.2 : 0.6)}]
        lappend xs [expr {$xEnd + $sign * (0.5 + $extra + $k * $pitch)}]
    }
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $xs $k]
        rect xpolyres [expr {$x - $w / 2.0}] $bottom [expr {$x + $w / 2.0}] $top
        if {$k < $count - 1} {
            set next [lindex $xs [expr {$k + 1}]]
            set x1 [expr {min($x, $next) - $w / 2.0}]
            set x2 [expr {max($x, $next) + $w / 2.0}]
            if {$k % 2 == 0} {
                rect xpolyres $x1 [expr {$bottom - $w}] $x2 $bottom
            } else {
                rect xpolyres $x1 $top $x2 [expr {$top + $w}]
            }
        }
    }
    foreach {x net} [list [lindex $xs 0] $endA [lindex $xs end] $endB] {
        rect xpolycontact [expr {$x - $w / 2.0}] $top [expr {$x + $w / 2.0}] [expr {$top + 2.16}]
        rect viali [expr {$x - 0.095}] [expr {$top + 0.085}] [expr {$x + 0.095}] [expr {$top + 2.075}]
        rect m1 [expr {$x - 0.125}] [expr {$top + 0.025}] [expr {$x + 0.125}] [expr {$top + 2.135}]
        set y [expr {$top + 1.08}]
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.3}] [expr {$x + 0.16}] [expr {$y + 0.3}]
        stack $x $y 2
        terminal $net $x $y n 2
    }
    set xb [lindex $xs end]
    return [expr {$xb + $sign * ($pitch + 2.0)}]
}

# MIM capacitor of a square plate, its top edge 3.5 um under the channel
proc mim {xc top bottom {size 23}} {
    set half [expr {$size / 2.0}]
    set yc [expr {-3.5 - $half}]
    set dx [expr {min(4.0, $half - 1.0)}]
    set xc [snapped $xc]
    box values ${xc}um ${yc}um ${xc}um ${yc}um
    getcell int1_core_mim$size child 0 0
    rect m3 [expr {$xc + $dx - 0.2}] [expr {$yc + $half}] [expr {$xc + $dx + 0.2}] [expr {$yc + $half + 1.6}]
    rect m2 [expr {$xc + $dx - 0.15}] [expr {$yc + $half + 1.2}] [expr {$xc + $dx + 0.15}] [expr {$yc + $half + 1.6}]
    square via2 [expr {$xc + $dx}] [expr {$yc + $half + 1.4}] 0.14
    terminal $bottom [expr {$xc + $dx}] [expr {$yc + $half + 1.4}] n 2
    rect m4 [expr {$xc - $dx - 0.2}] [expr {$yc + $half - 0.5}] [expr {$xc - $dx + 0.2}] [expr {$yc + $half + 2.8}]
    set x [expr {$xc - $dx}]
    set y [expr {$yc + $half + 2.5}]
    square m3 $x $y 0.25
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$y + 0.2}]
    square via3 $x $y 0.16
    square via2 $x $y 0.14
    terminal $top $x $y n 2
}

# Miller zero resistors beside the output stage, then one CMFB sense resistor on each
# side, the VDD/2 divider on the left and the VCP offset and the CMFB link on the right,
# then the Miller capacitors and the sense bypass, bottom plate on the output
set capPitch 27.0
foreach {side sign x y zx zy out} {
    left -1 X1 Y1 ZX1 ZY1 OUTP
    right 1 X2 Y2 ZX2 ZY2 OUTN
} {
    set edge [expr {$sign * ($nCursor + 0.5)}]
    set edge [resistor 1.0 150 6 $edge $side $x $zx]
    set edge [resistor 1.0 75 4 $edge $side $y $zy]
    if {$side eq "left"} {
        set edge [serpentine 38.0 60 $edge $side OUTP CMS]
        set edge [resistor 0.35 544 16 $edge $side VDD VCM]
        set edge [resistor 0.35 544 16 $edge $side DIVF VCM]
    } else {
        set edge [serpentine 38.0 60 $edge $side OUTN CMS]
        set edge [resistor 0.35 204 6 $edge $side VDD RCP]
        set edge [resistor 1.0 10 2 $edge $side CMG CMS]
    }
    set center [expr {$edge + $sign * 11.5}]
    mim $center $out $zx
    mim [expr {$center + $sign * $capPitch}] $out $zy
    set small [expr {$center + $sign * ($capPitch + 18.5)}]
    mim $small CMS $out 7
    set cursor($side) [expr {abs($small + $sign * 5.5) + $deviceGap}]
}

# NMOS singles; the 2/2 mirrors interdigitated
set leftCursor $cursor(left)
foreach spec {
    {nfet 2.0 2.0 {NA VSS NB VSS NA} VBN}
    {nfetlvt 0.5 4.0 {VCI TAIL} VCI}
    {nfet 2.0 2.0 {VBN VSS} VBN}
    {nfet 0.6 6.0 {VCN VSS} VCN}
    {nfet 2.0 2.0 {VCP VSS} VBN}
    {nfet 1.0 0.15 {VBN VSS} ENAB}
} {
    lassign $spec type wf l cols gate
    set leftCursor [single left $type $nmosTop $wf $l $cols $gate $leftCursor]
}
set rightCursor $cursor(right)
foreach spec {
    {nfet 2.0 2.0 {VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL VSS TAIL} VBN}
    {nfetlvt 4.0 2.0 {VBNAB NR} VBNAB}
    {nfetlvt 4.0 1.0 {NR VSS} NR}
    {nfet 0.42 0.15 {VBNAB VSS} ENAB}
    {nfet 2.0 2.0 {VBPAB VSS} VBN}
    {nfet 1.0 0.15 {DIVF VSS} ENA}
} {
    lassign $spec type wf l cols gate
    set rightCursor [single right $type $nmosTop $wf $l $cols $gate $rightCursor]
}

# substrate guard ring around the NMOS and resistors, and around the input pair
set ringLeft [expr {-$leftCursor - 0.5}]
set ringRight [expr {$rightCursor + 0.5}]
set ringTop -0.5
set ringBottom [expr {-1.6 - 38.0 - 4.16 - 1.2}]
# The bottom clears the longest resistor segment (38 um and its 2.08 um heads).
proc taps {tap tapc rects} {
    foreach {a b c d} $rects {
        rect $tap $a $b $c $d
        rect li $a $b $c $d
        rect m1 [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$c - 0.06}] [expr {$d - 0.06}]
    }
    foreach {a b c d} $rects {
        rect $tapc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect mcon [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}
proc ring {tap tapc x1 y1 x2 y2} {
    taps $tap $tapc [list $x1 $y1 $x2 [expr {$y1 + 0.41}] $x1 [expr {$y2 - 0.41}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + 0.41}] $y2 [expr {$x2 - 0.41}] $y1 $x2 $y2]
}
ring psd psc $ringLeft $ringBottom $ringRight $ringTop
set quadBottom [expr {$lowerTop - 5.0 - 1.2}]
taps psd psc [list [expr {-$quadWall - 0.41}] $quadBottom [expr {-$quadWall}] $ringTop \
    $quadWall $quadBottom [expr {$quadWall + 0.41}] $ringTop \
    [expr {-$quadWall - 0.41}] $quadBottom [expr {$quadWall + 0.41}] [expr {$quadBottom + 0.41}]]
set tapY [expr {$ringTop - 0.205}]
foreach x [list [expr {$ringLeft + 1.0}] [expr {$ringRight - 1.0}]] {
    square m1 $x $tapY 0.2
    stack $x $tapY 2
    terminal VSS $x $tapY n 2
}

# Nets of one row take the tracks nearest that row and nets of both rows the middle
# of the channel, which keeps verticals short. Within a group the tracks go in the
# order of their terminals along the row, so X1 and X2 (and Y1 and Y2) lie far apart.
# The chopper inputs take the tracks next to the NMOS row and the chopper phases the
# far end of their group: a phase track beside GP or GN couples its edges into one
# input only, and the input chopper turns that charge into a DC input current.
set quietNets {GP GN INP INN}
set phaseNets {PH1 PH2}
# The nets of the two sides go in mirror pairs, each pair between nets that carry
# no signal, so that both halves see the same couplings. The PMOS chopper nodes take
# the tracks nearest the PMOS row, so that their verticals cross no phase track.
set nOrder {ZY1 ZY2 VCM ZX1 ZX2 ENAB NA NB CT DA DB VSS DN1 DN2 DIVF CMS CMG TAIL NR
    ENA OUTP OUTN VDD X1 X2 VBN Y1 Y2 DS FA FB DR VCP VCN VCI RCP VBNAB VBPAB}
set pOrder {VCN VBN VCI OUTP OUTN VDD X1 X2 ENA Y1 Y2 DS FA FB DR VCP VBPAB RCP VBNAB
    PR PH1B PH2B IREF DP1 DP2}
proc byPlace {side nets others} {
    global terminals quietNets phaseNets nOrder pOrder
    set keyed {}
    foreach net $nets {
        set sum 0.0
        set count 0
        foreach t $terminals {
            lassign $t tnet x y tside
            if {$tnet eq $net && $tside eq $side} {
                set sum [expr {$sum + $x}]
                incr count
            }
        }
        set shared [expr {[lsearch -exact $others $net] >= 0}]
        set group [expr {$side eq "n" ? $shared : 1 - $shared}]
        if {$side eq "n" && [lsearch -exact $quietNets $net] >= 0} { set group -1 }
        if {$side eq "n" && [lsearch -exact $phaseNets $net] >= 0} { set group 0.5 }
        set place [expr {$sum / $count}]
        set rank [lsearch -exact $nOrder $net]
        if {$side eq "n" && $rank >= 0} { set place [expr {$rank - 500.0}] }
        set rank [lsearch -exact $pOrder $net]
        if {$side eq "p" && $rank >= 0} { set place [expr {$rank - 500.0}] }
        lappend keyed [list $net [expr {$group * 1000.0 + $place}]]
    }
    set ordered {}
    foreach pair [lsort -real -index 1 $keyed] { lappend ordered [lindex $pair 0] }
    return $ordered
}

# the two halves of the channel
set channelBottom 0.3
set pChannelBottom [expr {$channelBottom + 0.4 + [llength $netsN] * $trackPitch + 0.6}]

# PMOS region above the channel
# The PMOS row is placed before its nets are collected, so its half of the channel
# is sized for the 25 nets that the PMOS and the n-well tap reach.
set pTracks 25
set pmosBottom [expr {$pChannelBottom + $pTracks * $trackPitch + 2.4}]

# current sources interdigitated on the axis
set sources {FA VDD FB VDD FA VDD FB VDD FA VDD FB VDD FA}
set width [moswidth $sources 3.0]
mos pfetlvt [expr {-$width / 2.0}] $pmosBottom 8.0 3.0 $sources IREF 0 2
set pCursor [expr {$width / 2.0 + $deviceGap}]
foreach spec {
    {pfetlvt 4.0 1.0 {FA DP1 FA DP1 FA DP1 FA} VCP {FB DP2 FB DP2 FB DP2 FB} VCP}
    {pfetlvt 2.0 0.35 {DP1 X1} PH1B {DP2 X2} PH1B}
    {pfetlvt 2.0 0.35 {DP1 X2} PH2B {DP2 X1} PH2B}
    {pfetlvt 8.0 1.0 {Y1 X1} VBPAB {Y2 X2} VBPAB}
    {pfetlvt 2.0 2.0 {VDD OUTP VDD OUTP} X1 {VDD OUTN VDD OUTN} X2}
    {pfet 0.42 0.15 {X1 VDD} ENA {X2 VDD} ENA}
} {
    lassign $spec type wf l colsLeft gateLeft colsRight gateRight
    set pCursor [pair $type $pmosBottom $wf $l $colsLeft $gateLeft $colsRight $gateRight $pCursor 2]
}
set pLeft $pCursor
foreach spec {
    {pfetlvt 8.0 2.0 {FA VDD FB VDD FA} DS}
    {pfetlvt 8.0 2.0 {DS VDD} DS}
    {pfetlvt 8.0 2.0 {VDD IREF VDD} IREF}
    {pfetlvt 8.0 2.0 {VBN VDD} IREF}
    {pfetlvt 8.0 2.0 {VCN VDD} IREF}
    {pfet 1.0 0.15 {IREF VDD} ENA}
} {
    lassign $spec type wf l cols gate
    set pLeft [single left $type $pmosBottom $wf $l $cols $gate $pLeft]
}
set pRight $pCursor
foreach spec {
    {pfetlvt 8.0 2.0 {DR VDD} DR}
    {pfetlvt 4.0 1.0 {VCP RCP VCP RCP} VCP}
    {pfetlvt 8.0 2.0 {VBNAB VDD} IREF}
    {pfetlvt 8.0 1.0 {VBPAB PR} VBPAB}
    {pfetlvt 2.0 2.0 {PR VDD} PR}
    {pfet 0.42 0.15 {VBPAB VDD} ENA}
    {pfetlvt 8.0 2.0 {VCI VDD} IREF}
} {
    lassign $spec type wf l cols gate
    set pRight [single right $type $pmosBottom $wf $l $cols $gate $pRight]
}

# n-well and its tap ring
set pRingBottom [expr {$pmosBottom - 1.4}]
set pRingTop [expr {$pmosBottom + 8.0 + 1.0}]
set pRingLeft [expr {-$pLeft - 0.5}]
set pRingRight [expr {$pRight + 0.5}]
rect nwell [expr {$pRingLeft - 0.2}] [expr {$pRingBottom - 0.2}] [expr {$pRingRight + 0.2}] [expr {$pRingTop + 0.2}]
ring nsd nsc $pRingLeft $pRingBottom $pRingRight $pRingTop
set tapY [expr {$pRingBottom + 0.205}]
foreach x [list [expr {$pRingLeft + 1.0}] [expr {$pRingRight - 1.0}]] {
    square m1 $x $tapY 0.2
    stack $x $tapY 2
    terminal VDD $x $tapY p 2
}

# tracks of both halves
# A net of one half and its mirror image share a track where their terminals lie
# on opposite sides of the axis, so that both see the same neighbours. The chopper
# nodes are sensitive to a few tenths of a femtofarad of coupling from the phases.
set mirrorPairs {NA NB DN1 DN2 DA DB ZX1 ZX2 ZY1 ZY2 DP1 DP2 OUTP OUTN}
proc netSpan {side net} {
    global terminals
    set xs {}
    foreach t $terminals {
        lassign $t tnet x y tside
        if {$tnet eq $net && $tside eq $side} { lappend xs $x }
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}
proc levels {side nets others} {
    global mirrorPairs
    set levels {}
    set taken {}
    foreach net $nets {
        if {[lsearch -exact $taken $net] >= 0} continue
        set level [list $net]
        set index [lsearch -exact $mirrorPairs $net]
        if {$index >= 0 && ([lsearch -exact $others $net] < 0 || $net eq "OUTP")} {
            set partner [lindex $mirrorPairs [expr {$index ^ 1}]]
            if {[lsearch -exact $nets $partner] >= 0 && [lsearch -exact $taken $partner] < 0} {
                lassign [netSpan $side $net] a1 a2
                lassign [netSpan $side $partner] b1 b2
                if {$a2 + 1.5 < $b1 || $b2 + 1.5 < $a1} {
                    lappend level $partner
                    lappend taken $partner
                }
            }
        }
        lappend levels $level
    }
    return $levels
}
set trackY {}
set ordered [byPlace n $netsN $netsP]
set netsP [byPlace p $netsP $netsN]
set netsN $ordered
set k 0
foreach level [levels n $netsN $netsP] {
    foreach net $level { dict set trackY n,$net [expr {$channelBottom + 0.4 + $k * $trackPitch}] }
    incr k
}
set pLevels [levels p $netsP $netsN]
if {[llength $pLevels] > $pTracks} { error "PMOS channel holds $pTracks tracks, needs [llength $pLevels]" }
set k 0
foreach level $pLevels {
    foreach net $level { dict set trackY p,$net [expr {$pChannelBottom + 0.4 + $k * $trackPitch}] }
    incr k
}

# verticals from every terminal to its track
set span {}
foreach t $terminals {
    lassign $t net x y side layer
    set ty [dict get $trackY $side,$net]
    set from [expr {$y + ($ty > $y ? -0.2 : 0.2)}]
    if {$layer == 2} {
        rect m2 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$ty + ($ty > $y ? 0.2 : -0.2)}]
        square via2 $x $ty 0.14
    } else {
        rect m4 [expr {$x - 0.2}] $from [expr {$x + 0.2}] [expr {$ty + ($ty > $y ? 0.2 : -0.2)}]
        square via3 $x $ty 0.16
    }
    lappend verticals [list $layer $x [expr {min($y, $ty)}] [expr {max($y, $ty)}]]
    dict lappend span $side,$net $x
}

# a vertical may not come near another on its layer where their heights overlap
proc clash {layer x y1 y2 {skip -1}} {
    global verticals
    set reach [expr {$layer == 2 ? 0.435 : 0.695}]
    set index 0
    foreach v $verticals {
        lassign $v l2 x2 a b
        if {$index != $skip && $l2 == $layer && abs($x - $x2) < $reach && $y1 < $b + 0.3 && $a < $y2 + 0.3} {
            return "$x2 $a $b"
        }
        incr index
    }
    return ""
}
set index 0
foreach v $verticals {
    lassign $v layer x y1 y2
    set hit [clash $layer $x $y1 $y2 $index]
    if {$hit ne ""} { error "verticals clash on metal$layer at x = $x ($y1 to $y2) with $hit" }
    incr index
}

# metal4 jumpers join the two tracks of a net
foreach net $netsN {
    if {[lsearch -exact $netsP $net] < 0} continue
    set xs [concat [dict get $span n,$net] [dict get $span p,$net]]
    set x0 [snapped [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]]
    set y1 [dict get $trackY n,$net]
    set y2 [dict get $trackY p,$net]
    set x ""
    for {set step 0} {$step < 400} {incr step} {
        set candidate [expr {$x0 + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.8}]
        if {[clash 4 $candidate [expr {$y1 - 0.3}] [expr {$y2 + 0.3}]] eq ""} {
            set x $candidate
            break
        }
    }
    if {$x eq ""} { error "no room for the metal4 jumper of $net" }
    rect m4 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
    square via3 $x $y1 0.16
    square via3 $x $y2 0.16
    lappend verticals [list 4 $x $y1 $y2]
    dict lappend span n,$net $x
    dict lappend span p,$net $x
}

# nets that share a track must not meet on it
dict for {key xs} $span {
    dict for {other ys} $span {
        if {$key ne $other && [dict get $trackY $key] == [dict get $trackY $other] && [string index $key 0] eq [string index $other 0]} {
            if {[tcl::mathfunc::max {*}$xs] + 1.0 > [tcl::mathfunc::min {*}$ys] && [tcl::mathfunc::max {*}$ys] + 1.0 > [tcl::mathfunc::min {*}$xs]} {
                error "$key and $other share a track and overlap"
            }
        }
    }
}

# tracks, labelled with their nets
set ports {VDD VSS INP INN OUTP OUTN IREF PH1 PH1B PH2 PH2B ENA ENAB}
set probed {CMS CMG X1 Y1 TAIL FA NA NB}
set labelled {}
dict for {key xs} $span {
    lassign [split $key ,] side net
    set y [dict get $trackY $key]
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set half [expr {$trackWidth / 2.0}]
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    if {[lsearch -exact $labelled $net] < 0 && ([lsearch -exact $ports $net] >= 0 || [lsearch -exact $probed $net] >= 0)} {
        box values [snapped $x1]um [snapped [expr {$y - $half}]]um [snapped $x2]um [snapped [expr {$y + $half}]]um
        label $net c metal3
        lappend labelled $net
    }
}
set order 1
foreach net $ports {
    if {[lsearch -exact $labelled $net] < 0} { error "port $net has no track" }
    select clear
    findlabel $net
    port make $order
    incr order
}

select top cell
set scale [cif scale out]
lassign [box values] llx lly urx ury
save int1_core
gds write int1_core.gds

# move the new files into place and drop cells that are no longer written
set written [glob *.mag *.gds]
foreach name $written { file rename -force $name [file join .. $name] }
foreach old [glob -nocomplain -directory .. *.mag *.gds] {
    if {[file tail $old] ni $written} { file delete $old }
}
cd ..
file delete staging

# The size line is printed last, because make takes it as the sign that the files are in place.
puts "int1_core tracks, NMOS from the bottom: [levels n $netsN $netsP]"
puts "int1_core tracks, PMOS from the bottom: $pLevels"
puts "int1_core: [llength $terminals] terminals, [llength $netsN] NMOS tracks, [llength $netsP] PMOS tracks"
puts [format "int1_core: %.1f x %.1f um" [expr {($urx - $llx) * $scale}] [expr {($ury - $lly) * $scale}]]
quit -noprompt
