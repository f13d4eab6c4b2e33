# run from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc ../../layout/rx_frontend.tcl
drc off
units microns
snap internal
load rx_frontend -silent

# geometry helpers
proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

array set viasize {via1 0.26 via2 0.32 via3 0.32 via4 1.18}

proc via {type x y} {
    global viasize
    set h [expr {$viasize($type) / 2.0}]
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 on a narrow metal1 line, with the line widened by the overlap that magic asks for along it
proc via1 {x y dir} {
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    via via1 $x $y
}

# horizontal wire, 0.32 wide in m2 so that it covers every via box on it
proc hwire {layer y x1 x2} {
    set h [expr {$layer eq "metal4" ? 0.2 : 0.16}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# m3 tracks left of the transistor column, one per net
# each input sits beside its own output and quiet bias tracks keep the two sides apart
set tracknets {out_a ina vbp ib vpcas vncas inb out_b tail fa fb pa pb vcmfb cms ctail cdump m18d vcm}
set column_x 0.0
set track_pitch 1.2
set i 0
foreach net $tracknets {
    set track($net) [expr {$column_x - 2.0 - $i * $track_pitch}]
    incr i
}
set rail(vss) 42.0
set rail(vdd) 45.0

# stub from a point to a track, ending in a via2
# tracks are drawn at the end over the span of their stubs
proc reach {net y} {
    global ymin ymax
    if {![info exists ymin($net)] || $y < $ymin($net)} {
        set ymin($net) $y
    }
    if {![info exists ymax($net)] || $y > $ymax($net)} {
        set ymax($net) $y
    }
}

proc to_track {net y x} {
    global track
    reach $net $y
    hwire metal2 $y $x [expr {$track($net) - 0.25}]
    via via2 $track($net) $y
}

# metal4 stub for the passives, which would cross the transistor stubs in metal2
proc to_track4 {net y x} {
    global track rail
    if {$net eq "vss" || $net eq "vdd"} {
        hwire metal4 $y $x [expr {$rail($net) + 0.5}]
        via via3 $rail($net) $y
    } else {
        reach $net $y
        hwire metal4 $y $x [expr {$track($net) + 0.2}]
        via via3 $track($net) $y
    }
}

# stack from a metal1 pad up to metal4
proc stack {x y} {
    via1 $x $y v
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via via2 $x $y
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.4}] [expr {$x + 0.3}] [expr {$y + 0.4}]
    via via3 $x $y
}

proc to_rail {net y x} {
    global rail
    hwire metal2 $y $x [expr {$rail($net) + 0.5}]
    via via2 $rail($net) $y
}

proc connect {net y x} {
    if {$net eq "vdd" || $net eq "vss"} {
        to_rail $net $y $x
    } else {
        to_track $net $y $x
    }
}

# transistor with its lower edge at y; drain bar on odd stripes, source bar on even ones
proc fet {name model wf l nf y d g s b} {
    global column_x
    box ${column_x}um ${y}um ${column_x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__$model $name w $wf l $l nf $nf \
        guard 1 viagb 100 viagt 100
    lassign [instance list abutment $name] x1 y1 x2 y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set pitch [expr {$l + 0.29}]
    set goff [expr {[string match *pfet* $model] ? 0.32 : 0.275}]

    # gate pads joined along both rows, contacted on the top one
    set yg [expr {$yc + $wf / 2.0 + $goff}]
    set xg0 [expr {$xc + (0.5 - $nf / 2.0) * $pitch}]
    set xg1 [expr {$xc + ($nf / 2.0 - 0.5) * $pitch}]
    foreach ypad [list $yg [expr {2 * $yc - $yg}]] {
        rect metal1 [expr {$xg0 - 0.35}] [expr {$ypad - 0.115}] [expr {$xg1 + 0.1}] [expr {$ypad + 0.115}]
    }
    set xv [expr {$xg0 - 0.15}]
    rect metal1 [expr {$xv - 0.16}] [expr {$yg - 0.13}] [expr {$xv + 0.16}] [expr {$yg + 0.16}]
    via via1 $xv $yg
    connect $g $yg [expr {$xv + 0.2}]

    if {$nf == 1} {
        set yd $yc
        set ys $yc
    } else {
        set yd [expr {$yc + $wf / 2.0 - 0.2}]
        set ys [expr {$yc - $wf / 2.0 + 0.2}]
    }
    set dx {}
    set sx {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$xc + ($k - $nf / 2.0) * $pitch}]
        # a single finger has its drain on the left so that both stubs leave sideways
        if {($k % 2 == 1) == ($nf > 1)} {
            lappend dx $x
            via1 $x $yd v
        } else {
            lappend sx $x
            via1 $x $ys v
        }
    }
    connect $d $yd [expr {[lindex $dx end] + 0.23}]
    if {$s eq "vdd" || $s eq "vss"} {
        connect $s $ys [expr {[lindex $sx 0] - 0.23}]
    } else {
        connect $s $ys [expr {[lindex $sx end] + 0.23}]
    }

    # body through the lower guard ring bar
    if {$b eq "vdd" || $b eq "vss"} {
        set xb [expr {$x2 - 0.6}]
        via1 $xb $y1 h
        connect $b $y1 [expr {$xb - 0.2}]
    } else {
        set xb [expr {$x1 + 0.6}]
        via1 $xb $y1 h
        connect $b $y1 [expr {$xb + 0.2}]
    }
    return [list $y1 $y2]
}

