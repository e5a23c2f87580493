set root [pwd]
set build build/layout
file mkdir $build
cd $build
# a dac.mag left in the folder would be loaded in place of a new cell
file delete -force dac.mag dac.gds
load dac -silent
units microns
drc off

# sizes
set logic_p {0.3 0.5}
set logic_n {0.15 0.13}
set pass_p {0.15 1}
set long_n {0.15 40}
set unit_w 1
set unit_l 25
set pair_w 0.5
set pair_l 40
set source_w 0.5
set source_l 20

# grid
set pin_pitch 0.5
set track_pitch 0.44
set trunk_pitch 0.5
set gate_pitch 0.6
set row_width 150

# drawing primitives
proc snap {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

proc cut {layer x y {size 0.2}} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 with its metal1 endcap along x (h) or y (v), or a pad large enough on its own (p)
proc via1 {x y {dir h}} {
    cut via1 $x $y
    switch $dir {
        h {rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]}
        v {rect m1 [expr {$x - 0.105}] [expr {$y - 0.145}] [expr {$x + 0.105}] [expr {$y + 0.145}]}
        p {rect m1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]}
    }
}

# a pin is a metal2 run from a via1 at (x, y) up or down to its net's track
proc pin {net x y dir} {
    lappend ::pins [list $net $x $y $dir $::row]
}

# device cells, one generated cell per size
proc cell_for {type w l nf guard} {
    global cells
    set key "$type $w $l $nf $guard"
    if {[info exists cells($key)]} {return $cells($key)}
    box 0 0 0 0
    set name probe[array size cells]
    set ring {}
    if {$guard} {set ring {set_y_to_guard 0.62}}
    set joined [expr {$nf > 1}]
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf m 1 guard $guard {*}$ring \
        topc 0 botc 1 viasrc 0 viadrn 0 viagate 0 conn_gates $joined doports 1
    select cell $name
    set def [lindex [what -list] 2 0 1]
    delete
    load $def
    select top cell
    set bbox [box values]
    set labels {}
    foreach label {D S G B D0 S1} {
        if {![catch {findlabel $label}]} {
            lassign [box values] lx ly
            dict set labels $label [list $lx $ly]
        }
    }
    load dac
    set cells($key) [list $def $bbox $labels]
    return $cells($key)
}

# place a device cell with its lower left at (x, y); returns the offset to its own origin
proc place {inst type w l nf guard x y} {
    lassign [cell_for $type $w $l $nf $guard] def bbox labels
    lassign $bbox bx0 by0 bx1 by1
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $def
    identify $inst
    select cell $inst
    move to [snap $x]um [snap $y]um
    select cell $inst
    lassign [box values] ix0 iy0
    set dx [expr {$ix0 - $bx0}]
    set dy [expr {$iy0 - $by0}]
    return [list $dx $dy $bbox $labels]
}

# source and drain contacts of a device, alternating from the left
proc contacts {labels nf} {
    if {$nf == 1} {
        return [list D [dict get $labels D] S [dict get $labels S]]
    }
    lassign [dict get $labels D0] x0 y0
    set pitch [expr {[lindex [dict get $labels S1] 0] - $x0}]
    set result {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend result [expr {$i % 2 ? "S" : "D"}] [list [expr {$x0 + $i * $pitch}] $y0]
    }
    return $result
}

# one device in its own guard ring: drain, source and ring go up, the gate goes down
# the vias sit off the contacts, away from each other, to clear metal1 and metal2 spacing
proc device {inst type w l nf d g s b x y} {
    set finger [expr {double($w) / $nf}]
    lassign [place $inst $type $finger $l $nf 1 $x $y] dx dy bbox labels
    lassign $bbox bx0 by0 bx1 by1
    foreach {kind point} [contacts $labels $nf] {
        lassign $point px py
        set net [expr {$kind eq "D" ? $d : $s}]
        set px [expr {$px + $dx}]
        set py [expr {$py + $dy + 0.2}]
        via1 $px $py p
        pin $net $px $py up
    }
    lassign [dict get $labels G] gx gy
    set gx [expr {$gx + $dx}]
    set gy [expr {$gy + $dy - 0.1}]
    via1 $gx $gy p
    pin $g $gx $gy down

    # ring tap on its left side
    set ring_y [lindex [dict get $labels B] 1]
    set ring_x [expr {$bx0 + ($ring_y - $by0)}]
    set center [expr {($by0 + $by1) / 2.0 + $dy}]
    via1 [expr {$ring_x + $dx}] $center v
    pin $b [expr {$ring_x + $dx}] $center up
    return [expr {$x + $bx1 - $bx0}]
}

