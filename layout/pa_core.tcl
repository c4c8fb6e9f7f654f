# sizes as in cells/pa_core.sp: total width (um), length (um), fingers
array set size {
    s1pp {30  0.13 8}
    s1pn {30  0.13 10}
    s1np {18  0.13 5}
    s1nn {22  0.13 7}
    s2p  {300 0.13 60}
    s2n  {150 0.13 30}
    lv   {600 0.13 120}
    hv   {800 0.45 160}
}
# shunt capacitor: side of the square cap_cmim (um)
set cap_side 20
# drain bus width per hv row, and the vss band over the lv row (um), both TopMetal1
# at 15 mA/um for the 60 and 120 mA switch peaks
set drain_bus 4.0
set vss_band 8.4
# contact length of the switch strips, percent of the finger width
set strip_contacts 60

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

# The hv rows have no gate contact on their outer side, which makes each box 0.19 um
# shorter there, so they are placed 0.095 um off their row centres.
lassign [device xlv sg13_lv_nmos $wl $ll $nl 0 0 diffcov $strip_contacts viasrc 0 viadrn 40] lvx lvp
lassign [device xhva sg13_hv_nmos $wh $lh $nh 0 [expr {$ya - 0.095}] diffcov $strip_contacts topc 0 viasrc -35 viadrn +35] hvx hvp
lassign [device xhvb sg13_hv_nmos $wh $lh $nh 0 [expr {0.095 - $ya}] diffcov $strip_contacts botc 0 viasrc +35 viadrn -35] hvx hvp

set lv_end [expr {$nl * $lvp / 2.0 + 0.15}]
set hv_end [expr {$nh * $hvp / 2.0 + 0.15}]
set left [expr {-max($lv_end, $hv_end)}]
set right [expr {max($lv_end, $hv_end)}]

# lv sources: Via2 to a Metal3 plate as tall as their Via1, stacked to the vss band
set plate [expr {0.2 * ($wl - 0.15) + 0.03}]
for {set k 0} {$k <= $nl} {incr k 2} {
    set x [strip $lvx $lvp $k]
    rect via2 [expr {$x - 0.1}] [expr {-$plate + 0.05}] [expr {$x + 0.1}] [expr {$plate - 0.05}]
}
rect m3 [expr {-$lv_end - 0.05}] [expr {-$plate}] [expr {$lv_end + 0.05}] $plate
via via3 m3 m4 [expr {-$lv_end}] [expr {-$plate + 0.05}] $lv_end [expr {$plate - 0.05}]
via via4 m4 m5 [expr {-$lv_end}] [expr {-$plate + 0.05}] $lv_end [expr {$plate - 0.05}]
rect via5 [expr {-$lv_end + 0.05}] [expr {-$plate + 0.1}] [expr {$lv_end - 0.05}] [expr {$plate - 0.1}]

