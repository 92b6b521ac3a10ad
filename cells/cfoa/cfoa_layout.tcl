set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file join $root build gds]

# diamond sizes, total width and fingers, twins on the w side equal
set w_m1 24
set nf_m1 4
set w_m3 6
set nf_m3 2
set w_m2 24
set nf_m2 8
set w_m4 96
set nf_m4 16
set l_pfollow 0.4
set l_nfollow 0.45

# z mirrors, per device
set w_zp 40
set nf_zp 8
set w_zn 16
set nf_zn 4
set l_mirror 0.5

# bias mirrors, finger widths
set fw_nbias 4
set fw_pbias 6
set l_bias 1

# cascode bias diodes
set w_nc1 1
set l_nc1 2
set w_pc2 1.5
set l_pc2 1

# power-down switches
set w_pdn 1
set l_pdn 0.6
set w_pdp 2
set l_pdp 0.5
set w_sw1 4
set w_sw3 8

# compensation
set w_cc 13
set l_cc 13

# floorplan
set unit_space 0.6
set group_gap 1.9
set iso_margin 1.6
set ring_x 0.51
set ring_y 0.77
set track_pitch 0.5
set rail_height 0.6
set channel_margin 0.5

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1] [snap $y1] [snap $x2] [snap $y2]
    paint $layer
}

proc via {level x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    box values [snap [expr {$x - $half}]] [snap [expr {$y - $half}]] \
        [snap [expr {$x + $half}]] [snap [expr {$y + $half}]]
    units internal
    sg13g2::via${level}_draw
    units microns
}

# device table: rows of groups, each group one ring around units of fingers
set rows {}
set row {}
set group {}

proc group {type bulk {flag ""}} {
    global group
    set group [dict create type $type bulk $bulk iso [expr {$flag eq "iso"}] \
        axis [expr {$flag eq "axis"}] units {}]
}

proc unit {fw l contacts gates} {
    global group
    set nf [expr {[llength $contacts] - 1}]
    if {[llength $gates] == 1} {set gates [lrepeat $nf $gates]}
    dict lappend group units [dict create fw $fw l $l nf $nf contacts $contacts gates $gates]
}

proc device {w l nf drain gate source {side ""}} {
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$k % 2 ? $source : $drain}]
    }
    if {$side eq "mirrored"} {set contacts [lreverse $contacts]}
    unit [expr {$w / double($nf)}] $l $contacts $gate
}

proc dummy {fw l rail} {
    unit $fw $l [list $rail $rail] $rail
}

proc end_group {} {
    global row group
    lappend row $group
}

proc capacitor {w l top bottom} {
    global row
    set plate [expr {max($w, $l) / 2.0 + 0.6}]
    lappend row [dict create type cap w $w l $l top $top bottom $bottom plate $plate axis 0 \
        outline [list [expr {-$plate - 4.5}] [expr {-$plate}] $plate $plate]]
}

proc tie {net} {
    global row
    lappend row [dict create type tie net $net axis 0 outline {-0.1 0 0.1 0}]
}

proc end_row {} {
    global rows row
    lappend rows $row
    set row {}
}

# mirror and cascode fingers in one diffusion, four for each letter of the pattern, dummies at the ends
proc stack {fw l rail pattern legs} {
    set contacts [list $rail $rail]
    set gates [list $rail]
    foreach letter [split $pattern ""] {
        lassign [dict get $legs $letter] mid out mirror cascode
        lappend contacts $mid $out $mid $rail
        lappend gates $mirror $cascode $cascode $mirror
    }
    lappend contacts $rail
    lappend gates $rail
    unit $fw $l $contacts $gates
}

