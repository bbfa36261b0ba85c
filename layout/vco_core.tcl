# catchstart-lc-vco core layout: leaf cells and the top, drawn with the kit's generators

# drawing helpers, um on the 5 nm grid
proc grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc area {x1 y1 x2 y2} {
    box values [grid [expr {min($x1,$x2)}]]um [grid [expr {min($y1,$y2)}]]um \
        [grid [expr {max($x1,$x2)}]]um [grid [expr {max($y1,$y2)}]]um
}
proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}
# labelled port on metal, remembered for the top
proc pin {cell name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
    set metal [dict get {m1 metal1 m2 metal2 m3 metal3 m4 metal4 m5 metal5 m6 topmetal1 m7 topmetal2} $layer]
    dict set ::pins $cell $name [list $metal $x1 $y1 $x2 $y2]
}
# a rectangle and its mirror image about x = 0
proc mrect {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}
# cut region between metal n and n+1, both metals grown around it
proc via {n x1 y1 x2 y2} {
    set lower [lindex {- m1 m2 m3 m4 m5} $n]
    set upper [lindex {- m2 m3 m4 m5 m6} $n]
    set grow [expr {$n == 5 ? 0.35 : 0.06}]
    area $x1 $y1 $x2 $y2
    box grow c ${grow}um
    paint $lower
    paint $upper
    area $x1 $y1 $x2 $y2
    paint [lindex {- via1 via2 via3 via4 via5} $n]
}
proc mvia {n x1 y1 x2 y2} {
    via $n $x1 $y1 $x2 $y2
    via $n [expr {-$x1}] $y1 [expr {-$x2}] $y2
}
# kit transistor: x is the centre of its first contact column, y its bottom
proc mos {name device x y nf w l gate {extra {}}} {
    set offset [expr {$device eq "sg13_lv_pmos" ? 0.46 : 0.15}]
    area [expr {$x - $offset}] $y [expr {$x - $offset}] $y
    set p [dict merge [sg13g2::${device}_defaults] [dict create w $w l $l nf $nf \
        conn_gates 1 viagate 0 guard 0 doports 0 \
        topc [expr {$gate eq "top"}] botc [expr {$gate eq "bottom"}]] $extra]
    magic::gencell sg13g2::$device $name {*}$p
}
# substrate or well tie strip under a rail
proc tie {type x1 y1 x2 y2} {
    rect $type $x1 $y1 $x2 $y2
    rect ${type}c [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}
# rail on Metal1 and Metal2, Via1 in the band vy1 to vy2
proc rail {x1 y1 x2 y2 vy1 vy2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    via 1 [expr {$x1 + 0.3}] $vy1 [expr {$x2 - 0.3}] $vy2
}

# Two tracks of one pair swap nets at x = 0, so that every wire of the tankp
# half mirrors a wire of the tankn half. Net "left far, right near" crosses
# on Metal3, net "left near, right far" on a Metal4 bridge. Each carries the half
# of a device that lies across the centre line: Via3 over the track's height and a
# bridge 2 um wide keep its RMS current within the Metal4 and Via3 limits.
proc crossover {near far} {
    set ylo [expr {min([lindex $near 0], [lindex $far 0])}]
    set yhi [expr {max([lindex $near 1], [lindex $far 1])}]
    set mid [expr {([lindex $near 0] + [lindex $near 1] + [lindex $far 0] + [lindex $far 1]) / 4.0}]
    set nc [expr {([lindex $near 0] + [lindex $near 1]) / 2.0}]
    set fc [expr {([lindex $far 0] + [lindex $far 1]) / 2.0}]
    set nh [expr {([lindex $near 1] - [lindex $near 0]) / 2.0 - 0.2}]
    set fh [expr {([lindex $far 1] - [lindex $far 0]) / 2.0 - 0.2}]
    rect m3 -0.75 $ylo 0.75 $yhi
    via 3 -2.85 [expr {$nc - $nh}] -1.55 [expr {$nc + $nh}]
    via 3 1.55 [expr {$fc - $fh}] 2.85 [expr {$fc + $fh}]
    rect m4 -3.49 $nc -1.49 $mid
    rect m4 -3.49 [expr {$mid - 1.0}] 3.49 [expr {$mid + 1.0}]
    rect m4 1.49 $mid 3.49 $fc
}
# bus tracks of a pair: left near and right far end short of the Metal3 cross
proc tracks {near far xe} {
    rect m3 -$xe [lindex $near 0] -1.35 [lindex $near 1]
    rect m3 -0.75 [lindex $near 0] $xe [lindex $near 1]
    rect m3 -$xe [lindex $far 0] 0.75 [lindex $far 1]
    rect m3 1.35 [lindex $far 0] $xe [lindex $far 1]
    crossover $near $far
}
# Metal2 lane from ystart to a track, Via2 at the track edge it comes from
proc lane {x ystart track from} {
    if {$from eq "above"} {
        set y [expr {[lindex $track 1] - 0.35}]
        set end [expr {$y - 0.06}]
    } else {
        set y [expr {[lindex $track 0] + 0.15}]
        set end [expr {$y + 0.26}]
    }
    rect m2 [expr {$x - 0.1}] $end [expr {$x + 0.1}] $ystart
    via 2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y + 0.2}]
}
# TopMetal1 tank stripes, joined to the near tank track under them (y1 to y2)
proc stripes {cell y1 y2 height} {
    mrect m6 -11 0 -4 $height
    mvia 3 -10.8 $y1 -4.2 $y2
    mvia 4 -10.8 $y1 -4.2 $y2
    mvia 5 -10.6 $y1 -4.4 $y2
    pin $cell tankp m6 -11 0 -4 $height
    pin $cell tankn m6 4 0 11 $height
}

