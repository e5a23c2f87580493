* reference, integrator and comparator in a loop without the dac, after the header, the cells,
* the interface drivers and the timing parameters that blocks.tcl writes

vanalog vdd 0 {vdd}
vdigital vdd_digital 0 {vdd}

* clock as in conversion.sp, its rising-edge corners keep the comparator decisions from stopping the run
vclock clock_src 0 pwl(0 0 {period/4} 0
+ {period/4 + 0.5*edge} {0.5*vdd} {period/4 + 0.6*edge} {0.6*vdd} {period/4 + 0.7*edge} {0.7*vdd}
+ {period/4 + 0.8*edge} {0.8*vdd} {period/4 + 0.9*edge} {0.9*vdd} {period/4 + edge} {vdd}
+ {3*period/4} {vdd} {3*period/4 + edge/2} {vdd/2} {3*period/4 + edge} 0 {period} 0) r=0 td={t_wake + period/4}
rclock clock_src clock_pad 1k
xclock_buffer clk clock_pad vdd_digital 0 clock_buffer
xclk_load clk_load clk vdd_digital 0 sg13g2_inv_1
xwire_clk_load clk_load 0 cparasitic c=2f

* pins that the logic drives
venable enable_src 0 pwl(0 0 {t_wake} 0 {t_wake + edge/2} {vdd/2} {t_wake + edge} {vdd})
renable enable_src enable_pad 1k
xenable_buffer en enable_pad vdd_digital 0 pin_buffer
vinit init_src 0 pwl(0 {vdd} {t_init} {vdd} {t_init + edge} 0)
rinit init_src init_pad 1k
xinit_buffer init init_pad vdd_digital 0 pin_buffer
vwin win_src 0 pwl(0 0 {t_window} 0 {t_window + edge} {vdd})
rwin win_src win_pad 1k
xwin_buffer win win_pad vdd_digital 0 pin_buffer
vphi phi_src 0 pwl(0 0 {t_window} 0 {t_window + edge} {vdd}
+ {t_phi1} {vdd} {t_phi1 + edge} 0 {t_phi2} 0 {t_phi2 + edge} {vdd}
+ {t_phi3} {vdd} {t_phi3 + edge} 0 {t_phi4} 0 {t_phi4 + edge} {vdd})
rphi phi_src phi_pad 1k
xphi_buffer phi phi_pad vdd_digital 0 pin_buffer

* the blocks, wired as in riclock.spice
xreference vdd 0 en vcm iota idac reference
xintegrator vdd 0 in in vcm vout phi win init en iota integrator
xcomparator vdd 0 vout vcm clk en d dn comparator
xwire_in in 0 cparasitic c=15f
xwire_vout vout 0 cparasitic c=10f
xwire_vcm vcm 0 cparasitic c=20f
xwire_iota iota 0 cparasitic c=5f

* the dac in its place: its switches on in, its master diode on idac, its switch gates on d and dn
xdac_switches in 0 cparasitic c=50f
xdac_diode idac idac vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_load d_load d vdd_digital 0 sg13g2_inv_1
xwire_d_load d_load 0 cparasitic c=2f
xd_gates d 0 cparasitic c=20f
xdn_gates dn 0 cparasitic c=20f

* test current into in, -3, +3 and -3 nA, then none while phi toggles
vtest test_src vcm pwl(0 0 {t_window} 0 {t_window + edge} {-drive}
+ {t_falling} {-drive} {t_falling + edge} {drive} {t_rising} {drive} {t_rising + edge} {-drive}
+ {t_zero} {-drive} {t_zero + edge} 0)
rtest_source test_src drive 1k
rtest drive in 10meg

.csparam t_stop={t_stop}

.control
* reltol 1e-3 with trtol 2 takes about three quarters of the time points of the header's reltol 1e-4,
* most of them at the clock edges; reltol 1e-3 alone, trap at 1e-3 with and without trtol 2, and
* reltol 5e-4 each stopped at slow or fast with a time step too small at the clock pad in a decision;
* at typical it reads the threshold within 0.01 mV and each swap charge within 0.1 fC of reltol 1e-4
option reltol=1e-3 trtol=2
save v(clk) v(d) v(vout) v(vcm) v(in) v(drive)
tran 5n $&t_stop 0 50n
rusage time
set wr_singlescale
set wr_vecnames
wrdata loop.data v(clk) v(d) v(vout) v(vcm) v(in) v(drive)
let supply = @vanalog[dc]
echo "supply = $&supply"
echo "blocks_done"
.endc