# row 0: power-down switches, y side left and w side right, compensation capacitor at the end
group n VSS
device $w_sw1 $l_pdn 1 m1d pdb VSS
device $w_pdn $l_pdn 1 a PD X
device $w_pdn $l_pdn 1 pdb PD VSS
device $w_pdn $l_pdn 1 IBN PD VSS
device $w_pdn $l_pdn 1 vcn PD VSS
device $w_pdn $l_pdn 1 d4 PD VSS
device $w_pdn $l_pdn 1 Z PD REF
device $w_pdn $l_pdn 1 aw PD W
device $w_sw1 $l_pdn 1 m1wd pdb VSS
end_group
group p VDD
device $w_sw3 $l_pdp 1 m3d PD VDD
device $w_pdp $l_pdp 1 B pdb X
device $w_pdp $l_pdp 1 pdb PD VDD
device $w_pdp $l_pdp 1 IBP pdb VDD
device $w_pdp $l_pdp 1 vcp pdb VDD
device $w_pdp $l_pdp 1 d2 pdb VDD
device $w_pdp $l_pdp 1 Z pdb REF
device $w_pdp $l_pdp 1 BW pdb W
device $w_sw3 $l_pdp 1 m3wd PD VDD
end_group
capacitor $w_cc $l_cc Z REF
end_row

# row 1: nmos bias mirror and cascode diode, nmos z mirror on the axis
group n VSS
device $w_nc1 $l_nc1 1 vcn vcn VSS
dummy $fw_nbias $l_bias VSS
foreach drain {B BW IBN} {
    unit $fw_nbias $l_bias [list $drain VSS] IBN
}
foreach drain {vcp BW B} {
    unit $fw_nbias $l_bias [list VSS $drain] IBN
}
dummy $fw_nbias $l_bias VSS
end_group
group n VSS axis
stack [expr {$w_zn / double($nf_zn)}] $l_mirror VSS [string repeat ACCA [expr {$nf_zn / 4}]] \
    {A {na1 d4 d4 vcn} C {na2 Z d4 vcn}}
end_group
end_row

# row 2: the y and w diamonds, mirror images about the axis
group p a
device $w_m1 $l_pfollow $nf_m1 m1d Y a
end_group
group p X
device $w_m4 $l_pfollow $nf_m4 d4 B X
end_group
tie VSS
group n B iso
device $w_m3 $l_nfollow $nf_m3 m3d Y B
end_group
group n X iso
device $w_m2 $l_nfollow $nf_m2 d2 a X
end_group
tie VSS
group n W iso
device $w_m2 $l_nfollow $nf_m2 VDD aw W mirrored
end_group
group n BW iso
device $w_m3 $l_nfollow $nf_m3 m3wd Z BW mirrored
end_group
tie VSS
group p W
device $w_m4 $l_pfollow $nf_m4 VSS BW W mirrored
end_group
group p aw
device $w_m1 $l_pfollow $nf_m1 m1wd Z aw mirrored
end_group
end_row

# row 3: pmos bias mirror and cascode diode, pmos z mirror on the axis
group p VDD
device $w_pc2 $l_pc2 1 vcp vcp VDD
set contacts {VDD VDD}
set gates {VDD}
foreach drain {a aw IBP vcn aw a} {
    lappend contacts $drain VDD
    lappend gates IBP IBP
}
lappend contacts VDD
lappend gates VDD
unit $fw_pbias $l_bias $contacts $gates
end_group
group p VDD axis
stack [expr {$w_zp / double($nf_zp)}] $l_mirror VDD [string repeat ACCA [expr {$nf_zp / 4}]] \
    {A {pa1 d2 d2 vcp} C {pa2 Z d2 vcp}}
end_group
end_row

set ports {Y X Z W REF PD IBP IBN B BW VDD VSS}

