file mkdir build/layout
load cp -force
select top cell
snap internal

# FLOORPLAN
# Four strips are stacked, each a row of NMOS on its vss rail, a channel of horizontal metal2 tracks and a row of
# PMOS under its vdd rail. Neighbouring strips are mirrored so that they share a rail and an n-well:
#   logic     enable inverter, then the up and dn enable gates drawn by the same lines at two x offsets
#   switches  the up and dn steering switches drawn alike, then the replica's switches
#   current   the sink, its replica, the bias diode and the pt mirror interdigitated in one ring of p-taps,
#             and over them the source with its replica interdigitated in one ring of n-taps; dummies end both rows
#   amplifier the dump buffer and the replica amplifier, each with its pairs side by side
# Gates drop to their track on metal1 and sources and drains on metal3, so a drop crosses other tracks freely.
# Nets shared by two strips leave on metal3 columns at the right edge. The script stops if two drops or two
# tracks of different nets touch.
set pitch_track 0.56
set gap 0.8
set rail_half 0.8
set x_start 4.6

# DEVICES (name type w l nf even odd gate; stripes alternate even and odd from the left)
set half_logic {
    mark  - 0  0    0 X_drive - -
    gap   - 1.6 0   0 - - -
    X_na3 n 10 0.13 2 X_na  Xbi  X
    X_na4 n 10 0.13 2 vss   X_na en
    X_no3 n 5  0.13 1 Xi    vss  Xb
    X_no4 n 5  0.13 1 Xi    vss  en_n
    X_na1 p 10 0.13 2 vdd   Xbi  X
    X_na2 p 10 0.13 2 vdd   Xbi  en
    X_no1 p 20 0.13 4 vdd   X_no en_n
    X_no2 p 20 0.13 4 Xi    X_no Xb
}
set half_switch {
    goto  - 0  0    0 X_drive - -
    gap   - 1.6 0   0 - - -
    X_out_n  n 6  0.13 2 S out Xi
    X_dump_n n 6  0.13 2 S vx  Xbi
    X_out_p  p 16 0.13 4 S out Xbi
    X_dump_p p 16 0.13 4 S vx  Xi
}
proc half {template side source} {
    return [string map [list X_drive ${side}_drive X_ ${side}_ Xbi ${side}bi Xb ${side}b Xi ${side}i X $side S $source] $template]
}

set logic [concat {
    en_n n 1 0.13 1 en_n vss en
    en_p p 2 0.13 1 en_n vdd en
    gap - 1.0 0 0 - - -
} [half $half_logic up ps] {gap - 1.0 0 0 - - -} [half $half_logic dn ns]]

set switches [concat [half $half_switch up ps] {gap - 1.0 0 0 - - -} [half $half_switch dn ns] {
    gap - 1.0 0 0 - - -
    rep_sn1 n 3 0.13 1 rep rn  vdd
    rep_sn2 n 3 0.13 1 rep rp  vdd
    rep_sp1 p 8 0.13 2 rn  rep vss
    rep_sp2 p 8 0.13 2 rp  rep vss
}]

# Matched rows: S sink, R replica, B bias diode, P pt mirror, D dummy. Every unit is one 8 um finger (NMOS) or
# one 5 um finger (PMOS) in the same orientation, and the centroids of S and R fall on the row's middle.
set units_n {
    D {vss vss vss} S {ns vss ib} R {rn vss ib} B {ib vss ib} P {pt vss ib}
}
set units_p {
    D {vdd vdd vdd} S {ps vdd pb} R {rp vdd pb}
}
set current {}
set k 0
foreach unit [split DSRSSRSSRBPSSRSSRSD ""] {
    lassign [dict get $units_n $unit] even odd gate
    lappend current cur_n[incr k] n 8 2 1 $even $odd $gate
}
lappend current gap p 15.0 0 0 - - -
foreach unit [split DSRSSRSSRSSRSD ""] {
    lassign [dict get $units_p $unit] even odd gate
    lappend current cur_p[incr k] p 5 0.5 1 $even $odd $gate
}

