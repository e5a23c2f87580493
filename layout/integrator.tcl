# one row of devices under one channel of metal3 tracks, the capacitors and the resistor above it
# sources and drains rise in metal2, gates in metal4, and what lands from above comes down in a slot

crashbackups stop
units microns
snap internal
drc off

# start from nothing, or magic would read the last run's cells
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain *.mag *.gds] {
    file delete $old
}
load integrator -silent

# geometry in um
set device_gap 0.45
set group_gap 1.8
set tap_width 1.0
set channel_base 3.4
set track_pitch 0.6
set finger_extra 0.38

# row, left to right
# device: type name w l fingers {stripe nets} {gate nets}, one gate net joins the gates
# slot: name width {net offset kind} ..., where a capacitor or the resistor lands in the channel
set row {
    {device nmos bias 2 2 15 {iota vss tail vss tail vss vout vss vout vss vout vss vout vss vout vss} {iota}}
    {slot miller 8.4 {stage 0.6 resistor} {zero 3.54 resistor} {zero 6.6 top} {vout 7.8 bottom}}
    {device nmos pair 2.5 0.5 8 {first tail stage tail first tail stage tail first} {sum vcm vcm sum sum vcm vcm sum}}
    {device nmos off_bias 0.3 0.13 2 {iota vss vout} {ota_enable_n}}
    {device nmos enable_ota_n 0.3 0.13 1 {ota_enable_n vss} {en}}

    {device pmos mirror 2 1 2 {first vdd stage} {first}}
    {device pmos second 2 1 5 {vout vdd vout vdd vout vdd} {stage}}
    {device pmos off_mirror 0.3 0.3 2 {stage vdd first} {en}}
    {device pmos enable_ota_p 0.3 0.3 1 {ota_enable_n vdd} {en}}
    {device pmos sa1p 2 0.13 8 {plate_a in plate_a in plate_a in plate_a in plate_a} {direct_n}}
    {device pmos sa0p 2 0.13 8 {plate_a vout plate_a vout plate_a vout plate_a vout plate_a} {cross_n}}
    {device pmos seap 1 0.13 1 {plate_a vcm} {window}}

    {device nmos sean 1 0.13 1 {plate_a vcm} {window_n}}
    {device nmos sa1n 2 0.13 8 {plate_a in plate_a in plate_a in plate_a in plate_a} {direct}}
    {device nmos sa0n 2 0.13 8 {plate_a vout plate_a vout plate_a vout plate_a vout plate_a} {cross}}
    {slot integrating 2.4 {plate_a 0.6 top} {plate_b 1.8 bottom}}
    {device nmos sb0n 2 0.13 8 {plate_b in plate_b in plate_b in plate_b in plate_b} {cross}}
    {device nmos sb1n 2 0.13 8 {plate_b vout plate_b vout plate_b vout plate_b vout plate_b} {direct}}
    {device nmos sebn 1 0.13 1 {plate_b vcm} {window_n}}

    {device pmos sebp 1 0.13 1 {plate_b vcm} {window}}
    {device pmos sb0p 2 0.13 8 {plate_b in plate_b in plate_b in plate_b in plate_b} {cross_n}}
    {device pmos sb1p 2 0.13 8 {plate_b vout plate_b vout plate_b vout plate_b vout plate_b} {direct_n}}

    {device nmos span 2 0.13 4 {park_a in park_a in park_a} {park}}
    {device nmos spbn 2 0.13 4 {park_b vout park_b vout park_b} {park}}
    {device nmos spean 1 0.13 1 {park_a vcm} {park_n}}
    {device nmos spebn 1 0.13 1 {park_b vcm} {park_n}}
    {device nmos sin 2 0.13 1 {in vcm} {clear}}
    {slot parking 2.4 {park_a 0.6 top} {park_b 1.8 bottom}}

    {device pmos spap 2 0.13 4 {park_a in park_a in park_a} {park_n}}
    {device pmos spbp 2 0.13 4 {park_b vout park_b vout park_b} {park_n}}
    {device pmos speap 1 0.13 1 {park_a vcm} {park}}
    {device pmos spebp 1 0.13 1 {park_b vcm} {park}}
    {device pmos sip 2 0.13 1 {in vcm} {clear_n}}
    {device pmos di1p 0.6 0.2 1 {enable_n vdd} {en}}
    {device pmos di2p 0.6 0.2 1 {phi_n vdd} {phi}}
    {device pmos dd1p 0.6 0.2 1 {direct_gate vdd} {phi}}
    {device pmos dd2p 0.6 0.2 1 {direct_gate vdd} {win}}
    {device pmos dd3p 0.6 0.2 1 {direct_gate vdd} {en}}
    {device pmos dd4p 1.5 0.2 1 {direct vdd} {direct_gate}}
    {device pmos dd5p 1.5 0.2 1 {direct_n vdd} {direct}}
    {device pmos dc1p 0.6 0.2 1 {cross_gate vdd} {phi_n}}
    {device pmos dc2p 0.6 0.2 1 {cross_gate vdd} {win}}
    {device pmos dc3p 0.6 0.2 1 {cross_gate vdd} {en}}
    {device pmos dc4p 1.5 0.2 1 {cross vdd} {cross_gate}}
    {device pmos dc5p 1.5 0.2 1 {cross_n vdd} {cross}}
    {device pmos dw1p 0.6 0.2 1 {window_n vdd} {win}}
    {device pmos dw2p 0.6 0.2 1 {window_n vdd} {en}}
    {device pmos dw3p 0.6 0.2 1 {window vdd} {window_n}}
    {device pmos dp1p 0.6 0.2 1 {park park_1} {win}}
    {device pmos dp2p 0.6 0.2 1 {park_1 park_2} {init}}
    {device pmos dp3p 0.6 0.2 1 {park_2 vdd} {enable_n}}
    {device pmos dp4p 0.6 0.2 1 {park_n vdd} {park}}
    {device pmos di3p 0.6 0.2 1 {clear_n vdd} {init}}
    {device pmos di4p 0.6 0.2 1 {clear_n vdd} {en}}
    {device pmos di5p 0.6 0.2 1 {clear vdd} {clear_n}}

    {device nmos di1n 0.4 0.13 1 {enable_n vss} {en}}
    {device nmos di2n 0.4 0.13 1 {phi_n vss} {phi}}
    {device nmos dd1n 0.4 0.13 1 {direct_gate direct_1} {phi}}
    {device nmos dd2n 0.4 0.13 1 {direct_1 direct_2} {win}}
    {device nmos dd3n 0.4 0.13 1 {direct_2 vss} {en}}
    {device nmos dd4n 1 0.13 1 {direct vss} {direct_gate}}
    {device nmos dd5n 1 0.13 1 {direct_n vss} {direct}}
    {device nmos dc1n 0.4 0.13 1 {cross_gate cross_1} {phi_n}}
    {device nmos dc2n 0.4 0.13 1 {cross_1 cross_2} {win}}
    {device nmos dc3n 0.4 0.13 1 {cross_2 vss} {en}}
    {device nmos dc4n 1 0.13 1 {cross vss} {cross_gate}}
    {device nmos dc5n 1 0.13 1 {cross_n vss} {cross}}
    {device nmos dw1n 0.4 0.13 1 {window_n window_1} {win}}
    {device nmos dw2n 0.4 0.13 1 {window_1 vss} {en}}
    {device nmos dw3n 0.4 0.13 1 {window vss} {window_n}}
    {device nmos dp1n 0.4 0.13 1 {park vss} {win}}
    {device nmos dp2n 0.4 0.13 1 {park vss} {init}}
    {device nmos dp3n 0.4 0.13 1 {park vss} {enable_n}}
    {device nmos dp4n 0.4 0.13 1 {park_n vss} {park}}
    {device nmos di3n 0.4 0.13 1 {clear_n clear_1} {init}}
    {device nmos di4n 0.4 0.13 1 {clear_1 vss} {en}}
    {device nmos di5n 0.4 0.13 1 {clear vss} {clear_n}}
}