proc fet_height {model wf} {
    return [expr {$wf + ([string match *pfet* $model] ? 1.66 : 1.57)}]
}

# transistor column: input pair about y = 0, p-channel above, n-channel below
# neighbours in one well are 0.5 apart, which merges their wells but keeps the guard ring contacts apart
set well_gap 3.0
set gap 0.5

# input pair, common centroid M2 M3 | M3 M2
set h [fet_height pfet_01v8_lvt 10]
set step [expr {$h + $gap}]
fet M3a pfet_01v8_lvt 10 0.35 10 [expr {$gap / 2}] fb inb tail tail
fet M2a pfet_01v8_lvt 10 0.35 10 [expr {$gap / 2 + $step}] fa ina tail tail
fet M3b pfet_01v8_lvt 10 0.35 10 [expr {-$gap / 2 - $h}] fb inb tail tail
fet M2b pfet_01v8_lvt 10 0.35 10 [expr {-$gap / 2 - $h - $step}] fa ina tail tail
set top [expr {$gap / 2 + $step + $h + $well_gap}]
set bottom [expr {-$gap / 2 - $step - $h - $well_gap + $gap}]

# p-channel devices on vdd, stacked upwards with shared guard rings
foreach {name wf l nf d g s} {
    M1  3   1   29 tail  vbp   vdd
    M21 3   1   1  vbp   vbp   vdd
    M23 3   1   1  vncas vbp   vdd
    M25 0.6 2   1  vpcas vpcas vdd
    M14 3   1   4  ctail vbp   vdd
    M10 3   1   2  pa    vbp   vdd
    M11 3   1   2  pb    vbp   vdd
    M12 3   0.5 3  out_a vpcas pa
    M13 3   0.5 3  out_b vpcas pb
} {
    set top [expr {[lindex [fet $name pfet_01v8_lvt $wf $l $nf $top $d $g $s vdd] 1] + $gap}]
}
set column_top $top

# cmfb error pair in its own well on ctail
foreach {name wf l nf d g s} {
    M15 4 1 6 cdump cms ctail
    M16 4 1 6 vcmfb vcm ctail
} {
    set bottom [expr {$bottom - $gap - [fet_height pfet_01v8_lvt $wf]}]
    fet $name pfet_01v8_lvt $wf $l $nf $bottom $d $g $s ctail
}
set bottom [expr {$bottom - $well_gap + $gap}]

