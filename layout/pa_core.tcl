# sizes as in cells/pa_core.sp: total width (um), length (um), fingers
array set size {
    s1p  {36  0.13 8}
    s1n  {28  0.13 8}
    hold {24  0.13 4}
    s2p  {200 0.13 40}
    s2n  {100 0.13 20}
    lv   {600 0.13 120}
    hv   {800 0.45 160}
}
# shunt capacitor: side of the square cap_cmim (um)
set cap_side 20
# drain bus width per hv row, and the vss band over the lv row (um)
set drain_bus 2.2
set vss_band 7.2

set out [expr {[info exists env(PA_CORE_GDS)] ? $env(PA_CORE_GDS) : "build/layout/pa_core.gds"}]

# geometry helpers, all in um on the 5 nm grid
proc snap {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# a via area with both metals grown for the end-cap rules
proc via {cut lower upper x1 y1 x2 y2 {grow 0.05}} {
    rect $lower [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $upper [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    rect $cut $x1 $y1 $x2 $y2
}

# Metal1 to TopMetal1 on one area; TopMetal1 must enclose TopVia1 by 0.42 um
proc stack {x1 y1 x2 y2} {
    via via1 m1 m2 $x1 $y1 $x2 $y2
    via via2 m2 m3 $x1 $y1 $x2 $y2
    via via3 m3 m4 $x1 $y1 $x2 $y2
    via via4 m4 m5 $x1 $y1 $x2 $y2
    via via5 m5 m6 $x1 $y1 $x2 $y2 0.35
}

# place a kit device centred on (xc, yc); returns {x_first_strip pitch}
# Strips get Metal2 only near the end where they leave the row (viasrc, viadrn), because
# Metal2 along the whole strip adds 40 fF from drain to mid and 70 fF from mid to vss.
proc device {name type w l nf xc yc args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf conn_gates 1 viagate 0 doports 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [snap [expr {$xc - ($x2 - $x1) / 2.0}]]um [snap [expr {$yc - ($y2 - $y1) / 2.0}]]um
    select clear
    set well [expr {$type eq "sg13_lv_pmos" ? 0.31 : 0.0}]
    set pitch [expr {($x2 - $x1 - 0.30 - 2 * $well) / $nf}]
    return [list [expr {$xc - $nf * $pitch / 2.0}] $pitch]
}

proc strip {first pitch k} { return [expr {$first + $k * $pitch}] }

# Metal2 from strip k of a row to y2, for every k of one parity
proc risers {first pitch nf parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set x [strip $first $pitch $k]
        rect m2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    }
}

# tie strip under source risers, with Via1 where they cross
proc tie {diff cont first pitch nf x1 x2 y1} {
    set y2 [expr {$y1 + 0.36}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    rect m1 $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
    for {set k 0} {$k <= $nf} {incr k 2} {
        set x [strip $first $pitch $k]
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.08}] [expr {$x + 0.1}] [expr {$y2 - 0.08}]
    }
}

proc finger {name} {
    global size
    lassign $size($name) w l nf
    return [list [snap [expr {double($w) / $nf}]] $l $nf]
}

cellname rename (UNNAMED) pa_core
load pa_core
tech unlock *

# switch: hv row A above the lv row, hv row B below, lv centred on y = 0
lassign [finger lv] wl ll nl
lassign [finger hv] wh lh nh
if {$nh % 2} { error "hv fingers must split into two equal rows" }
set nh [expr {$nh / 2}]
set a [expr {$wl / 2.0}]
set b [expr {$wh / 2.0}]
set ya [expr {$a + $b + 1.05}]

lassign [device xlv sg13_lv_nmos $wl $ll $nl 0 0 viasrc 0 viadrn 65] lvx lvp
lassign [device xhva sg13_hv_nmos $wh $lh $nh 0 $ya viasrc -25 viadrn +25] hvx hvp
lassign [device xhvb sg13_hv_nmos $wh $lh $nh 0 [expr {-$ya}] viasrc +25 viadrn -25] hvx hvp

set lv_end [expr {$nl * $lvp / 2.0 + 0.15}]
set hv_end [expr {$nh * $hvp / 2.0 + 0.15}]
set left [expr {-max($lv_end, $hv_end)}]
set right [expr {max($lv_end, $hv_end)}]

# lv sources: Via2 to a Metal3 plate, stacked to the vss band
set plate [expr {$a - 1.05}]
for {set k 0} {$k <= $nl} {incr k 2} {
    set x [strip $lvx $lvp $k]
    rect via2 [expr {$x - 0.1}] [expr {-$plate + 0.05}] [expr {$x + 0.1}] [expr {$plate - 0.05}]
}
rect m3 [expr {-$lv_end - 0.05}] [expr {-$plate}] [expr {$lv_end + 0.05}] $plate
via via3 m3 m4 [expr {-$lv_end}] [expr {-$plate + 0.05}] $lv_end [expr {$plate - 0.05}]
via via4 m4 m5 [expr {-$lv_end}] [expr {-$plate + 0.05}] $lv_end [expr {$plate - 0.05}]
rect via5 [expr {-$lv_end + 0.05}] [expr {-$plate + 0.1}] [expr {$lv_end - 0.05}] [expr {$plate - 0.1}]

# common node: lv drains and hv sources meet on a short Metal3 band each side
foreach side {1 -1} {
    for {set k 1} {$k <= $nl} {incr k 2} {
        set x [strip $lvx $lvp $k]
        set y1 [expr {$side * ($a - 0.03)}]
        set y2 [expr {$side * ($a - 0.78)}]
        rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
        set y1 [expr {$side * ($a - 0.12)}]
        set y2 [expr {$side * ($a - 0.73)}]
        rect via1 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
        set y1 [expr {$side * ($a - 0.08)}]
        rect via2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    }
    set yc [expr {$side * $ya}]
    for {set k 0} {$k <= $nh} {incr k 2} {
        set x [strip $hvx $hvp $k]
        set y1 [expr {$yc - $side * ($b - 0.03)}]
        set y2 [expr {$yc - $side * ($b - 1.0)}]
        rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
        set y1 [expr {$yc - $side * ($b - 0.08)}]
        set y2 [expr {$yc - $side * ($b - 0.73)}]
        rect via2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
    }
    set y1 [expr {$side * ($a - 0.78)}]
    set y2 [expr {$side * ($ya - $b + 0.78)}]
    rect m3 [expr {-$hv_end}] [expr {min($y1, $y2)}] $hv_end [expr {max($y1, $y2)}]
}

# switch gate: a Metal1 and Metal2 bus along both rows of gate contacts
set gate_left [expr {$left - 1.6}]
set gate_right [expr {$right + 0.6}]
foreach side {1 -1} {
    set y0 [expr {$side * $a}]
    rect m1 $gate_left [expr {min($y0 + $side * 0.14, $y0 + $side * 0.47)}] $gate_right [expr {max($y0 + $side * 0.14, $y0 + $side * 0.47)}]
    rect m2 $gate_left [expr {min($y0 + $side * 0.20, $y0 + $side * 0.50)}] $gate_right [expr {max($y0 + $side * 0.20, $y0 + $side * 0.50)}]
    rect via1 [expr {$gate_left + 0.1}] [expr {min($y0 + $side * 0.255, $y0 + $side * 0.455)}] [expr {$gate_right - 0.1}] [expr {max($y0 + $side * 0.255, $y0 + $side * 0.455)}]
}
rect m2 $gate_left [expr {-$a - 0.5}] [expr {$gate_left + 0.5}] [expr {$a + 0.5}]
rect m2 [expr {$gate_right - 0.5}] [expr {-$a - 0.5}] $gate_right [expr {$a + 0.5}]

# drain buses: hv drains rise to a Metal2 to TopMetal2 stack above and below
set yd [expr {$ya + $b + 0.26}]
foreach side {1 -1} {
    set yc [expr {$side * $ya}]
    set y1 [expr {$side * ($ya + $b - 1.0)}]
    set y2 [expr {$side * ($yd + 0.05)}]
    risers $hvx $hvp $nh 1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]
    set y1 [expr {$side * $yd}]
    set y2 [expr {$side * ($yd + $drain_bus)}]
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    set x1 [expr {$left - 0.1}]
    set x2 [expr {$right + 0.6}]
    foreach layer {m2 m3 m4 m5 m6 m7} { rect $layer $x1 $lo $x2 $hi }
    rect via2 [expr {$x1 + 0.05}] [expr {$lo + 0.05}] [expr {$x2 - 0.05}] [expr {$hi - 0.05}]
    rect via3 [expr {$x1 + 0.05}] [expr {$lo + 0.05}] [expr {$x2 - 0.05}] [expr {$hi - 0.05}]
    rect via4 [expr {$x1 + 0.05}] [expr {$lo + 0.05}] [expr {$x2 - 0.05}] [expr {$hi - 0.05}]
    rect via5 [expr {$x1 + 0.35}] [expr {$lo + 0.35}] [expr {$x2 - 0.35}] [expr {$hi - 0.35}]
    rect via6 $x1 $lo $x2 $hi
}