# PMOS cross-coupled pair
proc draw_cross_pair_p {} {
    load cross_pair_p -silent
    set nf 22       ;# four pieces a device: 88 fingers, 176 um for start-up factor 3
    set w 2         ;# finger width, short drains for low tank load
    set l 0.13      ;# minimum length, most gm per tank capacitance
    set pitch 0.51  ;# contact column pitch of the kit generator at l = 0.13
    set gap 2.04    ;# between pieces: room for a gate lane of each
    set xc 4.08     ;# first column right of the centre line
    set xw 60       ;# half width
    set y0 9.4      ;# bottom of the pieces
    set height 16.3 ;# vdd rail 4 um for the pair's RMS supply current, twice its DC
    set far {1.6 4.6}    ;# 3 um tracks for the 1.5 mA drain current
    set near {5.6 8.6}

    # vss and vdd rails, ties
    rail -$xw 0 $xw 1.2 0.8 1.0
    tie ptap [expr {0.5 - $xw}] 0.1 [expr {$xw - 0.5}] 0.6
    rail -$xw 12.3 $xw $height 13.6 16.0
    rect nwell -58.6 [expr {$y0 + 0.06}] 58.6 13.6
    tie ntap -58 12.6 58 13.2
    tracks $near $far 56.2

    # pieces ABBA BAAB, A = XM1 (drain tankp), mirrored with A and B exchanged;
    # sources (even columns) on Metal1 only, drains (odd) on Metal2 lanes
    set span [expr {$nf * $pitch}]
    foreach side {-1 1} roles {{A B B A} {B A A B}} {
        set nearnet [expr {$side < 0 ? "tankp" : "tankn"}]
        foreach role $roles k {0 1 2 3} {
            set xr [expr {$xc + $k * ($span + $gap)}]
            set x0 [expr {$side > 0 ? $xr : -($xr + $span)}]
            mos p$side$k sg13_lv_pmos $x0 $y0 $nf $w $l bottom {viadrn 0}
            set drain [expr {$role eq "A" ? "tankp" : "tankn"}]
            for {set c 1} {$c < $nf} {incr c 2} {
                lane [expr {$x0 + $c * $pitch}] [expr {$y0 + 0.4}] [expr {$drain eq $nearnet ? $near : $far}] above
            }
            for {set c 0} {$c <= $nf} {incr c 2} {
                set x [expr {$x0 + $c * $pitch}]
                rect m1 [expr {$x - 0.15}] [expr {$y0 + 2.3}] [expr {$x + 0.15}] 12.3
            }
            # gate bar, widened and run out to a gate lane at each end
            rect m1 [expr {$x0 - 0.82}] [expr {$y0 - 0.6}] [expr {$x0 + $span + 0.82}] [expr {$y0 + 0.23}]
            foreach x [list [expr {$x0 - 0.66}] [expr {$x0 + $span + 0.66}]] {
                lane $x [expr {$y0 - 0.25}] [expr {$drain eq $nearnet ? $far : $near}] above
                via 1 [expr {$x - 0.1}] [expr {$y0 - 0.45}] [expr {$x + 0.1}] [expr {$y0 - 0.25}]
            }
        }
        # dummy of two fingers, every terminal on vdd
        set xr [expr {$xc + 4 * ($span + $gap)}]
        set x0 [expr {$side > 0 ? $xr : -($xr + 2 * $pitch)}]
        mos p${side}d sg13_lv_pmos $x0 $y0 2 $w $l bottom
        rect m1 [expr {$x0 - 0.15}] [expr {$y0 + 0.07}] [expr {$x0 + 2 * $pitch + 0.15}] 12.3
    }

    stripes cross_pair_p 5.8 8.0 $height
    pin cross_pair_p vss m1 -$xw 0 $xw 1.2
    pin cross_pair_p vdd m1 -$xw 12.3 $xw $height
    dict set ::size cross_pair_p [list -$xw 0 $xw $height]
}