# n-channel devices, stacked downwards with shared guard rings
foreach {name wf l nf d g s} {
    M8  5   0.5 4  out_a vncas fa
    M9  5   0.5 4  out_b vncas fb
    M4  2   1   3  fa    ib    vss
    M5  2   1   3  fb    ib    vss
    M6  2   0.5 14 fa    vcmfb vss
    M7  2   0.5 14 fb    vcmfb vss
    M27 5   0.5 4  vcmfb vncas m18d
    M18 2   0.5 2  m18d  vcmfb vss
    M17 2   0.5 2  cdump cdump vss
    M19 2   1   1  ib    ib    vss
    M22 2   1   1  vbp   ib    vss
    M26 2   1   1  vpcas ib    vss
    M24 0.5 1.5 1  vncas vncas vss
} {
    set bottom [expr {$bottom - $gap - [fet_height nfet_01v8 $wf]}]
    fet $name nfet_01v8 $wf $l $nf $bottom $d $g $s vss
}
set column_bottom $bottom

# tracks and rails
foreach net {vss vdd} {
    rect metal3 [expr {$rail($net) - 1.0}] [expr {$column_bottom - 4.0}] [expr {$rail($net) + 1.0}] 112.0
}

# n equal straight segments in series, joined in metal1, with both terminals at the end near the axis
proc chain {name l n x y near a b} {
    if {$near eq "high"} {
        set y [expr {$y - $l - 4.16}]
    }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $n \
        guard 0 res_type xhrpoly
    lassign [instance list abutment $name] x1 y1 x2 y2
    set lo [list [expr {$y1 + 0.03}] [expr {$y1 + 2.135}]]
    set hi [list [expr {$y2 - 2.135}] [expr {$y2 - 0.03}]]
    if {$near eq "low"} {
        set ends $lo
        set far $hi
    } else {
        set ends $hi
        set far $lo
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [expr {$x1 + 0.175 + $k * 0.83 - 0.125}]
        set xb [expr {$xa + 1.08}]
        set pad [expr {$k % 2 == 0 ? $far : $ends}]
        rect metal1 $xa [lindex $pad 0] $xb [lindex $pad 1]
    }
    set ylow [expr {[lindex $ends 0] + 0.5}]
    set yhigh [expr {[lindex $ends 1] - 0.5}]
    set xa [expr {$x1 + 0.175}]
    set xb [expr {$x1 + 0.175 + ($n - 1) * 0.83}]
    set ya [expr {$near eq "low" ? $ylow : $yhigh}]
    set yb [expr {$near eq "low" ? $yhigh : $ylow}]
    stack $xa $ya
    stack $xb $yb
    to_track4 $a $ya [expr {$xa - 0.2}]
    to_track4 $b $yb [expr {$xb - 0.2}]
}