# cascode gate: the hv gate strips next to the lv row, to a Metal3 spine at each end
set bias_left [expr {$left - 3.1}]
set bias_right [expr {$right + 2.5}]
foreach side {1 -1} {
    foreach edge [list [expr {-$side}]] {
        set ys [expr {$side * $ya + $edge * ($b + 0.22)}]
        rect m1 [expr {$bias_left - 0.05}] [expr {$ys - 0.08}] [expr {$bias_right + 0.65}] [expr {$ys + 0.08}]
        foreach xs [list $bias_left $bias_right] {
            rect m1 [expr {$xs - 0.05}] [expr {$ys - 0.15}] [expr {$xs + 0.65}] [expr {$ys + 0.15}]
            rect m2 $xs [expr {$ys - 0.15}] [expr {$xs + 0.6}] [expr {$ys + 0.15}]
            rect via1 [expr {$xs + 0.05}] [expr {$ys - 0.1}] [expr {$xs + 0.55}] [expr {$ys + 0.1}]
            rect via2 [expr {$xs + 0.05}] [expr {$ys - 0.1}] [expr {$xs + 0.55}] [expr {$ys + 0.1}]
        }
    }
}
foreach xs [list $bias_left $bias_right] {
    rect m3 $xs [expr {-$ya + $b + 0.07}] [expr {$xs + 0.6}] [expr {$ya - $b - 0.07}]
}

