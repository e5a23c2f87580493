set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
}
set period 781.25e-9
set sleep 37.3e-6
set drive 0.01
set source_ohm 1e3
set frequency 1e4
set fullscale 40e-9
set periods 1
set cycles [expr {128 * (1 << $periods)}]
set pi [expr {acos(-1)}]

proc fail {message} {
    error "conversion: $message"
}

# sensor admittance
proc cell_current {cell} {
    global drive source_ohm frequency pi
    set omega [expr {2 * $pi * $frequency}]
    switch $cell {
        cell_resistor  { set zr 333e3; set zi 0.0 }
        cell_capacitor { set zr 0.0; set zi [expr {-1 / ($omega * 47.7e-12)}] }
        cell_resistor_high  { set zr 3.33e6; set zi 0.0 }
        cell_capacitor_low { set zr 0.0; set zi [expr {-1 / ($omega * 4.77e-12)}] }
        cell_lumped {
            set yr [expr {1 / 390e3}]
            set yi [expr {$omega * 33e-12}]
            set y2 [expr {$yr * $yr + $yi * $yi}]
            set zr [expr {20e3 + $yr / $y2}]
            set zi [expr {-$yi / $y2}]
        }
        default { fail "unknown cell $cell" }
    }
    set zr [expr {$zr + $source_ohm}]
    set z2 [expr {$zr * $zr + $zi * $zi}]
    return [list [expr {$drive * $zr / $z2}] [expr {-$drive * $zi / $z2}]]
}

proc expected_count {cell mode} {
    global cycles fullscale pi
    lassign [cell_current $cell] real imaginary
    set part [expr {$mode == 0 ? $real : $imaginary}]
    return [expr {$cycles * 2 / $pi * $part / $fullscale}]
}

# trim at the tester's conditions on this die
proc run_trim {} {
    global folder root
    if {[catch {exec python3 $root/trim/riclock_trim.py ngspice --folder $folder/trim} output]} {
        fail "trim failed: $output"
    }
    puts $output
    return [read_trim $output]
}

# the trim's result with the clock edge that the stimulus starts from
proc trim_then_probe {} {
    set trim_output [run_trim]
    puts "trim_code = [dict get $trim_output code]"
    return [dict replace $trim_output edge [probe_edge]]
}

# a deck run after the trim must see the trim's own mismatch draw
proc check_draw {name found trim_output} {
    if {abs([dict get $found draw_uv] - [dict get $trim_output draw_uv]) > 1e-3} {
        fail "$name saw another mismatch draw than the trim"
    }
}

proc read_trim {output} {
    if {![regexp -line {^code = (\d+)$} $output -> code]} {
        fail "the trim printed no code"
    }
    if {![regexp -line {^draw_uv = (\S+)$} $output -> draw] || ![string is double -strict $draw]} {
        fail "the trim printed no mismatch fingerprint"
    }
    if {![regexp -line {^cycles = (\d+)$} $output -> cycles]} {
        fail "the trim printed no cycle count"
    }
    set readings {}
    set pattern {^reading code (\d+) N (\d+) count (-?\d+) ifs_na (\S+) residue_pct (\S+)$}
    foreach line [split $output \n] {
        if {[string match "reading *" $line]} {
            if {![regexp $pattern $line -> reading_code periods count ifs residue]
                    || ![string is double -strict $ifs] || ![string is double -strict $residue]} {
                fail "the trim printed a garbled reading: $line"
            }
            lappend readings [dict create code $reading_code periods $periods count $count ifs_na $ifs residue_pct $residue]
        }
    }
    if {![llength $readings]} {
        fail "the trim printed no reading"
    }
    return [dict create code $code draw_uv $draw cycles $cycles readings $readings]
}