# generate the units and lay out each group in its own coordinates
set placed {}
foreach row $rows {
    set groups {}
    foreach group $row {
        if {[dict get $group type] in {cap tie}} {
            lappend groups $group
            continue
        }
        set x 0.0
        set height 0.0
        set units {}
        foreach unit [dict get $group units] {
            dict with unit {
                # the generator's contacts sit 0.19 um from each gate
                set pitch [expr {$l + 0.38}]
                set cell [magic::gencell_makecell sg13g2::sg13_hv_[dict get $group type]mos \
                    w $fw l $l nf $nf guard 0 viagate 0 doports 0]
                set height [expr {max($height, $fw)}]
                set center [expr {$x + $nf * $pitch / 2.0}]
                set x [expr {$x + $nf * $pitch + $unit_space}]
            }
            dict set unit cell $cell
            dict set unit pitch $pitch
            dict set unit center $center
            lappend units $unit
        }
        set half [expr {$height / 2.0 + $ring_y}]
        set ring [list [expr {-$ring_x}] [expr {-$half}] [expr {$x - $unit_space + $ring_x}] $half]
        switch [dict get $group type]/[dict get $group iso] {
            p/0 {set grow 0.79}
            n/0 {set grow 0.67}
            default {set grow [expr {$iso_margin + 0.805}]}
        }
        lassign $ring x1 y1 x2 y2
        dict set group outline [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
            [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
        dict set group ring $ring
        dict set group units $units
        lappend groups $group
    }
    lappend placed $groups
}
set rows $placed
set nrows [llength $rows]

# nets of each channel, the lower half rising from the row below and the upper half falling from the row above
for {set c 0} {$c <= $nrows} {incr c} {
    set lower {}
    set upper {}
    if {$c > 0} {
        foreach group [lindex $rows [expr {$c - 1}]] {
            switch [dict get $group type] {
                cap continue
                tie {lappend lower [dict get $group net]; continue}
            }
            lappend lower [dict get $group bulk]
            if {[dict get $group iso]} {lappend lower VDD}
            foreach unit [dict get $group units] {lappend lower {*}[dict get $unit contacts]}
        }
    }
    if {$c < $nrows} {
        foreach group [lindex $rows $c] {
            if {[dict get $group type] in {cap tie}} continue
            foreach unit [dict get $group units] {lappend upper {*}[dict get $unit gates]}
        }
    }
    set channel($c) [list [lsort -unique $lower] [lsort -unique $upper]]
}

# tracks and row heights, bottom up
set y 0.0
for {set c 0} {$c <= $nrows} {incr c} {
    set y [expr {$y + $channel_margin}]
    foreach side {0 1} {
        foreach net [lindex $channel($c) $side] {
            set height [expr {$net in {VDD VSS} ? $rail_height : 0.2}]
            set track_y($c,$side,$net) [snap [expr {$y + $height / 2.0}]]
            set track_h($c,$side,$net) $height
            set track_x($c,$side,$net) {}
            set y [expr {$y + $height + $track_pitch - 0.2}]
        }
    }
    set y [expr {$y + $channel_margin}]
    if {$c < $nrows} {
        set low 0.0
        set high 0.0
        foreach group [lindex $rows $c] {
            lassign [dict get $group outline] x1 y1 x2 y2
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        set row_y($c) [snap [expr {$y - $low}]]
        set row_span($c) [list $low $high]
        set y [expr {$row_y($c) + $high}]
    }
}

proc stub {c side net x y0} {
    global track_y track_x
    set ty $track_y($c,$side,$net)
    if {$side == 0} {
        rect metal2 [expr {$x - 0.1}] $y0 [expr {$x + 0.1}] [expr {$ty + 0.145}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.145}] [expr {$x + 0.1}] $y0
    }
    via 2 $x $ty
    lappend track_x($c,$side,$net) $x
}

# place and wire every group
load cfoa
set nbulay {}
set wells {}
for {set r 0} {$r < $nrows} {incr r} {

    # pack the row, centred on its axis group or else on its middle
    set cursor 0.0
    set shift ""
    foreach group [lindex $rows $r] {
        lassign [dict get $group outline] x1 y1 x2 y2
        if {[dict get $group axis]} {set shift [expr {$cursor + ($x2 - $x1) / 2.0}]}
        set cursor [expr {$cursor + $x2 - $x1 + $group_gap}]
    }
    if {$shift eq ""} {set shift [expr {($cursor - $group_gap) / 2.0}]}
    set cursor [expr {-$shift}]
    set oy $row_y($r)
    foreach group [lindex $rows $r] {
        lassign [dict get $group outline] x1 y1 x2 y2
        set gx [snap [expr {$cursor - $x1}]]
        set cursor [expr {$gx + $x2 + $group_gap}]

        # substrate tie between wells, for the isolated devices' N+ (LU.b)
        if {[dict get $group type] eq "tie"} {
            lassign $row_span($r) low high
            box values [snap [expr {$gx - 0.1}]] [snap [expr {$oy + $low + 1.0}]] \
                [snap [expr {$gx + 0.1}]] [snap [expr {$oy + $high - 1.0}]]
            sg13g2::hvsubconn_draw
            via 1 $gx [expr {$oy + $high - 1.1}]
            stub [expr {$r + 1}] 0 [dict get $group net] $gx [expr {$oy + $high - 1.1}]
            continue
        }

        if {[dict get $group type] eq "cap"} {
            dict with group {
                box values 0 0 0 0
                getcell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l doports 0] child 0 0 parent $gx $oy
                set capacitor [list $gx $oy $plate $top $bottom]
            }
            continue
        }

        foreach unit [dict get $group units] {
            dict with unit {
                set ux [snap [expr {$gx + $center}]]
                box values 0 0 0 0
                getcell $cell child 0 0 parent $ux $oy

                for {set k 0} {$k <= $nf} {incr k} {
                    stub [expr {$r + 1}] 0 [lindex $contacts $k] [expr {$ux + ($k - $nf / 2.0) * $pitch}] $oy
                }

                # the upper gate contacts alone are under M1.d, so their metal1 grows upward
                set half [expr {$l / 2.0 - 0.02}]
                for {set g 0} {$g < $nf} {incr g} {
                    set x [expr {$ux + ($g + 0.5 - $nf / 2.0) * $pitch}]
                    set yt [expr {$oy + $fw / 2.0 + 0.22}]
                    rect metal1 [expr {$x - $half}] [expr {$yt - 0.08}] [expr {$x + $half}] [expr {$yt + 0.23}]
                }

                # lower gate contacts, 0.22 um below the diffusion, strapped on metal1 for each run of one net
                set yc [expr {$oy - $fw / 2.0 - 0.22}]
                set first 0
                for {set g 0} {$g < $nf} {incr g} {
                    set net [lindex $gates $g]
                    if {$g < $nf - 1 && [lindex $gates [expr {$g + 1}]] eq $net} continue
                    set xa [expr {$ux + ($first + 0.5 - $nf / 2.0) * $pitch}]
                    set xb [expr {$ux + ($g + 0.5 - $nf / 2.0) * $pitch}]
                    set xm [expr {$ux + (($first + $g) / 2 + 0.5 - $nf / 2.0) * $pitch}]
                    rect metal1 [expr {$xa - $half}] [expr {$yc - 0.25}] [expr {$xb + $half}] [expr {$yc + 0.08}]
                    via 1 $xm [expr {$yc - 0.14}]
                    stub $r 1 $net $xm [expr {$yc - 0.14}]
                    set first [expr {$g + 1}]
                }
            }
        }

        # guard ring on the bulk net
        lassign [dict get $group ring] rx1 ry1 rx2 ry2
        set rx1 [snap [expr {$gx + $rx1}]]
        set rx2 [snap [expr {$gx + $rx2}]]
        set ry1 [snap [expr {$oy + $ry1}]]
        set ry2 [snap [expr {$oy + $ry2}]]
        box values $rx1 $ry1 $rx2 $ry2
        if {[dict get $group type] eq "p"} {
            sg13g2::hvnwell_draw
            set tap hvnsd
            rect nwell [expr {$rx1 - 0.79}] [expr {$ry1 - 0.79}] [expr {$rx2 + 0.79}] [expr {$ry2 + 0.79}]
            if {[dict get $group bulk] ne "VDD"} {
                lappend wells [list [dict get $group bulk] {*}[box values]]
            }
        } else {
            sg13g2::hvsubconn_guard_draw
            set tap hvpsd
        }

        # a 0.30 um ring tap alone gives ThickGateOx 0.84 um against TGO.f's 0.86, so it grows 0.02 um outward
        foreach {xa ya xb yb} [list \
            [expr {$rx1 - 0.17}] [expr {$ry1 - 0.17}] [expr {$rx1 - 0.09}] [expr {$ry2 + 0.17}] \
            [expr {$rx2 + 0.09}] [expr {$ry1 - 0.17}] [expr {$rx2 + 0.17}] [expr {$ry2 + 0.17}] \
            [expr {$rx1 - 0.17}] [expr {$ry1 - 0.17}] [expr {$rx2 + 0.17}] [expr {$ry1 - 0.09}] \
            [expr {$rx1 - 0.17}] [expr {$ry2 + 0.09}] [expr {$rx2 + 0.17}] [expr {$ry2 + 0.17}]] {
            rect $tap $xa $ya $xb $yb
        }
        via 1 $rx1 $ry2
        stub [expr {$r + 1}] 0 [dict get $group bulk] $rx1 $ry2

        # isolated p-well: nBuLay box with its n-ring on VDD
        if {[dict get $group iso]} {
            set bx1 [snap [expr {$rx1 - $iso_margin}]]
            set by1 [snap [expr {$ry1 - $iso_margin}]]
            set bx2 [snap [expr {$rx2 + $iso_margin}]]
            set by2 [snap [expr {$ry2 + $iso_margin}]]
            box values $bx1 $by1 $bx2 $by2
            sg13g2::hvdeep_nwell_draw

            # the ring's 0.31 um tap gives ThickGateOx 0.85 um against TGO.f's 0.86, so the tap
            # grows 0.02 um inward and the NWell with it to keep NW.e1
            foreach {xa ya xb yb} [list \
                [expr {$bx1 + 0.06}] $by1 [expr {$bx1 + 0.145}] $by2 \
                [expr {$bx2 - 0.145}] $by1 [expr {$bx2 - 0.06}] $by2 \
                $bx1 [expr {$by1 + 0.06}] $bx2 [expr {$by1 + 0.145}] \
                $bx1 [expr {$by2 - 0.145}] $bx2 [expr {$by2 - 0.06}]] {
                rect hvnsd $xa $ya $xb $yb
            }
            foreach {xa ya xb yb} [list \
                $bx1 $by1 [expr {$bx1 + 0.765}] $by2 \
                [expr {$bx2 - 0.765}] $by1 $bx2 $by2 \
                $bx1 $by1 $bx2 [expr {$by1 + 0.765}] \
                $bx1 [expr {$by2 - 0.765}] $bx2 $by2] {
                rect nwell $xa $ya $xb $yb
            }
            via 1 [expr {$bx1 - 0.03}] [expr {$by2 + 0.03}]
            stub [expr {$r + 1}] 0 VDD [expr {$bx1 - 0.03}] [expr {$by2 + 0.03}]
            lappend nbulay [list [dict get $group bulk] [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
        }
    }
}
# capacitor: bottom plate on a metal5 tab, top plate down from TopMetal1 through an island of metal5
set spines {}
lassign $capacitor cx cy plate top bottom
set bottom_x [expr {$cx - $plate - 1.5}]
set bottom_y [expr {$cy - 4.0}]
rect metal5 [expr {$bottom_x - 0.5}] [expr {$bottom_y - 0.5}] [expr {$cx - $plate + 0.1}] [expr {$bottom_y + 0.5}]
set top_x [expr {$cx - $plate - 3.5}]
set top_y [expr {$cy + 4.0}]
rect metal5 [expr {$top_x - 0.5}] [expr {$top_y - 1.0}] [expr {$top_x + 1.5}] [expr {$top_y + 1.0}]
rect metal6 [expr {$top_x - 0.5}] [expr {$top_y - 1.0}] [expr {$cx - $plate + 2.0}] [expr {$top_y + 1.0}]
via 5 [expr {$top_x + 0.9}] $top_y 0.62
foreach {net x y} [list $bottom $bottom_x $bottom_y $top $top_x [expr {$top_y - 0.5}]] {
    via 4 $x $y
    rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    set best ""
    foreach key [array names track_y *,$net] {
        if {$best eq "" || abs($track_y($key) - $y) < abs($track_y($best) - $y)} {set best $key}
    }
    set ylo [expr {min($y, $track_y($best))}]
    set yhi [expr {max($y, $track_y($best))}]
    via 3 $x $track_y($best)
    rect metal4 [expr {$x - 0.1}] [expr {$ylo - 0.145}] [expr {$x + 0.1}] [expr {$yhi + 0.145}]
    lappend track_x($best) $x
    lappend spines [list $x $ylo $yhi 0.6]
}

# spines on metal4 join the tracks of one net
foreach key [lsort [array names track_y]] {
    lappend tracks_of([lindex [split $key ,] 2]) $key
}
foreach net [lsort [array names tracks_of]] {
    if {[llength $tracks_of($net)] < 2} continue
    set xs {}
    set ys {}
    foreach key $tracks_of($net) {
        lappend xs {*}$track_x($key)
        lappend ys $track_y($key)
    }
    set xs [lsort -real $xs]
    set x [snap [lindex $xs [expr {[llength $xs] / 2}]]]
    set ylo [tcl::mathfunc::min {*}$ys]
    set yhi [tcl::mathfunc::max {*}$ys]
    set width [expr {$net in {VDD VSS} ? 0.5 : 0.2}]
    for {set step 1} {1} {incr step} {
        set clash 0
        foreach spine $spines {
            lassign $spine sx sylo syhi swidth
            if {abs($sx - $x) < ($width + $swidth) / 2.0 + 0.3 && $sylo < $yhi + 0.5 && $syhi > $ylo - 0.5} {
                set clash 1
            }
        }
        if {!$clash} break
        set x [snap [expr {$x + ($step % 2 ? 1 : -1) * $step * 0.55}]]
    }
    lappend spines [list $x $ylo $yhi $width]
    set half [expr {$width / 2.0}]
    rect metal4 [expr {$x - $half}] [expr {$ylo - $half - 0.045}] [expr {$x + $half}] [expr {$yhi + $half + 0.045}]
    foreach key $tracks_of($net) {
        via 3 $x $track_y($key) $width
        lappend track_x($key) $x
    }
}

# tracks on metal3
foreach key [array names track_y] {
    set xs [lsort -real $track_x($key)]
    set half [expr {$track_h($key) / 2.0}]
    rect metal3 [expr {[lindex $xs 0] - 0.4}] [expr {$track_y($key) - $half}] \
        [expr {[lindex $xs end] + 0.4}] [expr {$track_y($key) + $half}]
}

# ports, labelled at the left end of their first track
set index 1
foreach net $ports {
    set key [lindex [lsort $tracks_of($net)] 0]
    set x [lindex [lsort -real $track_x($key)] 0]
    box values [snap [expr {$x - 0.3}]] [snap [expr {$track_y($key) - 0.1}]] \
        [snap [expr {$x - 0.1}]] [snap [expr {$track_y($key) + 0.1}]]
    label $net c metal3
    port make $index
    incr index
}

# source-tied n-wells, measured on the NWell drawn within half a group gap of each
# the area and perimeter hold only while the well is its one painted rectangle, so any other shape stops the script
set measured {}
foreach well $wells {
    lassign $well net x1 y1 x2 y2
    set margin [expr {$group_gap / 2.0}]
    box values [snap [expr {$x1 - $margin}]] [snap [expr {$y1 - $margin}]] \
        [snap [expr {$x2 + $margin}]] [snap [expr {$y2 + $margin}]]
    select clear
    select area nwell
    set found [select bbox]
    if {$found ne [list $x1 $y1 $x2 $y2]} {
        error "nwell of $net is $found, not the rectangle $x1 $y1 $x2 $y2"
    }
    lappend measured [list $net [expr {($x2 - $x1) * ($y2 - $y1)}] [expr {2 * ($x2 - $x1 + $y2 - $y1)}]]
}
select clear

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "cell %.2f x %.2f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
foreach box $nbulay {
    puts [format "nbulay %s %g %g" {*}$box]
}
foreach well $measured {
    puts [format "nwell %s %.10g %.10g" {*}$well]
}
file mkdir $out
gds write [file join $out cfoa.gds]
quit -noprompt