# substrate ties: a row beyond each hv row, joined by a column at the left
set tie_left [expr {$left - 4.7}]
set tie_right [expr {$right + 1.6}]
set ytie [expr {$yd + $drain_bus + 0.5}]
foreach side {1 -1} {
    set y1 [expr {$side * $ytie}]
    set y2 [expr {$side * ($ytie + 0.36)}]
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    rect psd $tie_left $lo $tie_right $hi
    rect psc [expr {$tie_left + 0.07}] [expr {$lo + 0.07}] [expr {$tie_right - 0.07}] [expr {$hi - 0.07}]
    rect m1 $tie_left $lo $tie_right $hi
}
set xcol [expr {$tie_left + 0.18}]
rect psd $tie_left [expr {-$ytie - 0.36}] [expr {$tie_left + 0.36}] [expr {$ytie + 0.36}]
rect psc [expr {$tie_left + 0.07}] [expr {-$ytie - 0.29}] [expr {$tie_left + 0.29}] [expr {$ytie + 0.29}]
rect m1 $tie_left [expr {-$ytie - 0.36}] [expr {$tie_left + 0.36}] [expr {$ytie + 0.36}]
foreach side {1 -1} {
    set y1 [expr {$side * 1.3}]
    set y2 [expr {$side * 2.9}]
    stack [expr {$xcol - 0.35}] [expr {min($y1, $y2)}] [expr {$xcol + 0.35}] [expr {max($y1, $y2)}]
}

