# block runs that give the real-number model its parameters, sourced by a command bench

namespace eval blocks {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable program {ngspice -b}
    variable jobs 2
    variable cpu_seconds [dict create]

    variable names {
        vdd temp vcm_v cap_f ota_offset_v ota_gain ota_fu_hz comp_threshold_v comp_hysteresis_v
        comp_delay_s swap_rise_c swap_fall_c isrc_0 isrc_16 isrc_31 isnk_0 isnk_16 isnk_31 noise_a2_hz
    }

    variable origins {
        vcm_v loop cap_f loop ota_offset_v loop comp_threshold_v loop comp_hysteresis_v loop
        comp_delay_s loop swap_rise_c loop swap_fall_c loop ota_gain ota ota_fu_hz ota
        isrc_0 dac isrc_16 dac isrc_31 dac isnk_0 dac isnk_16 dac isnk_31 dac noise_a2_hz noise
    }

    # loop deck, counted in rising clock edges from wake
    variable period 781.25e-9
    variable edge 2e-9
    variable wake 1e-6
    variable logic_delay 1.5e-9
    variable init_edge 46
    variable window_edge 48
    variable falling_edge 98
    variable rising_edge 198
    variable zero_edge 298
    variable phi_edges {306 falling 314 rising 322 falling 330 rising}
    variable last_edge 338
    variable drive 0.03
    variable test_ohm 10e6
    variable settle_cycles 4
    variable swap_after 300e-9

    # dac deck
    variable dac_wake 2e-6
    variable dac_first 200e-6
    variable slot 160e-6
    variable paced 60e-6
    variable codes {0 31 16}

    # noise deck
    variable noise_low 1e3
    variable noise_high 100e3
}

proc blocks::fail {message} {
    error "blocks: $message"
}

proc blocks::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$what is '$value', not a number"
    }
    return [expr {double($value)}]
}

proc blocks::read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# time of rising clock edge k, where the clock source starts to rise
proc blocks::edge_time {k} {
    variable wake
    variable period
    return [expr {$wake + $period / 2 + ($k - 1) * $period}]
}

proc blocks::step_time {k} {
    variable logic_delay
    return [expr {[edge_time $k] + $logic_delay}]
}

proc blocks::before_time {k} {
    return [expr {[edge_time $k] - 2e-9}]
}

# d is read just before the clock falls, where the logic samples it
proc blocks::decision_time {k} {
    variable period
    return [expr {[edge_time $k] + $period / 2 - 10e-9}]
}

# header

proc blocks::header_conditions {text} {
    set temps [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} $text]
    set supplies [regexp -all -inline -line {^\.param vdd=(\S+)\s*$} $text]
    if {[llength $temps] != 2 || [llength $supplies] != 2} {
        fail "the header must hold one .temp line and one .param vdd= line"
    }
    return [dict create vdd [number [lindex $supplies 1] "the header's vdd"] \
        temp [number [lindex $temps 1] "the header's temperature"]]
}

# the die of the corner at the tester's 27 C and 1.2 V, everything else unchanged
proc blocks::trim_header {text} {
    header_conditions $text
    regsub -all -line {^\.temp\s+\S+\s*$} $text {.temp 27} text
    regsub -all -line {^\.param vdd=\S+\s*$} $text {.param vdd=1.2} text
    return $text
}

proc blocks::header {folder condition} {
    global env
    set text [read_text $env(SIGNOFF_HEADER)]
    switch -- $condition {
        corner {
            return [list $env(SIGNOFF_HEADER) [header_conditions $text]]
        }
        trim {
            set path $folder/trim_header.spice
            set text [trim_header $text]
            set channel [open $path w]
            puts -nonewline $channel $text
            close $channel
            return [list $path [header_conditions $text]]
        }
        default {
            fail "condition '$condition' is neither corner nor trim"
        }
    }
}

# decks

