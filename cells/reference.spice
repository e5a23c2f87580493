.subckt reference vdd vss en vcm iota idac

* beta multiplier core, 200 nA a branch
* the pair works in weak inversion, where its offset moves the current by dv/(n vt ln k); k = 4 and
* 400 um2 between the two hold that to 0.9% (one sigma, 20 draws at typical)
* the nmos pair is cascoded because lv nmos output resistance is poor even at long l
xm1 bias_n bias_n vss vss sg13_lv_nmos w=10u l=8u ng=5 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmc1 casc_n casc_n bias_n vss sg13_lv_nmos w=5u l=1u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm2 drain2 bias_n degen vss sg13_lv_nmos w=40u l=8u ng=20 as=13.6p ad=13.6p ps=81.36u pd=81.36u $ ratio 4
xmc2 bias_p casc_n drain2 vss sg13_lv_nmos w=5u l=1u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* about 210 kohm; at this inversion level the rsil tc nulls the output current drift
xr degen vss vss rsil w=0.5u l=50u b=300
* the pmos mirror is long and strongly inverted, so its offset costs little current; 1u x 20u fingers
* of 40 nA are the unit of every copy below
xm3 bias_p bias_p vdd vdd sg13_lv_pmos w=5u l=20u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm4 casc_n bias_p vdd vdd sg13_lv_pmos w=5u l=20u ng=5 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* outputs
* 250 nA into the ota bias diode
xmo iota bias_p vdd vdd sg13_lv_pmos w=6.25u l=20u ng=5 as=2.13p ad=2.13p ps=13.18u pd=13.18u
* 40 nA for the dac: one pmos unit into a long, strongly inverted nmos mirror; 1.3% (one sigma)
* against 3.2% for the weak-inversion copy of the core diode that it replaced
xmp copy bias_p vdd vdd sg13_lv_pmos w=1u l=20u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn copy copy vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmd idac copy vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vcm shunt regulator
* vcm is the gate-source voltage of the sense device near its zero-tc point, so it stays flat over temperature
xmf vcm bias_p vdd vdd sg13_lv_pmos w=10u l=20u ng=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xms sense bias_p vdd vdd sg13_lv_pmos w=2.5u l=20u ng=2 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* narrow and long to sit at 0.55 V with 100 nA
xmsn sense vcm vss vss sg13_lv_nmos w=0.2u l=40u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
* own well on vcm avoids the body effect and keeps the sense device out of triode
xmsh vss sense vcm vcm sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* about 9 pF; less leaves the regulator loop underdamped near 1 MHz
xcd vcm vss cap_cmim w=80u l=80u

* start-up
* the pull-up stays weak while vcm is up, and the core mirror then holds kick low
xmsu1 pull_a enable_n vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsu2 pull_b pull_b pull_a vdd sg13_lv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsu3 kick vcm pull_b vdd sg13_lv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsd kick bias_n vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* short and narrow, because lv nmos leaks more with length: at 2u it put 3.4 nA into the pmos diode
* at the fast corner and 70 C
xmst bias_p kick vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u

* power-down
* minimum length nmos and longer pmos leak least when off
xmen1 enable_n en vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmen2 enable_n en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff1 bias_p en vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff2 casc_n enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff3 bias_n enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff4 kick enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff5 iota enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmoff6 idac en vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wiring
xcw1 bias_n vss cparasitic c=10f
xcw2 bias_p vss cparasitic c=15f
xcw3 casc_n vss cparasitic c=8f
xcw4 degen vss cparasitic c=20f
xcw5 sense vss cparasitic c=5f
xcw6 kick vss cparasitic c=3f
xcw7 iota vss cparasitic c=20f
xcw8 idac vss cparasitic c=20f
xcw9 vcm vss cparasitic c=20f
xwire_drain2 drain2 vss cparasitic c=1f
xwire_copy copy vss cparasitic c=2f
xwire_pull_a pull_a vss cparasitic c=1f
xwire_enable_n enable_n vss cparasitic c=2f
xwire_pull_b pull_b vss cparasitic c=1f

.ends
