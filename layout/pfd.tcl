file mkdir build/layout
gds readonly true
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load pfd -force
select top cell
snap internal

# FLOORPLAN
# The up half sits above the vss rail and the dn half is its mirror below, so that both see the same wires.
# Each half is one line of devices in x, NMOS under and PMOS over a channel of horizontal metal2 tracks.
# NMOS and PMOS never share an x range, so every gate drops to its track on metal1 and every source or drain
# on metal3 without crossing another. Outputs leave at the right edge, next to the pump's switches.
set pitch_track 0.56
set y_track0 5.25
set yb_n 1.2
set gap 0.8

# DEVICES (one half; nets by role, even and odd diffusion stripes)
# name type w l nf even odd gate
set devices {
    pull   n 2    0.13 1 in_n vss  in
    pass   n 2    0.13 1 in_h in   vddl
    hold   p 0.5  0.13 1 in_n vdd  in_h
    hold2  p 0.5  0.13 1 in_h vdd  in_n
    clk    inv 0  0    0 in_n ck   -
    arm    p 1    0.13 1 x    vdd  ck
    pre    p 1    0.13 1 qb   vdd  ck
    set1   n 4    0.13 2 m    qb   ck
    set2   n 4    0.13 2 vss  m    x
    keep1  n 0.3  1    1 x    k    ck
    keep2  n 0.3  1    1 k    vss  qb
    clear  p 8    0.13 4 vdd  qb   x
    disarm n 4    0.13 2 r    x    oth
    disarm2 n 4   0.13 2 vss  r    out
    rst1   p 6    0.13 2 vdd  rm   outb
    rst2   p 6    0.13 2 rm   qb   othb
    a_n    n 3    0.13 1 a    vss  qb
    a_p    p 6    0.13 2 vdd  a    qb
    outb_n n 6    0.13 2 vss  outb a
    outb_p p 12   0.13 4 vdd  outb a
    tg_n   n 1.5  0.13 1 t    qb   vddr
    tg_p   p 3    0.13 1 t    qb   vssr
    out_n  n 6    0.13 2 vss  out  t
    out_p  p 12   0.13 4 vdd  out  t
}

# TRACKS (index in the channel, counted from the NMOS side)
# Nets that share an index never overlap in x. Outputs and the tied gates run on to the right edge.
# The other half's outputs run at the far side of the channel, with a tied gate's track between them and the
# half's own, because 10 fF from up to dn pulled each output's edge near lock and took a fifth of the gain there.
set tracks {
    vddl 0 ck 0 r 0 rm 0 a 0 t 0
    in 1 x 1 out 1
    in_n 2 m 2 k 2 vssr 2
    in_h 3 qb 3
    outb 4
    vddr 5
    othb 6
    oth 7
}

# DRAWING HELPERS
# Every y goes through the half's sign, so the dn half is drawn by the same lines as the up half.
set s 1
proc grid {v} {return [expr {round($v * 200) / 200.0}]}
proc R {layer x1 y1 x2 y2} {
    global s
    set ya [grid [expr {$s * $y1}]]
    set yb [grid [expr {$s * $y2}]]
    set xa [grid $x1]
    set xb [grid $x2]
    box [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
    paint $layer
}
proc V {layer x y} {R $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]}
proc track_y {net} {
    global tracks pitch_track y_track0
    if {![dict exists $tracks $net]} {error "no track for $net"}
    return [expr {$y_track0 + $pitch_track * [dict get $tracks $net]}]
}