# capacitors, each centred over its slot unless a neighbour is in the way
set capacitors {
    {integrating 51.6}
    {parking 25.8}
    {miller 12}
}

# channel tracks are shared by nets that do not overlap, the first named nearest the devices
# the ota's inner nodes and the plates come first, so their risers stay short
set tracks {
    first tail stage sum plate_a plate_b in vout park_a park_b vcm iota ota_enable_n
    direct direct_n cross cross_n window window_n park park_n clear clear_n enable_n phi_n
    direct_gate direct_1 direct_2 cross_gate cross_1 cross_2 window_1 park_1 park_2 clear_1
    en phi win init vdd vss zero
}

set ports {vdd vss in sum vcm vout phi win init en iota}

proc grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# devices
set device_cells [dict create]
set pins {}
set groups {}
set landings {}
set slots [dict create]

proc device_cell {type w l fingers joined} {
    global device_cells
    set key [list $type $w $l $fingers $joined]
    if {![dict exists $device_cells $key]} {
        set parameters [list w $w l $l nf $fingers topc 0 botc 1 conn_gates $joined viagate 0]
        dict set device_cells $key [magic::gencell_makecell sg13g2::sg13_lv_$type {*}$parameters]
    }
    return [dict get $device_cells $key]
}

set cursor 0
set group_type ""
set group_start 0
set group_end 0
set group_height 0

