# Writes a drawn block's extracted netlist with its parallel transistor fingers as one device each.
#
#     tclsh layout/merge.tcl build/extracted/dac.spice build/extracted/dac.merged.spice
#
# Magic gives every finger of a drawn mirror as a device of its own, so the extracted dac has 281
# transistors where its schematic has 116, and the whole-circuit transient spends most of its time in
# their model evaluation. Fingers of one model, length and width whose gates, bulks and channel ends
# are the same nets are written as one device with m, the number of fingers, and the mean of their
# drain and source areas and perimeters, each counted on the net that it touches. A device whose four
# terminals are one net (a tied dummy) carries nothing and is dropped. Resistors, capacitors and every
# wiring capacitance are copied as they are.
#
# On the loop bench at typical this netlist gives the figures of Magic's to five digits. The kit draws
# the threshold and mobility mismatch of a device with a sigma over the square root of m times its
# area, so a merged group has the spread of its fingers' sum there; its width and length mismatch is
# drawn once for the group, where separate fingers would average it, so the group's spread is
# overstated by that part.

set mos_models {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
set area_keys {ad as pd ps}

proc fail {message} {
    puts stderr "merge: $message"
    exit 1
}

# a spice number with its scale letters, as a double
proc value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number scale]} {
        fail "not a number: $text"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

proc merge {lines} {
    global mos_models area_keys
    set out {}
    set groups [dict create]
    set order {}
    set dropped 0
    set devices 0
    set subckts 0
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string index $line 0] eq "+"} {
            fail "continuation lines are not read: $line"
        }
        if {[string tolower [lindex $tokens 0]] eq ".subckt"} {
            incr subckts
        }
        if {[string toupper [string index $line 0]] ne "X" || [lindex $tokens 5] ni $mos_models} {
            if {[string tolower [lindex $tokens 0]] eq ".ends"} {
                foreach key $order {
                    lappend out [device_line [dict get $groups $key]]
                }
                set groups [dict create]
                set order {}
            }
            lappend out $line
            continue
        }
        incr devices
        lassign $tokens name drain gate source bulk model
        set parameters [dict create]
        foreach pair [lrange $tokens 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $pair -> key text]} {
                fail "a parameter is not key=value in $name: $pair"
            }
            dict set parameters $key $text
        }
        foreach key [concat w l $area_keys] {
            if {![dict exists $parameters $key]} {
                fail "$name has no $key"
            }
            dict set parameters $key [value [dict get $parameters $key]]
        }
        if {[dict exists $parameters m]} {
            fail "$name has m already"
        }
        if {$drain eq $gate && $gate eq $source && $source eq $bulk} {
            incr dropped
            continue
        }
        # the group: model, gate, bulk, both channel ends and every parameter but the areas
        set others [dict remove $parameters {*}$area_keys]
        set key [list $model $gate $bulk [lsort [list $drain $source]] [lsort -stride 2 $others]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain $drain gate $gate source $source \
                bulk $bulk model $model parameters $parameters count 1]
            lappend order $key
            continue
        }
        set group [dict get $groups $key]
        set merged [dict get $group parameters]
        # areas go to the net that they touch
        set swapped [expr {$drain ne [dict get $group drain]}]
        foreach key_area $area_keys {
            set target $key_area
            if {$swapped} {
                set target [dict get {ad as as ad pd ps ps pd} $key_area]
            }
            dict set merged $target [expr {[dict get $merged $target] + [dict get $parameters $key_area]}]
        }
        dict set group parameters $merged
        dict incr group count
        dict set groups $key $group
    }
    if {!$subckts} {
        fail "no subcircuit in the netlist"
    }
    if {!$devices} {
        fail "no transistor in the netlist"
    }
    return [list $out $devices $dropped]
}

proc device_line {group} {
    global area_keys
    set parameters [dict get $group parameters]
    set count [dict get $group count]
    foreach key $area_keys {
        dict set parameters $key [expr {[dict get $parameters $key] / $count}]
    }
    if {$count > 1} {
        dict set parameters m $count
    }
    set words [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
        [dict get $group source] [dict get $group bulk] [dict get $group model]]
    dict for {key number} $parameters {
        if {[string is double -strict $number]} {
            set number [format %.6g $number]
        }
        lappend words $key=$number
    }
    return [join $words " "]
}

if {[info exists argv0] && [file tail $argv0] eq "merge.tcl"} {
    if {[llength $argv] != 2} {
        fail "usage: tclsh layout/merge.tcl EXTRACTED OUT"
    }
    lassign $argv input output
    if {[catch {open $input} file]} {
        fail "cannot read $input"
    }
    set lines [split [string trimright [read $file] \n] \n]
    close $file
    lassign [merge $lines] out devices dropped
    set kept [llength [lsearch -all -regexp $out {^[Xx]\S* (\S+ ){4}sg13_(lv|hv)_[np]mos }]]
    set note "* generated by layout/merge.tcl from [file tail $input]: $devices transistors written as $kept, $dropped tied dummies dropped"
    set file [open $output w]
    puts $file [join [linsert $out 0 $note] \n]
    close $file
    puts "merge: [file tail $output]: $devices transistors as $kept, $dropped tied dummies dropped"
}