# NMOS pair, AC-coupled from the opposite tank node
proc draw_cross_pair_n {} {
    load cross_pair_n -silent
    set nf 22       ;# four pieces a device: 88 fingers, 176 um for start-up factor 3
    set w 2         ;# finger width, short drains for low tank load
    set l 0.13      ;# minimum length, most gm per tank capacitance
    set cap 23.8    ;# cap_cmim side: 0.85 pF, five times the gate capacitance
    set rl 9        ;# rppd 0.5 x 9 um: about 4.7 kOhm, under 5 ns with the cap
    set pitch 0.51
    set gap 2.04
    set xc 4.08
    set xw 62       ;# half width, gate resistors at the sides
    set y0 5.2      ;# bottom of the pieces
    set height 27.4
    set tail {1.8 4.8}    ;# 3 mA source track, Metal1 to Metal3
    set near {8.8 11.8}   ;# tank tracks
    set far {12.8 15.8}
    set gnear {16.4 17.9} ;# gate tracks, 1.5 um for the coupling MIM's RMS current
    set gfar {18.4 19.9}

    # vss rail and substrate ties
    rail -$xw 0 $xw 1.2 0.8 1.0
    tie ptap [expr {0.5 - $xw}] 0.1 [expr {$xw - 0.5}] 0.6

    # tail track, pin at the left edge
    rect m1 -55.3 1.8 55.3 4.8
    rect m2 -55.3 1.8 55.3 4.8
    rect m3 -$xw 1.8 55.3 4.8
    via 1 -55 2.1 55 4.5
    via 2 -55 2.1 55 4.5
    tracks $near $far 56.2
    tracks $gnear $gfar 59.9

    # pieces ABBA BAAB, A = XM1 (drain tankp, gate gatep);
    # sources (even columns) on Metal1 only, drains (odd) on Metal2 lanes
    set span [expr {$nf * $pitch}]
    foreach side {-1 1} roles {{A B B A} {B A A B}} {
        set nearnet [expr {$side < 0 ? "tankp" : "tankn"}]
        set gatenear [expr {$side < 0 ? "gaten" : "gatep"}]
        foreach role $roles k {0 1 2 3} {
            set xr [expr {$xc + $k * ($span + $gap)}]
            set x0 [expr {$side > 0 ? $xr : -($xr + $span)}]
            mos n$side$k sg13_lv_nmos $x0 $y0 $nf $w $l top {viadrn 0}
            set drain [expr {$role eq "A" ? "tankp" : "tankn"}]
            set gate [expr {$role eq "A" ? "gatep" : "gaten"}]
            for {set c 1} {$c < $nf} {incr c 2} {
                lane [expr {$x0 + $c * $pitch}] [expr {$y0 + 2.15}] [expr {$drain eq $nearnet ? $near : $far}] below
            }
            for {set c 0} {$c <= $nf} {incr c 2} {
                set x [expr {$x0 + $c * $pitch}]
                rect m1 [expr {$x - 0.15}] 4.8 [expr {$x + 0.15}] [expr {$y0 + 0.25}]
            }
            # gate bar, widened and run out to a gate lane at each end
            rect m1 [expr {$x0 - 0.82}] [expr {$y0 + 2.32}] [expr {$x0 + $span + 0.82}] [expr {$y0 + 3.15}]
            foreach x [list [expr {$x0 - 0.66}] [expr {$x0 + $span + 0.66}]] {
                lane $x [expr {$y0 + 2.75}] [expr {$gate eq $gatenear ? $gnear : $gfar}] below
                via 1 [expr {$x - 0.1}] [expr {$y0 + 2.75}] [expr {$x + 0.1}] [expr {$y0 + 2.95}]
            }
        }
        # dummy of two fingers, every terminal on vss
        set xr [expr {$xc + 4 * ($span + $gap)}]
        set x0 [expr {$side > 0 ? $xr : -($xr + 2 * $pitch)}]
        mos n${side}d sg13_lv_nmos $x0 $y0 2 $w $l top
        rect m1 [expr {$x0 - 0.15}] 1.0 [expr {$x0 + 2 * $pitch + 0.15}] [expr {$y0 + 2.48}]
    }

    # coupling caps: C1 (tankn to gatep) right, C2 (tankp to gaten) left
    set c [dict merge [sg13g2::cap_cmim_defaults] [dict create w $cap l $cap doports 0]]
    foreach side {-1 1} name {c2 c1} {
        set x1 [expr {$side > 0 ? 13 : -38}]
        area $x1 1.5 $x1 1.5
        magic::gencell sg13g2::cap_cmim $name {*}$c
    }
    # top plates to the stripes, bottom plates to the near gate tracks
    mrect m6 11 2.3 14.5 25.7
    set y1 [expr {[lindex $gnear 1] - 0.55}]
    mvia 3 15 $y1 36 [expr {$y1 + 0.3}]
    mvia 4 15 $y1 36 [expr {$y1 + 0.3}]

    # gate resistors beside the dummies, vbn along the top, pin at the right edge
    set r [dict merge [sg13g2::rppd_defaults] [dict create w 0.5 l $rl bar 0 guard 0 doports 0]]
    set yr 16.8
    set ytop [expr {$yr + $rl + 0.86}]
    set vbn [list [expr {$ytop - 0.76}] [expr {$ytop + 0.24}]]
    rect m3 -59.9 [lindex $vbn 0] $xw [lindex $vbn 1]
    foreach side {-1 1} name {r2 r1} {
        set x1 [expr {$side > 0 ? 59 : -59.5}]
        area $x1 $yr $x1 $yr
        magic::gencell sg13g2::rppd $name {*}$r
        rect m2 [expr {$x1 + 0.07}] [expr {$yr - 0.36}] [expr {$x1 + 0.43}] [expr {$yr + 0.375}]
        via 2 [expr {$x1 + 0.15}] [expr {$yr - 0.3}] [expr {$x1 + 0.35}] [expr {$yr - 0.1}]
        rect m2 [expr {$x1 + 0.07}] [expr {$ytop - 0.72}] [expr {$x1 + 0.43}] [expr {$ytop - 0.005}]
        via 2 [expr {$x1 + 0.15}] [expr {$ytop - 0.66}] [expr {$x1 + 0.35}] [expr {$ytop - 0.46}]
    }

    stripes cross_pair_n 9.4 11.6 $height
    pin cross_pair_n vss m1 -$xw 0 $xw 1.2
    pin cross_pair_n tail m3 -$xw 1.8 [expr {1 - $xw}] 4.8
    pin cross_pair_n vbn m3 [expr {$xw - 1}] [lindex $vbn 0] $xw [lindex $vbn 1]
    dict set ::size cross_pair_n [list -$xw 0 $xw $height]
}