# shunt capacitor right of the switch, in a vss ring of Metal5 and TopMetal1
set ring 3.9
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set ring_half [expr {$cap_half + $ring}]
set xring [expr {$right + 2.5}]
set xc [snap [expr {$xring + $ring_half}]]
box [snap [expr {$xc - $cap_half}]]um [expr {-$cap_half}]um [snap [expr {$xc - $cap_half}]]um [expr {-$cap_half}]um
magic::gencell sg13g2::cap_cmim xcx w $cap_side l $cap_side doports 0
select clear
set top [expr {$cap_side / 2.0 - 0.2}]
set hole [expr {$top + 1.64}]
rect m5 [expr {$xc - $ring_half}] [expr {-$ring_half}] [expr {$xc + $ring_half}] $ring_half
foreach {x1 y1 x2 y2} [list \
        [expr {$xc - $ring_half}] [expr {-$ring_half}] [expr {$xc - $hole}] $ring_half \
        [expr {$xc + $hole}] [expr {-$ring_half}] [expr {$xc + $ring_half}] $ring_half \
        [expr {$xc - $hole}] [expr {-$ring_half}] [expr {$xc + $hole}] [expr {-$hole}] \
        [expr {$xc - $hole}] $hole [expr {$xc + $hole}] $ring_half] {
    rect m6 $x1 $y1 $x2 $y2
    rect via5 [expr {$x1 + 0.35}] [expr {$y1 + 0.35}] [expr {$x2 - 0.35}] [expr {$y2 - 0.35}]
}
rect m5 [expr {-$lv_end - 0.05}] [expr {-$plate}] $xring $plate

# top plate to TopMetal2, joined to both drain buses
rect via6 [expr {$xc - $top + 0.4}] [expr {-$top + 0.4}] [expr {$xc + $top - 0.4}] [expr {$top - 0.4}]
set yt [expr {max($yd + $drain_bus, $top)}]
rect m7 [expr {$xc - $top}] [expr {-$yt}] [expr {$xc + $top}] $yt
foreach side {1 -1} {
    set y1 [expr {$side * $yd}]
    set y2 [expr {$side * ($yd + $drain_bus)}]
    rect m7 [expr {$left - 0.1}] [expr {min($y1, $y2)}] [expr {$xc + $top}] [expr {max($y1, $y2)}]
}

# drivers left of the switch: pmos row above y = 0, nmos row below
lassign [finger s2p] w2p l2p n2p
lassign [finger s2n] w2n l2n n2n
lassign [finger hold] whd lhd nhd
lassign [finger s1p] w1p l1p n1p
lassign [finger s1n] w1n l1n n1n
set yp [expr {max($w2p, $whd, $w1p) / 2.0 + 0.75}]
set yn [expr {-(max($w2n, $w1n) / 2.0 + 0.75)}]
set xr [expr {$left - 6.0}]

set len2p [expr {$n2p * 0.51 + 0.30}]
set len2n [expr {$n2n * 0.51 + 0.30}]
lassign [device xs2p sg13_lv_pmos $w2p $l2p $n2p [expr {$xr - $len2p / 2.0}] $yp viadrn -35 viasrc +35] s2px s2pp
lassign [device xs2n sg13_lv_nmos $w2n $l2n $n2n [expr {$xr - $len2n / 2.0}] $yn viadrn +35 viasrc -35] s2nx s2np
set s2_left [expr {$xr - $len2p}]
set s1_spine [expr {$s2_left - 1.5}]
set lenhd [expr {$nhd * 0.51 + 0.30}]
set hold_right [expr {$s1_spine - 1.2}]
set hold_left [expr {$hold_right - $lenhd}]
lassign [device xhold sg13_lv_pmos $whd $lhd $nhd [expr {$hold_right - $lenhd / 2.0}] $yp viadrn -35 viasrc +35] hdx hdp
set len1 [expr {max($n1p, $n1n) * 0.51 + 0.30}]
set s1_right [expr {$hold_left - 2.62}]
set s1_left [expr {$s1_right - $len1}]
lassign [device xs1p sg13_lv_pmos $w1p $l1p $n1p [expr {$s1_right - $len1 / 2.0}] $yp viadrn -35 viasrc +35] s1px s1pp
lassign [device xs1n sg13_lv_nmos $w1n $l1n $n1n [expr {$s1_right - $len1 / 2.0}] $yn viadrn +35 viasrc -35] s1nx s1np
set in_spine [expr {$s1_left - 1.5}]