# mim capacitor with its top plate brought out above (or below) and the bottom plate from its side tab
proc mim {name w x y side top bottom} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w
    lassign [instance list abutment $name] x1 y1 x2 y2
    set xc [expr {$x1 + 0.2 + $w / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set ytop [expr {$side eq "up" ? $y2 + 1.0 : $y1 - 1.0}]
    rect metal4 [expr {$xc - 0.5}] $yc [expr {$xc + 0.5}] $ytop
    to_track4 $top $ytop [expr {$xc - 0.5}]
    to_track4 $bottom $yc [expr {$x1 + $w + 0.4 + 1.3}]
}

# feedback and cmfb passives, mirrored about y = 0
set passive_x [expr {$track(vcm) - 18.0}]
# segment lengths as in the schematic
set rfb 24.125
set rsense 24.06
chain R1 $rfb 8 $passive_x 1.0 low ina out_a
chain R2 $rfb 8 $passive_x -1.0 high inb out_b
mim C9 9.85 $passive_x 34.0 up ina out_a
mim C10 9.85 $passive_x [expr {-34.0 - 10.25}] down inb out_b
chain R3 $rsense 16 $passive_x 48.0 low cms out_a
chain R4 $rsense 16 $passive_x -48.0 high cms out_b
mim C11 4.3 $passive_x 80.0 up out_a cms
mim C12 4.3 $passive_x [expr {-80.0 - 4.7}] down out_b cms
mim C13 16.73 [expr {$passive_x - 8.0}] 88.0 up cms vss

# input capacitors: 6 x 4 units, the eight in the middle as A B B A / B A A B, dummies around
# row 1 reaches its bus in the gap above, row 2 the one below, so no bus crosses a unit of the other side
set unit 22.21
set pitch_x 27.0
set pitch_y 25.0
set array_x [expr {$passive_x - 8.0 - 6 * $pitch_x}]
set pattern {
    {d d d d d d}
    {d a b b a d}
    {d b a a b d}
    {d d d d d d}
}
# the dummy rows sit 2.5 further out, so the buses keep clear of the inner units
set row_y {40.0 12.5 -12.5 -40.0}

# gaps: ina above row 1, inb below row 2, straps between columns 1 and 2 (ina) and 3 and 4 (inb)
set gap_y(ina) 26.25
set gap_y(inb) -26.25
set rx(ina) rx_a
set rx(inb) rx_b
proc column_x {c} {
    global array_x pitch_x
    return [expr {$array_x + $c * $pitch_x}]
}
proc strap_x {c} {
    return [expr {[column_x $c] + 25.6}]
}
set strap(ina) [strap_x 1]
set strap(inb) [strap_x 3]
set link_y(ina) -4.0
set link_y(inb) 4.0
set rx_link_y(ina) -12.5
set rx_link_y(inb) 12.5

# connection points, collected per net while the units are placed
foreach net {ina inb} {
    set bus_x($net) {}
    set link_x($net) {}
    set rx_bus_x($net) {}
    set rx_link_x($net) {}
}

for {set r 0} {$r < 4} {incr r} {
    set yc [lindex $row_y $r]
    set up [expr {$yc > 0 ? 1 : -1}]
    set yvss [expr {$up * 46.0}]
    for {set c 0} {$c < 6} {incr c} {
        set kind [lindex $pattern $r $c]
        set x [column_x $c]
        set y [expr {$yc - $unit / 2.0 - 0.2}]
        set name [format "Cu%d%d" $r $c]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $unit l $unit
        set xc [expr {$x + 0.2 + $unit / 2.0}]
        set xtab [expr {$x + $unit + 0.4 + 0.62}]
        if {$kind eq "d"} {
            # bottom plate tied to the top one through the tab's own via3
            rect metal4 [expr {$xc + $unit / 2.0 - 2.0}] [expr {$yc - 1.0}] [expr {$xtab + 0.7}] [expr {$yc + 1.0}]
            if {$r == 0 || $r == 3} {
                via via4 $xc $yvss
            } else {
                # side dummies hang on the dummy row beside them, in metal4 under the buses
                set ynext [lindex $row_y [expr {$r - $up}]]
                rect metal4 [expr {$xc - 1.0}] [expr {$yc + $up * 10.0}] [expr {$xc + 1.0}] [expr {$ynext - $up * 10.0}]
            }
            continue
        }
        set net [expr {$kind eq "a" ? "ina" : "inb"}]
        set toward [expr {$gap_y($net) > 0 ? 1 : -1}]
        if {$toward == $up} {
            # next to its own bus: short stubs straight into the gap
            set ytop [expr {$yc + $up * 9.0}]
            set yrx [expr {$yc + $up * 10.0}]
            via via4 $xc $ytop
            rect metal5 [expr {$xc - 0.8}] [expr {$ytop - $up * 0.8}] [expr {$xc + 0.8}] [expr {$gap_y($net) + $up * 0.8}]
            via via2 $xtab $yrx
            rect metal2 [expr {$xtab - 0.16}] [expr {$yrx - $up * 0.3}] [expr {$xtab + 0.16}] $gap_y($net)
            lappend bus_x($net) $xc
            lappend rx_bus_x($net) $xtab
        } else {
            # far row: onto the links, which reach the strap over units of this side only
            via via4 $xc $link_y($net)
            via via2 $xtab $rx_link_y($net)
            lappend link_x($net) $xc
            lappend rx_link_x($net) $xtab
        }
    }
    if {$r == 0 || $r == 3} {
        rect metal5 [expr {$array_x - 12.0}] [expr {$yvss - 0.8}] [expr {$rail(vss) + 1.0}] [expr {$yvss + 0.8}]
        via via4 $rail(vss) $yvss
        rect metal4 [expr {$rail(vss) - 1.0}] [expr {$yvss - 0.8}] [expr {$rail(vss) + 1.0}] [expr {$yvss + 0.8}]
        via via3 $rail(vss) $yvss
    }
}

# vss shield in the axis gap, hung on the side dummies
# the plates of the two inner rows face each other across it, which gave 2 fF from ina to inb without it
set x0 [expr {[column_x 0] + 0.2 + $unit / 2.0}]
set x5 [expr {[column_x 5] + 0.2 + $unit / 2.0}]
rect metal4 $x0 -0.5 $x5 0.5
foreach xd [list $x0 $x5] {
    rect metal4 [expr {$xd - 1.0}] -3.0 [expr {$xd + 1.0}] 3.0
}

# top plate buses and straps in metal5, bottom plate lines in metal2 under them
set pin_x [expr {$array_x - 4.0}]
foreach net {ina inb} other {inb ina} {
    set yb $gap_y($net)
    set ylink $link_y($net)
    set yrx $rx_link_y($net)
    set dir [expr {$yb > 0 ? 1 : -1}]

    set xs [concat $bus_x($net) $strap($net)]
    rect metal5 [expr {min([tcl::mathfunc::min {*}$xs], $strap($net)) - 0.8}] [expr {$yb - 0.8}] \
        [expr {$track($net) + 0.8}] [expr {$yb + 0.8}]
    rect metal4 [expr {$track($net) - 0.8}] [expr {$yb - 0.8}] [expr {$track($net) + 0.8}] [expr {$yb + 0.8}]
    via via4 $track($net) $yb
    via via3 $track($net) $yb
    reach $net $yb

    rect metal5 [expr {$strap($net) - 0.8}] [expr {$yb + $dir * 0.8}] [expr {$strap($net) + 0.8}] [expr {$ylink - $dir * 0.8}]
    set xs [concat $link_x($net) $strap($net)]
    rect metal5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$ylink - 0.8}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$ylink + 0.8}]

    # rx line: the bus runs to the pin, the strap of the other net carries it to the far row
    set xs [concat $rx_bus_x($net) $strap($other)]
    hwire metal2 $yb [expr {$pin_x - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    via via2 $pin_x $yb
    rect metal2 [expr {$strap($other) - 0.16}] $yb [expr {$strap($other) + 0.16}] $yrx
    set xs [concat $rx_link_x($net) $strap($other)]
    hwire metal2 $yrx [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}

# tracks, with the port nets carried up to their pins
foreach net {out_a out_b vcm ib} {
    reach $net 112.0
}
foreach net $tracknets {
    rect metal3 [expr {$track($net) - 0.25}] [expr {$ymin($net) - 0.5}] [expr {$track($net) + 0.25}] [expr {$ymax($net) + 0.5}]
}

# ports
pin rx_a metal3 [expr {$pin_x - 0.5}] 5.0 [expr {$pin_x + 0.5}] [expr {$gap_y(ina) + 0.5}]
pin rx_b metal3 [expr {$pin_x - 0.5}] [expr {$gap_y(inb) - 0.5}] [expr {$pin_x + 0.5}] -5.0
pin vss metal3 [expr {$rail(vss) - 1.0}] 110.0 [expr {$rail(vss) + 1.0}] 112.0
pin vdd metal3 [expr {$rail(vdd) - 1.0}] 110.0 [expr {$rail(vdd) + 1.0}] 112.0
foreach net {out_a out_b vcm ib} {
    pin $net metal3 [expr {$track($net) - 0.25}] 110.0 [expr {$track($net) + 0.25}] 112.5
}

# write
select top cell
writeall force
gds write rx_frontend.gds
quit -noprompt