# The N = 1 reading's unit current against that of the last confirmation, in %, each by the trim's
# law I_FS = I_u (42 + code), so the two readings may be at different codes.
proc estimate_error_pct {readings} {
    if {[llength $readings] < 2} {
        error "an estimate and a confirmation are needed, [llength $readings] readings were given"
    }
    set units {}
    foreach reading [list [lindex $readings 0] [lindex $readings end]] {
        foreach key {code ifs_na} {
            if {![dict exists $reading $key] || ![string is double -strict [dict get $reading $key]]} {
                error "a reading has no $key: $reading"
            }
        }
        set ifs [dict get $reading ifs_na]
        if {$ifs <= 0} {
            error "a reading's full scale is not positive: $reading"
        }
        lappend units [expr {$ifs / (42 + [dict get $reading code])}]
    }
    lassign $units estimate confirmed
    return [expr {100.0 * ($estimate - $confirmed) / $confirmed}]
}

# sink and source currents of the full-scale run, each with the comparator parked at its level
proc read_fullscale {output} {
    global vdd
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|failed!|aborted} $line]} {
            fail "fullscale: $line"
        }
    }
    set found [dict create]
    foreach key {draw_uv i_sink i_source d_sink d_source} {
        if {![regexp -line "^$key = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            fail "fullscale printed no $key"
        }
        dict set found $key $value
    }
    if {[dict get $found d_sink] < 0.9 * $vdd || [dict get $found d_source] > 0.1 * $vdd} {
        fail "the comparator did not park at d = 1 and then d = 0"
    }
    if {[dict get $found i_sink] <= 0 || [dict get $found i_source] >= 0} {
        fail "the dac current has the wrong sign"
    }
    return $found
}

# a logic level source that steps at the given times, with 2 ns edges
proc step_pwl {initial steps} {
    global vdd
    set level $initial
    set points [list 0 [expr {$level * $vdd}]]
    foreach {time next} $steps {
        lappend points $time [expr {$level * $vdd}] [expr {$time + 2e-9}] [expr {$next * $vdd}]
        set level $next
    }
    return "pwl([join $points { }])"
}

# the deck's own circuit, sources and control after the header and the cells
proc write_deck {name parameters lines control} {
    global root folder env
    set deck [open $folder/$name.sp w]
    puts $deck "* $name"
    puts $deck ".include \"$env(SIGNOFF_HEADER)\""
    puts $deck ".include \"$env(SIGNOFF_NETLIST)\""
    puts $deck ".include \"$root/cells/riclock.spice\""
    puts $deck ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
    puts $deck ".include \"$root/benches/interface.spice\""
    puts $deck ".param $parameters"
    puts $deck ".include \"$root/benches/conversion.sp\""
    foreach line $lines {
        puts $deck $line
    }
    puts $deck ".include \"$root/benches/$control\""
    puts $deck ".end"
    close $deck
}

proc static_sources {} {
    set lines {}
    foreach name {start mode0 mode1 periods0 periods1 periods2} {
        lappend lines "v$name ${name}_src 0 0"
    }
    return $lines
}

# time of the clock edge that raises sync first after wake, where the stimulus starts its period
proc probe_edge {} {
    global sleep
    write_deck probe "t_wake=$sleep t_stop=0 t_stimulus=1 amplitude=0 trim_code=16 conversions=0" \
        [static_sources] probe.ctl
    set output [lindex [run_decks probe] 0]
    if {![regexp -line {^edge = (\S+)$} $output -> edge] || ![string is double -strict $edge]} {
        fail "the probe found no clock edge raising sync"
    }
    return $edge
}