# tail current mirror interleaved with its enable switch
proc draw_tail_mirror {} {
    load tail_mirror -silent
    set nm 10       ;# mirror unit: 10 fingers of 5 um, six units make 300 um
    set wm 5
    set lm 0.5      ;# L >= 0.5 um for 5% mirror accuracy
    set pm 0.88     ;# contact column pitch at l = 0.5
    set ns 10       ;# switch unit: 10 fingers of 2 um, six units make 120 um
    set ws 2        ;# 120 um / 0.13 um drops under 25 mV at 3 mA
    set ls 0.13
    set ps 0.51
    set gap 2.04    ;# between units: room for the gate lanes
    set xc 1.02     ;# first column right of the centre line
    set xw 58       ;# half width
    set y0 2.5      ;# bottom of the units
    set height 17.6
    set source {8.4 10.4}   ;# mirror sources to switch drains
    set tail {11.0 14.0}    ;# 3 mA, pin at the left edge
    set nbias {14.6 15.6}   ;# pin at the right edge
    set en {16.2 17.2}      ;# pin at the right edge

    # vss rail (2 um for the 3 mA return) and substrate ties
    rail -$xw 0 $xw 2.0 1.3 1.7
    tie ptap [expr {0.5 - $xw}] 0.1 [expr {$xw - 0.5}] 1.0
    rect m3 -53.2 [lindex $source 0] 53.2 [lindex $source 1]
    rect m3 -$xw [lindex $tail 0] 53.2 [lindex $tail 1]
    rect m3 -53.9 [lindex $nbias 0] $xw [lindex $nbias 1]
    rect m3 -53.2 [lindex $en 0] $xw [lindex $en 1]

    # units S M S M S M from the centre out, mirrored about x = 0
    foreach side {-1 1} {
        set xr $xc
        foreach kind {S M S M S M} k {1 2 3 4 5 6} {
            set span [expr {$kind eq "S" ? $ns * $ps : $nm * $pm}]
            set x0 [expr {$side > 0 ? $xr : -($xr + $span)}]
            set x1 [expr {$x0 + $span}]
            if {$kind eq "S"} {
                # switch: sources (even columns) down to vss, drains up to the source track
                mos s$side$k sg13_lv_nmos $x0 $y0 $ns $ws $ls top {viadrn 0}
                for {set c 0} {$c <= $ns} {incr c} {
                    set x [expr {$x0 + $c * $ps}]
                    if {$c % 2} {
                        lane $x [expr {$y0 + 2.15}] $source below
                    } else {
                        rect m1 [expr {$x - 0.15}] 2.0 [expr {$x + 0.15}] [expr {$y0 + 0.25}]
                    }
                }
                # gate bar out to an en lane at each end
                rect m1 [expr {$x0 - 0.82}] [expr {$y0 + 2.32}] [expr {$x1 + 0.82}] [expr {$y0 + 3.15}]
                foreach x [list [expr {$x0 - 0.66}] [expr {$x1 + 0.66}]] {
                    lane $x [expr {$y0 + 2.75}] $en below
                    via 1 [expr {$x - 0.1}] [expr {$y0 + 2.75}] [expr {$x + 0.1}] [expr {$y0 + 2.95}]
                }
            } else {
                # mirror: sources (even columns) to the source track, drains to tail
                mos m$side$k sg13_lv_nmos $x0 $y0 $nm $wm $lm bottom
                for {set c 0} {$c <= $nm} {incr c} {
                    lane [expr {$x0 + $c * $pm}] [expr {$y0 + 5.34}] [expr {$c % 2 ? $tail : $source}] below
                }
                # gate bar out to an nbias lane on the outer side
                set xo [expr {$side > 0 ? $x1 : $x0}]
                set x [expr {$xo + 0.75 * $side}]
                rect m1 $xo [expr {$y0 - 0.15}] [expr {$x + 0.16 * $side}] [expr {$y0 + 0.23}]
                lane $x [expr {$y0 - 0.09}] $nbias below
                via 1 [expr {$x - 0.1}] [expr {$y0 - 0.09}] [expr {$x + 0.1}] [expr {$y0 + 0.11}]
            }
            set xr [expr {$xr + $span + $gap}]
        }
        # dummy of two mirror fingers, every terminal on vss
        set x0 [expr {$side > 0 ? $xr : -($xr + 2 * $pm)}]
        mos m${side}d sg13_lv_nmos $x0 $y0 2 $wm $lm bottom
        rect m1 [expr {$x0 - 0.15}] 1.8 [expr {$x0 + 2 * $pm + 0.15}] [expr {$y0 + 5.3}]
    }

    pin tail_mirror vss m1 -$xw 0 $xw 2.0
    pin tail_mirror tail m3 -$xw [lindex $tail 0] [expr {1 - $xw}] [lindex $tail 1]
    pin tail_mirror nbias m3 [expr {$xw - 1}] [lindex $nbias 0] $xw [lindex $nbias 1]
    pin tail_mirror en m3 [expr {$xw - 1}] [lindex $en 0] $xw [lindex $en 1]
    dict set ::size tail_mirror [list -$xw 0 $xw $height]
}

# varactor sections: varactor_pair with its wells on vtune, varactor_pair_vdd with them on vdd
set tank(varactor_finger)   5.4   ;# 32 x 5.4 um = 172.8 um a side, against the smaller coupling MIM
set tank(varactor_fingers)  32
set tank(varactor_length)   0.3   ;# longer than minimum for a wider inversion-mode swing
set tank(varactor_mim)      18.6  ;# 0.52 pF: section 0's gate within 1.65 V of a railed Vtune
set tank(varactor_mim_vdd)  22.9  ;# 0.79 pF: section 1's span against the bank step
set tank(varactor_bias)     5.4   ;# rppd 0.5 um wide, 2.8 kohm gate bias from vgate

# switched bank unit
set tank(bank_mim)          11.65 ;# two in series; sets the band step against the varactors' span
set tank(switch_finger)     2.0   ;# 2 x 10 fingers = 40 um, Ron for unit Q near 40
set tank(switch_fingers)    10    ;# per half; halves stacked with opposite end nets
set tank(plate_segments)    3     ;# rhigh 3 x 10 um in series, 98 kohm plate bias, 15 um2 of body
set tank(plate_segment)     10.0
set tank(clamp_width)       0.5   ;# holds the plate at vss when bit is on
set tank(inverter_pmos)     1.0
set tank(inverter_nmos)     0.5
set tank(follower_width)    0.5   ;# off level of the plates
set tank(bleed_width)       0.15  ;# weak pull-down of platebias
set tank(bleed_length)      10.0



# metals lo..hi on one rectangle with via arrays between them
proc stack {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} { rect m$m $x1 $y1 $x2 $y2 }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}
proc pair_stack {lo hi x1 y1 x2 y2} {
    stack $lo $hi $x1 $y1 $x2 $y2
    stack $lo $hi [expr {-$x2}] $y1 [expr {-$x1}] $y2
}

