.subckt ota vdd vss inp inn out ibias en

* bias mirror, 250 nA in
xmb ibias ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, 1 uA
* long l for output resistance, four copies keep it in step with the diode
xmt1 tail ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt2 tail ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt3 tail ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmt4 tail ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair
* wide for weak inversion, low vgs keeps the tail saturated at low vcm
xm1 first inn tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2 stage inp tail vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* mirror load
* short l keeps the mirror pole well above the unity-gain frequency
xm3 first first vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 stage first vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stage, 2.5 uA
* five copies of the load device, so the systematic offset is balanced at 5x current
* raised from 2 uA because the comparator's input network loads vout, and at 2 uA the fast corner lost its unity-gain frequency
xm6a out stage vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6b out stage vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6c out stage vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6d out stage vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6e out stage vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7a out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7b out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7c out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7d out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7e out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7f out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7g out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7h out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7i out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7j out ibias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* miller compensation
* about 100 kohm, well above 1/gm of the second stage, so the zero sits in the left half plane near the crossover
xrz stage zero vss rppd w=0.5u l=200u
xcc zero out cap_cmim w=12u l=12u

* power-down
* minimum length nmos and longer pmos leak least when off
xmen1 enable_n en vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmen2 enable_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmoff1 ibias enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmoff2 stage en vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmoff3 first en vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmoff4 out enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

.ends
