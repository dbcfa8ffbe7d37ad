# frontend_core: the input stages with the replica MIM below, the gain stage above, mirror image about x = 0 (um)

# fc_input: both input stages and the replica MIM, mirrored about x = 0 (um; side s -1 signal, +1 replica)

proc in_rect {layer x1 y1 x2 y2} {
    set v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    box {*}[lmap c $v {format %.3fum $c}]
    paint $layer
}

# u is the distance from the axis on side s
proc in_mrect {s layer u1 y1 u2 y2} {
    in_rect $layer [expr {$s * $u1}] $y1 [expr {$s * $u2}] $y2
}

# contacts from metal level lo to hi (0 li, 1 metal1 .. 4 metal4), metal pads first
proc in_stack {x y lo hi {w 0.4} {h 0.4}} {
    set metals {locali metal1 metal2 metal3 metal4}
    set cuts {mcon via1 via2 via3}
    for {set i $lo} {$i <= $hi} {incr i} {
        in_rect [lindex $metals $i] [expr {$x - $w/2 - 0.06}] [expr {$y - $h/2 - 0.06}] [expr {$x + $w/2 + 0.06}] [expr {$y + $h/2 + 0.06}]
    }
    for {set i $lo} {$i < $hi} {incr i} {
        in_rect [lindex $cuts $i] [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    }
}

# a kit device as a subcell with its origin at x y
proc in_place {name orient x y gen args} {
    global in_defs
    set key "$gen $args"
    if {![info exists in_defs($key)]} {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__$gen $name {*}$args
        set in_defs($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $in_defs($key) $orient child 0 0
    identify $name
}

# p+ tap ring to vss, 0.17 wide on the rectangle's outline
proc in_ring {x1 y1 x2 y2} {
    set t 0.085
    foreach {a b c d} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        in_rect psubdiff [expr {$a - $t}] [expr {$b - $t}] [expr {$c + $t}] [expr {$d + $t}]
        in_rect locali [expr {$a - $t}] [expr {$b - $t}] [expr {$c + $t}] [expr {$d + $t}]
        in_rect metal1 [expr {$a - $t - 0.03}] [expr {$b - $t - 0.03}] [expr {$c + $t + 0.03}] [expr {$d + $t + 0.03}]
    }
    foreach {a b c d} [list [expr {$x1 + 0.48}] $y1 [expr {$x2 - 0.48}] $y1 [expr {$x1 + 0.48}] $y2 [expr {$x2 - 0.48}] $y2 \
                            $x1 [expr {$y1 + 0.48}] $x1 [expr {$y2 - 0.48}] $x2 [expr {$y1 + 0.48}] $x2 [expr {$y2 - 0.48}]] {
        in_rect psubdiffcont [expr {$a - $t}] [expr {$b - $t}] [expr {$c + $t}] [expr {$d + $t}]
        in_rect mcon [expr {$a - $t}] [expr {$b - $t}] [expr {$c + $t}] [expr {$d + $t}]
    }
}

# one net down from (x1, y1) to a track at y, across, and down to (x2, y2): metal3 down, metal2 across
proc in_cross {x1 y1 y x2 y2} {
    in_rect metal3 [expr {$x1 - 0.2}] $y [expr {$x1 + 0.2}] $y1
    in_rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
    in_rect metal3 [expr {$x2 - 0.2}] $y2 [expr {$x2 + 0.2}] $y
    in_stack $x1 $y 2 3
    in_stack $x2 $y 2 3
}

# via1 strips on count source and drain fingers about u, pitch apart: odd ones from y_odd, even
# ones from y_even, each h long, on side s
proc in_fingers {s u pitch count y_odd y_even h} {
    for {set j 0} {$j < $count} {incr j} {
        set x [expr {$u + ($j - ($count - 1) / 2.0) * $pitch}]
        set y1 [expr {$j % 2 ? $y_odd : $y_even}]
        in_mrect $s metal1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y1 + $h + 0.06}]
        in_mrect $s via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + $h}]
    }
}