# PLACEMENT (x only, the same in both halves)
set x 2.0
foreach {name type w l nf even odd gate} $devices {
    if {$type eq "inv"} {
        set x_inv [grid [expr {$x + 0.2}]]
        set x [expr {$x_inv + 1.44 + 1.0}]
        continue
    }
    set p [expr {$l + 0.38}]
    set hw [expr {$p * $nf / 2.0 + 0.15}]
    set cx [grid [expr {$x + $hw}]]
    dict set place $name $cx
    set x [expr {$cx + $hw + $gap}]
}
set x_end $x
set x_col [grid [expr {$x_end + 0.2}]]
set columns {up 0 upb 1 dnb 2 dn 3}   ;# up and dn apart
set x_vss [expr {$x_col + 3.4}]
set x_vdd [expr {$x_col + 4.8}]
set x_right [expr {$x_col + 6.0}]

set n_tracks [expr {[tcl::mathfunc::max {*}[dict values $tracks]] + 1}]
set yb_p [expr {$y_track0 + $pitch_track * ($n_tracks - 1) + 1.05}]
set y_vdd [expr {$yb_p + 4.0}]

# HALVES
# Roles map to the half's own nets, and the other half's outputs come in as oth and othb.
set halves {
     1 {in ref out up outb upb oth dn othb dnb}
    -1 {in fb out dn outb dnb oth up othb upb}
}
set ends [dict create]
foreach {s names} $halves {
    set spans [dict create]
    foreach {name type w l nf even odd gate} $devices {
        set inst [expr {$s > 0 ? "up_" : "dn_"}]$name

        # kit inverter, flipped in the dn half so that its VSS rail stays on the shared rail
        if {$type eq "inv"} {
            if {$s > 0} {
                getcell sg13g2_inv_1 child 0 0 parent $x_inv 0
            } else {
                getcell sg13g2_inv_1 v child 0 0 parent $x_inv 0
            }
            identify $inst
            set xa [expr {$x_inv + 0.4675}]
            set xy [expr {$x_inv + 0.97}]
            foreach {net xv yv} [list $even $xa 1.685 $odd $xy 2.6] {
                V via1 $xv $yv
                R metal2 [expr {$xv - 0.13}] [expr {$yv - 0.3}] [expr {$xv + 0.13}] [expr {$yv + 0.3}]
                V via2 $xv $yv
                R metal3 [expr {$xv - 0.14}] [expr {$yv - 0.15}] [expr {$xv + 0.14}] [expr {[track_y $net] + 0.15}]
                V via2 $xv [track_y $net]
                dict lappend spans $net $xv
            }
            # VDD of the inverter up to the rail, clear of its A pin
            R metal1 [expr {$x_inv + 0.05}] 3.7 [expr {$x_inv + 0.35}] $y_vdd
            continue
        }

        set p [expr {$l + 0.38}]
        set hw [expr {$p * $nf / 2.0 + 0.15}]
        set cx [dict get $place $name]
        set wf [expr {$w / $nf}]
        set conn [expr {$nf > 1}]
        if {$type eq "n"} {
            set db $yb_n
            set dt [expr {$yb_n + $wf}]
            set y_gate [expr {$dt + 0.22}]
            set y_via [expr {$dt - 0.285}]
            if {$s > 0} {
                set ll [list [grid [expr {$cx - $hw}]] [grid [expr {$db - 0.18}]]]
                box {*}$ll {*}$ll
                magic::gencell sg13g2::sg13_lv_nmos $inst w $wf l $l nf $nf topc 1 botc 0 conn_gates $conn viagate 0
            } else {
                set ll [list [grid [expr {$cx - $hw}]] [grid [expr {-$dt - 0.37}]]]
                box {*}$ll {*}$ll
                magic::gencell sg13g2::sg13_lv_nmos $inst w $wf l $l nf $nf topc 0 botc 1 conn_gates $conn viagate 0
            }
        } else {
            set db $yb_p
            set dt [expr {$yb_p + $wf}]
            set y_gate [expr {$db - 0.22}]
            set y_via [expr {$db + 0.285}]
            if {$s > 0} {
                set ll [list [grid [expr {$cx - $hw - 0.31}]] [grid [expr {$db - 0.37}]]]
                box {*}$ll {*}$ll
                magic::gencell sg13g2::sg13_lv_pmos $inst w $wf l $l nf $nf topc 0 botc 1 conn_gates $conn viagate 0
            } else {
                set ll [list [grid [expr {$cx - $hw - 0.31}]] [grid [expr {-$dt - 0.31}]]]
                box {*}$ll {*}$ll
                magic::gencell sg13g2::sg13_lv_pmos $inst w $wf l $l nf $nf topc 1 botc 0 conn_gates $conn viagate 0
            }
        }

        # gate: metal1 straight into the channel
        set yt [track_y $gate]
        R metal1 [expr {$cx - 0.15}] $y_gate [expr {$cx + 0.15}] [expr {$yt + ($yt > $y_gate ? 0.15 : -0.15)}]
        V via1 $cx $yt
        dict lappend spans $gate $cx

        # stripes: supply on metal1 to the rail, signals on metal3 to their track
        for {set j 0} {$j <= $nf} {incr j} {
            set net [expr {$j % 2 ? $odd : $even}]
            set xs [expr {$cx + ($j - $nf / 2.0) * $p}]
            set half_m1 [expr {$l > 0.5 ? 0.15 : 0.13}]
            # narrow stripes get more metal2 for its minimum area, away from the gate
            set away [expr {$type eq "n" ? -1 : 1}]
            if {$wf < 0.6 && ($net eq "vss" || $net eq "vdd")} {
                R metal2 [expr {$xs - 0.14}] [expr {$y_via - 0.15 * $away}] [expr {$xs + 0.14}] [expr {$y_via + 0.45 * $away}]
            }
            if {$net eq "vss"} {
                R metal1 [expr {$xs - $half_m1}] 0 [expr {$xs + $half_m1}] [expr {$db + min(0.3, $wf / 2)}]
            } elseif {$net eq "vdd"} {
                R metal1 [expr {$xs - $half_m1}] [expr {$dt - 0.3}] [expr {$xs + $half_m1}] $y_vdd
            } else {
                set yt [track_y $net]
                R metal2 [expr {$xs - 0.14}] [expr {$y_via - 0.15 * $away}] [expr {$xs + 0.14}] [expr {$y_via + 0.45 * $away}]
                if {$wf < 0.5} {
                    R metal1 [expr {$xs - 0.15}] [expr {$db - 0.1}] [expr {$xs + 0.15}] [expr {$db + 0.22}]
                }
                V via2 $xs $y_via
                R metal3 [expr {$xs - 0.14}] [expr {$y_via + ($yt > $y_via ? -0.15 : 0.15)}] [expr {$xs + 0.14}] [expr {$yt + ($yt > $y_via ? 0.15 : -0.15)}]
                V via2 $xs $yt
                dict lappend spans $net $xs
            }
        }
    }

    # where the tracks leave the devices
    foreach {role column} {out up oth dn outb upb othb dnb} {
        set net [dict get $names $role]
        if {$s < 0} {set column [dict get {up dn dn up upb dnb dnb upb} $column]}
        set xc [expr {$x_col + 0.8 * [dict get $columns $column] + 0.2}]
        dict lappend spans $role $xc
        V via2 $xc [track_y $role]
        dict lappend ends $column [expr {$s * [track_y $role]}]
    }
    dict lappend spans in 1.2
    dict lappend spans vddl 0.5
    V via2 0.5 [track_y vddl]
    dict lappend spans vddr [expr {$x_vdd + 0.5}]
    V via2 [expr {$x_vdd + 0.5}] [track_y vddr]
    dict lappend spans vssr [expr {$x_vss + 0.5}]
    V via2 [expr {$x_vss + 0.5}] [track_y vssr]
    dict lappend ends vss [expr {$s * [track_y vssr]}]

    # channel tracks, checked against their neighbours on the same index
    set used {}
    dict for {net xs} $spans {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set index [dict get $tracks $net]
        foreach {other i a b} $used {
            if {$i == $index && $x1 < $b + 0.5 && $a < $x2 + 0.5} {error "tracks $net and $other overlap"}
        }
        lappend used $net $index $x1 $x2
        set yt [track_y $net]
        R metal2 $x1 [expr {$yt - 0.15}] $x2 [expr {$yt + 0.15}]
    }
    box 1.4 [grid [expr {$s * [track_y in]}]] 1.4 [grid [expr {$s * [track_y in]}]]
    label [dict get $names in] c metal2
    port make [expr {$s > 0 ? 3 : 4}]

    # PMOS well, vdd rail and its n-tap
    R nwell [expr {2.0 - 0.5}] [expr {$yb_p - 0.31}] [expr {$x_end}] [expr {$y_vdd + 0.7}]
    R metal1 0 [expr {$y_vdd - 0.5}] $x_right [expr {$y_vdd + 0.5}]
    R nsd 1.8 [expr {$y_vdd - 0.3}] [expr {$x_end - 0.3}] [expr {$y_vdd + 0.3}]
    R nsc 1.9 [expr {$y_vdd - 0.08}] [expr {$x_end - 0.4}] [expr {$y_vdd + 0.08}]

    # vdd straps join the two rails at both ends
    foreach x0 [list 0 $x_vdd] {
        R via1 [expr {$x0 + 0.15}] [expr {$y_vdd - 0.35}] [expr {$x0 + 0.85}] [expr {$y_vdd + 0.35}]
        R via2 [expr {$x0 + 0.15}] [expr {$y_vdd - 0.35}] [expr {$x0 + 0.85}] [expr {$y_vdd + 0.35}]
    }
}
set s 1

