set logic_sources {rtl/riclock_logic.sv}
set model_sources {model/riclock_model.sv}
set parameters tests/cases/model_nominal.txt

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# log reading
proc read_log {name text figures kinds} {
    set values [dict create]
    set lines [dict create]
    set listed {}
    foreach kind [dict keys $kinds] {
        dict set lines $kind {}
    }
    set finished 0
    foreach line [split [string trimright $text \n] \n] {
        set kind ""
        dict for {candidate pattern} $kinds {
            if {[regexp $pattern $line]} {
                set kind $candidate
                break
            }
        }
        if {$kind ne ""} {
            dict lappend lines $kind $line
            lappend listed $line
        } elseif {[regexp {^(\w+) = (.*)$} $line -> figure value]} {
            if {$figure ni $figures} {
                error "$name printed an unknown figure: $line"
            }
            if {![regexp {^[0-9]+$} $value]} {
                error "$name printed a garbled $figure: $line"
            }
            if {[dict exists $values $figure]} {
                error "$name printed $figure twice"
            }
            dict set values $figure [scan $value %d]
        } elseif {[regexp {^\S+:[0-9]+: \$finish called at [0-9]+ \([0-9a-z]+\)$} $line]} {
            set finished 1
        } else {
            error "$name printed an unexpected line: $line"
        }
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "$name printed no $figure"
        }
    }
    if {!$finished} {
        error "$name did not reach \$finish"
    }
    return [dict create values $values lines $lines listed $listed]
}

proc bench_result {text} {
    set log [read_log logic_bench $text {failures checks} {fail {^FAIL \S+ at [0-9.]+ ns: } case {^case \S+: }}]
    set failures [dict get $log values failures]
    set checks [dict get $log values checks]
    set failed_lines [llength [dict get $log lines fail]]
    if {$checks == 0} {
        error "logic_bench made no check"
    }
    if {$failed_lines != $failures} {
        error "logic_bench printed $failed_lines failed checks for failures = $failures"
    }
    return [dict create failures $failures checks $checks details [dict get $log listed]]
}

proc reset_result {text} {
    set unknown_pattern {^UNKNOWN \S+ at [0-9.]+ ns: phi [01xz] win [01xz] init [01xz] sync [01xz] busy [01xz] done [01xz] count [01xz]{16}$}
    set log [read_log logic_reset $text {unknown_outputs reset_checks} [list unknown $unknown_pattern]]
    set unknown [dict get $log values unknown_outputs]
    set checks [dict get $log values reset_checks]
    if {$checks == 0} {
        error "logic_reset made no check"
    }
    set bits 0
    foreach line [dict get $log lines unknown] {
        incr bits [regexp -all {[xz]} [string range $line [string first ": " $line] end]]
    }
    if {$bits != $unknown} {
        error "logic_reset listed $bits unknown bits for unknown_outputs = $unknown"
    }
    return [dict create unknown_outputs $unknown reset_checks $checks details [dict get $log listed]]
}

# compile and run
# Icarus warnings under -Wall (an implicit net, a port width, a missing timescale) can hide a
# broken connection, so any compiler output stops the bench.
proc compile {image sources} {
    if {[catch {exec iverilog -g2012 -Wall -o $image {*}$sources 2>@1} output]} {
        fail "iverilog failed on [file tail $image]:\n$output"
    }
    if {$output ne ""} {
        fail "iverilog warned on [file tail $image]:\n$output"
    }
}

proc simulate {image log args} {
    if {[catch {exec vvp -n $image {*}$args >& $log} message]} {
        set tail [lrange [split [read_file $log] \n] end-10 end]
        fail "vvp failed on [file tail $image] ([lindex $::errorCode 0] $message):\n[join $tail \n]"
    }
    return [read_file $log]
}

proc read_file {path} {
    if {![file exists $path]} {
        return ""
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc main {} {
    global env logic_sources model_sources parameters
    if {[info exists env(SIGNOFF_DIR)]} {
        set work $env(SIGNOFF_DIR)
    } else {
        set work build/logic
    }
    file mkdir $work
    foreach path [concat $logic_sources $model_sources tests/logic_bench.sv tests/logic_reset.sv $parameters] {
        if {![file exists $path]} {
            fail "missing $path"
        }
    }

    compile $work/logic_bench.vvp [concat $logic_sources $model_sources tests/logic_bench.sv]
    compile $work/logic_reset.vvp [concat $logic_sources tests/logic_reset.sv]

    set text [simulate $work/logic_bench.vvp $work/logic_bench.log +parameters=$parameters]
    if {[catch {bench_result $text} bench]} {
        fail $bench
    }
    set text [simulate $work/logic_reset.vvp $work/logic_reset.log]
    if {[catch {reset_result $text} reset]} {
        fail $reset
    }

    foreach line [concat [dict get $bench details] [dict get $reset details]] {
        puts stderr $line
    }
    puts "failures = [dict get $bench failures]"
    puts "checks = [dict get $bench checks]"
    puts "unknown_outputs = [dict get $reset unknown_outputs]"
    puts "reset_checks = [dict get $reset reset_checks]"
}

if {[file normalize [info script]] eq [file normalize $argv0]} {
    main
}