# drains to the s1 and gate collectors on y = 0
risers $s2px $s2pp $n2p 1 -0.3 [expr {$yp - $w2p / 2.0 + 0.6}]
risers $s2nx $s2np $n2n 1 [expr {$yn + $w2n / 2.0 - 0.6}] 0.3
risers $hdx $hdp $nhd 1 -0.3 [expr {$yp - $whd / 2.0 + 0.6}]
risers $s1px $s1pp $n1p 1 -0.3 [expr {$yp - $w1p / 2.0 + 0.6}]
risers $s1nx $s1np $n1n 1 [expr {$yn + $w1n / 2.0 - 0.6}] 0.3
rect m2 $s2_left -0.5 [expr {$gate_left + 0.5}] 0.5
rect m2 [expr {$s1_left - 0.1}] -0.5 [expr {$s1_spine + 0.5}] 0.5

# sources to the supply buses, through tie strips tied to each riser
set ybus [expr {$yp + max($w2p, $whd, $w1p) / 2.0 + 1.0}]
set yvss [expr {$yn - max($w2n, $w1n) / 2.0 - 1.0}]
foreach {x w nf pitch s_left s_right} [list \
        $s2px $w2p $n2p $s2pp $s2_left $xr \
        $hdx $whd $nhd $hdp $hold_left $hold_right \
        $s1px $w1p $n1p $s1pp $s1_left $s1_right] {
    set ynt [expr {$yp + $w / 2.0 + 0.45}]
    tie nsd nsc $x $pitch $nf $s_left $s_right $ynt
    risers $x $pitch $nf 0 [expr {$yp + $w / 2.0 - 0.6}] [expr {$ybus + 0.1}]
    rect nwell [expr {$s_left - 0.31}] [expr {$yp - $w / 2.0 - 0.31}] [expr {$s_right + 0.31}] [expr {$ynt + 0.60}]
}
rect nwell [expr {$hold_right}] [expr {$yp - $w2p / 2.0 - 0.31}] $s2_left [expr {$yp + $w2p / 2.0 + 0.5}]
foreach {x w nf pitch s_left s_right} [list \
        $s2nx $w2n $n2n $s2np [expr {$xr - $len2n}] $xr \
        $s1nx $w1n $n1n $s1np $s1_left $s1_right] {
    set ynt [expr {$yn - $w / 2.0 - 0.81}]
    tie psd psc $x $pitch $nf $s_left $s_right $ynt
    risers $x $pitch $nf 0 [expr {$yvss - 0.1}] [expr {$yn - $w / 2.0 + 0.6}]
}
set quiet_right [expr {$hold_left - 0.5}]
foreach {x1 x2 y1} [list \
        [expr {$s1_left - 0.3}] $quiet_right $ybus \
        [expr {$hold_left - 0.2}] [expr {$xr + 0.3}] $ybus \
        [expr {$s1_left - 0.3}] [expr {$xr + 0.3}] [expr {$yvss - 1.2}]] {
    rect m2 $x1 $y1 $x2 [expr {$y1 + 1.2}]
    via via2 m2 m3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y1 + 1.15}] 0.0
}
stack [expr {$xr - 1.8}] [expr {$yvss - 1.1}] [expr {$xr}] [expr {$yvss - 0.1}]