proc in_pin {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

proc draw_input_stages {} {
    load fc_input
    set half 74.0
    set stage {-1 sig 1 rep}
    # rows: sinks, degeneration above and below them, R_L, common gate
    set yb 31.1; set yt 38.3
    set yrb 25.545; set yrt 43.855
    set ylb 57.47; set ylt 79.23
    set ycg 94.05; set yesd 11.5
    set ysw 16.9
    set xpad 46.0; set ytop 100.08
    set ycf 69.5
    # R_L end contacts: a, mid above the gap, mid below it
    set ya [expr {$ylt + 8.3}]; set ymt [expr {$ylt - 8.3}]; set ymb [expr {$ylb + 8.3}]

    # sinks: [sig rep] over [rep sig], dummies at the row ends
    foreach s {-1 1} {
        set o [expr {$s < 0 ? 0 : "h"}]
        set top [dict get $stage $s]
        set bot [dict get $stage [expr {-$s}]]
        in_place in_msink1_$top $o [expr {$s * 30.82}] $yt nfet_01v8 w 2.5 l 3 nf 15 guard 0
        in_place in_msink2_$bot $o [expr {$s * 30.82}] $yb nfet_01v8 w 2.5 l 3 nf 15 guard 0
        foreach y [list $yt $yb] n {t b} {
            in_place in_msink_dummy_${n}_$top $o [expr {$s * 59.47}] $y nfet_01v8 w 2.5 l 3 nf 2 guard 0
        }
        in_place in_rs1_$top 90 [expr {$s * 19.2}] $yrt res_high_po_5p73 l 28.24 guard 0
        in_place in_rs2_$bot 90 [expr {$s * 19.2}] $yrb res_high_po_5p73 l 28.24 guard 0
        foreach y [list $yrt $yrb] n {t b} {
            in_place in_rs_dummy_${n}_$top 90 [expr {$s * 52.2}] $y res_high_po_5p73 l 28.24 guard 0
        }
        in_place in_rl2_$top $o [expr {$s * 5.0}] $ylt res_high_po_5p73 l 14.6 guard 0
        in_place in_rl1_$bot $o [expr {$s * 5.0}] $ylb res_high_po_5p73 l 14.6 guard 0
        foreach y [list $ylt $ylb] n {t b} {
            in_place in_rl_dummy_${n}_$top $o [expr {$s * 11.21}] $y res_high_po_5p73 l 14.6 guard 0
        }
        in_place in_mcg_$top $o [expr {$s * 5.0}] $ycg nfet_01v8_lvt w 8 l 0.25 nf 6 guard 0
        in_place in_mesd_$top $o [expr {$s * 42.0}] $yesd pfet_01v8 w 10 l 0.5 nf 4 guard 1
        in_place in_dn_$top $o [expr {$s * 35.0}] $yesd diode_pw2nd_05v5 w 5 l 8
        in_place in_mcl_$top $o [expr {$s * 26.0}] $yesd pfet_01v8 w 5 l 0.15 nf 16 guard 1
        # load filter: cap halves gate to gate
        set oi [expr {$s < 0 ? "90h" : "90"}]
        set oo [expr {$s < 0 ? "90" : "90h"}]
        in_place in_cf1_$top $oi [expr {$s * 19.8}] $ycf nfet_01v8 w 8 l 10 nf 4 guard 0 topc 1 botc 0
        in_place in_cf2_$top $oo [expr {$s * 29.37}] $ycf nfet_01v8 w 8 l 10 nf 4 guard 0 topc 1 botc 0
        in_place in_rf_$top $o [expr {$s * 65.5}] 51.29 res_high_po_5p73 l 2.24 guard 0
        # sleep switches below the vss rail: sink, clamp
        in_place in_msw_$top $o [expr {$s * 9.5}] $ysw nfet_01v8 w 5 l 0.15 nf 8 guard 0
        in_place in_mcsw_$top $o [expr {$s * 16.0}] $ysw nfet_01v8 w 5 l 0.15 nf 8 guard 0
    }
    # plate edges on the left and below stay where the pad_rep and vpd wiring meets them
    in_place in_crep 0 54.55 [expr {$yesd - 0.15}] cap_mim_m3_1 w 11.8 l 11.8

    # rails and guard rings
    foreach {y1 y2} {1.5 4.0 20.75 23.25} {
        in_rect metal2 -$half $y1 $half $y2
    }
    # vload rail, 0.3 mA a side
    in_rect metal2 -68.43 47.9 68.43 50.4
    in_ring -69.1 22.0 69.1 47.4
    in_ring -14.76 47.4 14.76 [expr {$ytop - 1.0}]
    foreach {u1 u2} {14.76 34.5 34.5 69.1} {
        in_ring -$u2 47.4 -$u1 [expr {$ytop - 1.0}]
        in_ring $u1 47.4 $u2 [expr {$ytop - 1.0}]
    }
    in_rect metal1 -69.1 21.81 69.1 22.19
    in_rect via1 -68.7 21.87 68.7 22.13

    foreach s {-1 1} {
        # sink straps: drains on the upper half of each row, sources on the lower
        foreach y [list $yt $yb] ud {1.3 2.3} us {3.3 4.3} {
            in_mrect $s metal2 $ud [expr {$y + 0.2}] 55.625 [expr {$y + 1.05}]
            in_mrect $s metal2 $us [expr {$y - 1.05}] 52.335 [expr {$y - 0.2}]
            in_fingers $s 30.82 3.29 16 [expr {$y + 0.25}] [expr {$y - 1.0}] 0.75
            # dummies tied to vss and the ring
            in_mrect $s metal1 56.035 [expr {$y + 1.19}] 69.1 [expr {$y + 1.64}]
            in_mrect $s metal1 56.035 [expr {$y - 1.64}] 69.1 [expr {$y - 1.19}]
        }
        # degeneration dummies to the ring
        foreach u1 {36.11 66.35} {
            in_mrect $s metal1 $u1 46.6 [expr {$u1 + 1.95}] 47.4
            in_mrect $s metal1 $u1 22.0 [expr {$u1 + 1.95}] 22.8
        }
        # R_L: vload ends on the rail, dummies to the ring
        in_mrect $s via1 2.6 48.4 7.4 49.95
        foreach yc [list $ylt $ylb] {
            foreach d {-9.32 7.275} {
                in_mrect $s metal1 14.0 [expr {$yc + $d}] 14.8 [expr {$yc + $d + 2.045}]
            }
        }
        # load filter: gate spine, channels, vdd feed
        in_mrect $s metal1 23.805 48.0 25.365 [expr {$ycf + 20.415}]
        in_mrect $s via1 23.9 48.2 25.27 50.2
        foreach d {-20.58 -10.29 0 10.29 20.58} {
            in_mrect $s metal1 14.76 [expr {$ycf + $d - 0.115}] 15.7 [expr {$ycf + $d + 0.115}]
            in_mrect $s metal1 33.47 [expr {$ycf + $d - 0.115}] 34.5 [expr {$ycf + $d + 0.115}]
        }
        in_mrect $s via1 62.8 48.4 68.2 49.95
        in_mrect $s via1 62.8 52.6 68.2 54.2
        in_mrect $s metal2 62.635 52.4 71.0 54.43
        in_mrect $s via2 70.1 52.6 70.9 54.2
        # common gate: drain strap for a, source strap out to the pad route
        in_mrect $s metal2 3.78 [expr {$ycg + 0.3}] 6.22 [expr {$ycg + 3.5}]
        in_mrect $s metal2 3.25 [expr {$ycg - 3.5}] 6.75 [expr {$ycg - 0.3}]
        in_mrect $s metal2 3.25 [expr {$ycg - 2.3}] [expr {$xpad + 0.5}] [expr {$ycg - 0.3}]
        in_fingers $s 5.0 0.54 7 [expr {$ycg + 0.5}] [expr {$ycg - 3.3}] 2.8
        foreach d {4.16 -4.39} {
            in_mrect $s metal1 1.8 [expr {$ycg + $d}] 6.5 [expr {$ycg + $d + 0.23}]
        }
        in_mrect $s metal1 1.8 [expr {$ycg - 4.39}] 2.2 [expr {$ycg + 4.39}]
        in_stack [expr {$s * 2.0}] $ycg 1 4
        # a: stub to the top edge and down to the R_L half
        in_mrect $s metal2 4.5 [expr {$ycg + 2.0}] 5.5 $ytop
        in_mrect $s metal3 5.28 $ya 5.68 [expr {$ycg + 1.3}]
        in_stack [expr {$s * 5.48}] [expr {$ycg + 1.3}] 2 3
        in_stack [expr {$s * 5.48}] $ya 1 3
        # pad route from the bottom edge to the sinks and the common gate
        in_mrect $s metal3 [expr {$xpad - 0.5}] 0 [expr {$xpad + 0.5}] [expr {$ycg - 0.87}]
        foreach y [list 14.0 [expr {$yt + 0.625}] [expr {$ycg - 1.3}]] {
            in_stack [expr {$s * $xpad}] $y 2 3 0.6 0.6
        }
        # ESD: diode cathode and pfet drains on one strap, pfet source, gate and well to vdd
        in_mrect $s metal2 32.6 11.9 [expr {$xpad + 0.5}] 16.1
        in_mrect $s via1 32.9 12.2 37.1 15.2
        in_mrect $s metal2 40.1 6.9 44.8 11.1
        in_mrect $s metal2 44.0 1.5 44.8 11.1
        in_fingers $s 42.0 0.79 5 12.2 7.2 3.6
        in_mrect $s metal1 39.765 5.555 44.8 6.295
        in_mrect $s mcon 40.5 5.585 43.5 5.755
        in_mrect $s via1 44.1 5.6 44.7 6.25
        in_mrect $s metal1 32.9 15.78 37.1 22.19
        in_mrect $s mcon 33.0 15.84 37.0 16.01
        # clamp: pad strap, drains, gates, well
        in_mrect $s metal2 22.51 9.1 34.0 11.3
        in_mrect $s metal2 32.6 9.1 34.0 12.0
        in_mrect $s metal2 22.03 11.7 29.97 13.9
        in_fingers $s 26.0 0.48 17 9.2 11.8 2.0
        in_mrect $s metal1 21.55 14.205 29.3 14.435
        in_mrect $s metal1 21.55 8.565 29.78 8.795
        in_mrect $s metal1 21.55 8.565 21.85 14.435
        in_mrect $s metal1 22.3 8.055 30.3 8.285
        in_mrect $s mcon 22.4 8.085 30.2 8.255
        in_mrect $s metal1 27.0 7.3 30.0 8.285
        in_mrect $s via1 27.1 7.4 29.9 7.9
        in_mrect $s metal2 27.0 1.5 30.0 8.0
        # sleep switches: vss on the upper half of the fingers, sbot and csw on the lower
        foreach u {9.5 16.0} {
            in_fingers $s $u 0.48 9 [expr {$ysw - 2.2}] [expr {$ysw + 0.7}] 1.5
            in_mrect $s metal2 [expr {$u - 2.2}] [expr {$ysw - 2.35}] [expr {$u + 2.2}] [expr {$ysw - 0.55}]
            in_mrect $s metal2 [expr {$u - 2.2}] [expr {$ysw + 0.55}] [expr {$u + 2.2}] 20.75
        }
        # csw over to the clamp drains, wide for an overload
        in_mrect $s metal2 18.2 [expr {$ysw - 2.35}] 23.5 [expr {$ysw - 0.55}]
        in_mrect $s metal2 22.03 13.7 23.5 [expr {$ysw - 0.55}]
        # gates: contacts alternate ends, so bars at both ends joined beside each device
        in_mrect $s metal1 6.2 [expr {$ysw - 2.89}] 18.45 [expr {$ysw - 2.66}]
        in_mrect $s metal1 7.4 [expr {$ysw + 2.66}] 18.45 [expr {$ysw + 2.89}]
        foreach u {11.75 18.2} {
            in_mrect $s metal1 $u [expr {$ysw - 2.89}] [expr {$u + 0.25}] [expr {$ysw + 2.89}]
        }
        # wake down beside the axis
        in_mrect $s metal3 6.3 [expr {$ysw - 3.035}] 6.7 $ytop
        in_stack [expr {$s * 6.5}] [expr {$ysw - 2.775}] 1 3
        # vdd rails joined at the outer ends
        in_mrect $s metal3 70.0 1.5 71.0 54.43
        in_stack [expr {$s * 70.5}] 2.75 2 3 0.6 0.6
    }

    # crossings at the axis, each net down on metal3 and across on metal2
    foreach s {-1 1} tpad {35.4 34.0} tsrc {34.7 33.3} tmid {68.94 67.74} {
        set n [expr {-$s}]
        in_stack [expr {$s * 1.5}] [expr {$yt + 0.625}] 2 3
        in_cross [expr {$s * 1.5}] [expr {$yt + 0.625}] $tpad [expr {$n * 2.5}] [expr {$yb + 0.625}]
        in_stack [expr {$n * 2.5}] [expr {$yb + 0.625}] 2 3
        in_stack [expr {$s * 3.5}] $yrt 1 3
        in_stack [expr {$s * 3.5}] [expr {$yt - 0.625}] 2 3
        in_cross [expr {$s * 3.5}] $yrt $tsrc [expr {$n * 4.5}] $yrb
        in_stack [expr {$n * 4.5}] [expr {$yb - 0.625}] 2 3
        in_stack [expr {$n * 4.5}] $yrb 1 3
        in_stack [expr {$s * 3.0}] $ymt 1 3
        in_cross [expr {$s * 3.0}] $ymt $tmid [expr {$n * 4.5}] $ymb
        in_stack [expr {$n * 4.5}] $ymb 1 3
    }

    # sbot: the top row's R_S end on side s and the bottom row's on the other side, across on metal4,
    # down to the switch on side s
    foreach s {-1 1} yh {35.7 33.7} {
        set n [expr {-$s}]
        in_stack [expr {$s * 33.8}] 44.3 1 3 0.48 1.0
        in_rect metal3 [expr {$s * 33.5}] [expr {$yh - 0.5}] [expr {$s * 34.1}] 44.86
        in_stack [expr {$n * 34.85}] 25.0 1 3 0.48 1.0
        in_rect metal3 [expr {$n * 34.55}] 24.44 [expr {$n * 35.15}] [expr {$yh + 0.5}]
        in_rect metal4 [expr {$s * 34.1}] [expr {$yh - 0.5}] [expr {$n * 35.15}] [expr {$yh + 0.5}]
        foreach u [list [expr {$s * 33.8}] [expr {$n * 34.85}] [expr {$s * 9.5}]] {
            in_stack $u $yh 3 4 0.48 0.88
        }
        in_rect metal3 [expr {$s * 9.2}] [expr {$ysw - 2.01}] [expr {$s * 9.8}] [expr {$yh + 0.5}]
        in_stack [expr {$s * 9.5}] [expr {$ysw - 1.45}] 2 3 0.48 1.0
    }

    # bias lines along the axis
    foreach y [list [expr {$yt + 1.525}] [expr {$yt - 1.525}] [expr {$yb + 1.525}] [expr {$yb - 1.525}]] {
        in_rect metal1 -55.335 [expr {$y - 0.115}] 55.335 [expr {$y + 0.115}]
        in_stack 0 $y 1 3
    }
    in_rect metal3 -0.5 [expr {$yb - 1.825}] 0.5 $ytop
    in_rect metal4 -0.5 [expr {$ycg - 0.5}] 0.5 $ytop
    in_rect metal4 -2.26 [expr {$ycg - 0.5}] 2.26 [expr {$ycg + 0.5}]
    # vclamp down the axis
    in_rect metal5 -0.8 [expr {$yesd - 0.8}] 0.8 $ytop
    in_rect metal1 -21.85 [expr {$yesd - 0.15}] 21.85 [expr {$yesd + 0.15}]
    in_stack 0 $yesd 1 4
    in_rect metal4 -0.7 [expr {$yesd - 0.7}] 0.7 [expr {$yesd + 0.7}]
    in_rect via4 -0.6 [expr {$yesd - 0.6}] 0.6 [expr {$yesd + 0.6}]

    # replica MIM: top plate to pad_rep, bottom plate to vpd
    in_rect metal4 [expr {$xpad - 0.5}] 11.0 48.6 12.0
    in_stack $xpad 11.5 3 4
    in_rect metal3 54.2 0 55.2 5.3

    in_pin pad_in metal3 [expr {-$xpad - 0.5}] 0 [expr {-$xpad + 0.5}] 1.0
    in_pin pad_rep metal3 [expr {$xpad - 0.5}] 0 [expr {$xpad + 0.5}] 1.0
    in_pin vpd metal3 54.2 0 55.2 1.0
    in_pin a metal2 -5.5 [expr {$ytop - 1}] -4.5 $ytop
    in_pin b metal2 4.5 [expr {$ytop - 1}] 5.5 $ytop
    in_pin vbsink metal3 -0.5 [expr {$ytop - 1}] 0.5 $ytop
    in_pin vbcg metal4 -0.5 [expr {$ytop - 1}] 0.5 $ytop
    in_pin vclamp metal5 -0.8 [expr {$ytop - 1}] 0.8 $ytop
    in_pin wake metal3 -6.7 [expr {$ytop - 1}] -6.3 $ytop
    in_pin vdd metal2 -$half 1.5 [expr {2 - $half}] 4.0
    in_pin vss metal2 -$half 20.75 [expr {2 - $half}] 23.25
}

# fc_gain, the gain stage with its cmfb: mirror image about x = 0, signal side (a, gn) at x < 0, units um

# its drawing helpers in their own namespace
namespace eval gain {
    variable cells

    proc fmt {v} { return [format %.3f $v] }

    proc rect {layer x1 y1 x2 y2} {
        box [fmt [expr {min($x1, $x2)}]]um [fmt [expr {min($y1, $y2)}]]um \
            [fmt [expr {max($x1, $x2)}]]um [fmt [expr {max($y1, $y2)}]]um
        paint $layer
    }

    # a rectangle and its mirror image
    proc pair {layer x1 y1 x2 y2} {
        rect $layer $x1 $y1 $x2 $y2
        rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
    }

    # wires 0.3 wide on their centre line
    proc hwire {layer x1 x2 y} { rect $layer $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}] }
    proc vwire {layer x y1 y2} { rect $layer [expr {$x - 0.15}] $y1 [expr {$x + 0.15}] $y2 }

    proc square {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
    proc via1 {x y} { square m1 $x $y 0.16; square m2 $x $y 0.16; square via1 $x $y 0.13 }
    proc via2 {x y} { square m2 $x $y 0.19; square m3 $x $y 0.19; square via2 $x $y 0.14 }
    proc via3 {x y} { square m3 $x $y 0.26; square m4 $x $y 0.26; square via3 $x $y 0.2 }

    # one kit device, generated once for each size and placed by its origin
    proc device {name type x y orient params} {
        variable cells
        set key "$type $params"
        if {![info exists cells($key)]} {
            box 0 0 0 0
            magic::gencell sky130::sky130_fd_pr__$type g_scratch {*}$params
            set cells($key) [instance list celldef g_scratch]
            select cell g_scratch
            delete
        }
        set inst [getcell $cells($key) $orient child 0 0 parent [fmt $x]um [fmt $y]um]
        select cell $inst
        identify $name
        select clear
    }

    # tap ring on its centre line: tap, li and metal1 all round, contacts short of the corners
    proc ring {tap x1 y1 x2 y2} {
        set diff [dict get {psc psd nsc nsd} $tap]
        foreach {ax ay bx by} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
            rect m1 [expr {$ax - 0.145}] [expr {$ay - 0.145}] [expr {$bx + 0.145}] [expr {$by + 0.145}]
            rect $diff [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            rect li [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            rect mcon [expr {$ax - 0.085}] [expr {$ay - 0.085}] [expr {$bx + 0.085}] [expr {$by + 0.085}]
            set sx [expr {$ax == $bx ? 0 : 0.4}]
            set sy [expr {$ay == $by ? 0 : 0.4}]
            rect $tap [expr {$ax + $sx - 0.085}] [expr {$ay + $sy - 0.085}] [expr {$bx - $sx + 0.085}] [expr {$by - $sy + 0.085}]
        }
    }

    # crossing of two mirrored nets stacked on one track: each changes layer once, by jogs that are the same shape turned half a turn
    proc swap {y {d 0.25}} {
        set e 0.6
        vwire m1 -$e $y [expr {$y + $d}]
        hwire m1 -$e 0 [expr {$y + $d}]
        via1 0 [expr {$y + $d}]
        hwire m2 0 $e [expr {$y + $d}]
        vwire m2 $e $y [expr {$y + $d}]
        vwire m2 -$e [expr {$y - $d}] $y
        hwire m2 -$e 0 [expr {$y - $d}]
        via1 0 [expr {$y - $d}]
        hwire m1 0 $e [expr {$y - $d}]
        vwire m1 $e [expr {$y - $d}] $y
    }

    # via1 strips on the source and drain fingers of a device at x0, pitch 0.48: odd ones from y_odd,
    # even ones from y_even, each h long
    proc fingers {x0 count y_odd y_even h} {
        for {set j 0} {$j < $count} {incr j} {
            set x [expr {$x0 + ($j - ($count - 1) / 2.0) * 0.48}]
            set y1 [expr {$j % 2 ? $y_odd : $y_even}]
            rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.06}] [expr {$x + 0.13}] [expr {$y1 + $h + 0.06}]
            rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] [expr {$y1 + $h}]
        }
    }

    proc pin {name layer x1 y1 x2 y2 index} {
        rect $layer $x1 $y1 $x2 $y2
        box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
        label $name c $layer
        port make $index
    }

    proc draw {} {
        load fc_gain
        # start from an empty cell
        box -500um -500um 500um 500um
        select area
        delete
        select clear
        set pair_half {w 6 l 0.35 nf 2 guard 0 topc 1 botc 0}
        set pair_dummy {w 6 l 0.35 nf 1 guard 0 topc 0 botc 1}

        # gain pair quad: signal halves top left and bottom right, spare room above it in the ring
        set ym 11.49
        foreach {name dx y orient} {g_m1a -1 15.825 v  g_m2a 1 15.825 180  g_m2b -1 7.155 0  g_m1b 1 7.155 h} {
            device $name nfet_01v8_lvt [expr {1.085 * $dx}] $y $orient $pair_half
        }
        foreach {name dx y orient} {g_dummy1 -1 16.135 v  g_dummy2 1 16.135 180  g_dummy3 -1 6.845 0  g_dummy4 1 6.845 h} {
            device $name nfet_01v8_lvt [expr {2.735 * $dx}] $y $orient $pair_dummy
        }
        # gate bars, dummies tied to the ring
        pair m1 -1.56 10.16 -0.61 10.39
        pair m1 -1.56 12.59 -0.61 12.82
        pair m1 -3.17 3.61 -2.3 4.1
        pair m1 -6.0 3.61 -3.17 3.91
        pair m1 -3.17 18.9 -2.3 19.37
        pair m1 -6.0 19.07 -3.17 19.37
        ring psc -6.05 0.8 6.05 24.5
        # gates: a on metal1 left of the axis, b on metal2
        pair m1 -5.16 [expr {$ym - 0.15}] -0.45 [expr {$ym + 0.15}]
        pair m2 -1.235 [expr {$ym - 0.15}] -0.45 [expr {$ym + 0.15}]
        pair m1 -1.235 [expr {$ym - 0.15}] -0.935 12.7
        pair m2 -1.235 10.32 -0.935 [expr {$ym + 0.15}]
        foreach x {-1.085 1.085} { via1 $x 10.32 }
        swap $ym
        foreach x {-5.0 5.0} {
            via1 $x $ym
            via2 $x $ym
            via2 $x 0.6
            rect m3 [expr {$x - 0.3}] 0.41 [expr {$x + 0.3}] [expr {$ym + 0.19}]
        }
        # tail straps and risers to the tail device
        foreach y {6.0 16.98} {
            rect m2 -1.89 [expr {$y - 0.25}] 1.89 [expr {$y + 0.25}]
            foreach x {-1.725 -0.445 0.445 1.725} { via1 $x $y }
            foreach x {-1.6 1.6} { via2 $x $y }
        }
        pair m3 -1.8 6.0 -1.4 26.6
        # drains: bottom row into a crossing below it, top row straight out
        pair m1 -1.2 2.15 -0.97 4.0
        pair m1 -1.2 18.98 -0.97 19.63
        pair m1 -1.2 2.15 -0.45 2.45
        pair m2 -10.69 2.15 -0.45 2.45
        swap 2.3
        foreach x {-1.085 1.085} { via1 $x 19.48 }
        pair m2 -10.69 19.33 -0.925 19.63
        foreach x {-10.5 10.5} { via2 $x 2.3; via2 $x 19.48 }

        # tail device on the axis
        device g_mt nfet_01v8 0 27.445 0 {w 4 l 1 nf 30 guard 0 topc 0 botc 1}
        rect m1 -19.185 25.21 19.185 25.44
        rect m2 -18.22 26.35 18.22 26.85
        for {set k 0} {$k <= 30} {incr k} {
            set x [expr {-19.35 + 1.29 * $k}]
            via1 $x [expr {$k % 2 ? 26.6 : 28.75}]
        }
        foreach x {-1.6 1.6} { via2 $x 26.6 }
        ring psc -20.3 24.5 20.3 30.4
        # vss rail on the top edge of the tail ring
        rect m2 -27 29.4 27 31.4
        for {set k 1} {$k < 30} {incr k 4} { via1 [expr {-19.35 + 1.29 * $k}] 30.4 }

        # tail switch in halves beside the tail ring: tsw out under the rail, vss up into it
        rect m2 -21.3 28.45 21.3 29.05
        foreach {name x orient} {g_mtsw1 -24.0 0  g_mtsw2 24.0 h} {
            device $name nfet_01v8 $x 26.5 $orient {w 5 l 0.15 nf 6 guard 0}
            fingers $x 7 24.3 27.2 1.5
            rect m2 [expr {$x - 1.75}] 27.05 [expr {$x + 1.75}] 31.4
            # gates: contacts alternate ends, bars at both joined on the outer side
            foreach y {23.61 29.16} { rect m1 [expr {$x - 2.2}] $y [expr {$x + 2.2}] [expr {$y + 0.23}] }
        }
        pair m2 -21.3 24.15 -20.7 29.05
        pair m2 -25.75 24.15 -20.7 25.95
        pair m1 -26.2 23.61 -25.95 29.39
        # wake under the tail, from both wake lines
        rect m2 -26.3 23.55 26.3 23.9
        foreach x {-26.075 26.075} { via1 $x 23.725 }
        foreach x {-6.5 6.5} { via2 $x 23.725 }

        # error amplifier: tail on the axis, pair in one row cm vcmref cm vcmref
        device g_met nfet_01v8 0 33.555 0 {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
        # error tail switch left of it: esw to the error tail's source, vss to the ring, wake on metal2
        device g_mesw nfet_01v8 -2.6 32.9 0 {w 2 l 0.15 nf 1 guard 0 topc 1 botc 0}
        rect m1 -2.495 31.9 -0.53 32.2
        rect m1 -2.935 30.4 -2.705 31.8
        rect m1 -4.36 33.905 -2.455 34.135
        via1 -4.2 34.02
        hwire m2 -6.5 -4.2 34.02
        via2 -6.5 34.02
        rect m1 0.53 31.65 1.76 31.95
        via1 1.6 31.8
        via2 1.6 31.8
        rect m1 -3.46 35.56 0.48 35.79
        set error {w 2 l 0.5 nf 1 guard 0 topc 1 botc 0}
        foreach {name x orient} {g_me1a -2.32 0  g_me2a -0.84 0  g_me1b 0.84 h  g_me2b 2.32 h  g_dummy5 -3.8 0  g_dummy6 3.8 h} {
            device $name nfet_01v8 $x 38.855 $orient $error
        }
        pair m1 -4.31 39.6 -3.29 40.09
        pair m1 -4.9 39.79 -4.31 40.09
        ring psc -4.9 30.4 4.9 42.0
        # etail strap, met drain below
        rect m2 -2.085 38.5 2.085 38.9
        foreach x {-1.925 -0.445 0.445 1.925} { via1 $x 38.7 }
        via2 1.6 38.7
        rect m3 1.4 31.8 1.8 38.7
        # drains: dio on metal1, cmfb on metal2
        foreach x {-2.715 1.235} { rect m1 [expr {$x - 0.115}] 36.35 [expr {$x + 0.115}] 37.7 }
        foreach x {-1.235 2.715} {
            rect m1 [expr {$x - 0.115}] 37.04 [expr {$x + 0.115}] 37.7
            via1 $x 37.2
        }
        hwire m1 -4.06 1.35 36.5
        via1 -3.9 36.5
        hwire m2 -4.6 -3.74 36.5
        hwire m2 -1.395 4.6 37.2
        # dio and cmfb up on metal4 away from gn and gp: cmfb carries the most supply ripple in the core
        foreach {x y} {-4.4 36.5  4.4 37.2  -4.4 57.5  4.4 57.5} { via2 $x $y; via3 $x $y }
        rect m4 -4.6 36.5 -4.2 57.5
        rect m4 4.2 37.2 4.6 57.5
        # gates: cm on metal1, vcmref on metal2
        foreach x {-2.32 0.84} { vwire m1 $x 39.86 40.6 }
        foreach x {-0.84 2.32} {
            rect m1 [expr {$x - 0.16}] 39.86 [expr {$x + 0.16}] 40.18
            via1 $x 40.02
            vwire m2 $x 40.02 41.3
        }
        hwire m1 -3.61 3.61 40.6
        hwire m2 -0.99 3.49 41.3
        via2 3.3 41.3
        foreach x {-3.45 3.45} { via1 $x 40.6 }
        pair m2 -12.66 40.45 -3.29 40.75

        # load resistors alternate: rdn, rdp, rdn, rdp from the left
        set yr 48.5
        device g_rd res_high_po_2p85 0 $yr 0 {l 4.87 nx 4 guard 0}
        set y [expr {$yr - 5.4}]
        pair m1 -5.145 [expr {$y - 0.15}] -0.45 [expr {$y + 0.15}]
        pair m1 -5.145 [expr {$y - 0.15}] -4.845 [expr {$yr - 4.3}]
        pair m2 -1.815 [expr {$y - 0.15}] -0.45 [expr {$y + 0.15}]
        pair m2 -1.815 [expr {$y - 0.15}] -1.515 [expr {$yr - 3.94}]
        foreach x {-1.665 1.665} { via1 $x [expr {$yr - 4.1}] }
        swap $y
        set y [expr {$yr + 5.3}]
        pair m1 -1.815 [expr {$yr + 4.3}] -1.515 [expr {$y + 0.15}]
        pair m1 -1.815 [expr {$y - 0.15}] -0.45 [expr {$y + 0.15}]
        pair m2 -10.69 [expr {$y - 0.15}] -0.45 [expr {$y + 0.15}]
        swap $y
        foreach x {-10.5 10.5} { via2 $x $y }
        pair m1 -5.145 [expr {$yr + 4.3}] -4.845 55.6
        # sense resistors
        device g_rsn res_high_po_0p35 -12.5 51.45 0 {l 18 nx 1 guard 0}
        device g_rsp res_high_po_0p35 12.5 51.45 h {l 18 nx 1 guard 0}
        foreach x {-12.5 12.5} { via1 $x 40.6; via1 $x 61.0 }
        pair m2 -12.66 60.85 -10.31 61.15
        foreach x {-10.5 10.5} { via2 $x 61.0 }

        # n-well: mirror load, then the correction quad
        rect nwell -9.3 55.2 9.3 90.8
        ring nsc -8.9 55.6 8.9 90.4
        set load {w 4 l 1 nf 1 guard 0 topc 1 botc 0}
        device g_me3 pfet_01v8_lvt -2.2 58.68 0 $load
        device g_me4 pfet_01v8_lvt 2.2 58.68 h $load
        rect m1 -2.68 60.705 2.68 60.935
        rect m1 -1.67 60.4 -1.44 60.8
        pair m1 -2.96 55.6 -2.73 56.5
        foreach x {-1.555 1.555} { via1 $x 57.5 }
        pair m2 -9.79 57.35 -1.395 57.65
        # cmg to the correction gates on both sides
        pair m3 -9.8 58.0 -9.4 76.035
        set correction {w 12 l 1 nf 4 guard 0 topc 1 botc 0}
        set correction_dummy {w 12 l 1 nf 1 guard 0 topc 0 botc 1}
        foreach {name dx y orient} {g_mcn1 -1 82.89 v  g_mcp1 1 82.89 180  g_mcp2 -1 69.18 0  g_mcn2 1 69.18 h} {
            device $name pfet_01v8_lvt [expr {3.025 * $dx}] $y $orient $correction
        }
        foreach {name dx y orient} {g_dummy7 -1 83.25 v  g_dummy8 1 83.25 180  g_dummy9 -1 68.82 0  g_dummy10 1 68.82 h} {
            device $name pfet_01v8_lvt [expr {6.94 * $dx}] $y $orient $correction_dummy
        }
        pair m1 -7.7 62.565 -6.18 63.1
        pair m1 -8.85 62.565 -7.7 62.865
        pair m1 -7.7 88.97 -6.18 89.505
        pair m1 -8.85 89.205 -7.7 89.505
        # gates: all cmg, fed from both sides so that gn and gp see the same wiring
        pair m1 -5.44 75.205 -0.61 75.435
        pair m1 -5.44 76.635 -0.61 76.865
        rect m1 -0.61 75.205 0.61 75.435
        pair m1 -3.175 75.205 -2.875 76.865
        pair m1 -7.66 75.885 -2.875 76.185
        pair m2 -9.79 75.885 -7.34 76.185
        foreach x {-7.5 7.5} { via1 $x 76.035 }
        foreach x {-9.6 9.6} { via2 $x 76.035 }
        # vdd straps
        foreach y {66.0 86.0} {
            rect m2 -9.06 [expr {$y - 0.25}] 9.06 [expr {$y + 0.25}]
            foreach x {-8.9 -5.605 -3.025 -0.445 0.445 3.025 5.605 8.9} { via1 $x $y }
        }
        # drains: bottom row into a crossing below it, top row straight out
        foreach x {-4.315 -1.735} {
            pair m1 [expr {$x - 0.115}] 61.85 [expr {$x + 0.115}] 63.0
            pair m1 [expr {$x - 0.115}] 89.07 [expr {$x + 0.115}] 89.72
        }
        pair m1 -4.43 61.85 -0.45 62.15
        pair m2 -10.69 61.85 -0.45 62.15
        # jog turned over, which balances gn and gp against vdd
        swap 62.0 -0.25
        pair m1 -4.43 89.42 -1.62 89.72
        foreach x {-3.025 3.025} { via1 $x 89.57 }
        pair m2 -10.69 89.42 -2.865 89.72
        foreach x {-10.5 10.5} { via2 $x 62.0; via2 $x 89.57 }

        # cmg hold: pfet in the well beside the mirror load, nfet outside it in a ring of its own;
        # what crosses under gp is mirrored under gn (a cmfb stub, cmg, link, an empty ring)
        device g_mhp pfet_01v8 5.2 59.6 0 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
        device g_mhn nfet_01v8 14.6 59.6 0 {w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0}
        foreach x {5.2 14.6} {
            rect m1 [expr {$x - 0.335}] 57.34 [expr {$x - 0.105}] 59.3
            via1 [expr {$x - 0.22}] 57.5
            rect m1 [expr {$x + 0.105}] 58.54 [expr {$x + 0.335}] 59.3
            via1 [expr {$x + 0.22}] 58.7
        }
        hwire m2 9.6 14.6 57.5
        hwire m2 -14.6 4.4 56.75
        via2 4.4 56.75
        rect m3 4.14 56.49 4.66 57.76
        hwire m2 5.42 14.82 58.7
        hwire m2 -14.82 -9.6 58.7
        foreach x {-9.6 9.6} { via2 $x 58.7 }
        ring psc 13.6 56.9 16.1 60.6
        ring psc -16.1 56.9 -13.6 60.6
        foreach x {-16.1 16.1} { via1 $x 58.0 }
        pair m2 15.95 31.4 16.25 58.16
        # link and link_b down next to the axis, away from gn and gp
        rect m1 5.055 59.815 7.66 60.045
        rect m1 7.34 59.815 7.66 60.71
        via1 7.5 60.55
        hwire m2 2.0 7.5 60.55
        via2 2.0 60.55
        rect m1 14.455 59.815 15.46 60.045
        via1 15.3 59.93
        hwire m2 -15.3 15.3 59.93
        via2 -2.0 59.93

        # vdd rail on the top edge of the ring
        rect m2 -21 90.0 21 92.0
        for {set x -8.0} {$x <= 8.0} {set x [expr {$x + 2.0}]} { via1 $x 90.4 }
        # gn and gp spines, bias lines, pass-through lines on the axis
        pair m3 -10.7 2.11 -10.3 93.19
        foreach x {-10.5 10.5} { via2 $x 93.0 }
        pin vdd m2 -21 90.0 21 92.0 1
        pin vss m2 -21 29.4 21 31.4 2
        pin a m2 -5.5 0 -4.5 1.0 3
        pin b m2 4.5 0 5.5 1.0 4
        pin gp m2 10.0 92.5 11.0 93.5 5
        pin gn m2 -11.0 92.5 -10.0 93.5 6
        pin vbtail m3 -3.6 25.135 -3.0 93.5 7
        # vcmref runs down as far as vbtail so that both sides see the same wiring
        pin vcmref m3 3.0 25.135 3.6 93.5 8
        pin vbcg m4 -0.5 0 0.5 93.5 9
        pin vbsink m3 -0.5 0 0.5 93.5 10
        pin vclamp m5 -0.8 0 0.8 93.5 11
        rect m3 6.3 0 6.7 93.5
        pin wake m3 -6.7 0 -6.3 93.5 12
        pin link m3 -2.2 59.74 -1.8 93.5 13
        pin link_b m3 1.8 60.36 2.2 93.5 14

        foreach y {25.325 35.675} { via1 -3.3 $y; via2 -3.3 $y }
    }
}