# one generated device cell, made once, placed by its origin
proc device {type args} {
    set p [magic::gencell_defaults $type sg13g2 [dict create doports 0 {*}$args]]
    set name ${type}_[magic::get_gencell_hash $p]
    if {[cellname list exists $name] ne "0"} { return $name }
    return [magic::gencell_makecell sg13g2::$type {*}$p]
}
proc inst {cell x y {orient 0}} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
}


# vss rail with substrate ties, full width
proc vss_rail {cell width} {
    set w [expr {$width / 2.0}]
    rect psd [expr {-$w + 0.2}] 0.1 [expr {$w - 0.2}] 0.6
    rect psc [expr {-$w + 0.3}] 0.17 [expr {$w - 0.3}] 0.53
    rect via1 [expr {-$w + 0.3}] 0.15 [expr {$w - 0.3}] 0.55
    rect m1 -$w 0 $w 0.7
    pin $cell vss m2 -$w 0 $w 0.7
}


proc draw_varactor_pair {cell s well} {
    global tank
    load $cell -silent
    set nf $tank(varactor_fingers)
    set pitch [expr {$tank(varactor_length) + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]        ;# outer stripe centres
    set height [expr {$s + 1.8}]
    # devices and MIMs centred where the wider MIM puts them, whatever this section's MIM
    set xc [expr {-(2.4 + $tank(varactor_mim_vdd) / 2.0)}]
    set yc [expr {$height / 2.0}]
    set fw $tank(varactor_finger)
    set yv [expr {2.9 + $fw / 2.0}]               ;# varactor origin, its diffusion from y 2.9
    set xr [expr {$xc - $half - 2.1}]            ;# bias resistor, outside the well
    set yr [expr {0.45 + $fw}]                   ;# top end level with the gate strap
    set yt [expr {$yv + $fw / 2.0 + 1.3}]        ;# well tie on vdd, above the gate strap
    set width 64.0
    set w [expr {$width / 2.0}]

    # devices
    set varactor [device sg13_lv_pmos w $tank(varactor_finger) nf $nf l $tank(varactor_length) \
        conn_gates 1 viagate 0 topc 1 botc 0]
    set mim [device cap_cmim w $s l $s]
    set bias [device rppd w 0.5 l $tank(varactor_bias) bar 0 guard 0]
    foreach side {-1 1} {
        inst $varactor [expr {$side * $xc}] $yv
        inst $mim [expr {$side * $xc}] $yc
        inst $bias [expr {$side * $xr}] $yr
    }

    # vtune: a strip under the varactor joined to every source and drain, which ties the
    # well too where the well is on vtune
    set x1 [expr {$xc - $half}]
    set x2 [expr {$xc + $half}]
    set top [expr {$well eq "vtune" ? $yv + $fw / 2.0 + 0.2 : $yt + 1.06}]
    mrect nwell [expr {$x1 - 0.46}] 1.4 [expr {$x2 + 0.46}] $top
    if {$well eq "vtune"} {
        mrect nsd [expr {$x1 - 0.07}] 1.78 [expr {$x2 + 0.07}] 2.44
        mrect nsc $x1 1.85 $x2 2.37
    }
    mrect m1 [expr {$x1 - 0.15}] 1.8 [expr {$x2 + 0.15}] 2.45
    mrect m2 [expr {$x1 - 0.15}] 1.8 [expr {$x2 + 0.15}] 2.45
    mrect via1 $x1 1.85 $x2 2.4
    mrect via2 $x1 1.85 $x2 2.4
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x1 + $k * $pitch}]
        mrect m1 [expr {$x - 0.15}] 2.45 [expr {$x + 0.15}] [expr {$yv - $fw / 2.0 - 0.025}]
        mrect m2 [expr {$x - 0.1}] 2.45 [expr {$x + 0.1}] [expr {$yv - $fw / 2.0 - 0.065}]
    }

    # gate strap on metal1, five short stacks up to the MIM bottom plate, spread over the MIM;
    # a full-length stack would add about 5 fF from each gate to ground
    mrect m1 $x1 [expr {$yv + $fw / 2.0 + 0.045}] $x2 [expr {$yv + $fw / 2.0 + 0.75}]
    foreach dx {-9 -4.5 0 4.5 9} {
        set x [expr {$xc + $dx * $s / $tank(varactor_mim_vdd)}]
        pair_stack 1 4 [expr {$x - 0.5}] [expr {$yv + $fw / 2.0 + 0.1}] [expr {$x + 0.5}] [expr {$yv + $fw / 2.0 + 0.75}]
        mrect via4 [expr {$x - 0.45}] [expr {$yv + $fw / 2.0 + 0.15}] [expr {$x + 0.45}] [expr {$yv + $fw / 2.0 + 0.7}]
    }

    # bias resistor: top end to the gate strap, bottom end to vgate
    mrect m1 [expr {$xr - 0.23}] [expr {$yr + 2.795}] $x1 [expr {$yr + 3.085}]
    mrect m2 [expr {$xr - 0.18}] [expr {$yr + 2.85}] $x1 [expr {$yr + 3.125}]
    mrect m2 [expr {$xr - 0.3}] 0.95 [expr {$xr + 0.3}] [expr {$yr - 2.75}]
    mrect via2 [expr {$xr - 0.2}] 1.0 [expr {$xr + 0.2}] 1.4

    # well on vdd: a tie strip across each varactor, joined on Metal2 to a rail at the edge
    if {$well eq "vdd"} {
        mrect nsd [expr {$x1 - 0.07}] $yt [expr {$x2 + 0.07}] [expr {$yt + 0.66}]
        mrect nsc $x1 [expr {$yt + 0.07}] $x2 [expr {$yt + 0.59}]
        mrect m1 [expr {$x1 - 0.15}] [expr {$yt + 0.02}] [expr {$x2 + 0.15}] [expr {$yt + 0.67}]
        mrect via1 $x1 [expr {$yt + 0.07}] $x2 [expr {$yt + 0.62}]
        pin $cell vdd m2 -$w [expr {$yt + 0.02}] $w [expr {$yt + 0.67}]
    }

    # rails, tracks and pins
    vss_rail $cell $width
    rect m3 -$w 0.9 $w 1.5
    rect m3 -$w 1.8 $w 2.45
    pin $cell vgate m3 -$w 0.5 [expr {-$w + 1.0}] 1.5
    pin $cell vtune m3 -$w 1.8 [expr {-$w + 1.0}] 2.8
    pin $cell tankp m6 -11 0 -4 $height
    pin $cell tankn m6 4 0 11 $height
    dict set ::size $cell [list -$w 0 $w $height]
}