# a column of single-finger devices sharing one well and one tap strip
# each unit is {w l drain gate source}; straps run up into the channel above
proc stack {name type units x y} {
    set bulk [expr {$type eq "pmos" ? "vdd" : "vss"}]
    set dnets {}
    set snets {}
    set gnets {}
    set half 0
    foreach unit $units {
        lassign $unit w l d g s
        if {$d ni $dnets} {lappend dnets $d}
        if {$g ni $gnets} {lappend gnets $g}
        if {$s ne $bulk && $s ni $snets} {lappend snets $s}
        lassign [lindex [cell_for $type $w $l 1 0] 1] bx0 by0 bx1 by1
        set half [expr {max($half, ($bx1 - $bx0) / 2.0)}]
    }
    set ltap [expr {$x + 0.2}]
    set center [expr {$ltap + 1.4 + [llength $dnets] * $::pin_pitch + $half}]
    set left [expr {$center - $half - 0.5}]
    set right [expr {$center + $half + 0.5}]
    set tap [expr {$right + [llength $snets] * $::pin_pitch + 0.2}]

    # units, in an nmos stack above the bottom strip of its ring of taps (strip 0.6 um, then 0.5 um)
    set ring [expr {$type eq "nmos"}]
    set strip_w 0.6
    set ring_gap 0.5
    set top [expr {$ring ? $y + $strip_w + $ring_gap : $y}]
    set i 0
    foreach unit $units {
        lassign $unit w l d g s
        lassign [lindex [cell_for $type $w $l 1 0] 1] bx0 by0 bx1 by1
        set ux [expr {$center - ($bx1 - $bx0) / 2.0}]
        lassign [place ${name}_$i $type $w $l 1 0 $ux $top] dx dy bbox labels
        lassign [dict get $labels D] px py
        set px [expr {$px + $dx}]
        set py [expr {$py + $dy + 0.1}]
        set sx [expr {$left - $::pin_pitch * [lsearch $dnets $d]}]
        rect m1 [expr {$sx - 0.15}] [expr {$py - 0.105}] [expr {$px + 0.13}] [expr {$py + 0.105}]
        via1 $sx $py
        lappend reach(D$d) $py
        lassign [dict get $labels S] px py
        set px [expr {$px + $dx}]
        set py [expr {$py + $dy + 0.1}]
        if {$s eq $bulk} {
            rect m1 [expr {$px - 0.13}] [expr {$py - 0.105}] [expr {$tap + 0.45}] [expr {$py + 0.105}]
        } else {
            set sx [expr {$right + $::pin_pitch * [lsearch $snets $s]}]
            rect m1 [expr {$px - 0.13}] [expr {$py - 0.105}] [expr {$sx + 0.15}] [expr {$py + 0.105}]
            via1 $sx $py
            lappend reach(S$s) $py
        }
        lassign [dict get $labels G] px py
        set gx [expr {$center + $::gate_pitch * ([lsearch $gnets $g] - ([llength $gnets] - 1) / 2.0)}]
        via1 $gx [expr {$py + $dy}]
        lappend reach(G$g) [expr {$py + $dy}]
        set top [expr {$top + $by1 - $by0 + 0.25}]
        incr i
    }

    # straps
    foreach net $dnets {
        pin $net [expr {$left - $::pin_pitch * [lsearch $dnets $net]}] [tcl::mathfunc::min {*}$reach(D$net)] up
    }
    foreach net $snets {
        pin $net [expr {$right + $::pin_pitch * [lsearch $snets $net]}] [tcl::mathfunc::min {*}$reach(S$net)] up
    }
    foreach net $gnets {
        set gx [expr {$center + $::gate_pitch * ([lsearch $gnets $net] - ([llength $gnets] - 1) / 2.0)}]
        pin $net $gx [tcl::mathfunc::min {*}$reach(G$net)] up
    }

    # tap strips on both sides, which a stack of nmos closes into a ring 0.5 um off its units: no part
    # of n+ diffusion in the p-well may lie over 20 um from a tie (LU.b), and the middle of a 40 um
    # channel lies over 20 um from both side strips
    set diff [expr {$type eq "pmos" ? "nsd" : "psd"}]
    set contact [expr {$type eq "pmos" ? "nsc" : "psc"}]
    # top already holds the 0.25 um that follows each unit
    set end [expr {$ring ? $top - 0.25 + $ring_gap + $strip_w : $top}]
    foreach strip [list $ltap $tap] {
        rect $diff $strip $y [expr {$strip + $strip_w}] $end
        rect $contact [expr {$strip + 0.15}] [expr {$y + 0.15}] [expr {$strip + 0.45}] [expr {$end - 0.15}]
        via1 [expr {$strip + 0.3}] [expr {$end - 0.4}] v
        pin $bulk [expr {$strip + 0.3}] [expr {$end - 0.4}] up
    }
    if {$ring} {
        foreach strip [list $y [expr {$end - $strip_w}]] {
            rect $diff $ltap $strip [expr {$tap + $strip_w}] [expr {$strip + $strip_w}]
            rect $contact [expr {$ltap + 0.15}] [expr {$strip + 0.15}] [expr {$tap + 0.45}] [expr {$strip + 0.45}]
        }
    }
    if {$type eq "pmos"} {
        rect nwell [expr {$ltap - 0.4}] [expr {$y - 0.4}] [expr {$tap + 1.0}] [expr {$top + 0.4}]
    }
    return [expr {$tap + 1.0}]
}

