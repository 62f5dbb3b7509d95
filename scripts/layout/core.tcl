drc off
snap internal

# the ports follow the schematic's own port list
set handle [open spice/core.spice]
set text [string map {"\n+" " "} [read $handle]]
close $handle
regexp -line {^\.subckt core (.*)$} $text -> ports

file mkdir build/layout
cd build/layout
cellname create core
load core
tool box

proc snap {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {layer x y sx sy} {
    rect $layer [expr {$x - $sx / 2.0}] [expr {$y - $sy / 2.0}] \
        [expr {$x + $sx / 2.0}] [expr {$y + $sy / 2.0}]
}

# terminal connections, collected per net and drawn as trunks at the end
set taps [dict create]

proc tap {net y} {
    global taps
    dict lappend taps $net $y
}

# horizontal metal2 bar from x to the trunk of its net
proc bar {net x y} {
    global trunk
    set xt [dict get $trunk $net]
    set start [expr {$xt > $x ? $x - 0.15 : $x + 0.15}]
    set end [expr {$xt > $x ? $xt + 0.2 : $xt - 0.2}]
    rect m2 $start [expr {$y - 0.15}] $end [expr {$y + 0.15}]
    via via2 $xt $y 0.3 0.3
    tap $net $y
}

# vertical metal2 from a via down or up to a bar
proc stub {x ya yb} {
    rect m2 [expr {$x - 0.15}] [expr {min($ya, $yb) - 0.15}] [expr {$x + 0.15}] [expr {max($ya, $yb) + 0.15}]
}

# trunk order: p side, shared nets, n side mirrored
set nets {sump foldp outp srcp rtp rbp
    vcm ph1 ph1b vbp avdd tail vbpc vbnc cmctl avss vbn vcmbias ph2 ph2b
    rbn rtn srcn outn foldn sumn}
set xleft 0.0
set channel 14.0
set pitch 1.3
set trunk [dict create]
set i 0
foreach net $nets {
    dict set trunk $net [expr {$channel + 1.0 + $i * $pitch}]
    incr i
}
set channel_end [expr {$channel + 2.0 + ([llength $nets] - 1) * $pitch}]
set xright [expr {$channel_end + 14.0}]

# one transistor from the kit generator, wired to the trunks
# side l has the channel on its right, side r on its left
proc mos {name type w l nf side cy nd ng ns nb} {
    global xleft xright
    set cx [expr {$side eq "l" ? $xleft : $xright}]
    box values 0 0 0 0
    # keep the default ring and gate contacts at both ends, because a ring moved out
    # leaves a thick-oxide strip under 0.86 um (TGO.f)
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 \
        topc 1 botc 1 gate_ring 0 viasrc 0 viadrn 0 viagate 0
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    lassign $fixed fx1 fy1 fx2 fy2
    select cell $name
    set dx [snap [expr {$cx + $fx1}]]
    set dy [snap [expr {$cy + $fy1}]]
    if {$dx >= 0} {move e ${dx}um} else {move w [expr {-$dx}]um}
    if {$dy >= 0} {move n ${dy}um} else {move s [expr {-$dy}]um}
    select clear
    set x0 [expr {$cx + $fx1}]
    set x1 [expr {$cx + $fx2}]
    set y0 [expr {$cy + $fy1}]
    set y1 [expr {$cy + $fy2}]
    set shift [expr {$side eq "l" ? 0.0 : 0.6}]
    set pitch [expr {$l + 0.38}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }

    # gate, up through the ring
    set yg [expr {$y1 + 0.8 + $shift}]
    set yv [expr {$cy + $w / 2.0 + 0.22}]
    via via1 $cx $yv 0.3 0.21
    stub $cx $yv $yg
    bar $ng $cx $yg

    # bulk, from the ring on the side away from the channel
    if {$nf == 1} {
        set yb [expr {$y0 - 3.2 - $shift}]
        set dir [expr {$side eq "l" ? -1.0 : 1.0}]
        set xr [expr {$side eq "l" ? $x0 : $x1}]
        set xv [expr {$xr + $dir * 0.15}]
        rect m1 [expr {$xr + $dir * 0.35}] [expr {$cy - 0.3}] [expr {$xr - $dir * 0.08}] [expr {$cy + 0.3}]
        via via1 $xv $cy 0.3 0.3
        set xb [expr {$xr + $dir * 0.6}]
        rect m2 $xv [expr {$cy - 0.15}] $xb [expr {$cy + 0.15}]
        stub $xb $cy $yb
    } else {
        set yb [expr {$y0 - 0.8 - $shift}]
        set xb [expr {$side eq "l" ? $x0 + 0.6 : $x1 - 0.6}]
        rect m1 [expr {$xb - 0.25}] [expr {$y0 - 0.35}] [expr {$xb + 0.25}] [expr {$y0 + 0.08}]
        via via1 $xb [expr {$y0 - 0.15}] 0.3 0.3
        stub $xb [expr {$y0 - 0.15}] $yb
    }
    bar $nb $xb $yb

    if {$nf == 1} {
        # single finger: the far contact drops lower so the bars never cross
        set far [expr {$side eq "l" ? 0 : 1}]
        foreach k {0 1} {
            set net [expr {$k == 0 ? $ns : $nd}]
            set x [lindex $xs $k]
            set y [expr {$k == $far ? $y0 - 2.0 - $shift : $y0 - 0.8 - $shift}]
            via via1 $x $cy 0.3 0.3
            stub $x $cy $y
            bar $net $x $y
        }
        return
    }

    # fingers: even contacts source, odd contacts drain, each on its own bar
    set ysrc [expr {$cy - $w / 2.0 + 0.8 + 2 * $shift}]
    set ydrn [expr {$cy + $w / 2.0 - 0.9 - 2 * $shift}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [lindex $xs $k]
        via via1 $x [expr {$k % 2 == 0 ? $ysrc : $ydrn}] 0.3 0.4
    }
    rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$ysrc - 0.25}] [expr {[lindex $xs end] + 0.15}] [expr {$ysrc + 0.25}]
    bar $ns [expr {$side eq "l" ? [lindex $xs 0] : [lindex $xs end]}] $ysrc
    rect m2 [expr {[lindex $xs 1] - 0.15}] [expr {$ydrn - 0.25}] [expr {[lindex $xs end-1] + 0.15}] [expr {$ydrn + 0.25}]
    bar $nd [expr {$side eq "l" ? [lindex $xs 1] : [lindex $xs end-1]}] $ydrn
}