proc draw_bank_unit {} {
    global tank
    set cell bank_unit
    load $cell -silent
    set height 13.7
    set width 68.0
    set w [expr {$width / 2.0}]
    set yc [expr {$height / 2.0}]
    set xm -7.5                                  ;# MIM centre under the tankp stripe
    set yb 3.65                                  ;# lower switch half
    set ya 10.05                                 ;# upper switch half
    set n $tank(plate_segments)
    set x0 -15.0                                 ;# inner resistor segment, tankp side
    set xn [expr {$x0 - ($n - 1) * 0.98}]        ;# outer segment
    set yr 7.3
    set top [expr {$yr + 5.055}]                 ;# resistor end pads on metal2
    set bottom [expr {$yr - 5.425}]

    # devices; the switch halves turned so that their stripes run along x
    set mim [device cap_cmim w $tank(bank_mim) l $tank(bank_mim)]
    set switch [device sg13_lv_nmos w $tank(switch_finger) nf $tank(switch_fingers) l 0.13 \
        conn_gates 1 viagate 0 viasrc 0 viadrn 0]
    set res [device rhigh w 0.5 l $tank(plate_segment) nx $n bar 0 guard 0]
    set small {l 0.13 nf 1 viagate 0}
    set clampp [device sg13_lv_nmos w $tank(clamp_width) {*}$small topc 1 botc 0 viadrn 0]
    set clampn [device sg13_lv_nmos w $tank(clamp_width) {*}$small topc 1 botc 0 viasrc 0]
    set inverter_n [device sg13_lv_nmos w $tank(inverter_nmos) {*}$small topc 1 botc 0]
    set inverter_p [device sg13_lv_pmos w $tank(inverter_pmos) {*}$small topc 0 botc 1]
    set follower [device sg13_lv_nmos w $tank(follower_width) {*}$small topc 0 botc 1 viasrc 0]
    set bleed [device sg13_lv_nmos w $tank(bleed_width) l $tank(bleed_length) nf 1 \
        viagate 0 viasrc 0 viadrn 0 topc 1 botc 0]
    foreach side {-1 1} {
        inst $mim [expr {$side * $xm}] $yc
        inst $res [expr {$side * ($x0 + $xn) / 2.0}] $yr
    }
    inst $switch 0 $yb 90
    inst $switch 0 $ya 90
    inst $clampp -4.5 1.6
    inst $clampn 4.5 1.6
    inst $bleed 8.6 2.9
    inst $inverter_n 5.5 4.6
    inst $inverter_p 5.5 8.9
    inst $follower 8.5 10.8

    # switch: platep comb to the left spine, platen comb to the right one.
    # Every finger row holds both plates, so the comb is a mirror shifted by one
    # stripe; the halves end in opposite plates to give each plate 11 stripes.
    # Each stripe's via and metal2 stop at the centre: 7 fF less between plates.
    for {set k 0} {$k <= $tank(switch_fingers)} {incr k} {
        foreach {y p} [list [expr {$ya + 2.55 - 0.51 * $k}] [expr {$k % 2 == 0}] \
                            [expr {$yb + 2.55 - 0.51 * $k}] [expr {$k % 2 == 1}]] {
            set s [expr {$p ? -1 : 1}]
            rect m2 0 [expr {$y - 0.12}] [expr {$s * 2.7}] [expr {$y + 0.12}]
            rect via1 [expr {$s * 0.05}] [expr {$y - 0.1}] [expr {$s * 0.88}] [expr {$y + 0.1}]
        }
    }
    mrect m2 -2.7 [expr {$yb - 2.7}] -1.7 [expr {$ya + 2.7}]
    foreach {y1 y2} {1.2 6.2 7.5 11.9} {
        pair_stack 2 4 -2.7 $y1 -1.7 $y2
        mrect via4 -2.65 [expr {$y1 + 0.05}] -1.75 [expr {$y2 - 0.05}]
    }

    # switch gates to bit between the halves
    mrect m1 1.14 [expr {$yb - 2.55}] 1.3 [expr {$ya + 2.55}]
    pair_stack 1 3 1.02 6.65 1.42 7.05

    # plate clamps, each with a via on its inner stripe only
    mrect m1 -4.885 0.6 -4.625 1.685
    mrect m2 -4.345 1.35 -2.7 1.7
    mrect m1 -4.7 1.895 -4.3 2.75
    pair_stack 1 2 -4.7 2.35 -4.3 2.75
    mrect m2 -4.7 2.35 -4.3 7.05
    pair_stack 2 3 -4.7 6.65 -4.3 7.05

    # plate bias resistors, segments joined in series
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$x0 - 0.98 * $i}]
        set xb [expr {$xa - 0.98}]
        set y [expr {$i % 2 == 0 ? $top : $bottom}]
        mrect m1 [expr {$xb - 0.23}] [expr {$y + 0.04}] [expr {$xa + 0.23}] [expr {$y + 0.33}]
        mrect m2 [expr {$xb - 0.18}] $y [expr {$xa + 0.18}] [expr {$y + 0.37}]
    }
    mrect m2 [expr {$x0 - 0.18}] $bottom -12.8 [expr {$bottom + 0.37}]
    pair_stack 2 4 -13.4 1.9 -12.8 2.9
    mrect via4 -13.35 1.95 -12.85 2.85
    mrect m2 [expr {$xn - 0.3}] $top [expr {$xn + 0.3}] [expr {$top + 0.37}]
    mrect via2 [expr {$xn - 0.25}] [expr {$top + 0.05}] [expr {$xn + 0.25}] [expr {$top + 0.32}]
    rect m3 [expr {$xn - 0.3}] 12.38 [expr {-$xn + 0.3}] 12.78   ;# platebias
    set rb [expr {$yr - 5.43}]
    set rt [expr {$yr + 5.43}]

    # bleed: source to vss, drain up to platebias, gate on bitn
    rect m1 3.25 0.6 3.51 2.88
    rect m1 13.69 2.52 14.2 2.88
    stack 1 2 13.69 2.52 14.2 2.88
    rect m2 13.69 2.52 14.2 12.78
    stack 2 3 13.69 12.38 14.2 12.78
    stack 1 2 6.0 3.025 6.5 3.5

    # inverter for bit
    rect m2 5.095 0.5 5.395 4.8
    rect m2 5.655 4.4 6.4 4.8
    rect m1 5.37 4.895 5.63 8.355
    stack 1 3 5.3 6.65 5.7 7.05
    rect m2 5.655 8.7 6.4 9.1
    rect m2 5.095 8.6 5.395 13.0
    rect m2 6.1 3.025 6.4 10.3
    rect nwell 3.75 8.185 6.215 9.805
    rect nsd 4.05 8.6 4.6 9.3
    rect nsc 4.12 8.67 4.53 9.23
    rect m1 4.05 8.6 4.6 9.3
    rect m1 4.05 8.65 5.375 9.0

    # follower: gate on bitn, source to platebias, drain to vdd
    rect m2 6.1 9.9 8.7 10.3
    stack 1 2 8.3 9.9 8.7 10.3
    rect m1 8.3 9.9 8.7 10.505
    rect m2 8.1 10.7 8.4 12.78
    stack 2 3 8.1 12.38 8.4 12.78
    rect m1 8.625 10.715 8.885 13.0

    # rails, bit line and pins
    vss_rail $cell $width
    rect m1 -$w 13.0 $w 13.7
    rect via1 [expr {-$w + 0.3}] 13.1 [expr {$w - 0.3}] 13.6
    pin $cell vdd m2 -$w 13.0 $w 13.7
    rect m3 -$w 6.65 $w 7.05
    pin $cell bit m3 -$w 6.35 [expr {-$w + 1.0}] 7.35
    pin $cell tankp m6 -11 0 -4 $height
    pin $cell tankn m6 4 0 11 $height
    dict set ::size $cell [list -$w 0 $w $height]
}