set amplifier {
    buf_tail_n n 4 2   1 buf_tn vss    ib
    buf_in1    n 4 0.5 1 buf_ps buf_tn out
    buf_in2    n 4 0.5 1 buf_pb buf_tn vx
    buf_nsd    n 2 1   1 buf_ns vss    buf_ns
    buf_nso    n 2 1   1 vx     vss    buf_ns
    buf_nbd    n 2 1   1 buf_nb vss    buf_nb
    buf_nbo    n 2 1   1 buf_ps vss    buf_nb
    buf_tail_p p 4 1   1 buf_tp vdd    pt
    buf_ip1    p 8 0.5 2 buf_ns buf_tp out
    buf_ip2    p 8 0.5 2 buf_nb buf_tp vx
    buf_psd    p 4 1   1 buf_ps vdd    buf_ps
    buf_pso    p 4 1   1 vx     vdd    buf_ps
    buf_pbd    p 4 1   1 buf_pb vdd    buf_pb
    buf_pbo    p 4 1   1 buf_ns vdd    buf_pb
    gap        - 1.0 0 0 - - -
    rep_tail_n n 4 2   1 rep_tn vss    ib
    rep_in1    n 4 0.5 1 rep_ps rep_tn rep
    rep_in2    n 4 0.5 1 rep_pb rep_tn out
    rep_nsd    n 2 0.6 1 rep_ns vss    rep_ns
    rep_nso    n 2 0.6 1 pb     vss    rep_ns
    rep_nbd    n 2 0.6 1 rep_nb vss    rep_nb
    rep_nbo    n 2 0.6 1 rep_ps vss    rep_nb
    rep_tail_p p 4 1   1 rep_tp vdd    pt
    rep_ip1    p 8 0.5 2 rep_ns rep_tp rep
    rep_ip2    p 8 0.5 2 rep_nb rep_tp out
    rep_psd    p 4 0.6 1 rep_ps vdd    rep_ps
    rep_pso    p 4 0.6 1 pb     vdd    rep_ps
    rep_pbd    p 4 0.6 1 rep_pb vdd    rep_pb
    rep_pbo    p 4 0.6 1 rep_ns vdd    rep_pb
    pt_p       p 8 1   2 pt     vdd    pt
}

# TRACKS (index in the channel, counted from the NMOS side; nets that share an index never overlap in x)
set tracks_logic {en 0 en_n 1 up 2 dn 2 upb 3 dnb 3 up_na 4 dn_na 4 up_no 5 dn_no 5 upbi 6 dnbi 6 upi 7 dni 7}
set tracks_switches {out 0 vx 1 upi 2 dni 2 upbi 3 dnbi 3 ps 4 ns 5 rep 6 rn 7 rp 8 vdd 9 vss 10}
# the current strip's NMOS and PMOS share x, so the NMOS nets keep the lower tracks
set tracks_current {ib 0 ns 1 rn 2 pt 3 rp 4 ps 5 pb 6}
set tracks_amplifier {
    buf_tn 0 rep_tn 0 buf_ps 1 rep_ps 1 buf_pb 2 rep_pb 2 buf_ns 3 rep_ns 3 buf_nb 4 rep_nb 4 buf_tp 5 rep_tp 5
    ib 6 out 7 vx 8 pt 9 pb 10 rep 11
}

# The switch drives climb from the enable gates' tracks straight to the switches' tracks on metal3, in a zone
# kept free at the start of each half, because their wiring load slows the steering gates (net, zone, offset).
set jumpers {upbi up_drive 0.5 upi up_drive 1.1 dnbi dn_drive 0.5 dni dn_drive 1.1}
set jumper_ys [dict create]

# strip name, devices, tracks, whether NMOS and PMOS share x, ring of taps round each row
set strips [list \
    logic $logic $tracks_logic 0 0 \
    switches $switches $tracks_switches 0 0 \
    current $current $tracks_current 1 1 \
    amplifier $amplifier $tracks_amplifier 0 0]

# DRAWING HELPERS
# Every y goes through the strip's base and sign, so a mirrored strip is drawn by the same lines.
set s 1
set base 0
proc grid {v} {return [expr {round($v * 200) / 200.0}]}
proc gy {y} {global s base; return [expr {$base + $s * $y}]}
proc R {layer x1 y1 x2 y2} {
    set ya [grid [gy $y1]]
    set yb [grid [gy $y2]]
    set xa [grid $x1]
    set xb [grid $x2]
    box [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    paint $layer
}
proc V {layer x y {h 0.1}} {R $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]}

