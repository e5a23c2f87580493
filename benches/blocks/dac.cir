* reference and dac woken as in dac.sp, then codes 0, 31 and 16 for a slot each from t_first,
* sourcing (d low) in the first half of a slot and sinking (d high) in the second; the run ends
* sinking at code 16, where noise.cir takes its nodesets

vsupply vdd 0 {vdd}

* a breakpoint every 10 ns through the wake, because a time step across a start-up edge stopped dac.sp
vpace pace 0 pulse(0 1 0 {edge} {edge} {edge} {3*edge} {t_paced/(3*edge)})
rpace pace 0 1meg

xreference vdd 0 en vcm iota idac reference
xiota_load iota iota 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* virtual ground at the vcm level, its source reads the dac current
efollow ground_force 0 vcm 0 1
vground ground_force out 0
xwire_out out 0 cparasitic c=50f

ven en_src 0 pwl(0 0 {t_wake} 0 {t_wake + edge} {vdd})
ren en_src en_pad 1k
xen_buffer en en_pad vdd 0 pin_buffer
vinit init_src 0 pwl(0 {vdd} {t_wake + 50u} {vdd} {t_wake + 50u + edge} 0)
rinit init_src init_pad 1k
xinit_buffer init init_pad vdd 0 pin_buffer
vd d_src 0 pwl(0 0 {t_first + 0.5*slot} 0 {t_first + 0.5*slot + edge} {vdd}
+ {t_first + slot} {vdd} {t_first + slot + edge} 0 {t_first + 1.5*slot} 0 {t_first + 1.5*slot + edge} {vdd}
+ {t_first + 2*slot} {vdd} {t_first + 2*slot + edge} 0 {t_first + 2.5*slot} 0 {t_first + 2.5*slot + edge} {vdd})
rd d_src d_pad 1k
xd_buffer d d_pad vdd 0 pin_buffer
vdn dn_src 0 pwl(0 {vdd} {t_first + 0.5*slot} {vdd} {t_first + 0.5*slot + edge} 0
+ {t_first + slot} 0 {t_first + slot + edge} {vdd} {t_first + 1.5*slot} {vdd} {t_first + 1.5*slot + edge} 0
+ {t_first + 2*slot} 0 {t_first + 2*slot + edge} {vdd} {t_first + 2.5*slot} {vdd} {t_first + 2.5*slot + edge} 0)
rdn dn_src dn_pad 1k
xdn_buffer dn dn_pad vdd 0 pin_buffer

* code 0, then 31, then 16
vlow low_src 0 pwl(0 0 {t_first + slot} 0 {t_first + slot + edge} {vdd}
+ {t_first + 2*slot} {vdd} {t_first + 2*slot + edge} 0)
rlow low_src low_pad 1k
xt0_buffer t0 low_pad vdd 0 pin_buffer
xt1_buffer t1 low_pad vdd 0 pin_buffer
xt2_buffer t2 low_pad vdd 0 pin_buffer
xt3_buffer t3 low_pad vdd 0 pin_buffer
vhigh high_src 0 pwl(0 0 {t_first + slot} 0 {t_first + slot + edge} {vdd})
rhigh high_src high_pad 1k
xt4_buffer t4 high_pad vdd 0 pin_buffer

xdac vdd 0 en init d dn out vcm idac t0 t1 t2 t3 t4 dac

.csparam t_stop={t_stop}

.control
* every node is kept for the nodesets, so the output is thinned to one point a microsecond
option interp
tran 1u $&t_stop 0 1u
rusage time
set wr_singlescale
set wr_vecnames
wrdata dac.data i(vground)
set filetype=ascii
write dac.raw
echo "blocks_done"
.endc
