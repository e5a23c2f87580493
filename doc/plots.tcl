# the datasheet's curves, drawn by gnuplot from the logs of make records and of the dac bench
#   tclsh doc/plots.tcl sweep CORNER=LOG ...   counts against phase, doc/count_phase.png
#   tclsh doc/plots.tcl dac CORNER=LOG ...     full-scale current against trim code, doc/fullscale_code.png

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

proc read_log {path} {
    if {[catch {open $path} file]} {
        fail "cannot read $path"
    }
    set text [read $file]
    close $file
    return $text
}

# lines of one kind from a log, each as a list of its numbers
proc rows {text pattern columns} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> {*}$columns]} {
            set row {}
            foreach column $columns {
                lappend row [set $column]
            }
            lappend found $row
        }
    }
    return $found
}

proc plot {name script series} {
    global root
    set data {}
    foreach {corner rows} $series {
        set path [file join [pwd] build/plots/$name-$corner.dat]
        file mkdir [file dirname $path]
        set file [open $path w]
        foreach row $rows {
            puts $file [join $row " "]
        }
        close $file
        lappend data $corner $path
    }
    set gnuplot [open "|gnuplot" w]
    puts $gnuplot "set terminal pngcairo size 640,400 font 'sans,10'"
    puts $gnuplot "set output '$root/doc/$name.png'"
    puts $gnuplot "set grid"
    puts $gnuplot [subst $script]
    if {[catch {close $gnuplot} message]} {
        fail "gnuplot: $message"
    }
}

lassign $argv kind
set series {}
foreach argument [lrange $argv 1 end] {
    if {![regexp {^(\w+)=(.+)$} $argument -> corner path]} {
        fail "expected CORNER=LOG, read $argument"
    }
    set text [read_log $path]
    switch $kind {
        sweep {
            set found [rows $text {^sweep\s+(-?\d+) deg real\s+(-?\d+) imaginary\s+(-?\d+)} {phase real imaginary}]
        }
        dac {
            set found [rows $text {^code (\d+) ifs_na (\S+)$} {code current}]
        }
        default {
            fail "unknown kind '$kind', expected sweep or dac"
        }
    }
    if {![llength $found]} {
        fail "$path holds no $kind lines"
    }
    lappend series $corner $found
}
if {![llength $series]} {
    fail "no log given"
}

switch $kind {
    sweep {
        plot count_phase {
set xlabel 'stimulus phase (deg)'
set ylabel 'count'
set xrange \[-180:180\]
set xtics 45
set key outside right
plot [join [lmap {corner path} $data {format "'%s' using 1:2 with lines title '%s real', '%s' using 1:3 with lines dashtype 2 title '%s imaginary'" $path $corner $path $corner}] ", "]
} $series
    }
    dac {
        plot fullscale_code {
set xlabel 'trim code'
set ylabel 'full-scale current (nA)'
set xrange \[0:31\]
set xtics 4
set key top left
plot [join [lmap {corner path} $data {format "'%s' using 1:2 with linespoints pointsize 0.6 title '%s'" $path $corner}] ", "]
} $series
    }
}
