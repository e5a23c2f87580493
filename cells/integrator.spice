.subckt integrator vdd vss in sum vcm vout phi win init en iota

xota vdd vss vcm sum vout iota en ota

* integrating capacitor, 4 pF
* 4 pF against the 10 MHz ota gives the 40 pF MHz that settles the virtual ground under a 47.7 pF cell
xc plate_a plate_b cap_cmim w=51.6u l=51.6u

* plate swap
* 16u for about 5 kohm at the slow corner with vcm mid-range, where both halves of the gate conduct least
xsa1n plate_a direct in vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsa1p plate_a direct_n in vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsb1n plate_b direct vout vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsb1p plate_b direct_n vout vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsa0n plate_a cross vout vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsa0p plate_a cross_n vout vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsb0n plate_b cross in vss sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u
xsb0p plate_b cross_n in vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=32.68u pd=32.68u

* empty the integrating capacitor
* both plates go to vcm, so no plate is left floating while it is out of the loop
xsean plate_a window_n vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xseap plate_a window vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsebn plate_b window_n vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsebp plate_b window vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* parking capacitor, 1 pF
* small, so the switch pole stays well above the crossover with a few pF at in
xcp park_a park_b cap_cmim w=25.8u l=25.8u
xspan park_a park in vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xspap park_a park_n in vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xspbn park_b park vout vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xspbp park_b park_n vout vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xspean park_a park_n vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspeap park_a park vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspebn park_b park_n vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xspebp park_b park vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input to vcm at init
* empties 47.7 pF from 0.3 V well within 64 cycles at the slow corner
xsin in clear vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsip in clear_n vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch drivers
* minimum length nmos and 0.2u pmos keep the off leakage low in power-down
xdi1n enable_n en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdi1p enable_n en vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdi2n phi_n phi vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdi2p phi_n phi vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* direct = phi and win and en
xdd1n direct_gate phi direct_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdd2n direct_1 win direct_2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdd3n direct_2 en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdd1p direct_gate phi vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdd2p direct_gate win vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdd3p direct_gate en vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdd4n direct direct_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdd4p direct direct_gate vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdd5n direct_n direct vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdd5p direct_n direct vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* cross = not phi and win and en
xdc1n cross_gate phi_n cross_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdc2n cross_1 win cross_2 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdc3n cross_2 en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdc1p cross_gate phi_n vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdc2p cross_gate win vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdc3p cross_gate en vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdc4n cross cross_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdc4p cross cross_gate vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdc5n cross_n cross vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdc5p cross_n cross vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* window = win and en
xdw1n window_n win window_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdw2n window_1 en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdw1p window_n win vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdw2p window_n en vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdw3n window window_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdw3p window window_n vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* park = not win and not init and en
* the parking capacitor is out and empty during init, so the open loop holds no charge when init falls
xdp1n park win vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdp2n park init vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdp3n park enable_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdp1p park win park_1 vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp2p park_1 init park_2 vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp3p park_2 enable_n vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdp4n park_n park vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdp4p park_n park vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clear = init and en
xdi3n clear_n init clear_1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdi4n clear_1 en vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdi3p clear_n init vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdi4p clear_n en vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdi5n clear clear_n vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xdi5p clear clear_n vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends
