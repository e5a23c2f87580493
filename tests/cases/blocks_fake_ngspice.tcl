# stands in for ngspice -b: notes its start and end in events.txt, where the deck's name chooses a fault
set deck [lindex $argv end]
set name [file rootname [file tail $deck]]
proc note {word} {
    global name
    set channel [open events.txt a]
    puts $channel "$word $name"
    close $channel
}
note start
after 300
note end
puts "Circuit: * blocks $name"
switch -glob -- $name {
    crash* { exit 1 }
    stop* { puts "doAnalyses: TRAN:  Timestep too small; time = 1e-05, timestep = 1e-21" }
}
puts "Total analysis time (seconds) = 2.5"
puts "blocks_done"