proc blocks::write_deck {folder name header parameters fragments {lines {}}} {
    global env
    variable root
    set channel [open $folder/$name.sp w]
    puts $channel "* blocks $name"
    puts $channel ".include \"$header\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts $channel ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
    puts $channel ".include \"$root/benches/interface.spice\""
    foreach {key value} $parameters {
        puts $channel [format ".param %s=%.9g" $key $value]
    }
    foreach line $lines {
        puts $channel $line
    }
    foreach fragment $fragments {
        puts $channel ".include \"$root/benches/blocks/$fragment\""
    }
    puts $channel ".end"
    close $channel
}

proc blocks::loop_timing {} {
    variable period
    variable edge
    variable wake
    variable drive
    variable init_edge
    variable window_edge
    variable falling_edge
    variable rising_edge
    variable zero_edge
    variable phi_edges
    variable last_edge
    set parameters [list period $period edge $edge t_wake $wake drive $drive \
        t_init [step_time $init_edge] t_window [step_time $window_edge] \
        t_falling [step_time $falling_edge] t_rising [step_time $rising_edge] t_zero [step_time $zero_edge]]
    set index 0
    foreach {k direction} $phi_edges {
        lappend parameters t_phi[incr index] [step_time $k]
    }
    lappend parameters t_stop [expr {[edge_time $last_edge] + $period / 4}]
    return $parameters
}

proc blocks::write_decks {folder header} {
    variable dac_wake
    variable dac_first
    variable slot
    variable paced
    variable codes
    write_deck $folder loop $header [loop_timing] loop.cir
    write_deck $folder ota $header {} ota.cir
    write_deck $folder dac $header [list edge 10e-9 t_wake $dac_wake t_first $dac_first slot $slot \
        t_paced $paced t_stop [expr {$dac_first + [llength $codes] * $slot + 5e-6}]] dac.cir
}

# logs

proc blocks::check_log {deck log text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|failed!|aborted|no convergence} $line]} {
            fail "$deck.sp: '[string trim $line]', see $log"
        }
    }
    if {![regexp -line {^blocks_done\s*$} $text]} {
        fail "$deck.sp did not run to its end, see $log"
    }
    set times [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $text]
    if {![llength $times]} {
        fail "$deck.sp printed no analysis time, see $log"
    }
    return [number [lindex $times end] "the analysis time of $deck.sp"]
}

# KLU breaks .noise
proc blocks::sparse_solver {deck log text} {
    if {[regexp -line {^Using KLU} $text] || ![regexp -line {^Using SPARSE} $text]} {
        fail "$deck.sp ran without the sparse solver, see $log"
    }
}

proc blocks::log_value {deck log text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
        fail "$deck.sp printed no $name, see $log"
    }
    return [number $value "$name of $deck.sp (see $log)"]
}

# wrdata tables, one scale column then the vectors, with their names on the first line

proc blocks::read_table {path} {
    set lines [split [string trim [read_text $path]] \n]
    set columns [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $columns] < 2} {
        fail "$path has no column names"
    }
    if {[llength $lines] < 3} {
        fail "$path has fewer than two rows"
    }
    foreach name $columns {
        dict set table $name {}
    }
    set count [llength $columns]
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $count} {
            fail "$path:$number has [llength $values] values, not $count"
        }
        # string is double takes nan and inf, which both hold an n
        foreach name $columns value $values {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                fail "$path:$number: '$value' is not a number"
            }
            dict lappend table $name $value
        }
        set scale [lindex $values 0]
        if {$scale < $previous} {
            fail "$path:$number: the scale runs backwards"
        }
        set previous $scale
    }
    return $table
}

proc blocks::column {table name} {
    if {![dict exists $table $name]} {
        fail "the table has no column $name"
    }
    return [dict get $table $name]
}

