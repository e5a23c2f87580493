package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source $root/benches/blocks.tcl
set cases $root/tests/cases

proc case {name} {
    return $::cases/$name
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# header

test header-conditions {supply and temperature of a slow header} -body {
    blocks::header_conditions [blocks::read_text [case blocks_header.spice]]
} -result {vdd 1.08 temp 0.0}

test header-without-temperature {a header with no .temp line fails} -body {
    blocks::header_conditions [blocks::read_text [case blocks_header_no_temp.spice]]
} -returnCodes error -match glob -result {*one .temp line*}

test trim-header {the tester's 27 C and 1.2 V, with process, options and seed kept} -body {
    set text [blocks::trim_header [blocks::read_text [case blocks_header.spice]]]
    list [blocks::header_conditions $text] [regexp -line {^\.lib .*mos_ss$} $text] \
        [regexp -line {^\.option seed=7 method=gear} $text] [regexp -line {^\.param vddio=3\.0$} $text]
} -result {{vdd 1.2 temp 27.0} 1 1 1}

test trim-header-incomplete {a header with nothing to replace fails} -body {
    blocks::trim_header [blocks::read_text [case blocks_header_no_temp.spice]]
} -returnCodes error -match glob -result {*one .temp line*}

# logs

test log-good {the last analysis time is the deck's} -body {
    blocks::check_log loop /x/loop.log [blocks::read_text [case blocks_good.log]]
} -result 87.8769

test log-timestep {a time step too small fails, naming deck and log} -body {
    blocks::check_log loop /x/loop.log [blocks::read_text [case blocks_timestep.log]]
} -returnCodes error -match glob -result {blocks: loop.sp: *Timestep too small*see /x/loop.log}

test log-error {an ngspice error fails} -body {
    blocks::check_log ota /x/ota.log [blocks::read_text [case blocks_error.log]]
} -returnCodes error -match glob -result {blocks: ota.sp: 'Error: unknown subckt*see /x/ota.log}

test log-unfinished {a run that never reached its end fails} -body {
    blocks::check_log dac /x/dac.log [blocks::read_text [case blocks_unfinished.log]]
} -returnCodes error -match glob -result {blocks: dac.sp did not run to its end, see /x/dac.log}

test log-value {a printed figure} -body {
    expr {[blocks::log_value noise /x/noise.log [blocks::read_text [case blocks_good.log]] held] == 4.0135e-8}
} -result 1

test log-value-garbled {a garbled figure fails} -body {
    blocks::log_value loop /x/loop.log [blocks::read_text [case blocks_garbled.log]] supply
} -returnCodes error -match glob -result {*supply of loop.sp (see /x/loop.log) is '1.2.0', not a number}

test log-value-empty {an empty figure fails} -body {
    blocks::log_value noise /x/noise.log [blocks::read_text [case blocks_garbled.log]] held
} -returnCodes error -match glob -result {*noise.sp printed no held*}

test log-sparse {a noise run on the sparse solver passes} -body {
    blocks::sparse_solver noise /x/noise.log [blocks::read_text [case blocks_noise_sparse.log]]
} -result {}

test log-klu {a noise run on KLU fails} -body {
    blocks::sparse_solver noise /x/noise.log [blocks::read_text [case blocks_noise_klu.log]]
} -returnCodes error -match glob -result {*noise.sp ran without the sparse solver, see /x/noise.log}

test log-missing {a missing log fails} -body {
    blocks::read_text [case blocks_absent.log]
} -returnCodes error -match glob -result {*blocks_absent.log is missing}

# tables

test table-good {columns of a wrdata table} -body {
    set table [blocks::read_table [case blocks_table_good.data]]
    list [dict keys $table] [blocks::column $table i(vground)]
} -result {{time v(vout) i(vground)} {-4.00000000e-08 -4.00000000e-08 4.00000000e-08}}

test table-garbled {a nan fails} -body {
    blocks::read_table [case blocks_table_garbled.data]
} -returnCodes error -match glob -result {*blocks_table_garbled.data:3: 'nan' is not a number}

test table-short-row {a row with a value missing fails} -body {
    blocks::read_table [case blocks_table_short_row.data]
} -returnCodes error -match glob -result {*blocks_table_short_row.data:3 has 2 values, not 3}

test table-backwards {a scale that runs backwards fails} -body {
    blocks::read_table [case blocks_table_backwards.data]
} -returnCodes error -match glob -result {*:4: the scale runs backwards}

test table-missing {a missing table fails} -body {
    blocks::read_table [case blocks_table_absent.data]
} -returnCodes error -match glob -result {*is missing}

test table-missing-column {a column that is not there fails} -body {
    blocks::column [blocks::read_table [case blocks_table_good.data]] v(d)
} -returnCodes error -match glob -result {*no column v(d)}

# interpolation, means and crossings

test value-between-points {linear between points} -body {
    blocks::value_at {0 1e-6 3e-6} {0.55 0.552 0.556} 2e-6
} -result 0.554

test value-outside {a time outside the table fails} -body {
    blocks::value_at {0 1e-6 3e-6} {0.55 0.552 0.556} 4e-6
} -returnCodes error -match glob -result {*outside the table*}

test mean-of-ramp {the mean of 2x over 1 to 3 is 4} -body {
    blocks::mean_between {0 2 5} {0 4 10} 1 3
} -result 4.0

test mean-of-step {a step halfway through the interval} -body {
    format %.4f [blocks::mean_between {0 1 1.001 2} {1 1 3 3} 0.5 1.5]
} -result 1.9990

test crossing-rise-and-fall {rising and falling crossings of a triangle} -body {
    set scale {0 1 2}
    set values {0 1.2 0}
    list [blocks::crossing $scale $values 0.6 rise 0 2] [blocks::crossing $scale $values 0.6 fall 0 2]
} -result {0.5 1.5}

test crossing-none {no crossing fails} -body {
    blocks::crossing {0 1 2} {0 0.5 0} 0.6 rise 0 2
} -returnCodes error -match glob -result {*no rise through 0.6*}

# loop arithmetic

test slope-both-orders {the slope of a ramp, whatever the order of its points} -body {
    set xs {0 1e-6 2e-6 3e-6}
    set ys {0.55 0.5505 0.551 0.5515}
    list [format %.3f [blocks::fit_slope $xs $ys]] [format %.3f [blocks::fit_slope [lreverse $xs] [lreverse $ys]]]
} -result {500.000 500.000}

test capacitance-known {3 nA each way on 4 pF, with 0.1 nA of leakage} -body {
    set c 4e-12
    set leak 0.1e-9
    set falling [expr {-(3e-9 + $leak) / $c}]
    set rising [expr {-(-3e-9 + $leak) / $c}]
    list [format %.4e [blocks::capacitance 3e-9 $falling -3e-9 $rising]] \
        [format %.4e [blocks::capacitance -3e-9 $rising 3e-9 $falling]]
} -result {4.0000e-12 4.0000e-12}

test capacitance-equal-slopes {equal slopes fail} -body {
    blocks::capacitance 3e-9 -750 -3e-9 -750
} -returnCodes error -match glob -result {*equal slopes*}

test plate-charge-sign {plate a holds +C(vin - vout) with phi high and the opposite with phi low} -body {
    list [format %.1e [blocks::plate_charge 1 4e-12 0.55 0.58]] [format %.1e [blocks::plate_charge -1 4e-12 0.55 0.58]]
} -result {-1.2e-13 1.2e-13}

test swap-charge-conserved {a swap that keeps the charge gives none} -body {
    near [blocks::swap_charge 4e-12 1 {0.55 0.58} {0.55 0.52} {0.55 0.58} {0.55 0.58}] 0 1e-20
} -result 1

test swap-charge-falling {4 fC from a falling phi edge} -body {
    format %.3e [blocks::swap_charge 4e-12 1 {0.55 0.58} {0.55 0.521} {0.55 0.58} {0.55 0.58}]
} -result 4.000e-15

test swap-charge-rising {vout 1 mV above the ideal swap after a rising edge takes 4 fC} -body {
    format %.3e [blocks::swap_charge 4e-12 -1 {0.55 0.52} {0.55 0.581} {0.55 0.52} {0.55 0.52}]
} -result -4.000e-15

test swap-charge-drift {the drift of an equal interval without an edge is taken off} -body {
    format %.3e [blocks::swap_charge 4e-12 1 {0.55 0.58} {0.55 0.5205} {0.55 0.5805} {0.55 0.581}]
} -result 4.000e-15

test flip-falling {d turns from 0 to 1 once on a falling ramp} -body {
    blocks::flip {{0.012 0} {0.011 0} {0.010 0} {0.009 1} {0.008 1}} falling
} -result {3 0.009}

test flip-rising {d turns from 1 to 0 once on a rising ramp} -body {
    blocks::flip {{0.008 1} {0.009 1} {0.010 1} {0.011 0}} rising
} -result {3 0.011}

test flip-wrong-way {d turning the wrong way fails} -body {
    blocks::flip {{0.012 0} {0.011 0} {0.010 0} {0.009 1}} rising
} -returnCodes error -match glob -result {*wrong way on the rising ramp*}

test flip-twice {d turning back fails} -body {
    blocks::flip {{0.012 0} {0.011 1} {0.010 0} {0.009 1}} falling
} -returnCodes error -match glob -result {*wrong way*}

test flip-never {a ramp without a flip fails} -body {
    blocks::flip {{0.012 0} {0.011 0} {0.010 0}} falling
} -returnCodes error -match glob -result {*flipped 0 times on the falling ramp*}

test threshold-and-hysteresis {mean and difference of the two flip levels, in both orders} -body {
    lmap value [list [blocks::threshold 0.009 0.011] [blocks::hysteresis 0.009 0.011] \
        [blocks::threshold 0.011 0.009] [blocks::hysteresis 0.011 0.009]] {format %.4f $value}
} -result {0.0100 -0.0020 0.0100 0.0020}

test larger-delay {the larger delay, in both orders} -body {
    list [format %.1e [blocks::larger 1e-9 3e-9]] [format %.1e [blocks::larger 3e-9 1e-9]]
} -result {3.0e-09 3.0e-09}

# the loop deck's whole reading on a made-up run: 4 pF, in 0.3 mV below vcm, a comparator that
# turns d to 1 below 8.5 mV and back to 0 above 11.5 mV, 4 ns and 7 ns after the clock, and swaps
# that add 5 fC at rising and take 3 fC at falling phi edges; the ramps step 0.59 mV a cycle, which
# is the resolution of each flip level
proc synthetic_loop {{width 0.003}} {
    set c 4e-12
    set vdd 1.2
    set vcm 0.55
    set offset -0.3e-3
    set vin [expr {$vcm + $offset}]
    set period $blocks::period
    set below [expr {0.010 - $width / 2}]
    set above [expr {0.010 + $width / 2}]
    set shifts [list 0 1e-9 1.5e-9 3.5e-9 4e-9 5e-9 7e-9 8e-9 301.5e-9 \
        [expr {$period / 2 - 10e-9}] [expr {$period / 2}] [expr {$period / 2 + 1e-9}] [expr {$period - 2e-9}]]
    set phi_edges [dict create {*}$blocks::phi_edges]
    foreach name {time v(clk) v(d) v(vout) v(vcm) v(in) v(drive)} {
        dict set table $name {}
    }
    set x 0.0
    set d 1
    set current 0.0
    set t0 [blocks::edge_time 1]
    for {set k 1} {$k <= $blocks::last_edge} {incr k} {
        set edge [blocks::edge_time $k]
        set level $x
        set before $d
        if {$d == 0 && $level < $below} {
            set d 1
        } elseif {$d == 1 && $level > $above} {
            set d 0
        }
        if {$k >= $blocks::zero_edge} {
            set next 0.0
        } elseif {$k >= $blocks::rising_edge} {
            set next -3e-9
        } elseif {$k >= $blocks::falling_edge} {
            set next 3e-9
        } elseif {$k >= $blocks::window_edge} {
            set next -3e-9
        } else {
            set next 0.0
        }
        set swap {}
        if {[dict exists $phi_edges $k]} {
            set sign [expr {[dict get $phi_edges $k] eq "falling" ? 1 : -1}]
            set charge [expr {$sign > 0 ? -3e-15 : 5e-15}]
            set swap [expr {$charge / ($sign * $c) + 2 * $offset}]
        }
        foreach shift $shifts {
            set t [expr {$edge + $shift}]
            if {$shift <= 1.5e-9} {
                set x [expr {$x - $current / $c * ($t - $t0)}]
            } else {
                set x [expr {$x - $next / $c * ($t - $t0)}]
            }
            if {$shift == 3.5e-9 && $swap ne ""} {
                set x [expr {$swap - $x}]
            }
            set t0 $t
            set clock [expr {$shift >= 1e-9 && $shift <= $period / 2 ? $vdd : 0.0}]
            set delay [expr {$before == 0 ? 4e-9 : 7e-9}]
            set level_d [expr {$shift <= $delay ? $before : $d}]
            set flowing [expr {$shift >= 3.5e-9 ? $next : ($shift <= 1.5e-9 ? $current : ($current + $next) / 2)}]
            set drive [expr {$vin + $flowing * 10e6}]
            dict lappend table time $t
            dict lappend table v(clk) $clock
            dict lappend table v(d) [expr {$level_d * $vdd}]
            dict lappend table v(vout) [expr {$vcm + $x}]
            dict lappend table v(vcm) $vcm
            dict lappend table v(in) $vin
            dict lappend table v(drive) $drive
        }
        set current $next
    }
    return $table
}

test loop-known-run {capacitance, offset, comparator and swaps of a made-up run} -body {
    set found [blocks::loop_parameters [synthetic_loop] 1.2]
    list [format %.4e [dict get $found cap_f]] [format %.4e [dict get $found ota_offset_v]] \
        [format %.4f [dict get $found vcm_v]] [near [dict get $found comp_threshold_v] 0.010 0.0003] \
        [near [dict get $found comp_hysteresis_v] -0.0036 0.0006] [format %.3e [dict get $found comp_delay_s]] \
        [format %.3e [dict get $found swap_rise_c]] [format %.3e [dict get $found swap_fall_c]]
} -result {4.0000e-12 -3.0000e-04 0.5500 1 1 7.000e-09 5.000e-15 -3.000e-15}

test loop-no-hysteresis {a comparator without hysteresis reads less than one step of it} -body {
    set found [blocks::loop_parameters [synthetic_loop 0] 1.2]
    list [near [dict get $found comp_threshold_v] 0.010 0.0003] \
        [near [dict get $found comp_hysteresis_v] -0.0006 0.0006]
} -result {1 1}

test loop-missing-column {a run without d fails} -body {
    blocks::loop_parameters [dict remove [synthetic_loop] v(d)] 1.2
} -returnCodes error -match glob -result {*no column v(d)}

# ota, dac and noise readings

proc pole_table {gain pole} {
    set table [dict create frequency {} gain {}]
    for {set i 0} {$i <= 140} {incr i} {
        set f [expr {100 * pow(10, $i / 20.0)}]
        dict lappend table frequency $f
        dict lappend table gain [expr {$gain / sqrt(1 + ($f / $pole) ** 2)}]
    }
    return $table
}

test ota-single-pole {10,000 with a 1 kHz pole crosses 1 at 10 MHz} -body {
    set found [blocks::ota_parameters [pole_table 1e4 1e3]]
    list [format %.0f [dict get $found ota_gain]] [near [dict get $found ota_fu_hz] 10e6 0.1e6]
} -result {9950 1}

test ota-late-start {a sweep that does not start at 100 Hz fails} -body {
    set table [pole_table 1e4 1e3]
    dict set table frequency [lmap f [dict get $table frequency] {expr {$f * 10}}]
    blocks::ota_parameters $table
} -returnCodes error -match glob -result {*not 100 Hz}

test ota-no-crossing {a gain that never falls through 1 fails} -body {
    blocks::ota_parameters [pole_table 1e4 1e9]
} -returnCodes error -match glob -result {*never falls through 1}

proc dac_table {levels} {
    set table [dict create time {} i(vground) {}]
    set t 0.0
    set index 0
    foreach {source sink} $levels {
        set start [expr {$blocks::dac_first + $index * $blocks::slot}]
        foreach {from to value} [list 0 0.5 [expr {-$source}] 0.5 1 $sink] {
            foreach share [list [expr {$from + 0.001}] $to] {
                dict lappend table time [expr {$start + $share * $blocks::slot}]
                dict lappend table i(vground) $value
            }
        }
        incr index
    }
    dict set table time [linsert [dict get $table time] 0 0.0]
    dict set table i(vground) [linsert [dict get $table i(vground)] 0 0.0]
    return $table
}

test dac-currents {source and sink currents of the three slots, codes 0, 31 and 16} -body {
    set found [blocks::dac_parameters [dac_table {29e-9 29.5e-9 51e-9 51.5e-9 40e-9 40.5e-9}]]
    lmap name {isrc_0 isrc_16 isrc_31 isnk_0 isnk_16 isnk_31} {format %.2e [dict get $found $name]}
} -result {2.90e-08 4.00e-08 5.10e-08 2.95e-08 4.05e-08 5.15e-08}

test dac-short-run {a run that ends before the last slot fails} -body {
    set table [dac_table {29e-9 29.5e-9 51e-9 51.5e-9}]
    blocks::dac_parameters $table
} -returnCodes error -match glob -result {*outside the table*}

test noise-flat {a flat 1 pA/rtHz is 1e-24 A2/Hz} -body {
    set table [dict create frequency {1e3 1e4 1e5} inoise_spectrum {1e-12 1e-12 1e-12}]
    format %.3e [dict get [blocks::noise_parameters $table] noise_a2_hz]
} -result 1.000e-24

test noise-mean-over-frequency {a density squared rising linearly in frequency averages at mid band} -body {
    set table [dict create frequency {1e3 1e5} inoise_spectrum [list [expr {sqrt(1e-27)}] [expr {sqrt(1e-25)}]]]
    format %.4e [dict get [blocks::noise_parameters $table] noise_a2_hz]
} -result 5.0500e-26

test noise-short-band {a sweep that stops short of 100 kHz fails} -body {
    blocks::noise_parameters [dict create frequency {1e3 1e4} inoise_spectrum {1e-12 1e-12}]
} -returnCodes error -match glob -result {*not the band}

# nodesets from the dac deck's last point

test nodesets-good {node voltages of the last point, without currents or inner device nodes} -body {
    blocks::nodesets [case blocks_raw_good.raw]
} -result {{.nodeset v(vcm)=5.512000000000000e-01} {.nodeset v(xdac.mgate)=9.321000000000000e-01}}

test nodesets-short {a last point with values missing fails} -body {
    blocks::nodesets [case blocks_raw_short.raw]
} -returnCodes error -match glob -result {*point 1 holds 4 values, not 6}

test nodesets-garbled {a garbled variable fails} -body {
    blocks::nodesets [case blocks_raw_garbled.raw]
} -returnCodes error -match glob -result {*garbled variable*}

# parameter files

test parameters-round-trip {written in the table's order as %.6e and read back} -body {
    set parameters [dict merge [dict remove [read_parameters [case blocks_parameters_good.txt]] vdd cap_f] \
        {cap_f 4.0479854e-12 vdd 1.08}]
    set path [makeFile {} blocks_round_trip.txt]
    write_parameters $path $parameters
    set lines [split [string trim [blocks::read_text $path]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 3] [dict get [read_parameters $path] cap_f]
} -cleanup {
    removeFile blocks_round_trip.txt
} -result {19 {vdd 1.080000e+00} {cap_f 4.047985e-12} 4.047985e-12}

test parameters-write-missing {writing a set without a name fails and leaves no file} -body {
    set path [makeFile {} blocks_incomplete.txt]
    set parameters [dict remove [read_parameters [case blocks_parameters_good.txt]] temp]
    set code [catch {write_parameters $path $parameters} message]
    list $code $message [file exists $path]
} -result {1 {blocks: no temp to write} 0}

test parameters-missing {a file without isnk_16 fails} -body {
    read_parameters [case blocks_parameters_missing.txt]
} -returnCodes error -match glob -result {*has no isnk_16}

test parameters-garbled {a line with a unit fails} -body {
    read_parameters [case blocks_parameters_garbled.txt]
} -returnCodes error -match glob -result {*blocks_parameters_garbled.txt:6: cannot read 'ota_gain 2.3e+04 V'}

test parameters-absent {a missing file fails} -body {
    read_parameters [case blocks_parameters_absent.txt]
} -returnCodes error -match glob -result {*is missing}

# plausibility

proc good_set {} {
    return [read_parameters [case blocks_parameters_good.txt]]
}

test check-good {a plausible set passes} -body {
    expr {[dict get [blocks::check [good_set] {vdd 1.08 temp 0}] isnk_31] == 5.06e-8}
} -result 1

test check-capacitance {1 pF is implausible} -body {
    blocks::check [dict replace [good_set] cap_f 1e-12] {vdd 1.08 temp 0}
} -returnCodes error -match glob -result {*cap_f = 1e-12 lies outside*}

test check-code-order {a source current that falls with code fails} -body {
    blocks::check [dict replace [good_set] isrc_31 3.9e-8] {vdd 1.08 temp 0}
} -returnCodes error -match glob -result {*isrc does not rise with code*}

test check-noise-sign {a negative noise density fails} -body {
    blocks::check [dict replace [good_set] noise_a2_hz -3e-27] {vdd 1.08 temp 0}
} -returnCodes error -match glob -result {*noise_a2_hz = -3e-27 lies outside*}

test check-supply {a supply other than the header's fails} -body {
    blocks::check [good_set] {vdd 1.2 temp 0}
} -returnCodes error -match glob -result {*vdd = 1.08, but the header gives 1.2}

test check-missing {a set without a name fails} -body {
    blocks::check [dict remove [good_set] ota_fu_hz] {vdd 1.08 temp 0}
} -returnCodes error -match glob -result {blocks: no ota_fu_hz}

# runs, with a stand-in for ngspice that notes when each deck starts and ends

proc fake_runs {jobs decks} {
    set folder [makeDirectory blocks_runs]
    file delete $folder/events.txt
    set blocks::program "[info nameofexecutable] $::cases/blocks_fake_ngspice.tcl"
    set blocks::jobs $jobs
    set code [catch {blocks::run_decks $folder $decks} result]
    set blocks::program {ngspice -b}
    set blocks::jobs 3
    set events [split [string trim [blocks::read_text $folder/events.txt]] \n]
    return [list $code $result $events]
}

proc most_at_once {events} {
    set running 0
    set most 0
    foreach event $events {
        incr running [expr {[lindex $event 0] eq "start" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    return $most
}

test runs-at-most-jobs {four decks, two at a time, the last after its prerequisite} -body {
    lassign [fake_runs 2 {{a {} {}} {b {} {}} {c {} {}} {d a {}}}] code result events
    list $code [lsort -stride 2 $result] [most_at_once $events] \
        [expr {[lsearch $events "start d"] > [lsearch $events "end a"]}]
} -cleanup {
    removeDirectory blocks_runs
} -result {0 {a 2.5 b 2.5 c 2.5 d 2.5} 2 1}

test runs-three-at-once {three decks at once by default} -body {
    lassign [fake_runs 3 {{a {} {}} {b {} {}} {c {} {}} {d {} {}}}] code result events
    list $code [most_at_once $events]
} -cleanup {
    removeDirectory blocks_runs
} -result {0 3}

test runs-crash {a deck whose run exits with an error fails, naming its log} -body {
    lassign [fake_runs 2 {{a {} {}} {crash {} {}} {d crash {}}}] code result events
    list $code [string match "blocks: crash.sp failed*see */blocks_runs/crash.log" $result] [lsearch $events "start d"]
} -cleanup {
    removeDirectory blocks_runs
} -result {1 1 -1}

test runs-stop {a run that prints a time step too small fails} -body {
    lassign [fake_runs 2 {{stop {} {}}}] code result events
    list $code [string match "blocks: stop.sp: *Timestep too small*see */blocks_runs/stop.log" $result]
} -cleanup {
    removeDirectory blocks_runs
} -result {1 1}

set failed $::tcltest::numTests(Failed)
set passed $::tcltest::numTests(Passed)
cleanupTests
exit [expr {$failed > 0 || $passed == 0}]