# wires checked against each other: layer net x1 y1 x2 y2 in global um
set wires {}
proc W {layer net x1 y1 x2 y2} {
    global wires
    R $layer $x1 $y1 $x2 $y2
    set ya [gy $y1]
    set yb [gy $y2]
    lappend wires [list $layer $net [expr {min($x1, $x2)}] [expr {min($ya, $yb)}] [expr {max($x1, $x2)}] [expr {max($ya, $yb)}]]
}
proc check_wires {} {
    global wires
    set n [llength $wires]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $wires $i] layer net ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $wires $j] l2 n2 bx1 by1 bx2 by2
            if {$l2 ne $layer || $n2 eq $net} continue
            if {$ax1 < $bx2 + 0.21 && $bx1 < $ax2 + 0.21 && $ay1 < $by2 + 0.21 && $by1 < $ay2 + 0.21} {
                error "$layer of $net touches $n2 near [format %.2f $ax1], [format %.2f $ay1]"
            }
        }
    }
}

proc track_y {net} {
    global current_tracks y_track0 pitch_track
    if {![dict exists $current_tracks $net]} {error "no track for $net"}
    return [expr {$y_track0 + $pitch_track * [dict get $current_tracks $net]}]
}
proc pitch {l} {return [expr {$l + 0.38}]}
proc half_width {l nf} {return [expr {[pitch $l] * $nf / 2.0 + 0.15}]}

