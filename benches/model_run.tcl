set root [file dirname [file dirname [file normalize [info script]]]]
set model_fullscale 40e-9
set model_cycles_per_period 128

proc model_fail {message} {
    error "model: $message"
}

# one plan line a conversion: mode periods code amplitude_a phase_deg conductance_s
proc write_plan {path conversions} {
    set file [open $path w]
    foreach conversion $conversions {
        if {[llength $conversion] != 6} {
            close $file
            model_fail "a conversion needs six fields, not '$conversion'"
        }
        puts $file [join $conversion " "]
    }
    close $file
}

# counts of a model run, in order; a run that failed or left a count out stops the bench
proc read_model_counts {output conversions} {
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        model_fail "the model run failed: $line"
    }
    if {![regexp -line {^conversions = (\d+)$} $output -> number] || $number != $conversions} {
        model_fail "the model run did not finish its $conversions conversions"
    }
    set counts {}
    for {set k 1} {$k <= $conversions} {incr k} {
        if {![regexp -line "^count_$k = (-?\\d+)\$" $output -> count]} {
            model_fail "the model run printed no count $k"
        }
        lappend counts $count
    }
    return $counts
}

proc run_model {folder name parameters conversions {seed 1}} {
    global root
    set plan $folder/$name.plan
    write_plan $plan $conversions
    set runner $root/build/model/riclock_run.vvp
    if {![file exists $runner]} {
        model_fail "$runner is missing, run make model"
    }
    set status [catch {exec vvp -n $runner +parameters=$parameters +plan=$plan +seed=$seed 2>@1} output]
    set log [open $folder/$name.log w]
    puts $log $output
    close $log
    if {$status} {
        model_fail "vvp failed on $name, see $folder/$name.log"
    }
    return [read_model_counts $output [llength $conversions]]
}

proc window_cycles {periods} {
    global model_cycles_per_period
    return [expr {$model_cycles_per_period * (1 << $periods)}]
}

# count / M = (2 / pi) A / I_FS for each part
proc expected_magnitude {amplitude periods} {
    global model_fullscale
    return [expr {[window_cycles $periods] * 2 / acos(-1) * $amplitude / $model_fullscale}]
}

proc magnitude_error_pct {real imaginary amplitude periods} {
    set magnitude [expr {hypot($real, $imaginary)}]
    return [expr {100.0 * abs($magnitude - [expected_magnitude $amplitude $periods]) / [window_cycles $periods]}]
}

# worst magnitude error over the phases of a sweep, real and imaginary counts paired by phase
proc sweep_error_pct {reals imaginaries amplitude periods} {
    if {![llength $reals] || [llength $reals] != [llength $imaginaries]} {
        model_fail "a sweep needs as many imaginary counts as real ones"
    }
    set worst 0.0
    foreach real $reals imaginary $imaginaries {
        set worst [expr {max($worst, [magnitude_error_pct $real $imaginary $amplitude $periods])}]
    }
    return $worst
}

# the amplitude that the counts give at the nominal full scale
proc amplitude_read {real imaginary periods} {
    global model_fullscale
    return [expr {hypot($real, $imaginary) * acos(-1) / 2 * $model_fullscale / [window_cycles $periods]}]
}

# prints each phase of a sweep of real and imaginary counts and returns the worst magnitude error
proc report_sweep {phases counts amplitude periods} {
    set reals {}
    set imaginaries {}
    foreach {real imaginary} $counts {
        lappend reals $real
        lappend imaginaries $imaginary
    }
    foreach phase $phases real $reals imaginary $imaginaries {
        puts [format "sweep %4d deg real %5d imaginary %5d error_pct %.3f" $phase $real $imaginary \
            [magnitude_error_pct $real $imaginary $amplitude $periods]]
    }
    return [sweep_error_pct $reals $imaginaries $amplitude $periods]
}

proc phase_conversions {amplitude periods code conductance phases} {
    set conversions {}
    foreach phase $phases {
        lappend conversions [list 0 $periods $code $amplitude $phase $conductance]
        lappend conversions [list 1 $periods $code $amplitude $phase $conductance]
    }
    return $conversions
}

# the model's production trim on the die at the tester's conditions
proc trim_model {folder parameters {quiet 0}} {
    global root
    if {[catch {exec python3 $root/trim/riclock_trim.py model --parameters $parameters --folder $folder 2>@1} output]} {
        model_fail "trim failed: $output"
    }
    if {!$quiet} {
        puts $output
    }
    if {![regexp -line {^code = (\d+)$} $output -> code]} {
        model_fail "the trim printed no code"
    }
    return $code
}

# the model's dac law: linear in the code between the measured codes 0, 16 and 31
proc trimmed_current {parameters kind code} {
    if {$code < 0 || $code > 31} {
        model_fail "no trim code $code"
    }
    set low [dict get $parameters ${kind}_0]
    set middle [dict get $parameters ${kind}_16]
    set high [dict get $parameters ${kind}_31]
    if {$code <= 16} {
        return [expr {$low + ($middle - $low) * $code / 16.0}]
    }
    return [expr {$middle + ($high - $middle) * ($code - 16) / 15.0}]
}

proc fullscale_at {parameters code} {
    return [expr {([trimmed_current $parameters isrc $code] + [trimmed_current $parameters isnk $code]) / 2}]
}

# one mismatch draw: every dac current scaled together, the comparator threshold shifted
proc draw_parameters {parameters fullscale_factor threshold_shift} {
    foreach kind {isrc isnk} {
        foreach code {0 16 31} {
            dict set parameters ${kind}_$code [expr {[dict get $parameters ${kind}_$code] * $fullscale_factor}]
        }
    }
    dict set parameters comp_threshold_v [expr {[dict get $parameters comp_threshold_v] + $threshold_shift}]
    return $parameters
}

# a normal draw from Tcl's seeded generator (Box and Muller)
proc gauss {} {
    set uniform [expr {1.0 - rand()}]
    return [expr {sqrt(-2.0 * log($uniform)) * cos(2.0 * acos(-1) * rand())}]
}

proc worst_magnitude {values} {
    set worst 0.0
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# block runs of the die at the corner and at the tester's conditions, which are one and the same at typical
proc die_parameters {folder} {
    global env
    set corner [block_parameters $folder/blocks_corner corner]
    if {$env(SIGNOFF_TEMP) == 27 && $env(SIGNOFF_VDD) == 1.2} {
        set tester $corner
    } else {
        set tester [block_parameters $folder/blocks_trim trim]
    }
    write_parameters $folder/corner.txt $corner
    write_parameters $folder/trim.txt $tester
    return [list $corner $tester]
}

proc phase_steps {step} {
    set phases {}
    for {set phase -180} {$phase <= 180} {incr phase $step} {
        lappend phases $phase
    }
    return $phases
}