# rhigh bars in series, both ends at the top
proc resistor {name w l segments a b x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::rhigh $name w $w l [expr {double($l) / $segments}] nx $segments \
        snake 0 bar 0 guard 0 vias 0 doports 1
    select cell $name
    set def [lindex [what -list] 2 0 1]
    set ibox [box values]
    load $def
    select top cell
    lassign [box values] bx0 by0
    for {set i 0} {$i < $segments} {incr i} {
        foreach end {R1 R2} {
            findlabel ${end}_$i
            lassign [box values] px py
            set ends($end$i) [list [expr {$px - $bx0 + [lindex $ibox 0]}] [expr {$py - $by0 + [lindex $ibox 1]}]]
        }
    }
    load dac
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [expr {$i % 2 ? "R1" : "R2"}]
        lassign $ends($end$i) x0 y0
        lassign $ends($end[expr {$i + 1}]) x1 y1
        rect m1 [expr {$x0 - 0.1}] [expr {$y0 - 0.13}] [expr {$x1 + 0.1}] [expr {$y0 + 0.13}]
    }
    lassign $ends(R10) px py
    via1 $px $py p
    pin $a $px $py up
    lassign $ends(R1[expr {$segments - 1}]) px py
    via1 $px $py p
    pin $b $px $py up
    return [lindex $ibox 2]
}