proc close_group {} {
    global groups group_type group_start group_end group_height
    if {$group_type ne ""} {
        lappend groups [list $group_type $group_start $group_end $group_height]
    }
}

foreach item $row {
    set kind [lindex $item 0]
    if {$kind eq "slot"} {
        lassign $item kind name width
        foreach landing [lrange $item 3 end] {
            lassign $landing net offset end
            lappend landings [list $net [expr {$cursor + $offset}] $end $name]
        }
        dict set slots $name [list $cursor $width]
        set cursor [expr {$cursor + $width + $device_gap}]
        continue
    }

    lassign $item kind type name w l fingers stripes gates
    if {$type ne $group_type} {
        close_group
        if {$group_type ne ""} {
            set cursor [expr {$cursor - $device_gap + $group_gap}]
        }
        set group_type $type
        set group_start $cursor
        set group_height 0
        lappend pins [list [expr {$type eq "nmos" ? "vss" : "vdd"}] [expr {$cursor + $tap_width / 2.0}] tap 0]
        set cursor [expr {$cursor + $tap_width}]
    }

    set pitch [expr {$l + $finger_extra}]
    set half [expr {$fingers * $pitch / 2.0 + 0.15}]
    set x [expr {$cursor + $half}]
    set joined [expr {[llength $gates] == 1 && $fingers > 1}]
    set cell [device_cell $type $w $l $fingers $joined]
    getcell $cell child 0 0 parent [grid $x] [grid [expr {$w / 2.0 - 0.095}]]
    identify $name

    for {set k 0} {$k <= $fingers} {incr k} {
        lappend pins [list [lindex $stripes $k] [expr {$x + ($k - $fingers / 2.0) * $pitch}] stripe [expr {$w / 2.0}]]
    }
    if {$joined} {
        set middle [expr {$fingers / 2}]
        lappend pins [list [lindex $gates 0] [expr {$x + ($middle - ($fingers - 1) / 2.0) * $pitch}] gate 0]
    } else {
        for {set j 0} {$j < $fingers} {incr j} {
            lappend pins [list [lindex $gates $j] [expr {$x + ($j - ($fingers - 1) / 2.0) * $pitch}] gate 0]
        }
    }

    set group_end [expr {$x + $half}]
    if {$w > $group_height} {set group_height $w}
    set cursor [expr {$group_end + $device_gap}]
}
close_group

# taps and wells
foreach group $groups {
    lassign $group type x1 x2 height
    if {$type eq "nmos"} {
        rect psd [expr {$x1 - 0.07}] -1.70 [expr {$x2 + 0.07}] -1.40
        rect psc $x1 -1.63 $x2 -1.47
    } else {
        rect nwell [expr {$x1 - 0.6}] -2.45 [expr {$x2 + 0.6}] [expr {$height + 0.5}]
        # the n tap is 1 um tall, as NBL.a asks of an ntap1
        rect nsd [expr {$x1 - 0.07}] -2.05 [expr {$x2 + 0.07}] -1.05
        rect nsc $x1 -1.63 $x2 -1.47
    }
    rect metal1 [expr {$x1 - 0.05}] -1.63 [expr {$x2 + 0.05}] -1.47
}