# PLACEMENT (x of each device, and the local y of each strip's rows and tracks)
set geometry [dict create]
set marks [dict create]
foreach {strip devices tracks shared ring} $strips {
    set cursor [dict create n $x_start p $x_start]
    set wn 0
    set wp 0
    set places [dict create]
    foreach {name type w l nf even odd gate} $devices {
        set row [expr {$shared ? $type : "n"}]
        if {$name eq "mark"} {
            dict set marks $even [dict get $cursor n]
            continue
        }
        if {$name eq "goto"} {
            set x [dict get $marks $even]
            if {$x < [dict get $cursor n]} {error "$strip: $even lies behind the devices placed so far"}
            dict for {key value} $cursor {dict set cursor $key $x}
            continue
        }
        if {$name eq "gap"} {
            if {$type eq "-"} {
                dict for {key value} $cursor {dict set cursor $key [expr {$value + $w}]}
            } else {
                dict set cursor $type [expr {[dict get $cursor $type] + $w}]
            }
            continue
        }
        if {$shared} {set row $type}
        set hw [half_width $l $nf]
        set extra [expr {$type eq "p" ? 0.31 : 0}]
        set x [expr {[dict get $cursor $row] + $extra}]
        set cx [grid [expr {$x + $hw}]]
        dict set places $name $cx
        set next [expr {$cx + $hw + $extra + $gap}]
        if {$shared} {
            dict set cursor $row $next
        } else {
            dict set cursor n $next
            dict set cursor p $next
        }
        set wf [expr {double($w) / $nf}]
        if {$type eq "n"} {set wn [expr {max($wn, $wf)}]} else {set wp [expr {max($wp, $wf)}]}
    }
    set x_end [tcl::mathfunc::max {*}[dict values $cursor]]
    set n_tracks [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
    set margin [expr {$ring ? 1.5 : 1.05}]
    set yb_n [expr {$rail_half + 0.7}]
    set y_track0 [expr {$yb_n + $wn + $margin}]
    set yb_p [expr {$y_track0 + $pitch_track * ($n_tracks - 1) + $margin}]
    set y_vdd [expr {$yb_p + $wp + 0.5 + $rail_half}]
    dict set geometry $strip [dict create places $places x_end $x_end yb_n $yb_n y_track0 $y_track0 \
        yb_p $yb_p y_vdd $y_vdd wn $wn wp $wp]
}

# STACKING (logic upright, switches mirrored on the shared vdd rail, and so on)
set y_base 0
set sign 1
set previous 0
foreach {strip devices tracks shared ring} $strips {
    set y_vdd [dict get $geometry $strip y_vdd]
    if {$sign > 0} {
        set y_base $previous
    } else {
        set y_base [expr {$previous + $y_vdd}]
    }
    dict set geometry $strip base $y_base
    dict set geometry $strip sign $sign
    set previous [expr {$sign > 0 ? $y_base + $y_vdd : $y_base}]
    set sign [expr {-$sign}]
}
set y_top $previous

# columns for the nets that two strips share, then the supply straps of the right edge
set strip_nets [dict create]
foreach {strip devices tracks shared ring} $strips {
    foreach {name type w l nf even odd gate} $devices {
        if {$name in {gap mark goto}} continue
        foreach net [list $even $odd $gate] {
            if {$net in {vdd vss}} continue
            if {![dict exists $strip_nets $net] || $strip ni [dict get $strip_nets $net]} {
                dict lappend strip_nets $net $strip
            }
        }
    }
}
set x_right [tcl::mathfunc::max {*}[lmap {strip devices tracks shared ring} $strips {dict get $geometry $strip x_end}]]
set column_order {ps ns rn rp out vx rep ib pt pb}
set columns [dict create]
set x [expr {$x_right + 0.8}]
foreach net $column_order {
    if {[llength [dict get $strip_nets $net]] < 2} {error "column $net serves one strip"}
    set width [expr {$net eq "out" ? 1.0 : 0.4}]
    dict set columns $net [list [grid $x] [grid [expr {$x + $width}]]]
    set x [expr {$x + $width + 0.5}]
}
dict for {net strips_of_net} $strip_nets {
    if {[llength $strips_of_net] > 1 && ![dict exists $columns $net] && $net ni [lmap {n z o} $jumpers {set n}]} {error "$net needs a column"}
}
set x_vss_left 0
set x_vdd_left 1.6
set x_vss_right [grid [expr {$x + 0.5}]]
set x_vdd_right [grid [expr {$x_vss_right + 1.6}]]
set x_rail_end [expr {$x_vdd_right + 1.0}]
proc column_x {net} {
    global columns
    lassign [dict get $columns $net] a b
    return [expr {($a + $b) / 2.0}]
}
set column_ys [dict create]

# STRIPS
foreach {strip devices tracks shared ring} $strips {
    dict with geometry $strip {}
    set s $sign
    set base [dict get $geometry $strip base]
    set current_tracks $tracks
    set spans [dict create]
    set ends [dict create]

    foreach {name type w l nf even odd gate} $devices {
        if {$name in {gap mark goto}} continue
        set cx [dict get $places $name]
        set hw [half_width $l $nf]
        set p [pitch $l]
        set wf [expr {double($w) / $nf}]
        set conn [expr {$nf > 1}]
        set inst ${strip}_$name
        if {$type eq "n"} {
            set db $yb_n
            set dt [expr {$yb_n + $wf}]
            set y_gate [expr {$dt + 0.22}]
            set y_via [expr {$dt - 0.285}]
            set away -1
            if {$s > 0} {
                box [grid [expr {$cx - $hw}]] [grid [gy [expr {$db - 0.18}]]] [grid [expr {$cx - $hw}]] [grid [gy [expr {$db - 0.18}]]]
                magic::gencell sg13g2::sg13_lv_nmos $inst w $wf l $l nf $nf topc 1 botc 0 conn_gates $conn viagate 0
            } else {
                box [grid [expr {$cx - $hw}]] [grid [gy [expr {$dt + 0.37}]]] [grid [expr {$cx - $hw}]] [grid [gy [expr {$dt + 0.37}]]]
                magic::gencell sg13g2::sg13_lv_nmos $inst w $wf l $l nf $nf topc 0 botc 1 conn_gates $conn viagate 0
            }
        } else {
            set db $yb_p
            set dt [expr {$yb_p + $wf}]
            set y_gate [expr {$db - 0.22}]
            set y_via [expr {$db + 0.285}]
            set away 1
            if {$s > 0} {
                box [grid [expr {$cx - $hw - 0.31}]] [grid [gy [expr {$db - 0.37}]]] [grid [expr {$cx - $hw - 0.31}]] [grid [gy [expr {$db - 0.37}]]]
                magic::gencell sg13g2::sg13_lv_pmos $inst w $wf l $l nf $nf topc 0 botc 1 conn_gates $conn viagate 0
            } else {
                box [grid [expr {$cx - $hw - 0.31}]] [grid [gy [expr {$dt + 0.31}]]] [grid [expr {$cx - $hw - 0.31}]] [grid [gy [expr {$dt + 0.31}]]]
                magic::gencell sg13g2::sg13_lv_pmos $inst w $wf l $l nf $nf topc 1 botc 0 conn_gates $conn viagate 0
            }
        }
        set own [expr {$type eq "n" ? "vss" : "vdd"}]

        # gate: a dummy's goes sideways to the ring, every other straight into the channel on metal1
        set half_gate [expr {$l > 0.5 ? 0.15 : 0.13}]
        if {$gate eq $own} {
            dict lappend ends dummy_$type [list $cx $y_gate]
        } else {
            set yt [track_y $gate]
            W metal1 $gate [expr {$cx - 0.15}] $y_gate [expr {$cx + 0.15}] [expr {$yt + ($yt > $y_gate ? 0.15 : -0.15)}]
            V via1 $cx $yt
            dict lappend spans $gate $cx
        }

        # stripes: own supply on metal1 to the rail, signals on metal3 to their track
        for {set j 0} {$j <= $nf} {incr j} {
            set net [expr {$j % 2 ? $odd : $even}]
            set xs [expr {$cx + ($j - $nf / 2.0) * $p}]
            set half_m1 [expr {$l > 0.5 ? 0.15 : 0.13}]
            # narrow stripes get more metal2 for its minimum area, away from the gate
            if {$wf < 0.6 && $net eq $own} {
                R metal2 [expr {$xs - 0.14}] [expr {$y_via - 0.15 * $away}] [expr {$xs + 0.14}] [expr {$y_via + 0.45 * $away}]
            }
            if {$net eq $own && $type eq "n"} {
                R metal1 [expr {$xs - $half_m1}] 0 [expr {$xs + $half_m1}] [expr {$db + min(0.3, $wf / 2)}]
            } elseif {$net eq $own} {
                R metal1 [expr {$xs - $half_m1}] [expr {$dt - 0.3}] [expr {$xs + $half_m1}] $y_vdd
            } else {
                set yt [track_y $net]
                R metal2 [expr {$xs - 0.14}] [expr {$y_via + 0.15 * $away}] [expr {$xs + 0.14}] [expr {$y_via - 0.45 * $away}]
                if {$wf < 0.5} {
                    R metal1 [expr {$xs - 0.15}] [expr {$db - 0.1}] [expr {$xs + 0.15}] [expr {$db + 0.22}]
                }
                V via2 $xs $y_via
                W metal3 $net [expr {$xs - 0.14}] [expr {$y_via + ($yt > $y_via ? -0.15 : 0.15)}] [expr {$xs + 0.14}] [expr {$yt + ($yt > $y_via ? 0.15 : -0.15)}]
                V via2 $xs $yt
                dict lappend spans $net $xs
            }
        }
    }

    # rows' extent
    set x_first [expr {$x_start - 0.5}]
    set x_last [expr {$x_end - $gap + 0.5}]

    # TAP RINGS ROUND THE MATCHED ROWS
    # Each ring closes on its rail. Its channel side is tap diffusion without contacts, so the gates cross it on
    # metal1, and the dummies' gates reach its contacted sides on metal1.
    if {$ring} {
        foreach type {n p} {
            set xs_row {}
            foreach {name t w l nf even odd gate} $devices {
                if {$name ni {gap mark goto} && $t eq $type} {
                    set hw [half_width $l $nf]
                    set extra [expr {$type eq "p" ? 0.31 : 0}]
                    lappend xs_row [expr {[dict get $places $name] - $hw - $extra}] [expr {[dict get $places $name] + $hw + $extra}]
                }
            }
            set xa [expr {[tcl::mathfunc::min {*}$xs_row] - 1.1}]
            set xb [expr {[tcl::mathfunc::max {*}$xs_row] + 1.1}]
            if {$type eq "n"} {
                set tap psd
                set cut psc
                set y_rail 0
                set y_side [expr {$yb_n + $wn + 1.0}]
            } else {
                set tap nsd
                set cut nsc
                set y_rail $y_vdd
                set y_side [expr {$yb_p - 1.0}]
            }
            foreach xc [list $xa $xb] {
                R $tap [expr {$xc - 0.3}] $y_rail [expr {$xc + 0.3}] $y_side
                R $cut [expr {$xc - 0.08}] [expr {$y_rail + ($y_side > $y_rail ? 0.3 : -0.3)}] [expr {$xc + 0.08}] [expr {$y_side + ($y_side > $y_rail ? -0.5 : 0.5)}]
                R metal1 [expr {$xc - 0.2}] $y_rail [expr {$xc + 0.2}] [expr {$y_side + ($y_side > $y_rail ? -0.3 : 0.3)}]
            }
            R $tap [expr {$xa - 0.3}] [expr {$y_side - 0.3}] [expr {$xb + 0.3}] [expr {$y_side + 0.3}]
            # contacts between the gates, on islands of metal1, keep every part of the bar near a contact
            set centres [lsort -real [lmap {a b} $xs_row {expr {($a + $b) / 2.0}}]]
            foreach left [lrange $centres 0 end-1] right [lrange $centres 1 end] {
                set xm [expr {($left + $right) / 2.0}]
                R $cut [expr {$xm - 0.08}] [expr {$y_side - 0.08}] [expr {$xm + 0.08}] [expr {$y_side + 0.08}]
                R metal1 [expr {$xm - 0.18}] [expr {$y_side - 0.18}] [expr {$xm + 0.18}] [expr {$y_side + 0.18}]
            }
            if {[dict exists $ends dummy_$type]} {
                foreach end [dict get $ends dummy_$type] {
                    lassign $end xg yg
                    set xc [expr {abs($xg - $xa) < abs($xg - $xb) ? $xa : $xb}]
                    R metal1 [expr {min($xg, $xc) - 0.2}] [expr {$yg - 0.08}] [expr {max($xg, $xc) + 0.2}] [expr {$yg + 0.08}]
                }
            }
            if {$type eq "p"} {
                R nwell [expr {$xa - 0.8}] [expr {$y_side - 0.7}] [expr {$xb + 0.8}] $y_vdd
            }
        }
    }

    # drive jumpers land on their tracks
    foreach {net zone offset} $jumpers {
        if {[dict exists $spans $net]} {
            set xj [expr {[dict get $marks $zone] + $offset}]
            dict lappend spans $net $xj
            V via2 $xj [track_y $net]
            dict lappend jumper_ys $net $xj [gy [track_y $net]]
        }
    }

    # tracks of the shared nets run on to their column, supply tracks to the right-hand straps
    dict for {net xs} $spans {
        if {[dict exists $columns $net]} {
            set xc [column_x $net]
            dict lappend spans $net $xc
            V via2 $xc [track_y $net]
            dict lappend column_ys $net [gy [track_y $net]]
        } elseif {$net in {vdd vss}} {
            set xc [expr {($net eq "vss" ? $x_vss_right : $x_vdd_right) + 0.5}]
            dict lappend spans $net $xc
            R via2 [expr {$xc - 0.3}] [expr {[track_y $net] - 0.1}] [expr {$xc + 0.3}] [expr {[track_y $net] + 0.1}]
        }
    }

    # channel tracks, checked against their neighbours on the same index
    set used {}
    dict for {net xs} $spans {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set index [dict get $tracks $net]
        foreach {other i a b} $used {
            if {$i == $index && $x1 < $b + 0.5 && $a < $x2 + 0.5} {error "$strip: tracks $net and $other overlap"}
        }
        lappend used $net $index $x1 $x2
        set yt [track_y $net]
        R metal2 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
        dict set geometry $strip span_$net [list $x1 $x2]
    }

    # rails with their taps, and the PMOS well
    R metal1 $x_vss_left [expr {-$rail_half}] $x_rail_end $rail_half
    R psd [expr {$x_vss_left + 0.3}] -0.3 [expr {$x_rail_end - 0.3}] 0.3
    R psc [expr {$x_vss_left + 0.4}] -0.08 [expr {$x_rail_end - 0.4}] 0.08
    R metal1 $x_vss_left [expr {$y_vdd - $rail_half}] $x_rail_end [expr {$y_vdd + $rail_half}]
    R nsd [expr {$x_vss_left + 0.3}] [expr {$y_vdd - 0.3}] [expr {$x_rail_end - 0.3}] [expr {$y_vdd + 0.3}]
    R nsc [expr {$x_vss_left + 0.4}] [expr {$y_vdd - 0.08}] [expr {$x_rail_end - 0.4}] [expr {$y_vdd + 0.08}]
    if {!$ring} {
        R nwell [expr {$x_start - 1.0}] [expr {$yb_p - 0.5}] [expr {$x_end + 0.5}] $y_vdd
    }
    R nwell [expr {$x_vss_left - 0.5}] [expr {$y_vdd - 1.0}] [expr {$x_rail_end + 0.5}] $y_vdd

    # straps on every rail at both ends
    foreach x0 [list $x_vss_left $x_vss_right] {
        R via1 [expr {$x0 + 0.15}] -0.35 [expr {$x0 + 0.85}] 0.35
        R via2 [expr {$x0 + 0.15}] -0.35 [expr {$x0 + 0.85}] 0.35
    }
    foreach x0 [list $x_vdd_left $x_vdd_right] {
        R via1 [expr {$x0 + 0.15}] [expr {$y_vdd - 0.35}] [expr {$x0 + 0.85}] [expr {$y_vdd + 0.35}]
        R via2 [expr {$x0 + 0.15}] [expr {$y_vdd - 0.35}] [expr {$x0 + 0.85}] [expr {$y_vdd + 0.35}]
    }
}
set s 1
set base 0

# SUPPLY STRAPS AND NET COLUMNS ON METAL3
foreach x0 [list $x_vss_left $x_vdd_left $x_vss_right $x_vdd_right] {
    W metal3 [expr {$x0 == $x_vss_left || $x0 == $x_vss_right ? "vss" : "vdd"}] $x0 [expr {-$rail_half}] [expr {$x0 + 1.0}] [expr {$y_top + $rail_half}]
}

# CAPACITORS AND RZ
# Cvx and Ccomp lie on metal5 and TopMetal1 over the current and amplifier strips, which use metal3 at most.
# Cvx's bottom plate is vss and shields the current rows below it. Rz stands right of the straps.
set y_current [dict get $geometry current base]
set cvx_x 0.4
set cvx_y [expr {$y_current + 2.0}]
box [grid $cvx_x] [grid $cvx_y] [grid $cvx_x] [grid $cvx_y]
magic::gencell sg13g2::cap_cmim cvx w 26 l 26
set cvx_top [expr {$cvx_y + 27.2}]
# bottom plate to the left vss strap
R via3 [expr {$x_vss_left + 0.2}] [expr {$cvx_y + 2}] [expr {$x_vss_left + 0.8}] [expr {$cvx_y + 25}]
R metal4 [expr {$x_vss_left}] [expr {$cvx_y + 1.8}] [expr {$x_vss_left + 1.0}] [expr {$cvx_y + 25.2}]
R via4 [expr {$x_vss_left + 0.2}] [expr {$cvx_y + 2}] [expr {$x_vss_left + 0.8}] [expr {$cvx_y + 25}]
# top plate to the vx column on TopMetal1
set vx_y [expr {$cvx_y + 3.6}]
set xv [column_x vx]
R metal6 [expr {$cvx_x + 20}] [expr {$vx_y - 1.0}] [expr {$xv + 1.0}] [expr {$vx_y + 1.0}]
R metal5 [expr {$xv - 0.9}] [expr {$vx_y - 0.9}] [expr {$xv + 0.9}] [expr {$vx_y + 0.9}]
R via5 [expr {$xv - 0.5}] [expr {$vx_y - 0.5}] [expr {$xv + 0.5}] [expr {$vx_y + 0.5}]
R via4 [expr {$xv - 0.2}] [expr {$vx_y - 0.3}] [expr {$xv + 0.2}] [expr {$vx_y + 0.3}]
R metal4 [expr {$xv - 0.3}] [expr {$vx_y - 0.4}] [expr {$xv + 0.3}] [expr {$vx_y + 0.4}]
R via3 [expr {$xv - 0.2}] [expr {$vx_y - 0.3}] [expr {$xv + 0.2}] [expr {$vx_y + 0.3}]
dict lappend column_ys vx $vx_y

# Ccomp over the columns, its bottom plate (pb) straight down to the pb column
set cc_x [expr {[column_x pb] - 10.0}]
set cc_y [expr {$cvx_top - 6.0}]
box [grid $cc_x] [grid $cc_y] [grid $cc_x] [grid $cc_y]
magic::gencell sg13g2::cap_cmim ccomp w 13 l 13
set xp [column_x pb]
set pb_y [expr {$cc_y + 7.1}]
R via3 [expr {$xp - 0.1}] [expr {$pb_y - 2.0}] [expr {$xp + 0.1}] [expr {$pb_y + 2.0}]
R metal4 [expr {$xp - 0.2}] [expr {$pb_y - 2.1}] [expr {$xp + 0.2}] [expr {$pb_y + 2.1}]
R via4 [expr {$xp - 0.1}] [expr {$pb_y - 2.0}] [expr {$xp + 0.1}] [expr {$pb_y + 2.0}]
dict lappend column_ys pb [expr {$pb_y - 2.1}] [expr {$pb_y + 2.1}]

# Rz upright right of the straps; its bottom end is rep, its top end rz, which TopMetal1 takes to Ccomp's top plate
set rz_x [expr {$x_vdd_right + 2.5}]
set rz_y [expr {$y_current + 4.0}]
box [grid $rz_x] [grid $rz_y] [grid $rz_x] [grid $rz_y]
magic::gencell sg13g2::rppd rz w 2 l 30 bar 0
set rz_cx [expr {$rz_x + 1.56}]
set rz_cy [expr {$rz_y + 15.99}]
set rep_y [expr {$rz_cy - 15.24}]
set xr [column_x rep]
R metal2 [expr {$xr - 0.2}] [expr {$rep_y - 0.2}] [expr {$rz_cx}] [expr {$rep_y + 0.2}]
V via2 $xr $rep_y
dict lappend column_ys rep $rep_y
set rz_end [expr {$rz_cy + 15.24}]
R metal2 [expr {$rz_cx - 0.9}] [expr {$rz_end - 0.2}] [expr {$rz_cx + 0.9}] [expr {$rz_end + 0.2}]
foreach {layer h} {via2 0.3 metal3 0.5 via3 0.3 metal4 0.5 via4 0.3 metal5 0.9 via5 0.5 metal6 1.0} {
    V $layer $rz_cx $rz_end $h
}
R metal6 [expr {$cc_x + 7.1}] [expr {$rz_end - 1.0}] [expr {$rz_cx + 1.0}] [expr {$rz_end + 1.0}]
# Rz's ring to the vss strap
R metal1 [expr {$x_vss_right}] [expr {$rz_cy - 0.2}] [expr {$rz_x + 0.1}] [expr {$rz_cy + 0.2}]
R via1 [expr {$x_vss_right + 0.2}] [expr {$rz_cy - 0.2}] [expr {$x_vss_right + 0.8}] [expr {$rz_cy + 0.2}]
R via2 [expr {$x_vss_right + 0.2}] [expr {$rz_cy - 0.2}] [expr {$x_vss_right + 0.8}] [expr {$rz_cy + 0.2}]

# drive jumpers
dict for {net ends} $jumper_ys {
    if {[llength $ends] != 4} {error "jumper $net has [expr {[llength $ends] / 2}] ends"}
    lassign $ends x1 y1 x2 y2
    W metal3 $net [expr {$x1 - 0.14}] [expr {min($y1, $y2) - 0.15}] [expr {$x1 + 0.14}] [expr {max($y1, $y2) + 0.15}]
}

# columns
dict for {net ys} $column_ys {
    lassign [dict get $columns $net] a b
    W metal3 $net $a [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] $b [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}
check_wires

# PORTS
proc port_label {net layer x y order} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c $layer
    port make $order
}
port_label vdd metal1 0.5 [expr {[dict get $geometry logic base] + [dict get $geometry logic y_vdd]}] 1
port_label vss metal1 0.5 0 2
set s 1
set base 0
dict with geometry logic {}
foreach {net order} {en 3 up 5 upb 6 dn 7 dnb 8} {
    set x [expr {[lindex [dict get $geometry logic span_$net] 0] + 0.3}]
    port_label $net metal2 $x [expr {$y_track0 + $pitch_track * [dict get $tracks_logic $net]}] $order
}
foreach {net order} {ib 4 out 9} {
    set ys [dict get $column_ys $net]
    port_label $net metal3 [column_x $net] [lindex $ys 0] $order
}

select top cell
cd build/layout
writeall force
gds write cp.gds

# Magic leaves EXTBlock (111/0) out of the GDS, and without it the rppd body is no resistor: it is put back
# over every PolyRes (128/0) shape.
set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
exec $python -c {
import klayout.db as db
layout = db.Layout()
layout.read("cp.gds")
body = layout.layer(128, 0)
block = layout.layer(111, 0)
count = 0
for cell in layout.each_cell():
    for shape in cell.shapes(body).each():
        cell.shapes(block).insert(shape.polygon)
        count += 1
if count == 0:
    raise SystemExit("no PolyRes shape found")
layout.write("cp.gds")
}
puts "wrote cp.gds"
quit -noprompt