# index of the last scale point at or before x
proc blocks::locate {scale x} {
    set low 0
    set high [expr {[llength $scale] - 1}]
    if {$x < [lindex $scale 0] || $x > [lindex $scale $high]} {
        fail "$x lies outside the table ([lindex $scale 0] to [lindex $scale $high])"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $scale $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

proc blocks::value_at {scale values x} {
    set i [locate $scale $x]
    if {$i == [llength $scale] - 1} {
        return [lindex $values $i]
    }
    set x0 [lindex $scale $i]
    set x1 [lindex $scale $i+1]
    set y0 [lindex $values $i]
    set y1 [lindex $values $i+1]
    if {$x1 == $x0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# mean over [a, b], trapezoids between the points
proc blocks::mean_between {scale values a b} {
    if {$b <= $a} {
        fail "an empty interval from $a to $b"
    }
    set first [locate $scale $a]
    set last [locate $scale $b]
    set x0 $a
    set y0 [value_at $scale $values $a]
    set area 0.0
    for {set i [expr {$first + 1}]} {$i <= $last} {incr i} {
        set x1 [lindex $scale $i]
        set y1 [lindex $values $i]
        set area [expr {$area + ($x1 - $x0) * ($y0 + $y1) / 2}]
        set x0 $x1
        set y0 $y1
    }
    set y1 [value_at $scale $values $b]
    set area [expr {$area + ($b - $x0) * ($y0 + $y1) / 2}]
    return [expr {$area / ($b - $a)}]
}

# first crossing of level in the given direction between a and b, interpolated
proc blocks::crossing {scale values level direction a b} {
    set i [locate $scale $a]
    set count [llength $scale]
    while {$i < $count - 1 && [lindex $scale $i] <= $b} {
        set y0 [lindex $values $i]
        set y1 [lindex $values $i+1]
        if {($direction eq "rise" && $y0 < $level && $y1 >= $level)
                || ($direction eq "fall" && $y0 > $level && $y1 <= $level)} {
            set x0 [lindex $scale $i]
            set x1 [lindex $scale $i+1]
            set x [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
            if {$x >= $a && $x <= $b} {
                return $x
            }
        }
        incr i
    }
    fail "no $direction through $level between $a and $b"
}

# arithmetic

proc blocks::mean {values} {
    if {![llength $values]} {
        fail "a mean of nothing"
    }
    return [expr {[tcl::mathop::+ 0.0 {*}$values] / [llength $values]}]
}

proc blocks::fit_slope {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        fail "a slope needs two or more points, each with a value"
    }
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) * ($x - $mx)}]
    }
    if {$sxx == 0} {
        fail "a slope over a single instant"
    }
    return [expr {$sxy / $sxx}]
}

# vout falls at I/C for a current I into in, so two currents give C free of any leakage
proc blocks::capacitance {current_a slope_a current_b slope_b} {
    if {$slope_a == $slope_b} {
        fail "equal slopes under two currents"
    }
    return [expr {-($current_b - $current_a) / ($slope_b - $slope_a)}]
}

# plate a holds s C (v(in) - v(vout)), with s = +1 while phi is high
proc blocks::plate_charge {sign capacitance vin vout} {
    return [expr {$sign * $capacitance * ($vin - $vout)}]
}

# each sample is {v(in) v(vout)}: before and after the edge, then the same two instants a cycle earlier
proc blocks::swap_charge {capacitance sign before after drift_before drift_after} {
    set q0 [plate_charge $sign $capacitance {*}$before]
    set q1 [plate_charge [expr {-$sign}] $capacitance {*}$after]
    set d0 [plate_charge $sign $capacitance {*}$drift_before]
    set d1 [plate_charge $sign $capacitance {*}$drift_after]
    return [expr {($q1 - $q0) - ($d1 - $d0)}]
}

# strobes are {level decision} pairs, the first one taken before the ramp; a falling ramp of vout
# turns d from 0 to 1, a rising one from 1 to 0, exactly once
proc blocks::flip {strobes direction} {
    set wanted [expr {$direction eq "falling" ? "0 1" : "1 0"}]
    set found {}
    set previous [lindex $strobes 0 1]
    set index 0
    foreach strobe [lrange $strobes 1 end] {
        incr index
        lassign $strobe level decision
        if {$decision != $previous} {
            if {"$previous $decision" ne $wanted} {
                fail "d turned the wrong way on the $direction ramp at strobe $index"
            }
            lappend found [list $index $level]
        }
        set previous $decision
    }
    if {[llength $found] != 1} {
        fail "d flipped [llength $found] times on the $direction ramp, not once"
    }
    return [lindex $found 0]
}

proc blocks::threshold {falling rising} {
    return [expr {($falling + $rising) / 2}]
}

proc blocks::hysteresis {falling rising} {
    return [expr {$falling - $rising}]
}