# one wake, then a conversion for each mode, each armed ten cycles into the period before its window
proc write_conversions {name cell modes code initial edge {extra {}}} {
    global period sleep drive periods cycles vdd
    set first [expr {$sleep + $period / 2}]
    set spacing [expr {128 * ((1 << $periods) + 1)}]
    set start_steps {}
    set mode0_steps {}
    set mode1_steps {}
    set index 0
    foreach mode $modes {
        set open_edge [expr {128 + $index * $spacing}]
        set arm [expr {$first + ($open_edge - 118) * $period - $period / 2}]
        lappend start_steps $arm 1 [expr {$arm + $period}] 0
        lappend mode0_steps $arm [expr {$mode & 1}]
        lappend mode1_steps $arm [expr {($mode >> 1) & 1}]
        incr index
    }
    set last_close [expr {128 + ($index - 1) * $spacing + $cycles}]
    set stop [expr {$first + ($last_close + 2) * $period}]

    set lines [list "xsensor drive in $cell"]
    lappend lines "vstart start_src 0 [step_pwl 0 $start_steps]"
    lappend lines "vmode0 mode0_src 0 [step_pwl 0 $mode0_steps]"
    lappend lines "vmode1 mode1_src 0 [step_pwl 0 $mode1_steps]"
    foreach bit {0 1 2} {
        lappend lines "vperiods$bit periods${bit}_src 0 [expr {(($periods >> $bit) & 1) * $vdd}]"
    }
    if {$initial ne ""} {
        lappend lines ".ic v(in)=$initial"
    }
    lappend lines {*}$extra
    write_deck $name "t_wake=$sleep t_stop=$stop t_stimulus=$edge amplitude=$drive trim_code=$code conversions=[llength $modes]" \
        $lines conversion.ctl
}

# runs the decks side by side, one ngspice thread each, and returns their logs in order
proc run_decks {args} {
    return [finish_decks [start_decks {*}$args]]
}

proc start_decks {args} {
    global root folder
    cd $folder
    file delete $folder/riclock_cosim.vvp
    file link -symbolic $folder/riclock_cosim.vvp $root/build/rtl/riclock_cosim.vvp
    set channels {}
    foreach name $args {
        lappend channels [open "|ngspice -b $name.sp 2>@1" r]
    }
    return [list $args $channels]
}

proc finish_decks {started} {
    global folder
    lassign $started names channels
    set outputs {}
    foreach name $names channel $channels {
        set output [read $channel]
        set status [catch {close $channel}]
        set log [open $folder/$name.log w]
        puts $log $output
        close $log
        if {$status} {
            fail "ngspice failed on $name, see $folder/$name.log"
        }
        lappend outputs $output
    }
    return $outputs
}

# counts and times from the log of one run; anything missing or garbled stops the bench
proc read_results {name output conversions} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|failed!|aborted} $line]} {
            fail "$name: $line"
        }
    }
    set counts {}
    for {set k 1} {$k <= $conversions} {incr k} {
        if {![regexp -line "^count_$k = (\\S+)\$" $output -> count] || ![string is double -strict $count]} {
            fail "$name printed no count $k"
        }
        if {abs($count - round($count)) > 0.01} {
            fail "$name: count $k is $count, not a whole number"
        }
        lappend counts [expr {round($count)}]
    }
    set found [dict create counts $counts]
    foreach key {draw_uv cell_start sync zero analog_current digital_current} {
        if {![regexp -line "^$key = (\\S+)\$" $output -> value] || ![string is double -strict $value]} {
            fail "$name printed no $key"
        }
        dict set found $key $value
    }
    return $found
}

# mean of the sink and source currents, in nA
proc fullscale_na {found} {
    return [expr {([dict get $found i_sink] - [dict get $found i_source]) / 2 * 1e9}]
}

proc error_pct {count cell mode} {
    global cycles
    return [expr {100.0 * ($count - [expected_count $cell $mode]) / $cycles}]
}

proc worst_pct {args} {
    set worst 0.0
    foreach value $args {
        set worst [expr {max($worst, abs($value))}]
    }
    return $worst
}

# the sine crosses zero upward where p becomes 0, and sync marks that cycle
proc sync_phase_deg {found} {
    global frequency
    set degrees [expr {360.0 * $frequency * ([dict get $found sync] - [dict get $found zero])}]
    return [expr {$degrees - 360.0 * round($degrees / 360.0)}]
}