# channel
set extent [dict create]
foreach pin [concat $pins $landings] {
    set net [lindex $pin 0]
    set x [lindex $pin 1]
    if {[lsearch -exact $tracks $net] < 0} {error "no track for $net"}
    if {[dict exists $extent $net]} {
        lassign [dict get $extent $net] low high
        dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set extent $net [list $x $x]
    }
}
dict for {net span} $extent {
    lassign $span low high
    if {$high - $low < 0.3} {
        dict set extent $net [list [expr {$low - 0.15}] [expr {$low + 0.15}]]
    }
}

# zero is reached from above only, so it takes the top track
set used {}
set track_y [dict create]
foreach net $tracks {
    lassign [dict get $extent $net] low high
    set index 0
    if {$net eq "zero"} {
        set index [llength $used]
    }
    while {$index < [llength $used]} {
        set free 1
        foreach span [lindex $used $index] {
            lassign $span other_low other_high
            if {$low < $other_high + 1.0 && $high > $other_low - 1.0} {
                set free 0
                break
            }
        }
        if {$free} break
        incr index
    }
    if {$index == [llength $used]} {
        lappend used {}
    }
    lset used $index [concat [lindex $used $index] [list [list $low $high]]]
    dict set track_y $net [expr {$channel_base + $index * $track_pitch}]
}
set channel_top [expr {$channel_base + ([llength $used] - 1) * $track_pitch + 0.15}]

dict for {net span} $extent {
    lassign $span low high
    set y [dict get $track_y $net]
    rect metal3 [expr {$low - 0.15}] [expr {$y - 0.15}] [expr {$high + 0.15}] [expr {$y + 0.15}]
}