# top: rows straddling the tank bus, supply straps and signal lines at the sides

set top(gap)       2.5   ;# between rows: rails of opposite nets, wells apart
set top(vss_x)     -70   ;# Metal2 vss strap, left of every row
set top(vdd_x)     66    ;# Metal2 vdd strap, right of every row
set top(strap)     4     ;# strap width
set top(line)      2     ;# Metal4 signal line width
set top(decouple)  20    ;# vtune decoupling MIMs, four in a row

# Metal4 signal lines: net and the x of its left edge
set top(left)  {vtune -80 vgb -84 band2 -88 band1 -92 band0 -96 vgh -100}
set top(right) {vbn 74 nbias 78 en 82}

# a Metal3 jog from an edge pin to its Metal4 line, with the via on the line
proc jog {x1 y1 x2 y2 line} {
    rect m3 $x1 $y1 $x2 $y2
    set w $::top(line)
    via 3 [expr {$line + 0.3}] [expr {$y1 + 0.1}] [expr {$line + $w - 0.3}] [expr {$y2 - 0.1}]
}
proc line_x {net} {
    foreach side {left right} {
        if {[dict exists $::top($side) $net]} { return [dict get $::top($side) $net] }
    }
    error "no line for $net"
}
# joins a placed leaf's edge pin to the line of net
proc tie_pin {leaf y0 pin net} {
    lassign [dict get $::pins $leaf $pin] layer x1 y1 x2 y2
    set y1 [expr {$y0 + $y1}]
    set y2 [expr {$y0 + max($y2, $y1 - $y0 + 1.0)}]
    if {$net eq "vss"} {
        set x $::top(vss_x)
        rect m3 $x $y1 $x1 $y2
        via 2 [expr {$x + 0.3}] [expr {$y1 + 0.1}] [expr {$x + $::top(strap) - 0.3}] [expr {$y2 - 0.1}]
        return
    }
    set x [line_x $net]
    if {$x < 0} {
        jog [expr {$x}] $y1 $x1 $y2 $x
    } else {
        jog $x2 $y1 [expr {$x + $::top(line)}] $y2 $x
    }
}
# joins a rail of a placed leaf to the strap of its net on Metal2
proc tie_rail {leaf y0 pin} {
    lassign [dict get $::pins $leaf $pin] layer x1 y1 x2 y2
    if {$pin eq "vss"} {
        rect m2 $::top(vss_x) [expr {$y0 + $y1}] $x1 [expr {$y0 + $y2}]
    } else {
        rect m2 $x2 [expr {$y0 + $y1}] [expr {$::top(vdd_x) + $::top(strap)}] [expr {$y0 + $y2}]
    }
}