proc blocks::larger {a b} {
    return [expr {max($a, $b)}]
}

# loop deck

proc blocks::loop_parameters {table vdd} {
    variable falling_edge
    variable rising_edge
    variable zero_edge
    variable phi_edges
    variable last_edge
    variable period
    variable settle_cycles
    variable test_ohm
    variable swap_after
    set time [column $table time]
    foreach name {clk d vout vcm in drive} {
        set wave($name) [column $table v($name)]
    }
    set half [expr {$vdd / 2}]

    # strobes and slopes on each ramp
    foreach {direction start end} [list falling $falling_edge $rising_edge rising $rising_edge $zero_edge] {
        set strobes {}
        set times {}
        set levels {}
        set currents {}
        for {set k $start} {$k <= $end} {incr k} {
            set t [before_time $k]
            set vout [value_at $time $wave(vout) $t]
            set vin [value_at $time $wave(in) $t]
            set level [expr {$vout - [value_at $time $wave(vcm) $t]}]
            set decision [expr {[value_at $time $wave(d) [decision_time $k]] > $half}]
            lappend strobes [list $level $decision]
            if {$k >= $start + $settle_cycles} {
                lappend times $t
                lappend levels $vout
                lappend currents [expr {([value_at $time $wave(drive) $t] - $vin) / $test_ohm}]
            }
        }
        lassign [flip $strobes $direction] index flip_level($direction)
        set k [expr {$start + $index}]
        set edge [edge_time $k]
        set clock [crossing $time $wave(clk) $half rise [expr {$edge - 1e-9}] [expr {$edge + 10e-9}]]
        set way [expr {$direction eq "falling" ? "rise" : "fall"}]
        set decided [crossing $time $wave(d) $half $way $clock [expr {$edge + $period / 2}]]
        set delay($direction) [expr {$decided - $clock}]
        set slope($direction) [fit_slope $times $levels]
        set current($direction) [mean $currents]
    }
    set capacitance [capacitance $current(falling) $slope(falling) $current(rising) $slope(rising)]

    # phi edges with no current: swap charge, and the ota's offset over the cycle before each edge
    set difference [lmap vin $wave(in) vcm $wave(vcm) {expr {$vin - $vcm}}]
    set offsets {}
    foreach {k direction} $phi_edges {
        set sign [expr {$direction eq "falling" ? 1 : -1}]
        set a [before_time $k]
        set b [expr {[step_time $k] + $swap_after}]
        set samples {}
        foreach t [list $a $b [expr {$a - $period}] [expr {$b - $period}]] {
            lappend samples [list [value_at $time $wave(in) $t] [value_at $time $wave(vout) $t]]
        }
        lappend swaps($direction) [swap_charge $capacitance $sign {*}$samples]
        lappend offsets [mean_between $time $difference [expr {$a - $period}] $a]
    }
    set vcm [mean_between $time $wave(vcm) [edge_time [expr {$zero_edge + 2}]] [before_time $last_edge]]

    return [dict create vcm_v $vcm cap_f $capacitance ota_offset_v [mean $offsets] \
        comp_threshold_v [threshold $flip_level(falling) $flip_level(rising)] \
        comp_hysteresis_v [hysteresis $flip_level(falling) $flip_level(rising)] \
        comp_delay_s [larger $delay(falling) $delay(rising)] \
        swap_rise_c [mean $swaps(rising)] swap_fall_c [mean $swaps(falling)]]
}

# ota deck: gain at the first point, 100 Hz, and the first fall through 1

proc blocks::ota_parameters {table} {
    set frequency [column $table frequency]
    set gain [column $table gain]
    set first [lindex $frequency 0]
    if {abs($first / 100.0 - 1) > 0.01} {
        fail "the ac run starts at $first Hz, not 100 Hz"
    }
    set count [llength $gain]
    for {set i 1} {$i < $count} {incr i} {
        set g0 [lindex $gain $i-1]
        set g1 [lindex $gain $i]
        if {$g0 >= 1 && $g1 < 1} {
            if {$g1 <= 0} {
                fail "a gain of $g1 at [lindex $frequency $i] Hz"
            }
            set f0 [lindex $frequency $i-1]
            set f1 [lindex $frequency $i]
            set share [expr {log($g0) / (log($g0) - log($g1))}]
            return [dict create ota_gain [lindex $gain 0] ota_fu_hz [expr {$f0 * exp($share * log($f1 / $f0))}]]
        }
    }
    fail "the ota gain never falls through 1"
}