# via stack from metal5 down to a metal2 pin
proc tower {net x y} {
    foreach {via metal} {via4 m4 via3 m3} {
        cut $via $x $y
        rect $metal [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    cut via2 $x $y
    pin $net $x $y up
}

# cap_cmim, top plate brought out on TopMetal1 to the right
proc capacitor {name w l top bottom x y} {
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    magic::gencell sg13g2::cap_cmim $name w $w l $l doports 1
    select cell $name
    lassign [box values] x0 y0 x1 y1
    set cy [expr {($y0 + $y1) / 2.0}]
    tower $bottom [expr {$x1 - 0.3}] [expr {$y0 + 0.3}]
    set tx [expr {$x1 + 1.9}]
    rect m6 [expr {$x1 - 1.5}] [expr {$cy - 1.0}] [expr {$tx + 0.7}] [expr {$cy + 1.0}]
    cut via5 $tx $cy 0.62
    rect m5 [expr {$tx - 0.35}] [expr {$cy - 0.35}] [expr {$tx + 0.35}] [expr {$cy + 0.35}]
    tower $top $tx $cy
    return [expr {$tx + 1.0}]
}

# master mirror array
# every element sits in point-symmetric pairs, spread evenly by a running deficit,
# with bit0 on the centre and the two spare pairs at the ends beside the dummy rows
set columns 5
set rows 27
set elements {
    diode idac mgate 58
    base master_sum mgate 42
    bit1 master_sum gate_bit1 2
    bit2 master_sum gate_bit2 4
    low master_sum gate_low 8
    middle master_sum gate_middle 8
    high master_sum gate_high 8
}
set centre_column [expr {$columns / 2}]
set centre_row [expr {$rows / 2}]
set representatives {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $columns} {incr c} {
        if {$r * $columns + $c >= ($rows * $columns) / 2} {break}
        lappend representatives [list $c $r]
    }
}
set slot([list $centre_column $centre_row]) {master_sum gate_bit0}
set spare {vdd vdd}
set assigned [dict create]
set pairs [expr {[llength $representatives] - 2}]
set index 0
foreach position $representatives {
    lassign $position c r
    if {$index < 2} {
        set choice $spare
    } else {
        set best -1e9
        set k [expr {$index - 1}]
        foreach {element drain gate count} $elements {
            set deficit [expr {$count / 2.0 * $k / $pairs - ([dict exists $assigned $element] ? [dict get $assigned $element] : 0)}]
            if {$deficit > $best} {
                set best $deficit
                set pick $element
                set choice [list $drain $gate]
            }
        }
        dict incr assigned $pick
    }
    set slot($position) $choice
    set slot([list [expr {$columns - 1 - $c}] [expr {$rows - 1 - $r}]]) $choice
    incr index
}

# devices outside the arrays: name type w l fingers drain gate source bulk
set devices [list \
    [list enable_np pmos {*}$logic_p 1 enable_n en vdd vdd] \
    [list enable_nn nmos {*}$logic_n 1 enable_n en vss vss] \
    [list enable_bp pmos {*}$logic_p 1 en_local enable_n vdd vdd] \
    [list enable_bn nmos {*}$logic_n 1 en_local enable_n vss vss] \
    [list off_idac pmos {*}$pass_p 1 idac en vdd vdd] \
    [list off_ngate nmos {*}$logic_n 1 ngate enable_n vss vss] \
    [list off_pgate pmos {*}$pass_p 1 pgate en vdd vdd] \
    [list arm_p1 pmos {*}$logic_p 1 arm_n en vdd vdd] \
    [list arm_p2 pmos {*}$logic_p 1 arm_n init vdd vdd] \
    [list arm_n1 nmos {*}$logic_n 1 arm_n init arm_stack vss] \
    [list arm_n2 nmos {*}$logic_n 1 arm_stack en_local vss vss] \
    [list boost_p1 pmos {*}$logic_p 1 boost_stack arm_n vdd vdd] \
    [list boost_p2 pmos {*}$logic_p 1 boost_raw timer boost_stack vdd] \
    [list boost_n1 nmos {*}$logic_n 1 boost_raw arm_n vss vss] \
    [list boost_n2 nmos 0.15 0.5 1 boost_raw timer vss vss] \
    [list boost_np pmos {*}$logic_p 1 boost_n boost_raw vdd vdd] \
    [list boost_nn nmos {*}$logic_n 1 boost_n boost_raw vss vss] \
    [list boost_p pmos {*}$logic_p 1 boost boost_n vdd vdd] \
    [list boost_n nmos {*}$logic_n 1 boost boost_n vss vss] \
    [list timer_run pmos {*}$logic_p 1 timer boost_n timer_drain vdd] \
    [list timer_idle pmos {*}$logic_p 1 vss boost timer_drain vdd] \
    [list timer_reset nmos {*}$logic_n 1 timer enable_n vss vss] \
    [list timer_restart nmos {*}$logic_n 1 timer kicking vss vss] \
    [list timer_latch_en pmos {*}$logic_p 1 timer_latch enable_n vdd vdd] \
    [list timer_latch pmos 0.15 20 1 timer boost timer_latch vdd] \
    [list kicking_ip pmos {*}$logic_p 1 kick_p_n kick_p vdd vdd] \
    [list kicking_in nmos {*}$logic_n 1 kick_p_n kick_p vss vss] \
    [list kicking_p1 pmos {*}$logic_p 1 kicking kick_p_n vdd vdd] \
    [list kicking_p2 pmos {*}$logic_p 1 kicking kick_n vdd vdd] \
    [list kicking_n1 nmos {*}$logic_n 1 kicking kick_p_n kicking_stack vss] \
    [list kicking_n2 nmos {*}$logic_n 1 kicking_stack kick_n vss vss] \
    [list tie pmos {*}$logic_p 1 mgate boost idac vdd] \
    [list follow_head pmos 1 0.5 1 follow_vdd boost_n vdd vdd] \
    [list follow_top nmos 0.3 0.13 1 follow_tail boost follow_source vss] \
    [list follow_switch nmos {*}$logic_n 1 follow_bottom boost vss vss] \
    [list follow_in nmos 1 2 1 follow_m idac follow_tail vss] \
    [list follow_fb nmos 1 2 1 follow_o follow_o follow_tail vss] \
    [list follow_load pmos 8 1 2 follow_m follow_m follow_vdd vdd] \
    [list follow_out pmos 8 1 2 follow_o follow_m follow_vdd vdd] \
    [list follow_off pmos 0.15 0.5 1 follow_m boost follow_vdd vdd] \
    [list follow_sw pmos {*}$pass_p 1 mgate boost_n follow_o vdd] \
    [list kick_p_off nmos {*}$logic_n 1 kick_p enable_n vss vss] \
    [list kick_p nmos {*}$logic_n 1 pcasc kick_p kick_p_stack vss] \
    [list kick_p_en nmos {*}$logic_n 1 kick_p_stack en_local vss vss] \
    [list kick_n_en nmos {*}$logic_n 1 kick_n en_local kick_n_src vss] \
    [list kick_n_off pmos {*}$pass_p 1 kick_n en vdd vdd] \
    [list kick_n pmos {*}$logic_p 1 ncasc kick_n vdd vdd] \
    [list bit0_np pmos {*}$logic_p 1 bit0_n t0 vdd vdd] \
    [list bit0_nn nmos {*}$logic_n 1 bit0_n t0 vss vss] \
    [list bit1_np pmos {*}$logic_p 1 bit1_n t1 vdd vdd] \
    [list bit1_nn nmos {*}$logic_n 1 bit1_n t1 vss vss] \
    [list bit2_np pmos {*}$logic_p 1 bit2_n t2 vdd vdd] \
    [list bit2_nn nmos {*}$logic_n 1 bit2_n t2 vss vss] \
    [list middle_np pmos {*}$logic_p 1 middle_n t4 vdd vdd] \
    [list middle_nn nmos {*}$logic_n 1 middle_n t4 vss vss] \
    [list low_nor_p1 pmos {*}$logic_p 1 low_stack t3 vdd vdd] \
    [list low_nor_p2 pmos {*}$logic_p 1 low_n t4 low_stack vdd] \
    [list low_nor_n1 nmos {*}$logic_n 1 low_n t3 vss vss] \
    [list low_nor_n2 nmos {*}$logic_n 1 low_n t4 vss vss] \
    [list low_p pmos {*}$logic_p 1 low low_n vdd vdd] \
    [list low_n nmos {*}$logic_n 1 low low_n vss vss] \
    [list high_nand_p1 pmos {*}$logic_p 1 high_n t3 vdd vdd] \
    [list high_nand_p2 pmos {*}$logic_p 1 high_n t4 vdd vdd] \
    [list high_nand_n1 nmos {*}$logic_n 1 high_n t3 high_stack vss] \
    [list high_nand_n2 nmos {*}$logic_n 1 high_stack t4 vss vss] \
    [list high_p pmos {*}$logic_p 1 high high_n vdd vdd] \
    [list high_n nmos {*}$logic_n 1 high high_n vss vss] \
    [list pass_bit0 pmos {*}$pass_p 1 gate_bit0 bit0_n mgate vdd] \
    [list pull_bit0 pmos {*}$pass_p 1 gate_bit0 t0 vdd vdd] \
    [list pass_bit1 pmos {*}$pass_p 1 gate_bit1 bit1_n mgate vdd] \
    [list pull_bit1 pmos {*}$pass_p 1 gate_bit1 t1 vdd vdd] \
    [list pass_bit2 pmos {*}$pass_p 1 gate_bit2 bit2_n mgate vdd] \
    [list pull_bit2 pmos {*}$pass_p 1 gate_bit2 t2 vdd vdd] \
    [list pass_low pmos {*}$pass_p 1 gate_low low_n mgate vdd] \
    [list pull_low pmos {*}$pass_p 1 gate_low low vdd vdd] \
    [list pass_middle pmos {*}$pass_p 1 gate_middle middle_n mgate vdd] \
    [list pull_middle pmos {*}$pass_p 1 gate_middle t4 vdd vdd] \
    [list pass_high pmos {*}$pass_p 1 gate_high high_n mgate vdd] \
    [list pull_high pmos {*}$pass_p 1 gate_high high vdd vdd] \
    [list master_cascode pmos 4 1 1 ngate pcasc master_sum vdd] \
    [list sink_cascode nmos 4 1 1 sink ncasc sink_tail vss] \
    [list feed_cascode nmos 4 1 1 pgate ncasc feed_tail vss] \
    [list source_cascode pmos 4 1 1 source pcasc source_tail vdd] \
    [list source_out pmos 0.3 0.13 1 out d source vdd] \
    [list source_dump pmos 0.3 0.13 1 dump dn source vdd] \
    [list sink_out nmos 0.3 0.13 1 out d sink vss] \
    [list sink_dump nmos 0.3 0.13 1 dump dn sink vss] \
    [list hold_nreplica nmos 1 2 1 hold_n hold_n vcm vss] \
    [list hold_up nmos 4 2 4 vdd hold_n dump vss] \
    [list hold_preplica pmos 2 1 1 hold_p hold_p vcm vcm] \
    [list hold_down pmos 8 1 4 vss hold_p dump dump] \
]

# devices whose well is not vdd keep apart from the others
set own_well {hold_preplica hold_down}

# sink mirror and the dac pair, common-centroid between dummies
set sink_diode [list $pair_w $pair_l ngate ngate vss]
set sink_mirror [list $pair_w $pair_l sink_tail ngate vss]
set feed_mirror [list $pair_w $pair_l feed_tail ngate vss]
set pair_dummy [list $pair_w $pair_l vss vss vss]
set pair_units [list $pair_dummy]
foreach half {0 1} {
    lappend pair_units $sink_diode $sink_mirror $feed_mirror $feed_mirror $sink_mirror $sink_diode
}
lappend pair_units $pair_dummy

# other long nmos
set long_units [list \
    [list {*}$long_n kick_p ngate vss] \
    [list {*}$long_n kick_n_src ngate vss] \
    [list {*}$long_n ncasc ncasc vss] \
    [list 0.5 40 pcasc ngate vss] \
    [list 0.5 40 hold_p ngate vss] \
    [list 0.15 15 follow_source boost follow_bottom] \
]

# source mirror, common-centroid between dummies, then the other long pmos
set source_diode [list $source_w $source_l pgate pgate vdd]
set source_mirror [list $source_w $source_l source_tail pgate vdd]
set source_dummy [list $source_w $source_l vdd vdd vdd]
set source_units [list $source_dummy \
    $source_diode $source_mirror $source_mirror $source_diode \
    $source_diode $source_mirror $source_mirror $source_diode \
    $source_dummy \
    [list 0.5 20 kick_n pgate vdd] \
    [list 0.5 20 ncasc pgate vdd] \
    [list 0.3 20 pcasc pcasc vdd] \
    [list 0.5 20 hold_n pgate vdd] \
    [list 1 6.25 timer_drain mgate vdd] \
    [list 1 6.25 timer_drain mgate vdd] \
    [list 1 10 kick_p mgate vdd] \
]

# rows, bottom up, each a list of commands that draw from x and return the next x
set layout_rows {}
set master_row {}
for {set c 0} {$c < $columns} {incr c} {
    set units [list [list $unit_w $unit_l vdd vdd vdd]]
    for {set r 0} {$r < $rows} {incr r} {
        lassign $slot([list $c $r]) drain gate
        lappend units [list $unit_w $unit_l $drain $gate vdd]
    }
    lappend units [list $unit_w $unit_l vdd vdd vdd]
    lappend master_row [list stack master$c pmos $units]
}
lappend layout_rows $master_row
lappend layout_rows [list \
    [list stack pair nmos $pair_units] \
    [list stack long nmos $long_units] \
    [list stack source pmos $source_units] \
    [list resistor tie_damp 0.5 735 24 idac tie_rc] \
]
set chunk {}
set width 0
foreach spec $devices {
    lassign $spec name type w l nf
    set estimate [expr {$l * $nf + 0.6 * $nf + 4.0}]
    if {$width + $estimate > $row_width} {
        lappend layout_rows $chunk
        set chunk {}
        set width 0
    }
    lappend chunk [list device {*}$spec]
    set width [expr {$width + $estimate}]
}
lappend layout_rows $chunk
lappend layout_rows [list \
    [list capacitor tie_cap 19 19 tie_rc mgate] \
    [list capacitor timer_cap 4 4 timer vss] \
    [list capacitor boost_cap 3.5 3.5 boost_raw vss] \
]

# gate nets a row sends down into the channel below it
proc down_nets {items} {
    set nets {}
    foreach item $items {
        if {[lindex $item 0] eq "device"} {
            set g [lindex $item 7]
            if {$g ni $nets} {lappend nets $g}
        }
    }
    return [lsort $nets]
}

proc nets_of {row dir} {
    set nets {}
    foreach p $::pins {
        lassign $p net x y d r
        if {$r == $row && $d eq $dir && $net ni $nets} {lappend nets $net}
    }
    return [lsort $nets]
}

# place the rows with a channel between each pair
set pins {}
set y 0
set row 0
set track_y [dict create]
foreach items $layout_rows {
    set below [down_nets $items]
    set y [expr {$y + 1.0}]
    foreach net $below {
        dict set track_y $row,down,$net $y
        set y [expr {$y + $track_pitch}]
    }
    set y [expr {$y + 1.0}]
    set x 0
    foreach item $items {
        set kind [lindex $item 0]
        set extra 1.5
        if {$kind eq "device" && [lindex $item 1] in $own_well} {
            set x [expr {$x + 2.5}]
            set extra 4.0
        }
        set x [expr {[$kind {*}[lrange $item 1 end] $x $y] + $extra}]
    }
    select top cell
    set row_top [lindex [box values] 3]
    set y [expr {$row_top + 1.0}]
    foreach net [nets_of $row up] {
        dict set track_y $row,up,$net $y
        set y [expr {$y + $track_pitch}]
    }
    incr row
}

# metal2 runs and the metal3 tracks they land on
set spans [dict create]
foreach p $pins {
    lassign $p net x py dir r
    set ty [dict get $track_y $r,$dir,$net]
    if {$dir eq "up"} {
        rect m2 [expr {$x - 0.1}] [expr {$py - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
    } else {
        rect m2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$py + 0.15}]
    }
    cut via2 $x $ty
    dict lappend spans $r,$dir,$net $x
}

# nets on more than one track get a metal4 trunk left of the rows
set tracks_of [dict create]
dict for {key xs} $spans {
    lassign [split $key ,] r dir net
    dict lappend tracks_of $net [dict get $track_y $key]
}
set trunk_x [dict create]
set next -1.0
dict for {net ys} $tracks_of {
    if {[llength $ys] > 1} {
        dict set trunk_x $net $next
        set next [expr {$next - $trunk_pitch}]
    }
}
dict for {key xs} $spans {
    lassign [split $key ,] r dir net
    set ty [dict get $track_y $key]
    set x0 [tcl::mathfunc::min {*}$xs]
    set x1 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunk_x $net]} {
        set x0 [dict get $trunk_x $net]
        cut via3 $x0 $ty
    }
    rect m3 [expr {$x0 - 0.15}] [expr {$ty - 0.1}] [expr {$x1 + 0.15}] [expr {$ty + 0.1}]
}
dict for {net tx} $trunk_x {
    set ys [dict get $tracks_of $net]
    rect m4 [expr {$tx - 0.1}] [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] [expr {$tx + 0.1}] [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# ports
set ports {vdd vss en init d dn out vcm idac t0 t1 t2 t3 t4}
set index 1
foreach net $ports {
    if {[dict exists $trunk_x $net]} {
        set tx [dict get $trunk_x $net]
        set ty [tcl::mathfunc::min {*}[dict get $tracks_of $net]]
        box [snap [expr {$tx - 0.1}]]um [snap $ty]um [snap [expr {$tx + 0.1}]]um [snap [expr {$ty + 0.1}]]um
        label $net c m4
    } else {
        set key [lindex [dict keys $spans *,$net] 0]
        set ty [dict get $track_y $key]
        set tx [lindex [dict get $spans $key] 0]
        box [snap [expr {$tx - 0.1}]]um [snap [expr {$ty - 0.1}]]um [snap [expr {$tx + 0.1}]]um [snap [expr {$ty + 0.1}]]um
        label $net c m3
    }
    port make $index
    incr index
}

select top cell
puts "dac bounding box [box values]"
gds write dac.gds
exec $env(PYTHON_EXE) [file join $root layout rhigh_marks.py] dac.gds
quit -noprompt