proc draw_vco_core {} {
    global top
    foreach leaf {cross_pair_p cross_pair_n tail_mirror bank_unit} { draw_$leaf }
    draw_varactor_pair varactor_pair $::tank(varactor_mim) vtune
    draw_varactor_pair varactor_pair_vdd $::tank(varactor_mim_vdd) vdd
    load vco_core -silent
    set decouple [device cap_cmim w $top(decouple) l $top(decouple)]

    # rows from the bottom: instance, leaf; the pins each joins to a line
    set rows {
        xtail tail_mirror {nbias nbias en en}
        xpairn cross_pair_n {vbn vbn}
        xbank0 bank_unit {bit band0} xbank1 bank_unit {bit band1} xbank2 bank_unit {bit band1}
        xbank3 bank_unit {bit band2} xbank4 bank_unit {bit band2} xbank5 bank_unit {bit band2}
        xbank6 bank_unit {bit band2}
        xvar1 varactor_pair_vdd {vtune vtune vgate vgh}
        xvar0 varactor_pair {vtune vtune vgate vgb}
        xpairp cross_pair_p {}
    }

    # vtune decoupling under the tail: top plates on vtune, bottom plates on vss
    set d [expr {$top(decouple) / 2.0 + 0.6}]
    set yd [expr {$d + 1.5}]
    foreach x {-69 -23 23 69} {
        inst $decouple [expr {$x * 0.5 * 1.0}] $yd
    }
    set y [expr {2 * $d + 1.5 + $top(gap)}]
    set bottom_of_bus ""
    foreach {name leaf joins} $rows {
        lassign [dict get $::size $leaf] x1 y1 x2 y2
        area 0 $y 0 $y
        getcell $leaf child 0 0 parent 0 [grid $y]um
        identify $name
        dict for {pin net} $joins { tie_pin $leaf $y $pin $net }
        foreach rail {vss vdd} {
            if {[dict exists $::pins $leaf $rail]} { tie_rail $leaf $y $rail }
        }
        # TopVia2 from the tank stripes to the bus
        if {[dict exists $::pins $leaf tankp]} {
            if {$bottom_of_bus eq ""} { set bottom_of_bus $y }
            rect via6 -10.5 [expr {$y + 0.5}] -4.5 [expr {$y + $y2 - 0.5}]
            rect via6 4.5 [expr {$y + 0.5}] 10.5 [expr {$y + $y2 - 0.5}]
        }
        dict set ::placed $name [list $leaf $y]
        set y [expr {$y + $y2 + $top(gap)}]
    }
    set height $y

    # tail: Metal3 from the NMOS pair's pin down to the mirror's
    lassign [dict get $::placed xtail] leaf ytail
    lassign [dict get $::placed xpairn] leaf ypair
    lassign [dict get $::pins tail_mirror tail] layer tx1 ty1 tx2 ty2
    lassign [dict get $::pins cross_pair_n tail] layer px1 py1 px2 py2
    rect m3 -66 [expr {$ytail + $ty1}] $tx2 [expr {$ytail + $ty2}]
    rect m3 -66 [expr {$ypair + $py1}] $px2 [expr {$ypair + $py2}]
    rect m3 -66 [expr {$ytail + $ty1}] -63 [expr {$ypair + $py2}]

    # tank bus on TopMetal2, coil terminals at the top edge
    rect m7 -12 $bottom_of_bus -3 [expr {$height + 10}]
    rect m7 3 $bottom_of_bus 12 [expr {$height + 10}]
    pin vco_core tankp m7 -12 [expr {$height + 5}] -3 [expr {$height + 10}]
    pin vco_core tankn m7 3 [expr {$height + 5}] 12 [expr {$height + 10}]

    # decoupling plates: top plates joined on TopMetal1 and dropped to the vtune line,
    # bottom plates joined on Metal4 under their edge and dropped to the vss strap
    rect m6 -55 [expr {$yd - 2}] 35 [expr {$yd + 2}]
    set xv [line_x vtune]
    rect m6 $xv [expr {$yd - 2}] -55 [expr {$yd + 2}]
    rect via5 [expr {$xv + 0.3}] [expr {$yd - 1.5}] [expr {$xv + 1.7}] [expr {$yd + 1.5}]
    rect m5 [expr {$xv}] [expr {$yd - 2}] [expr {$xv + 2}] [expr {$yd + 2}]
    rect via4 [expr {$xv + 0.3}] [expr {$yd - 1.5}] [expr {$xv + 1.7}] [expr {$yd + 1.5}]
    foreach x {-69 -23 23 69} {
        set xc [expr {$x * 0.5}]
        rect via4 [expr {$xc - 9}] [expr {$yd - $d + 0.4}] [expr {$xc + 9}] [expr {$yd - $d + 1.4}]
        rect via3 [expr {$xc - 9}] [expr {$yd - $d + 0.4}] [expr {$xc + 9}] [expr {$yd - $d + 1.4}]
        rect via2 [expr {$xc - 9}] [expr {$yd - $d + 0.4}] [expr {$xc + 9}] [expr {$yd - $d + 1.4}]
    }
    rect m2 $top(vss_x) 0.6 50 3.0
    pin vco_core vss m2 $top(vss_x) 0.6 [expr {$top(vss_x) + $top(strap)}] 1.8

    # supply straps
    rect m2 $top(vss_x) 0.6 [expr {$top(vss_x) + $top(strap)}] $height
    rect m2 $top(vdd_x) 0 [expr {$top(vdd_x) + $top(strap)}] $height
    pin vco_core vdd m2 $top(vdd_x) [expr {$height - 2}] [expr {$top(vdd_x) + $top(strap)}] $height

    # signal lines, labelled at the bottom edge
    foreach side {left right} {
        dict for {net x} $top($side) {
            rect m4 $x 0 [expr {$x + $top(line)}] $height
            pin vco_core $net m4 $x 0 [expr {$x + $top(line)}] 2
        }
    }
}

# batch run from the project root: make layout
drc off
draw_vco_core
load vco_core
gds write build/layout/vco_core.gds
quit -noprompt