# dac deck: each reading averages the last 30% of its half slot, as dac.sp does

proc blocks::dac_parameters {table} {
    variable dac_first
    variable slot
    variable codes
    set time [column $table time]
    set current [column $table i(vground)]
    set parameters [dict create]
    set index 0
    foreach code $codes {
        set start [expr {$dac_first + $index * $slot}]
        set source [mean_between $time $current [expr {$start + 0.35 * $slot}] [expr {$start + 0.5 * $slot}]]
        set sink [mean_between $time $current [expr {$start + 0.85 * $slot}] [expr {$start + $slot}]]
        dict set parameters isrc_$code [expr {-$source}]
        dict set parameters isnk_$code $sink
        incr index
    }
    return $parameters
}

# noise deck: density squared, averaged over frequency across the band

proc blocks::noise_parameters {table} {
    variable noise_low
    variable noise_high
    set frequency [column $table frequency]
    set power {}
    foreach density [column $table inoise_spectrum] {
        lappend power [expr {$density * $density}]
    }
    if {[lindex $frequency 0] > $noise_low * 1.001 || [lindex $frequency end] < $noise_high * 0.999} {
        fail "the noise run covers [lindex $frequency 0] to [lindex $frequency end] Hz, not the band"
    }
    set low [expr {max($noise_low, [lindex $frequency 0])}]
    set high [expr {min($noise_high, [lindex $frequency end])}]
    return [dict create noise_a2_hz [mean_between $frequency $power $low $high]]
}

# the dac deck's last point, read from its ascii raw file, as .nodeset lines for every node voltage

proc blocks::nodesets {path} {
    set text [read_text $path]
    set split [string first "\nValues:" $text]
    if {$split < 0} {
        fail "$path has no values"
    }
    set head [string range $text 0 $split]
    if {![regexp -line {^No\. Variables:\s*(\d+)\s*$} $head -> count]
            || ![regexp -line {^No\. Points:\s*(\d+)\s*$} $head -> points] || $points < 1} {
        fail "$path has no variable or point count"
    }
    if {![regexp {\nVariables:\s*\n(.*)$} $head -> variables]} {
        fail "$path has no variables"
    }
    set names {}
    set types {}
    foreach line [split [string trim $variables] \n] {
        if {[llength $line] != 3 || [lindex $line 0] != [llength $names]} {
            fail "$path: garbled variable '$line'"
        }
        lappend names [lindex $line 1]
        lappend types [lindex $line 2]
    }
    if {[llength $names] != $count} {
        fail "$path lists [llength $names] variables, not $count"
    }

    # the last point alone, found from its index, as the file can run to megabytes
    set last [expr {$points - 1}]
    set start [string last "\n $last\t" $text]
    if {$start < 0} {
        set start [string last "\n$last\t" $text]
    }
    set values [regexp -all -inline {\S+} [string range $text $start end]]
    if {$start < 0 || [llength $values] != $count + 1} {
        fail "$path: point $last holds [llength $values] values, not [expr {$count + 1}]"
    }
    set lines {}
    foreach name $names type $types value [lrange $values 1 end] {
        number $value "$name in $path"
        if {$type ne "voltage" || [string match *#* $name]} {
            continue
        }
        if {[regexp {^v\((.*)\)$} $name -> node]} {
            set name $node
        }
        lappend lines ".nodeset v($name)=$value"
    }
    if {![llength $lines]} {
        fail "$path holds no node voltage"
    }
    return $lines
}

# runs

proc blocks::start {folder deck} {
    variable program
    set here [pwd]
    cd $folder
    set code [catch {open "|$program $deck.sp 2>@1" r} channel]
    cd $here
    if {$code} {
        fail "$deck.sp could not start: $channel"
    }
    fconfigure $channel -blocking 0
    set log [open $folder/$deck.log w]
    fileevent $channel readable [list blocks::drain $deck $channel $log]
    return $channel
}

proc blocks::drain {deck channel log} {
    variable finished
    puts -nonewline $log [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message]
        close $log
        dict set finished $deck [list $status $message]
    }
}