# gate strips of each driver row to its spine at the left end
proc gate_pads {xs ys_list} {
    foreach ys $ys_list {
        rect m1 [expr {$xs - 0.05}] [expr {$ys - 0.15}] [expr {$xs + 0.55}] [expr {$ys + 0.15}]
        rect via1 $xs [expr {$ys - 0.1}] [expr {$xs + 0.5}] [expr {$ys + 0.1}]
    }
}
proc gate_strips {x1 x2 yc w} {
    foreach edge {1 -1} {
        set ys [expr {$yc + $edge * ($w / 2.0 + 0.22)}]
        rect m1 $x1 [expr {$ys - 0.08}] [expr {$x2 + 0.3}] [expr {$ys + 0.08}]
    }
}
gate_strips $s1_spine $s2_left $yp $w2p
gate_strips $s1_spine [expr {$xr - $len2n}] $yn $w2n
gate_pads $s1_spine [list [expr {$yp + $w2p / 2.0 + 0.22}] [expr {$yp - $w2p / 2.0 - 0.22}] \
        [expr {$yn + $w2n / 2.0 + 0.22}] [expr {$yn - $w2n / 2.0 - 0.22}]]
rect m2 $s1_spine [expr {$yn - $w2n / 2.0 - 0.42}] [expr {$s1_spine + 0.5}] [expr {$yp + $w2p / 2.0 + 0.42}]

gate_strips $in_spine $s1_left $yp $w1p
gate_strips $in_spine $s1_left $yn $w1n
gate_pads $in_spine [list [expr {$yp + $w1p / 2.0 + 0.22}] [expr {$yp - $w1p / 2.0 - 0.22}] \
        [expr {$yn + $w1n / 2.0 + 0.22}] [expr {$yn - $w1n / 2.0 - 0.22}]]
rect m2 $in_spine [expr {$yn - $w1n / 2.0 - 0.42}] [expr {$in_spine + 0.5}] [expr {$yp + $w1p / 2.0 + 0.42}]

# hold-off gate from its top strip to vdd_quiet
set yhg [expr {$yp + $whd / 2.0 + 0.22}]
rect m1 [expr {$quiet_right - 0.55}] [expr {$yhg - 0.08}] [expr {$hold_left + 0.3}] [expr {$yhg + 0.08}]
gate_pads [expr {$quiet_right - 0.5}] [list $yhg]
rect m2 [expr {$quiet_right - 0.5}] [expr {$yhg - 0.15}] $quiet_right [expr {$ybus + 0.1}]

# vss: TopMetal1 band over the lv row, out to the ties, the drivers and the ring
set band [expr {$vss_band / 2.0}]
rect m6 [expr {$xr - 2.2}] [expr {-$band}] [expr {$xring + 0.1}] $band
rect m6 [expr {$xr - 2.2}] [expr {$yvss - 1.45}] [expr {$tie_left + 0.6}] $band

# ports and probed nets
proc pin {name layer x y {port 1}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
    if {$port} {
        select area label
        port make
        select clear
    }
}
pin in m2 [expr {$in_spine + 0.25}] 0
pin drain m7 $xc [expr {$yt - 1.0}]
pin bias_cascode m3 [expr {$bias_left + 0.3}] 0
pin vdd_driver m2 [expr {$xr - 1.0}] [expr {$ybus + 0.02}]
pin vdd_quiet m2 [expr {$s1_left + 0.5}] [expr {$ybus + 0.02}]
pin vss m6 [expr {$xring - 1.0}] 0
pin mid m3 0 [expr {($a - 0.78 + $ya - $b + 0.78) / 2.0}] 0
pin gate m2 [expr {$s2_left + 1.0}] 0 0
pin s1 m2 [expr {$s1_spine - 0.5}] 0 0

select top cell
puts "pa_core bbox [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