# common node: lv drains and hv sources meet on a short Metal3 band each side
proc span_y {cut x y1 y2} {
    rect $cut [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}
set contact_end [expr {$strip_contacts / 100.0 * ($a - 0.07)}]
foreach side {1 -1} {
    for {set k 1} {$k <= $nl} {incr k 2} {
        set x [strip $lvx $lvp $k]
        span_y m2 $x [expr {$side * ($contact_end - 0.7)}] [expr {$side * ($a - 0.03)}]
        span_y via1 $x [expr {$side * ($contact_end - 0.65)}] [expr {$side * ($contact_end - 0.05)}]
        span_y via2 $x [expr {$side * ($a - 0.73)}] [expr {$side * ($a - 0.08)}]
    }
    set yc [expr {$side * $ya}]
    for {set k 0} {$k <= $nh} {incr k 2} {
        set x [strip $hvx $hvp $k]
        span_y m2 $x [expr {$yc - $side * ($b - 0.03)}] [expr {$yc - $side * ($b - 1.0)}]
        span_y via2 $x [expr {$yc - $side * ($b - 0.08)}] [expr {$yc - $side * ($b - 0.73)}]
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

# drain buses: TopMetal1 above and below, one via stack on each hv drain strip
# Each stack has four cuts a level and two TopVia1, for the 1.5 mA peak of one strip.
set yd [expr {$ya + $b + 0.26}]
set bus_left [expr {$left - 0.1}]
set bus_right [expr {$right + 0.6}]
foreach side {1 -1} {
    set ys [expr {$side * ($yd + 1.2)}]
    risers $hvx $hvp $nh 1 [expr {min($side * ($ya + $b - 1.0), $ys)}] [expr {max($side * ($ya + $b - 1.0), $ys)}]
    for {set k 1} {$k <= $nh} {incr k 2} {
        set x [strip $hvx $hvp $k]
        foreach cut {via2 via3 via4} upper {m3 m4 m5} lower {m2 m3 m4} {
            via $cut $lower $upper [expr {$x - 0.1}] [expr {$ys - 0.9}] [expr {$x + 0.1}] [expr {$ys + 0.9}]
        }
        rect m5 [expr {$x - 0.41}] [expr {$ys - 0.83}] [expr {$x + 0.41}] [expr {$ys + 0.83}]
        rect via5 [expr {$x - 0.31}] [expr {$ys - 0.73}] [expr {$x + 0.31}] [expr {$ys + 0.73}]
    }
    set y1 [expr {$side * $yd}]
    set y2 [expr {$side * ($yd + $drain_bus)}]
    rect m6 $bus_left [expr {min($y1, $y2)}] $bus_right [expr {max($y1, $y2)}]
}

# cascode gate: the hv gate strips next to the lv row, to a Metal3 spine at each end
set bias_left [expr {$left - 3.1}]
set bias_right [expr {$right + 2.5}]
foreach side {1 -1} {
    set ys [expr {$side * ($ya - $b - 0.22)}]
    rect m1 [expr {$bias_left - 0.05}] [expr {$ys - 0.08}] [expr {$bias_right + 0.65}] [expr {$ys + 0.08}]
    foreach xs [list $bias_left $bias_right] {
        rect m1 [expr {$xs - 0.05}] [expr {$ys - 0.15}] [expr {$xs + 0.65}] [expr {$ys + 0.15}]
        rect m2 $xs [expr {$ys - 0.15}] [expr {$xs + 0.6}] [expr {$ys + 0.15}]
        rect via1 [expr {$xs + 0.05}] [expr {$ys - 0.1}] [expr {$xs + 0.55}] [expr {$ys + 0.1}]
        rect via2 [expr {$xs + 0.05}] [expr {$ys - 0.1}] [expr {$xs + 0.55}] [expr {$ys + 0.1}]
    }
}
foreach xs [list $bias_left $bias_right] {
    rect m3 $xs [expr {-$ya + $b + 0.07}] [expr {$xs + 0.6}] [expr {$ya - $b - 0.07}]
}

# substrate ties: a row beyond each drain bus, joined by a column at the left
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

# shunt capacitor right of the switch, its bottom plate landed on the vss band
# Metal5 and TopMetal1 stay off the other three sides, where they only added drain capacitance.
set cap_half [expr {$cap_side / 2.0 + 0.6}]
set top [expr {$cap_side / 2.0 - 0.2}]
set xland [expr {$right + 2.5}]
set xc [snap [expr {$xland + $cap_half + 3.9}]]
set land_right [expr {$xc - $top - 1.64}]
box [snap [expr {$xc - $cap_half}]]um [expr {-$cap_half}]um [snap [expr {$xc - $cap_half}]]um [expr {-$cap_half}]um
magic::gencell sg13g2::cap_cmim xcx w $cap_side l $cap_side doports 0
select clear
rect m5 $xland -5.0 [expr {$xc - $cap_half + 1.0}] 5.0
rect m6 $xland -5.0 $land_right 5.0
rect via5 [expr {$xland + 0.35}] -4.65 [expr {$land_right - 0.35}] 4.65
rect m5 [expr {-$lv_end - 0.05}] [expr {-$plate}] $xland $plate

# drain join: each bus end rises to TopMetal2, which crosses to TopVia2 on the top plate
set join_right [expr {$xc - $top + 5.4}]
set yt [expr {max($yd + $drain_bus, $top)}]
foreach side {1 -1} {
    set y1 [expr {$side * $yd}]
    set y2 [expr {$side * ($yd + $drain_bus)}]
    rect m7 [expr {$bus_right - 13.0}] [expr {min($y1, $y2)}] $join_right [expr {max($y1, $y2)}]
    rect via6 [expr {$bus_right - 13.0}] [expr {min($y1, $y2)}] $bus_right [expr {max($y1, $y2)}]
}
rect m7 [expr {$xc - $top}] [expr {-$yt}] $join_right $yt
rect via6 [expr {$xc - $top + 0.4}] [expr {-$top + 0.4}] [expr {$join_right - 0.4}] [expr {$top - 0.4}]

# drivers left of the switch: pmos row above y = 0, nmos row below
proc span {name} { return [expr {[lindex [finger $name] 2] * 0.51 + 0.30}] }
proc finger_width {name} { return [lindex [finger $name] 0] }

set pmos_width [expr {max([finger_width s2p], [finger_width s1pp], [finger_width s1np])}]
set nmos_width [expr {max([finger_width s2n], [finger_width s1pn], [finger_width s1nn])}]
set yp [expr {$pmos_width / 2.0 + 0.75}]
set yn [expr {-($nmos_width / 2.0 + 0.75)}]
set ybus [expr {$yp + $pmos_width / 2.0 + 1.0}]
set yvss [expr {$yn - $nmos_width / 2.0 - 1.0}]

# one driver device centred on xc: drains to its collector on y = 0, sources through
# a tie strip to the supply bus; returns {first_strip pitch}
proc driver {name type xc x1 x2} {
    global yp yn ybus yvss
    lassign [finger $name] w l nf
    if {$type eq "pmos"} {
        lassign [device x$name sg13_lv_pmos $w $l $nf $xc $yp viadrn -35 viasrc +35] first pitch
        set ytie [expr {$yp + $w / 2.0 + 0.45}]
        risers $first $pitch $nf 1 -0.3 [expr {$yp - $w / 2.0 + 0.6}]
        tie nsd nsc $first $pitch $nf $x1 $x2 $ytie
        risers $first $pitch $nf 0 [expr {$yp + $w / 2.0 - 0.6}] [expr {$ybus + 0.1}]
        rect nwell [expr {$x1 - 0.31}] [expr {$yp - $w / 2.0 - 0.31}] [expr {$x2 + 0.31}] [expr {$ytie + 0.60}]
    } else {
        lassign [device x$name sg13_lv_nmos $w $l $nf $xc $yn viadrn +35 viasrc -35] first pitch
        risers $first $pitch $nf 1 [expr {$yn + $w / 2.0 - 0.6}] 0.3
        tie psd psc $first $pitch $nf $x1 $x2 [expr {$yn - $w / 2.0 - 0.81}]
        risers $first $pitch $nf 0 [expr {$yvss - 0.1}] [expr {$yn - $w / 2.0 + 0.6}]
    }
    return [list $first $pitch]
}

# gate rows of a device: Metal1 from x1 to x2 along both, and a pad with Via1 at the spine
proc gate_rows {name yc x1 x2} {
    set w [finger_width $name]
    foreach edge {1 -1} {
        set ys [expr {$yc + $edge * ($w / 2.0 + 0.22)}]
        rect m1 $x1 [expr {$ys - 0.08}] $x2 [expr {$ys + 0.08}]
    }
}
proc gate_pads {xs ys_list} {
    set ys_list [lsort -real $ys_list]
    set low [lindex $ys_list 0]
    set high $low
    foreach ys [concat [lrange $ys_list 1 end] 1e9] {
        if {$ys - $high < 0.45} {
            set high $ys
            continue
        }
        rect m1 [expr {$xs - 0.05}] [expr {$low - 0.15}] [expr {$xs + 0.55}] [expr {$high + 0.15}]
        rect via1 $xs [expr {$low - 0.1}] [expr {$xs + 0.5}] [expr {$high + 0.1}]
        set low $ys
        set high $ys
    }
}
proc gate_ends {name yc} {
    set w [finger_width $name]
    return [list [expr {$yc + $w / 2.0 + 0.22}] [expr {$yc - $w / 2.0 - 0.22}]]
}

# stage 2, right-aligned to the switch; its two gate spines side by side, s1p above y = 0.5
# and s1n below y = -0.5
set xr [expr {$left - 6.0}]
set s2p_left [expr {$xr - [span s2p]}]
set s2n_left [expr {$xr - [span s2n]}]
set s2_left [expr {min($s2p_left, $s2n_left)}]
lassign [driver s2p pmos [expr {$xr - [span s2p] / 2.0}] $s2p_left $xr] s2px s2pp
lassign [driver s2n nmos [expr {$xr - [span s2n] / 2.0}] $s2n_left $xr] s2nx s2np
set spine_p [expr {$s2_left - 2.0}]
set spine_n [expr {$spine_p + 0.8}]
rect m2 $s2_left -0.5 [expr {$gate_left + 0.5}] 0.5

gate_rows s2p $yp $spine_p [expr {$s2px + 0.3}]
gate_pads $spine_p [gate_ends s2p $yp]
rect m2 $spine_p -0.5 [expr {$spine_p + 0.5}] [expr {$yp + [finger_width s2p] / 2.0 + 0.42}]
gate_rows s2n $yn $spine_n [expr {$s2nx + 0.3}]
gate_pads $spine_n [gate_ends s2n $yn]
rect m2 $spine_n [expr {$yn - [finger_width s2n] / 2.0 - 0.42}] [expr {$spine_n + 0.5}] 0.5

# stage 1: the s1p pair beside stage 2 on the raw rail, the in spine, the s1n pair on the quiet rail
set p_right [expr {$spine_p - 1.5}]
set p_span [expr {max([span s1pp], [span s1pn])}]
set p_left [expr {$p_right - $p_span}]
lassign [driver s1pp pmos [expr {$p_right - $p_span / 2.0}] $p_left $p_right] s1ppx s1ppp
lassign [driver s1pn nmos [expr {$p_right - $p_span / 2.0}] $p_left $p_right] s1pnx s1pnp
set in_spine [expr {$p_left - 1.62}]
set n_right [expr {$p_left - 2.62}]
set n_span [expr {max([span s1np], [span s1nn])}]
set n_left [expr {$n_right - $n_span}]
lassign [driver s1np pmos [expr {$n_right - $n_span / 2.0}] $n_left $n_right] s1npx s1npp
lassign [driver s1nn nmos [expr {$n_right - $n_span / 2.0}] $n_left $n_right] s1nnx s1nnp

rect m2 [expr {$p_left - 0.1}] -0.5 [expr {$spine_p + 0.5}] 0.5
rect m2 [expr {$n_left - 0.1}] -0.5 [expr {$n_right + 0.1}] 0.5
via via2 m2 m3 [expr {$n_right - 0.45}] -0.2 [expr {$n_right - 0.05}] 0.2
via via2 m2 m3 [expr {$spine_n + 0.05}] -0.2 [expr {$spine_n + 0.45}] 0.2
rect m3 [expr {$n_right - 0.5}] -0.25 [expr {$spine_n + 0.5}] 0.25

set in_ends {}
foreach {name yc first} [list s1pp $yp $s1ppx s1pn $yn $s1pnx] {
    gate_rows $name $yc $in_spine [expr {$first + 0.3}]
    lappend in_ends {*}[gate_ends $name $yc]
}
foreach {name yc first pitch} [list s1np $yp $s1npx $s1npp s1nn $yn $s1nnx $s1nnp] {
    set nf [lindex [finger $name] 2]
    gate_rows $name $yc [expr {$first + $nf * $pitch - 0.3}] $in_spine
    lappend in_ends {*}[gate_ends $name $yc]
}
gate_pads $in_spine $in_ends
set in_top [expr {$yp + max([finger_width s1pp], [finger_width s1np]) / 2.0 + 0.42}]
set in_bottom [expr {$yn - max([finger_width s1pn], [finger_width s1nn]) / 2.0 - 0.42}]
rect m2 $in_spine $in_bottom [expr {$in_spine + 0.5}] $in_top

# one pmos well on the raw rail from the s1p pair to stage 2
set well_bottom [expr {$yp - min([finger_width s1pp], [finger_width s2p]) / 2.0 - 0.31}]
set well_top [expr {$yp + min([finger_width s1pp], [finger_width s2p]) / 2.0 + 1.05}]
rect nwell $p_right $well_bottom $s2p_left $well_top

# supply buses: vdd_quiet over the s1n pair, vdd_driver from the s1p pair to stage 2, vss under all
foreach {x1 x2 y1} [list \
        [expr {$n_left - 0.3}] [expr {$n_right + 0.3}] $ybus \
        [expr {$p_left - 0.3}] [expr {$xr + 0.3}] $ybus \
        [expr {$n_left - 0.3}] [expr {$xr + 0.3}] [expr {$yvss - 1.2}]] {
    rect m2 $x1 $y1 $x2 [expr {$y1 + 1.2}]
    via via2 m2 m3 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y1 + 1.15}]
}
stack [expr {$xr - 1.8}] [expr {$yvss - 1.1}] [expr {$xr}] [expr {$yvss - 0.1}]

# stage-2 rails carry the switch-gate charging peaks, so they rise to TopMetal1
foreach {x1 x2 y1} [list \
        [expr {$p_left - 0.25}] [expr {$xr + 0.25}] $ybus \
        [expr {$n_left - 0.25}] [expr {$xr + 0.25}] [expr {$yvss - 1.2}]] {
    via via3 m3 m4 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y1 + 1.15}]
    via via4 m4 m5 $x1 [expr {$y1 + 0.05}] $x2 [expr {$y1 + 1.15}]
    rect via5 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y1 + 1.1}]
    rect m6 [expr {$x1 - 0.35}] [expr {$y1 - 0.25}] [expr {$x2 + 0.35}] [expr {$y1 + 1.45}]
}

# vss: TopMetal1 band over the lv row, out to the ties and the drivers
set band [expr {$vss_band / 2.0}]
rect m6 [expr {$xr - 2.2}] [expr {-$band}] [expr {$xland + 0.1}] $band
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
pin drain m7 [expr {$xc - $top + 2.7}] [expr {$yt - 1.0}]
pin bias_cascode m3 [expr {$bias_left + 0.3}] 0
pin vdd_driver m2 [expr {$xr - 1.0}] [expr {$ybus + 0.02}]
pin vdd_quiet m2 [expr {$n_left + 0.5}] [expr {$ybus + 0.02}]
pin vss m6 [expr {$xland - 1.0}] 0
pin mid m3 0 [expr {($a - 0.78 + $ya - $b + 0.78) / 2.0}] 0
pin gate m2 [expr {$s2_left + 1.0}] 0 0
pin s1p m2 [expr {$p_right + 0.7}] 0 0
pin s1n m2 [expr {$n_left + 0.3}] 0 0

select top cell
puts "pa_core bbox [box values]"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