# decks are {name prerequisite prepare}: a deck starts once its prerequisite has ended well, with
# prepare evaluated first; at most jobs run at once, a failure ends the others, and the result is
# each deck's analysis seconds
proc blocks::run_decks {folder decks} {
    variable jobs
    variable finished
    set finished [dict create]
    set waiting $decks
    set running [dict create]
    set passed [dict create]
    set failure ""
    while 1 {
        if {$failure eq ""} {
            set still {}
            foreach item $waiting {
                lassign $item name prerequisite prepare
                set ready [expr {$prerequisite eq "" || [dict exists $passed $prerequisite]}]
                if {$failure eq "" && $ready && [dict size $running] < $jobs} {
                    if {($prepare ne "" && [catch {uplevel #0 $prepare} message])
                            || [catch {start $folder $name} message]} {
                        set failure $message
                        continue
                    }
                    dict set running $name $message
                } else {
                    lappend still $item
                }
            }
            set waiting $still
        }
        if {![dict size $running]} {
            break
        }
        vwait ::blocks::finished
        foreach name [dict keys $running] {
            if {![dict exists $finished $name]} {
                continue
            }
            dict unset running $name
            lassign [dict get $finished $name] status message
            set log $folder/$name.log
            set exit $message
            set checked [catch {check_log $name $log [read_text $log]} message]
            # a printed error says more than the exit status, which is all there is after a crash
            if {$status && ![string match "*.sp: '*" $message]} {
                set message "blocks: $name.sp failed ($exit), see $log"
            }
            set status [expr {$status || $checked}]
            if {!$status} {
                dict set passed $name $message
            } elseif {$failure eq ""} {
                set failure $message
            }
        }
        if {$failure ne ""} {
            dict for {name channel} $running {
                catch {exec kill {*}[pid $channel]}
            }
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    if {[llength $waiting]} {
        fail "[join [lmap item $waiting {lindex $item 0}] {, }] never started"
    }
    return $passed
}

# a reading that fails names its deck and log
proc blocks::reading {folder deck script} {
    if {[catch {uplevel 1 $script} result]} {
        regsub {^blocks: } $result {} result
        fail "$deck.sp: $result, see $folder/$deck.log"
    }
    return $result
}

proc blocks::write_noise_deck {folder header} {
    write_deck $folder noise $header {} {noise.cir noise.ctl} [nodesets $folder/dac.raw]
}

# plausibility of the whole set, in the order of the table

proc blocks::check {parameters conditions {folder .}} {
    variable names
    variable origins
    foreach name $names {
        if {![dict exists $parameters $name]} {
            fail "no $name"
        }
        set value($name) [number [dict get $parameters $name] $name]
    }
    set bounds {
        vcm_v 0.45 0.65
        cap_f 2e-12 8e-12
        ota_gain 100 1e6
        ota_fu_hz 1e6 100e6
        comp_threshold_v -50e-3 50e-3
        comp_hysteresis_v -50e-3 50e-3
        comp_delay_s 0 100e-9
        ota_offset_v -50e-3 50e-3
        swap_rise_c -1e-12 1e-12
        swap_fall_c -1e-12 1e-12
        noise_a2_hz 0 1e-22
    }
    foreach code {0 16 31} {
        lappend bounds isrc_$code 10e-9 100e-9 isnk_$code 10e-9 100e-9
    }
    foreach {name low high} $bounds {
        if {$value($name) <= $low || $value($name) >= $high} {
            set deck [dict get $origins $name]
            fail "$name = $value($name) lies outside $low to $high, from $deck.sp, see $folder/$deck.log"
        }
    }
    foreach kind {isrc isnk} {
        if {!($value(${kind}_0) < $value(${kind}_16) && $value(${kind}_16) < $value(${kind}_31))} {
            fail "$kind does not rise with code ($value(${kind}_0), $value(${kind}_16), $value(${kind}_31)),\
                from dac.sp, see $folder/dac.log"
        }
    }
    foreach name {vdd temp} {
        if {abs($value($name) - [dict get $conditions $name]) > 1e-6} {
            fail "$name = $value($name), but the header gives [dict get $conditions $name]"
        }
    }
    return [dict create {*}[concat {*}[lmap name $names {list $name $value($name)}]]]
}

proc block_parameters {folder condition} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)]} {
            blocks::fail "$name is not set"
        }
    }
    file mkdir $folder
    set folder [file normalize $folder]
    lassign [blocks::header $folder $condition] header conditions
    set vdd [dict get $conditions vdd]
    blocks::write_decks $folder $header
    set blocks::cpu_seconds [blocks::run_decks $folder [list {loop {} {}} {dac {} {}} {ota {} {}} \
        [list noise dac [list blocks::write_noise_deck $folder $header]]]]
    foreach deck {loop ota noise} {
        set log($deck) [blocks::read_text $folder/$deck.log]
    }
    set parameters [dict create vdd $vdd temp [dict get $conditions temp]]

    set supply [blocks::log_value loop $folder/loop.log $log(loop) supply]
    if {abs($supply - $vdd) > 1e-6} {
        blocks::fail "loop.sp ran at $supply V, but the header gives $vdd V, see $folder/loop.log"
    }
    set table [blocks::reading $folder loop {blocks::read_table $folder/loop.data}]
    set parameters [dict merge $parameters [blocks::reading $folder loop {blocks::loop_parameters $table $vdd}]]

    set vcm [blocks::log_value ota $folder/ota.log $log(ota) vcm_op]
    foreach name {vout_op sum_op} {
        set offset [expr {[blocks::log_value ota $folder/ota.log $log(ota) $name] - $vcm}]
        if {abs($offset) > 0.05} {
            blocks::fail "ota.sp: $name is [format %.4f $offset] V from vcm at the operating point, see $folder/ota.log"
        }
    }
    set table [blocks::reading $folder ota {blocks::read_table $folder/ota.data}]
    set parameters [dict merge $parameters [blocks::reading $folder ota {blocks::ota_parameters $table}]]

    set table [blocks::reading $folder dac {blocks::read_table $folder/dac.data}]
    set parameters [dict merge $parameters [blocks::reading $folder dac {blocks::dac_parameters $table}]]

    # the operating point of .noise must be the woken one, not a dead state that a dc solution can find
    set settled [lindex [blocks::column $table i(vground)] end]
    blocks::sparse_solver noise $folder/noise.log $log(noise)
    set held [blocks::log_value noise $folder/noise.log $log(noise) held]
    if {$settled <= 0 || abs($held / $settled - 1) > 0.01} {
        blocks::fail "noise.sp sinks $held A at its operating point, and dac.sp $settled A at its end,\
            see $folder/noise.log"
    }
    set table [blocks::reading $folder noise {blocks::read_table $folder/noise.data}]
    set parameters [dict merge $parameters [blocks::reading $folder noise {blocks::noise_parameters $table}]]

    return [blocks::check $parameters $conditions $folder]
}

proc block_cpu_seconds {} {
    return $blocks::cpu_seconds
}

# one 'name value' line a parameter, for the model's $fscanf

proc write_parameters {path parameters} {
    set channel [open $path w]
    foreach name $blocks::names {
        if {![dict exists $parameters $name]} {
            close $channel
            file delete $path
            blocks::fail "no $name to write"
        }
        puts $channel [format "%s %.6e" $name [blocks::number [dict get $parameters $name] $name]]
    }
    close $channel
}

proc read_parameters {path} {
    set parameters [dict create]
    set number 0
    foreach line [split [blocks::read_text $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\w+) (\S+)$} $line -> name value] || $name ni $blocks::names} {
            blocks::fail "$path:$number: cannot read '$line'"
        }
        if {[dict exists $parameters $name]} {
            blocks::fail "$path:$number: $name a second time"
        }
        dict set parameters $name [blocks::number $value "$name in $path"]
    }
    foreach name $blocks::names {
        if {![dict exists $parameters $name]} {
            blocks::fail "$path has no $name"
        }
    }
    return $parameters
}