# SHARED VSS RAIL AND ITS P-TAP (cut where the inverters bring their own)
# The inverters' own rail is narrower, and the wide rail stops short of their output.
R metal1 0 -0.5 [expr {$x_inv + 0.1}] 0.5
R metal1 [expr {$x_inv + 1.34}] -0.5 $x_right 0.5
foreach {x1 x2} [list 0.3 [expr {$x_inv - 0.4}] [expr {$x_inv + 1.84}] [expr {$x_right - 0.3}]] {
    R psd $x1 -0.3 $x2 0.3
    R psc [expr {$x1 + 0.1}] -0.08 [expr {$x2 - 0.1}] 0.08
}

# STRAPS AND OUTPUT COLUMNS ON METAL3
foreach x0 [list 0 $x_vdd] {
    R metal3 $x0 [expr {-$y_vdd - 0.5}] [expr {$x0 + 1.0}] [expr {$y_vdd + 0.5}]
}
R metal3 $x_vss [expr {[tcl::mathfunc::min {*}[dict get $ends vss]] - 0.15}] [expr {$x_vss + 1.0}] [expr {[tcl::mathfunc::max {*}[dict get $ends vss]] + 0.15}]
R via1 [expr {$x_vss + 0.15}] -0.35 [expr {$x_vss + 0.85}] 0.35
R via2 [expr {$x_vss + 0.15}] -0.35 [expr {$x_vss + 0.85}] 0.35
foreach {column index} $columns {
    set xc [expr {$x_col + 0.8 * $index}]
    set ys [dict get $ends $column]
    R metal3 $xc [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$xc + 0.4}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
    box [expr {$xc + 0.2}] [grid [lindex $ys 0]] [expr {$xc + 0.2}] [grid [lindex $ys 0]]
    label $column c metal3
    port make [dict get {up 5 upb 6 dn 7 dnb 8} $column]
}

# PORTS
box 0.5 [grid $y_vdd] 0.5 [grid $y_vdd]
label vdd c metal1
port make 1
box 0.5 0 0.5 0
label vss c metal1
port make 2

select top cell
cd build/layout
writeall force
gds write pfd.gds
puts "wrote pfd.gds"
quit -noprompt
