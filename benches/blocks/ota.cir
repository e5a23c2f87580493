* the ota in place, as in loop.sp with the resistor cell, biased by the reference

vanalog vdd 0 {vdd}
vdigital vdd_digital 0 {vdd}

* static levels through kit buffers: enabled, window open, phi high, clock stopped low
ven en_src 0 {vdd}
ren en_src en_pad 1k
xen_buffer en en_pad vdd_digital 0 pin_buffer
vwin win_src 0 {vdd}
rwin win_src win_pad 1k
xwin_buffer win win_pad vdd_digital 0 pin_buffer
vphi phi_src 0 {vdd}
rphi phi_src phi_pad 1k
xphi_buffer phi phi_pad vdd_digital 0 pin_buffer
vinit init_src 0 0
rinit init_src init_pad 1k
xinit_buffer init init_pad vdd_digital 0 pin_buffer
vclock clock_src 0 0
rclock clock_src clock_pad 1k
xclock_buffer clk clock_pad vdd_digital 0 clock_buffer

xreference vdd 0 en vcm iota idac reference
xdac_diode idac idac vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_vcm vcm 0 cparasitic c=20f
xwire_iota iota 0 cparasitic c=5f

* lhold closes the loop at dc only, so vout and in sit at vcm
xintegrator vdd 0 in sum vcm vout phi win init en iota integrator
vinject sum in dc 0 ac 1
lhold vout in 1g
rcell in cell 333k
rcell_source cell stimulus 1k
vstimulus stimulus vcm dc 0 ac 0
xdac_switches in 0 cparasitic c=50f
xwire_in in 0 cparasitic c=15f
xwire_vout vout 0 cparasitic c=10f

* the comparator loads vout, its idle latch kept off the midpoint
xcomparator vdd 0 vout vcm clk en d dn comparator
.nodeset v(xcomparator.q)=0 v(xcomparator.qb)={vdd}
xd_load d_load d vdd_digital 0 sg13g2_inv_1
xd_gates d 0 cparasitic c=20f
xdn_gates dn 0 cparasitic c=20f

.control
op
let vcm_op = v(vcm)
let vout_op = v(vout)
let sum_op = v(sum)
echo "vcm_op = $&vcm_op"
echo "vout_op = $&vout_op"
echo "sum_op = $&sum_op"
ac dec 20 100 1g
let gain = mag(v(vout)/(v(vcm) - v(sum)))
rusage time
set wr_singlescale
set wr_vecnames
wrdata ota.data gain
echo "blocks_done"
.endc