# metal5 down to metal2, with pads big enough for the minimum-area rules
proc stack {x y} {
    foreach layer {m4 m3 m2} {
        rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    foreach layer {via4 via3 via2} {via $layer $x $y 0.3 0.3}
}

# one cap_cmim with its plates brought to the trunks
proc mim {name size side cy top bottom} {
    global xleft xright
    set cx [expr {$side eq "l" ? $xleft : $xright}]
    set half [expr {$size / 2.0 + 0.6}]
    box values [snap [expr {$cx - $half}]]um [snap [expr {$cy - $half}]]um \
        [snap [expr {$cx - $half}]]um [snap [expr {$cy - $half}]]um
    magic::gencell sg13g2::cap_cmim $name w $size l $size
    select clear
    set dir [expr {$side eq "l" ? 1.0 : -1.0}]
    set edge [expr {$cx + $dir * $half}]
    set shift [expr {$side eq "l" ? 0.0 : 0.6}]

    # bottom plate: metal5 tab, then a stack down to metal2
    set yb [expr {$cy - $size / 4.0 - $shift}]
    rect m5 [expr {$edge - $dir * 0.5}] [expr {$yb - 0.5}] [expr {$edge + $dir * 2.0}] [expr {$yb + 0.5}]
    set xv [expr {$edge + $dir * 1.6}]
    stack $xv $yb
    bar $bottom $xv $yb

    # top plate: topmetal1 out to its own metal5 island
    set yt [expr {$cy + $size / 4.0 + $shift}]
    set pad [expr {$size / 2.0 - 0.2}]
    rect m6 [expr {$cx + $dir * ($pad - 0.5)}] [expr {$yt - 1.0}] [expr {$edge + $dir * 3.8}] [expr {$yt + 1.0}]
    rect m5 [expr {$edge + $dir * 2.2}] [expr {$yt - 0.7}] [expr {$edge + $dir * 4.0}] [expr {$yt + 0.7}]
    via via5 [expr {$edge + $dir * 2.91}] $yt 0.62 0.62
    set xv [expr {$edge + $dir * 3.6}]
    stack $xv $yt
    bar $top $xv $yt
}

# ota and cmfb rows, top down: name type w l nf drain gate source bulk for each side
set rows {
    {xtail_a sg13_hv_pmos 20 1 4 tail vbp avdd avdd  xtail_b sg13_hv_pmos 20 1 4 tail vbp avdd avdd}
    {xinp_a sg13_hv_pmos 15 0.8 4 foldn sumn tail tail  xinn_a sg13_hv_pmos 15 0.8 4 foldp sump tail tail}
    {xinn_b sg13_hv_pmos 15 0.8 4 foldp sump tail tail  xinp_b sg13_hv_pmos 15 0.8 4 foldn sumn tail tail}
    {xloadp sg13_hv_pmos 20 1 4 srcp cmctl avdd avdd  xloadn sg13_hv_pmos 20 1 4 srcn cmctl avdd avdd}
    {xcaspp sg13_hv_pmos 20 0.5 4 outp vbpc srcp avdd  xcaspn sg13_hv_pmos 20 0.5 4 outn vbpc srcn avdd}
    {xcasnp sg13_hv_nmos 10 1 4 outp vbnc foldp avss  xcasnn sg13_hv_nmos 10 1 4 outn vbnc foldn avss}
    {xsinkp_a sg13_hv_nmos 20 4 4 foldp vbn avss avss  xsinkn_a sg13_hv_nmos 20 4 4 foldn vbn avss avss}
    {xsinkn_b sg13_hv_nmos 20 4 4 foldn vbn avss avss  xsinkp_b sg13_hv_nmos 20 4 4 foldp vbn avss avss}
    {xs1p_n sg13_hv_nmos 1 0.45 1 rbp ph1 vcm avss  xs1n_n sg13_hv_nmos 1 0.45 1 rbn ph1 vcm avss}
    {xs1p_p sg13_hv_pmos 2 0.4 1 rbp ph1b vcm avdd  xs1n_p sg13_hv_pmos 2 0.4 1 rbn ph1b vcm avdd}
    {xs2p_n sg13_hv_nmos 1 0.45 1 rtp ph1 vcmbias avss  xs2n_n sg13_hv_nmos 1 0.45 1 rtn ph1 vcmbias avss}
    {xs2p_p sg13_hv_pmos 2 0.4 1 rtp ph1b vcmbias avdd  xs2n_p sg13_hv_pmos 2 0.4 1 rtn ph1b vcmbias avdd}
    {xs3p_n sg13_hv_nmos 1 0.45 1 rbp ph2 outp avss  xs3n_n sg13_hv_nmos 1 0.45 1 rbn ph2 outn avss}
    {xs3p_p sg13_hv_pmos 2 0.4 1 rbp ph2b outp avdd  xs3n_p sg13_hv_pmos 2 0.4 1 rbn ph2b outn avdd}
    {xs4p_n sg13_hv_nmos 1 0.45 1 rtp ph2 cmctl avss  xs4n_n sg13_hv_nmos 1 0.45 1 rtn ph2 cmctl avss}
    {xs4p_p sg13_hv_pmos 2 0.4 1 rtp ph2b cmctl avdd  xs4n_p sg13_hv_pmos 2 0.4 1 rtn ph2b cmctl avdd}
}

set ytop 0.0
foreach row $rows {
    set w [lindex $row 2]
    set ring [expr {$w / 2.0 + 1.6}]
    set cy [expr {$ytop - 2.0 - $ring}]
    foreach side {l r} part [list [lrange $row 0 8] [lrange $row 9 17]] {
        lassign $part name type w l nf nd ng ns nb
        mos $name $type $w $l $nf $side $cy $nd $ng $ns $nb
    }
    set drop [expr {$nf == 1 ? 4.5 : 2.5}]
    set ytop [expr {$cy - $ring - $drop}]
}

# cmfb capacitors: sense 6.8 um and refresh 8.3 um
foreach {left right size top_l bottom_l top_r bottom_r} {
    xcsp xcsn 6.8 cmctl outp cmctl outn
    xcrp xcrn 8.3 rtp rbp rtn rbn
} {
    set cy [expr {$ytop - 2.0 - $size / 2.0 - 0.6}]
    mim $left $size l $cy $top_l $bottom_l
    mim $right $size r $cy $top_r $bottom_r
    set ytop [expr {$cy - $size / 2.0 - 0.6 - 2.0}]
}

# mdac arrays: 16 by 8 units in columns of one net each, in a ring of dummies
set unit 5.15
set plate [expr {$unit + 1.2}]
set px [expr {$plate + 2.2}]
set py [expr {$plate + 0.65}]
set xa [expr {$xright + 18.0}]
set ya -40.0
# the right half mirrors the left with p and n exchanged, so every coupling of a p net
# has its mirror image on the n net
set order {0 1 2 3 3 2 1 0 1 0 3 2 2 3 0 1}
set topnet {at_p at_n bt_p bt_n}
set sbnet {asb_p asb_n bsb_p bsb_n}
set fbnet {afb_p afb_n bfb_p bfb_n}
set spares {0 2 13 15}

# columns of different arrays stand 1 um further apart, with avss shields between them
set fences {}
for {set c 0} {$c < 15} {incr c} {
    if {([lindex $order $c] < 2) != ([lindex $order $c+1] < 2)} {lappend fences $c}
}
proc ux {c} {
    global xa px fences
    set extra 0
    foreach f $fences {if {$f < $c} {incr extra}}
    return [expr {$xa + ($c + 1) * $px + $extra * 1.0}]
}
proc uy {r} {global ya py; return [expr {$ya + ($r + 1) * $py}]}

for {set c -1} {$c <= 16} {incr c} {
    for {set r -1} {$r <= 8} {incr r} {
        box values [snap [ux $c]]um [snap [uy $r]]um [snap [ux $c]]um [snap [uy $r]]um
        magic::gencell sg13g2::cap_cmim u_${c}_$r w $unit l $unit
        select clear
    }
}

# bus rows, each p and n pair between avss shields: bottom plates below the array,
# top plates of a above it and those of b below the bottom-plate buses
set ybus [expr {[uy -1] - 3.5}]
set bottoms [concat $sbnet $fbnet]
set bottomrows {avss asb_p asb_n avss afb_p afb_n avss bsb_p bsb_n avss bfb_p bfb_n avss}
set toprows {avss at_p at_n avss}
set lowrows {avss bt_p bt_n avss}
set ytopbus [expr {[uy 8] + $plate + 2.4 + 3.8}]
set ylowbus [expr {$ybus - ([llength $bottomrows] - 1) * 1.6 - 4.0}]
proc bottom_y {net} {
    global bottomrows ybus
    return [expr {$ybus - [lsearch $bottomrows $net] * 1.6}]
}
proc top_y {net} {
    global toprows lowrows ytopbus ylowbus
    if {$net in $toprows} {return [expr {$ytopbus + [lsearch $toprows $net] * 5.0}]}
    return [expr {$ylowbus - [lsearch $lowrows $net] * 5.0}]
}

# p strips run on across the n bus of their pair, so p and n cross alike
proc partner_y {y net} {
    return [expr {[string match *_p $net] ? $y - 1.6 : $y}]
}

# sampling and feedback phase of each column, mirrored with the columns
set seen [dict create]
set phase {}
for {set c 0} {$c < 8} {incr c} {
    set n [lindex $order $c]
    set j [expr {[dict exists $seen $n] ? [dict get $seen $n] : 0}]
    dict set seen $n [expr {$j + 1}]
    lappend phase $j
}
set phase [concat $phase [lreverse $phase]]

# active units
for {set c 0} {$c < 16} {incr c} {
    set n [lindex $order $c]
    set j [lindex $phase $c]
    set left [ux $c]
    set right [expr {$left + $plate}]
    set xc [expr {$left + $plate / 2.0}]
    # sampling plates face outward from the centre line, feedback plates inward
    set sbedge [expr {$c < 8 ? $left : $right}]
    set sbdir [expr {$c < 8 ? -1.0 : 1.0}]
    set fbedge [expr {$c < 8 ? $right : $left}]
    set fbdir [expr {-$sbdir}]
    set ysbtop ""
    set yfbtop ""
    set ymin ""
    set ymax ""
    for {set r 0} {$r < 8} {incr r} {
        if {$c in $spares && $r == 7} continue
        set yc [expr {[uy $r] + $plate / 2.0}]
        if {$ymin eq ""} {set ymin $yc}
        set ymax $yc
        via via6 $xc $yc 2.0 2.0
        if {($r + $j) % 2 == 0} {
            rect m5 $fbedge [expr {$yc - 1.0}] [expr {$fbedge + $fbdir * 0.9}] [expr {$yc + 1.0}]
            set yfbtop $yc
        } else {
            rect m5 $sbedge [expr {$yc - 1.0}] [expr {$sbedge + $sbdir * 0.9}] [expr {$yc + 1.0}]
            set ysbtop $yc
        }
    }

    # bottom-plate strips down to their buses
    set ysb [bottom_y [lindex $sbnet $n]]
    set yfb [bottom_y [lindex $fbnet $n]]
    set xsb [expr {$sbedge + $sbdir * 0.65}]
    set xfb [expr {$fbedge + $fbdir * 0.65}]
    set ylow [partner_y $ysb [lindex $sbnet $n]]
    rect m5 [expr {$xsb - 0.25}] [expr {$ylow - 0.4}] [expr {$xsb + 0.25}] [expr {$ysbtop + 1.0}]
    via via4 $xsb $ysb 0.4 0.4
    set ylow [partner_y $yfb [lindex $fbnet $n]]
    rect m5 [expr {$xfb - 0.25}] [expr {$ylow - 0.4}] [expr {$xfb + 0.25}] [expr {$yfbtop + 1.0}]
    via via4 $xfb $yfb 0.4 0.4

    # top-plate strip up or down to its bus
    set net [lindex $topnet $n]
    set yt [top_y $net]
    if {$net in $toprows} {
        set yend [expr {[string match *_p $net] ? $yt + 5.0 : $yt}]
        rect m7 [expr {$xc - 1.3}] [expr {$ymin - 1.3}] [expr {$xc + 1.3}] [expr {$yend + 1.3}]
    } else {
        set yend [expr {[string match *_p $net] ? $yt - 5.0 : $yt}]
        rect m7 [expr {$xc - 1.3}] [expr {$yend - 1.3}] [expr {$xc + 1.3}] [expr {$ymax + 1.3}]
    }
    via via6 $xc $yt 2.0 2.0
}

# buses and shields, all of the same length and centred on the array
set xbus [ux -1]
set xend [expr {[ux 16] + $plate}]
set xtie [expr {[ux -1] - 3.4}]
foreach net $bottomrows i [lsearch -all $bottomrows *] {
    set y [expr {$ybus - $i * 1.6}]
    set x0 [expr {$net eq "avss" ? $xtie - 0.4 : $xbus}]
    rect m4 $x0 [expr {$y - 0.4}] $xend [expr {$y + 0.4}]
}
set xspine [expr {$xbus - 4.0}]
foreach net $toprows i [lsearch -all $toprows *] {
    set y [expr {$ytopbus + $i * 5.0}]
    set x0 [expr {$net eq "avss" ? $xspine - 1.0 : $xbus}]
    rect m6 $x0 [expr {$y - 1.3}] $xend [expr {$y + 1.3}]
}
foreach net $lowrows i [lsearch -all $lowrows *] {
    set y [expr {$ylowbus - $i * 5.0}]
    set x0 [expr {$net eq "avss" ? $xspine - 1.0 : $xbus}]
    rect m6 $x0 [expr {$y - 1.3}] $xend [expr {$y + 1.3}]
}

# fences: metal5 down to the lower shields, topmetal2 up to the upper ones
foreach f $fences {
    set x [expr {[ux $f] + $plate + 1.6}]
    rect m5 [expr {$x - 0.25}] [expr {$ybus - 0.4}] [expr {$x + 0.25}] [expr {[uy 8] + $plate / 2.0}]
    via via4 $x $ybus 0.4 0.4
    rect m7 [expr {$x - 1.0}] [expr {[uy -1] + $plate / 2.0}] [expr {$x + 1.0}] [expr {$ytopbus + 1.0}]
    via via6 $x $ytopbus 2.0 2.0
}

# shield spines: metal4 up to the ring tie, topmetal1 to the ring
rect m4 [expr {$xtie - 0.4}] [expr {$ybus - ([llength $bottomrows] - 1) * 1.6 - 0.4}] \
    [expr {$xtie + 0.4}] [expr {[uy 3] + $plate / 2.0}]
set yring [expr {[uy 8] + $plate / 2.0}]
rect m6 [expr {$xspine - 1.0}] [expr {$yring - 1.0}] [expr {$xspine + 1.0}] \
    [expr {$ytopbus + ([llength $toprows] - 1) * 5.0 + 1.3}]
rect m6 [expr {$xspine - 1.0}] [expr {$yring - 1.0}] [expr {[ux -1] + 1.0}] [expr {$yring + 1.0}]
set yring [expr {[uy -1] + $plate / 2.0}]
rect m6 [expr {$xspine - 1.0}] [expr {$ylowbus - ([llength $lowrows] - 1) * 5.0 - 1.3}] \
    [expr {$xspine + 1.0}] [expr {$yring + 1.0}]
rect m6 [expr {$xspine - 1.0}] [expr {$yring - 1.0}] [expr {[ux -1] + 1.0}] [expr {$yring + 1.0}]

# dummies: top plate to bottom plate on an outward tab, all tied by topmetal1
proc dummy_tab {c r dir} {
    global plate
    set left [ux $c]
    set bottom [uy $r]
    set xc [expr {$left + $plate / 2.0}]
    set yc [expr {$bottom + $plate / 2.0}]
    switch $dir {
        w {set x [expr {$left - 1.7}]; set y $yc
           rect m5 [expr {$left - 2.4}] [expr {$yc - 1.2}] $left [expr {$yc + 1.2}]
           rect m6 [expr {$left - 2.35}] [expr {$yc - 1.0}] [expr {$left + 0.8}] [expr {$yc + 1.0}]}
        e {set x [expr {$left + $plate + 1.7}]; set y $yc
           rect m5 [expr {$left + $plate}] [expr {$yc - 1.2}] [expr {$left + $plate + 2.4}] [expr {$yc + 1.2}]
           rect m6 [expr {$left + $plate - 0.8}] [expr {$yc - 1.0}] [expr {$left + $plate + 2.35}] [expr {$yc + 1.0}]}
        s {set x $xc; set y [expr {$bottom - 1.7}]
           rect m5 [expr {$xc - 1.2}] [expr {$bottom - 2.4}] [expr {$xc + 1.2}] $bottom
           rect m6 [expr {$xc - 1.0}] [expr {$bottom - 2.35}] [expr {$xc + 1.0}] [expr {$bottom + 0.8}]}
        n {set x $xc; set y [expr {$bottom + $plate + 1.7}]
           rect m5 [expr {$xc - 1.2}] [expr {$bottom + $plate}] [expr {$xc + 1.2}] [expr {$bottom + $plate + 2.4}]
           rect m6 [expr {$xc - 1.0}] [expr {$bottom + $plate - 0.8}] [expr {$xc + 1.0}] [expr {$bottom + $plate + 2.35}]}
    }
    via via5 $x $y 0.62 0.62
}

for {set r -1} {$r <= 8} {incr r} {
    dummy_tab -1 $r w
    dummy_tab 16 $r e
}
for {set c 0} {$c < 16} {incr c} {
    dummy_tab $c -1 s
    dummy_tab $c 8 n
}
set inner [expr {$plate / 2.0 - 1.0}]
foreach c {-1 16} {
    set xc [expr {[ux $c] + $plate / 2.0}]
    rect m6 [expr {$xc - 1.0}] [expr {[uy -1] + $inner}] [expr {$xc + 1.0}] [expr {[uy 8] + $plate - $inner}]
}
foreach r {-1 8} {
    set yc [expr {[uy $r] + $plate / 2.0}]
    rect m6 [expr {[ux -1] + $inner}] [expr {$yc - 1.0}] [expr {[ux 16] + $plate - $inner}] [expr {$yc + 1.0}]
}

# the spare unit of each net sits in the top row and joins its dummy
foreach c $spares {
    set xc [expr {[ux $c] + $plate / 2.0}]
    rect m5 [ux $c] [expr {[uy 7] + $plate - 0.1}] [expr {[ux $c] + $plate}] [expr {[uy 8] + 0.1}]
    rect m6 [expr {$xc - 1.0}] [expr {[uy 7] + $plate / 2.0}] [expr {$xc + 1.0}] [expr {[uy 8] + $plate / 2.0}]
}

# ring to avss through a longer tab on the left
set ytie [expr {[uy 3] + $plate / 2.0}]
set xtie [expr {[ux -1] - 3.4}]
rect m5 [expr {[ux -1] - 4.0}] [expr {$ytie - 1.2}] [ux -1] [expr {$ytie + 1.2}]
via via4 $xtie $ytie 0.4 0.4
rect m4 [dict get $trunk avss] [expr {$ytie - 0.5}] $xtie [expr {$ytie + 0.5}]
via via3 [dict get $trunk avss] $ytie 0.4 0.4
tap avss $ytie

# trunks
foreach net $nets {
    set ys [dict get $taps $net]
    set x [dict get $trunk $net]
    set half [expr {$net in {avdd avss} ? 0.45 : 0.25}]
    rect m3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# ports, in the schematic's order
proc pin {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    select area label
    port make
    select clear
}
foreach name $ports {
    if {$name in $topnet} {
        pin $name m6 [expr {$xbus + 1.3}] [top_y $name]
    } elseif {$name in $bottoms} {
        pin $name m4 [expr {$xbus + 0.5}] [bottom_y $name]
    } elseif {[dict exists $taps $name]} {
        pin $name m3 [dict get $trunk $name] [tcl::mathfunc::max {*}[dict get $taps $name]]
    } else {
        error "port $name of spice/core.spice is not drawn"
    }
}

select top cell
writeall force
gds write core.gds
quit -noprompt
