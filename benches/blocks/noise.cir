* reference and dac at code 16, sinking, named as in dac.cir, whose last point gives the nodesets

vsupply vdd 0 {vdd}

* the pacing node of dac.cir, held low, so that every nodeset finds its node
vpace pace 0 0
rpace pace 0 1meg

xreference vdd 0 en vcm iota idac reference
xiota_load iota iota 0 0 sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* a current-controlled source reads the virtual ground, so the reading adds no noise of its own
efollow ground_force 0 vcm 0 1
vground ground_force out 0
xwire_out out 0 cparasitic c=50f
hsense sense 0 vground 1
iinject 0 out dc 0 ac 1

ven en_src 0 {vdd}
ren en_src en_pad 1k
xen_buffer en en_pad vdd 0 pin_buffer
vinit init_src 0 0
rinit init_src init_pad 1k
xinit_buffer init init_pad vdd 0 pin_buffer
vd d_src 0 {vdd}
rd d_src d_pad 1k
xd_buffer d d_pad vdd 0 pin_buffer
vdn dn_src 0 0
rdn dn_src dn_pad 1k
xdn_buffer dn dn_pad vdd 0 pin_buffer
vlow low_src 0 0
rlow low_src low_pad 1k
xt0_buffer t0 low_pad vdd 0 pin_buffer
xt1_buffer t1 low_pad vdd 0 pin_buffer
xt2_buffer t2 low_pad vdd 0 pin_buffer
xt3_buffer t3 low_pad vdd 0 pin_buffer
vhigh high_src 0 {vdd}
rhigh high_src high_pad 1k
xt4_buffer t4 high_pad vdd 0 pin_buffer

xdac vdd 0 en init d dn out vcm idac t0 t1 t2 t3 t4 dac
