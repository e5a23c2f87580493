# production trim at 27 C and 1.2 V, then the trimmed full-scale current at the corner on the same draw

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
source $root/benches/conversion.tcl

set trim_output [run_trim]
set code [dict get $trim_output code]
cd $folder

# in is held 5 mV above and then below vcm, so the loop parks the comparator at d = 1 and then d = 0
set t_step [expr {1e-6 + 100.5 * $period}]
set t_stop [expr {1e-6 + 142.5 * $period}]
set deck [open $folder/fullscale.sp w]
puts $deck "* trimmed full-scale current"
puts $deck ".include \"$env(SIGNOFF_HEADER)\""
puts $deck ".include \"$env(SIGNOFF_NETLIST)\""
puts $deck ".include \"$root/cells/riclock.spice\""
puts $deck ".include \"$env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\""
puts $deck ".param t_wake=1u t_stop=$t_stop amplitude=0 trim_code=$code conversions=0"
puts $deck ".include \"$root/benches/conversion.sp\""
puts $deck "vstart start_src 0 0"
puts $deck "vmode0 mode0_src 0 0"
puts $deck "vmode1 mode1_src 0 0"
foreach bit {0 1 2} {
    puts $deck "vperiods$bit periods${bit}_src 0 0"
}
puts $deck "efollow hold_ref 0 vcm 0 1"
puts $deck "voffset hold_ref hold pwl(0 5m $t_step 5m [expr {$t_step + 2e-9}] -5m)"
puts $deck "vmeter hold in 0"
puts $deck [string map [list T_STEP $t_step T_STOP $t_stop \
    T_SINK_FROM [expr {1e-6 + 70.5 * $period}] T_SOURCE_FROM [expr {1e-6 + 110.5 * $period}]] {
.control
save i(vmeter) v(d)
let draw_uv = 1e6*(@n.xdut.xcomparator.xm1.nsg13_lv_nmos[delvto] - @n.xdut.xcomparator.xm2.nsg13_lv_nmos[delvto])
echo "draw_uv = $&draw_uv"
tran 5n T_STOP 0 50n
meas tran i_sink avg i(vmeter) from=T_SINK_FROM to=T_STEP
meas tran d_sink avg v(d) from=T_SINK_FROM to=T_STEP
meas tran i_source avg i(vmeter) from=T_SOURCE_FROM to=T_STOP
meas tran d_source avg v(d) from=T_SOURCE_FROM to=T_STOP
echo "i_sink = $&i_sink"
echo "i_source = $&i_source"
echo "d_sink = $&d_sink"
echo "d_source = $&d_source"
.endc
.end}]
close $deck

set status [catch {exec -ignorestderr ngspice -b fullscale.sp 2>@1} output]
set log [open $folder/fullscale.log w]
puts $log $output
close $log
if {$status} {
    fail "ngspice failed on fullscale, see $folder/fullscale.log"
}
set found [read_fullscale $output]
if {abs([dict get $found draw_uv] - [dict get $trim_output draw_uv]) > 1e-3} {
    fail "the trim and the measurement saw different mismatch draws"
}

set sink [expr {[dict get $found i_sink] * 1e9}]
set source [expr {-[dict get $found i_source] * 1e9}]
set fullscale [fullscale_na $found]
puts "trim_code = $code"
puts [format "isnk_na = %.3f" $sink]
puts [format "isrc_na = %.3f" $source]
puts [format "ifs_na = %.3f" $fullscale]
puts [format "ifs_err_pct = %.3f" [expr {abs($fullscale - 40) / 40 * 100}]]