foreach pin $pins {
    lassign $pin net x kind start
    set y [dict get $track_y $net]
    switch $kind {
        stripe {
            rect metal2 [expr {$x - 0.1}] $start [expr {$x + 0.1}] [expr {$y + 0.15}]
            if {$start < 0.3} {
                # a narrow device's contact alone is under the metal1 area rule
                rect metal1 [expr {$x - 0.15}] 0.05 [expr {$x + 0.15}] 0.40
            }
        }
        gate {
            rect metal1 [expr {$x - 0.15}] -0.80 [expr {$x + 0.15}] -0.14
            rect metal2 [expr {$x - 0.13}] -1.00 [expr {$x + 0.13}] -0.44
            rect metal3 [expr {$x - 0.13}] -1.00 [expr {$x + 0.13}] -0.44
            rect metal4 [expr {$x - 0.1}] -0.75 [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
        tap {
            rect metal1 [expr {$x - 0.15}] -1.70 [expr {$x + 0.15}] -1.40
            rect metal2 [expr {$x - 0.1}] -1.70 [expr {$x + 0.1}] [expr {$y + 0.15}]
        }
    }
}
foreach pin $pins {
    lassign $pin net x kind start
    set y [dict get $track_y $net]
    switch $kind {
        stripe {
            square via2 $x $y 0.1
        }
        gate {
            square via1 $x -0.6 0.1
            square via2 $x -0.6 0.1
            square via3 $x -0.6 0.1
            square via3 $x $y 0.1
        }
        tap {
            square via1 $x -1.55 0.1
            square via2 $x $y 0.1
        }
    }
}

# capacitors
set cap_base [expr {$channel_top + 2.6}]
set cap_cells [dict create]
foreach capacitor $capacitors {
    lassign $capacitor name side
    # the generator stops at 30 um a side, the kit's MIM.g at 5625 um2
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side wmax 60 lmax 60]
    set half [expr {$side / 2.0 + 0.6}]
    lassign [dict get $slots $name] left width
    set x [expr {$left + $width / 2.0}]
    if {$name eq "miller"} {
        # clear of the resistor, which lands in the same slot
        set x [expr {$left + 10.5}]
    }
    set y [expr {$cap_base + $half}]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify c_$name
    dict set cap_cells $name [list $x $y $side]
}

# the miller capacitor and the resistor sit left of the integrating capacitor, the parking one right of it
lassign [dict get $cap_cells integrating] x_int y_int side_int
lassign [dict get $cap_cells parking] x_park y_park side_park
set needed [expr {$x_int + $side_int / 2.0 + 0.6 + 2.0 + $side_park / 2.0 + 0.6}]
if {$x_park < $needed} {
    select cell c_parking
    move e [grid [expr {$needed - $x_park}]]
    dict set cap_cells parking [list $needed $y_park $side_park]
}
lassign [dict get $cap_cells miller] x_mil y_mil side_mil
if {$x_mil + $side_mil / 2.0 + 0.6 + 2.0 > $x_int - $side_int / 2.0 - 0.6} {
    error "the miller capacitor runs into the integrating one"
}

# landings from above: a capacitor's bottom plate by metal5, its top plate by a topmetal1 tab and metal5,
# the resistor by metal4
set resistor_x [expr {[lindex [dict get $slots miller] 0] + 0.6 + 1.47}]
set resistor_y [expr {$cap_base + 26.5}]
foreach landing $landings {
    lassign $landing net x end name
    set y [dict get $track_y $net]
    switch $end {
        bottom {
            rect metal5 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$cap_base + 0.3}]
        }
        top {
            lassign [dict get $cap_cells $name] cap_x cap_y side
            if {abs($x - $cap_x) > $side / 2.0 - 1.5} {error "the $name tab misses its plate"}
            set via_y [expr {$cap_base - 1.5}]
            rect metal5 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] $via_y
            square metal5 $x $via_y 0.4
            rect metal6 [expr {$x - 1.0}] [expr {$via_y - 0.8}] [expr {$x + 1.0}] [expr {$cap_y - $side / 2.0 + 0.2}]
        }
        resistor {
            set foot [expr {$resistor_y - 25.24}]
            rect metal2 [expr {$x - 0.18}] [expr {$foot - 0.7}] [expr {$x + 0.18}] [expr {$foot + 0.1}]
            rect metal3 [expr {$x - 0.15}] [expr {$foot - 0.75}] [expr {$x + 0.15}] [expr {$foot - 0.05}]
            rect metal4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$foot - 0.05}]
        }
    }
    if {$end ne "resistor"} {
        square metal4 $x $y 0.2
    }
}
foreach landing $landings {
    lassign $landing net x end name
    set y [dict get $track_y $net]
    square via3 $x $y 0.1
    switch $end {
        bottom {
            square via4 $x $y 0.1
        }
        top {
            square via4 $x $y 0.1
            square via5 $x [expr {$cap_base - 1.5}] 0.31
        }
        resistor {
            set foot [expr {$resistor_y - 25.24}]
            square via2 $x [expr {$foot - 0.5}] 0.1
            square via3 $x [expr {$foot - 0.5}] 0.1
        }
    }
}

# nulling resistor, four 50 um bars in series with both ends at the bottom
set cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 50 nx 4 snake 0 bar 0 guard 0]
getcell $cell child 0 0 parent [grid $resistor_x] [grid $resistor_y]
identify rz
set head [expr {$resistor_y + 25.24}]
set foot [expr {$resistor_y - 25.24}]
set bar [list -1.47 -0.49 0.49 1.47]
foreach {first second y} [list 0 1 $head 1 2 $foot 2 3 $head] {
    rect metal2 [expr {$resistor_x + [lindex $bar $first] - 0.18}] [expr {$y - 0.185}] \
        [expr {$resistor_x + [lindex $bar $second] + 0.18}] [expr {$y + 0.185}]
}

# ports on their tracks
foreach net $ports {
    lassign [dict get $extent $net] low high
    set y [dict get $track_y $net]
    box values [grid $low] [grid $y] [grid $low] [grid $y]
    label $net c metal3
    port make
}

select clear
box values 0 0 0 0
writeall force
gds write integrator
puts "integrator: [llength $pins] pins, [dict size $extent] nets on [llength $used] tracks, width [grid $cursor] um"
quit -noprompt