proc draw_gain_stage {} { gain::draw }

# the core
proc top_rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# a port when given its place in the schematic's port order, a plain label otherwise
proc top_pin {name layer x1 y1 x2 y2 {index 0}} {
    top_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    if {$index} { port make $index }
}

proc via_stack {x y lo hi} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    for {set i $lo} {$i <= $hi} {incr i} {
        top_rect [lindex $metals [expr {$i - 1}]] [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }
    for {set i $lo} {$i < $hi} {incr i} {
        top_rect [lindex $cuts [expr {$i - 1}]] [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
}

drc off
draw_input_stages
draw_gain_stage

load frontend_core
box 0 0 0 0
getcell fc_input child 0 0 parent 0 0
set y0 102.08
getcell fc_gain child 0 0 parent 0 [format %.3fum $y0]
set top [expr {$y0 + 93.5}]

# a, b and the axis lines across the gap
foreach x {-5.0 5.0} { top_rect metal2 [expr {$x - 0.5}] 99.08 [expr {$x + 0.5}] [expr {$y0 + 1.0}] }
top_rect metal3 -0.5 99.08 0.5 [expr {$y0 + 1.0}]
top_rect metal4 -0.5 99.08 0.5 [expr {$y0 + 1.0}]
top_rect metal5 -0.8 99.08 0.8 [expr {$y0 + 1.0}]
foreach x {-6.5 6.5} { top_rect metal3 [expr {$x - 0.2}] 99.08 [expr {$x + 0.2}] [expr {$y0 + 1.0}] }

# supply rails of the gain stage out to the core's edges, joined to the input stages' rails
foreach {y1 y2} [list [expr {$y0 + 29.4}] [expr {$y0 + 31.4}] [expr {$y0 + 90.0}] [expr {$y0 + 92.0}]] {
    top_rect metal2 -74.0 $y1 74.0 $y2
}
foreach s {-1 1} {
    top_rect metal3 [expr {$s * 70.0}] 48.0 [expr {$s * 71.0}] [expr {$y0 + 92.0}]
    foreach y {1.0 1.6} { via_stack [expr {$s * 70.5}] [expr {$y0 + 90.4 + $y}] 2 3 }
    top_rect metal3 [expr {$s * 72.5}] 20.75 [expr {$s * 73.5}] [expr {$y0 + 31.4}]
    foreach y [list 21.4 22.6 [expr {$y0 + 30.0}] [expr {$y0 + 30.8}]] { via_stack [expr {$s * 73.0}] $y 2 3 }
}

# ports in the schematic's order; a and b are probe labels
top_pin vdd metal2 -74.0 [expr {$y0 + 90.0}] -72.0 [expr {$y0 + 92.0}] 1
top_pin vss metal2 -74.0 [expr {$y0 + 29.4}] -72.0 [expr {$y0 + 31.4}] 2
top_pin pad_in metal3 -46.5 0 -45.5 1.0 3
top_pin pad_rep metal3 45.5 0 46.5 1.0 4
top_pin vpd metal3 54.2 0 55.2 1.0 5
top_pin gp metal2 10.0 [expr {$top - 1.0}] 11.0 $top 6
top_pin gn metal2 -11.0 [expr {$top - 1.0}] -10.0 $top 7
top_pin vbcg metal4 -0.5 [expr {$top - 1.0}] 0.5 $top 8
top_pin vbsink metal3 -0.5 [expr {$top - 1.0}] 0.5 $top 9
top_pin vbtail metal3 -3.6 [expr {$top - 1.0}] -3.0 $top 10
top_pin vcmref metal3 3.0 [expr {$top - 1.0}] 3.6 $top 11
top_pin vclamp metal5 -0.8 [expr {$top - 1.0}] 0.8 $top 12
top_pin wake metal3 -6.7 [expr {$top - 1.0}] -6.3 $top 13
top_pin link metal3 -2.2 [expr {$top - 1.0}] -1.8 $top 14
top_pin link_b metal3 1.8 [expr {$top - 1.0}] 2.2 $top 15
top_pin a metal2 -5.5 100.08 -4.5 101.08
top_pin b metal2 4.5 100.08 5.5 101.08

# switch nets, labelled with the flat names of the schematic's nets
top_pin xsig_sbot metal4 -20.5 35.2 -19.5 36.2
top_pin xrep_sbot metal4 19.5 33.2 20.5 34.2
top_pin xsig_csw metal2 -21.0 14.55 -20.0 16.35
top_pin xrep_csw metal2 20.0 14.55 21.0 16.35
top_pin xgain_tsw metal2 -10.0 [expr {$y0 + 28.45}] -9.0 [expr {$y0 + 29.05}]
top_pin xgain_esw metal1 -2.0 [expr {$y0 + 31.9}] -1.0 [expr {$y0 + 32.2}]
top_pin xgain_cmg metal3 9.4 [expr {$y0 + 65.0}] 9.8 [expr {$y0 + 66.0}]

select top cell
writeall force
gds write frontend_core
lef write frontend_core -hide
quit -noprompt
