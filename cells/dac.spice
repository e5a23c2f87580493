.subckt dac vdd vss en init d dn out vcm idac t0 t1 t2 t3 t4

* enable
xenable_np enable_n en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long pmos leaks less
xenable_nn enable_n en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* local copy of en for the start-up circuits
xenable_bp en_local enable_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xenable_bn en_local enable_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ small gate, it is on while asleep

* power-down pulls
xoff_idac idac en vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ long, its leak into idac scales every current
xoff_ngate ngate enable_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ short, at 1u long it leaked 2.8 nA of the sink diode current at 70 C
xoff_pgate pgate en vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* start-up boost
* boost = en and init and not timer; it rises with the wake edge and ends about 12 us after the last
* cascode kick, some 15 to 25 us before init falls; the plain diode then takes up the gate leakage of
* the master devices and pass switches, which the follower carries during boost and the diode carries
* after, so nothing moves when init falls
* lv nmos off current rises with length at 1.32 V and 70 C (0.19 nA at 0.15u/0.13u, 2.6 nA at 0.15u/0.5u),
* so the nmos devices that are off while the dac sleeps are 0.15u/0.13u
* arm_n = not (en and init)
xarm_p1 arm_n en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xarm_p2 arm_n init vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xarm_n1 arm_n init arm_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xarm_n2 arm_stack en_local vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* boost_raw = not (arm_n or timer), then two inverters for sharp edges
xboost_p1 boost_stack arm_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xboost_p2 boost_raw timer boost_stack vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xboost_n1 boost_raw arm_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xboost_n2 boost_raw timer vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* with only its wire on boost_raw the nor switched inside one time step when the timer restarted,
* and the simulator's newton steps diverged; the capacitor keeps that edge some 10 ns long
xboost_cap boost_raw vss cap_cmim w=3.5u l=3.5u
xboost_np boost_n boost_raw vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xboost_nn boost_n boost_raw vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xboost_p boost boost_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xboost_n boost boost_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* boost timer: held at vss while en is low or a cascode kick runs, run up by a copy of the master gate,
* about 5 nA, into its capacitor and wiring; once boost falls the latch pulls it to vdd
* the copy conducts while the dac is on, into the timer during boost and into vss after, and init falling
* moves none of it
* drawn, the timer node carries some 100 fF of wiring besides its 24 fF capacitor, so the copy is about
* eight master units, which ends the boost some 15 us after the wake at the slow corner
xtimer_unit timer_drain mgate vdd vdd sg13_lv_pmos w=2u l=6.25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtimer_run timer boost_n timer_drain vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xtimer_idle vss boost timer_drain vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ pmos, so it stays off while boost is anywhere near high
xtimer_reset timer enable_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xtimer_restart timer kicking vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xtimer_latch_en timer_latch enable_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* the latch is long and weak, some 80 nA at the slow corner: at 0.3u/0.5u it lifted the timer to vdd in
* the nanoseconds before boost rose at wake (extracted dac, slow corner), and boost never ran
xtimer_latch timer boost timer_latch vdd sg13_lv_pmos w=0.15u l=20u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xtimer_cap timer vss cap_cmim w=4u l=4u
* kicking = kick_p or not kick_n, through gates so the timer does not couple into the kick nodes
xkicking_ip kick_p_n kick_p vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xkicking_in kick_p_n kick_p vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkicking_p1 kicking kick_p_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xkicking_p2 kicking kick_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xkicking_n1 kicking kick_p_n kicking_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkicking_n2 kicking_stack kick_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* active diode: during boost the master gates leave idac and a follower of idac drives them
* the follower settles mgate where the master current equals the reference current, with idac at mgate,
* so the plain diode takes over near the same point when the tie closes
xtie mgate boost idac vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* idac alone integrates the current error on little capacitance, so without damping the follower and idac
* ring into a limit cycle; 2 Mohm in series with 0.5 pF across the open tie damps them and carries no dc current,
* so an offset of the follower does not move the master current
xtie_damp idac tie_rc vss rhigh w=0.5u l=735u b=0
xtie_cap tie_rc mgate cap_cmim w=19u l=19u
* five-transistor follower, about 1.4 uA while boosting; its loads work in weak inversion, saturated with mgate 0.2 V below vdd
xfollow_head follow_vdd boost_n vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cuts the wide loads' leakage when off
xfollow_top follow_tail boost follow_source vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ little channel charge to throw at the pair
xfollow_source follow_source boost follow_bottom vss sg13_lv_nmos w=0.15u l=15u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xfollow_switch follow_bottom boost vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xfollow_in follow_m idac follow_tail vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfollow_fb follow_o follow_o follow_tail vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xfollow_load follow_m follow_m follow_vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfollow_out follow_o follow_m follow_vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xfollow_off follow_m boost follow_vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
* the output switch opens with the tie closing; while off, the follower floats up on the gate leakage
* of its input device, which has no path to vss then
xfollow_sw mgate boost_n follow_o vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* start-up kicks for the two self-biased cascode loops, which also hold a state without current
* the detectors run whenever the dac is enabled, a few nA, so nothing they touch moves when init falls;
* each kick is off with its gate within some 10 mV of its source while its loop carries current
* pcasc kick: kick_p rises when the master conducts but ngate is dead, and pulls pcasc down
xkick_p_up kick_p mgate vdd vdd sg13_lv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 2.5 master units
xkick_p_off kick_p enable_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ defined low while powered down
xkick_p_dn kick_p ngate vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 3 nA
xkick_p pcasc kick_p kick_p_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkick_p_en kick_p_stack en_local vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ stacked off while powered down
* ncasc kick: kick_n falls when ngate conducts but pgate is dead, and pulls ncasc up
xkick_n_en kick_n en_local kick_n_src vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ stacked off while powered down
xkick_n_dn kick_n_src ngate vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ about 3 nA
xkick_n_up kick_n pgate vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one finger of xsource_diode
xkick_n_off kick_n en vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xkick_n ncasc kick_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* trim decode
* the two top bits drive three equal segments, so every carry is one segment against at most seven units
xbit0_np bit0_n t0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbit0_nn bit0_n t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xbit1_np bit1_n t1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbit1_nn bit1_n t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xbit2_np bit2_n t2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbit2_nn bit2_n t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xmiddle_np middle_n t4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmiddle_nn middle_n t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* low segment on t3 or t4
xlow_nor_p1 low_stack t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlow_nor_p2 low_n t4 low_stack vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlow_nor_n1 low_n t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xlow_nor_n2 low_n t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xlow_p low low_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlow_n low low_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* high segment on t3 and t4
xhigh_nand_p1 high_n t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhigh_nand_p2 high_n t4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhigh_nand_n1 high_n t3 high_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xhigh_nand_n2 high_stack t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xhigh_p high high_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhigh_n high high_n vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* gate switches, on ties the element to mgate, off to vdd
* the pass devices are long because an off one leaks into mgate
xpass_bit0 gate_bit0 bit0_n mgate vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_bit0 gate_bit0 t0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_bit1 gate_bit1 bit1_n mgate vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_bit1 gate_bit1 t1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_bit2 gate_bit2 bit2_n mgate vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_bit2 gate_bit2 t2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_low gate_low low_n mgate vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_low gate_low low vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_middle gate_middle middle_n mgate vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_middle gate_middle t4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_high gate_high high_n mgate vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_high gate_high high vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* trimmed master mirror
* every element is made of 1u x 25u fingers, 0.69 nA each in weak inversion
* 25 um2 a finger holds the worst carry (one segment against seven units) inside 2% at 3 sigma
xmaster_diode idac mgate vdd vdd sg13_lv_pmos w=58u l=25u ng=58 as=19.72p ad=19.72p ps=116.68u pd=116.68u $ 58 units, 40 nA from the reference
xmaster_base master_sum mgate vdd vdd sg13_lv_pmos w=42u l=25u ng=42 as=14.28p ad=14.28p ps=84.68u pd=84.68u $ 42 units always on
xmaster_bit0 master_sum gate_bit0 vdd vdd sg13_lv_pmos w=1u l=25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmaster_bit1 master_sum gate_bit1 vdd vdd sg13_lv_pmos w=2u l=25u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmaster_bit2 master_sum gate_bit2 vdd vdd sg13_lv_pmos w=4u l=25u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmaster_low master_sum gate_low vdd vdd sg13_lv_pmos w=8u l=25u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmaster_middle master_sum gate_middle vdd vdd sg13_lv_pmos w=8u l=25u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmaster_high master_sum gate_high vdd vdd sg13_lv_pmos w=8u l=25u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmaster_cascode ngate pcasc master_sum vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos mirror and the dac pair, drawn common-centroid with the diode
xsink_diode ngate ngate vss vss sg13_lv_nmos w=2u l=40u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ moderate inversion, 80 um2 for pair matching
xsink_mirror sink_tail ngate vss vss sg13_lv_nmos w=2u l=40u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pair with xfeed_mirror
xfeed_mirror feed_tail ngate vss vss sg13_lv_nmos w=2u l=40u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pair with xsink_mirror
xsink_cascode sink ncasc sink_tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ deep weak inversion, low vgs
xfeed_cascode pgate ncasc feed_tail vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pmos source
xsource_diode pgate pgate vdd vdd sg13_lv_pmos w=2u l=20u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsource_mirror source_tail pgate vdd vdd sg13_lv_pmos w=2u l=20u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xsource_cascode source pcasc source_tail vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascode bias, 10 nA each
* a narrow long diode against a wide cascode leaves a few thermal voltages on the mirror, which tracks process
xncasc_source ncasc pgate vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one finger of xsource_diode
xncasc_diode ncasc ncasc vss vss sg13_lv_nmos w=0.15u l=40u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpcasc_sink pcasc ngate vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one finger of xsink_diode
xpcasc_diode pcasc pcasc vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* nrz steering, d high sinks from out
xsource_out out d source vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum, little charge into out
xsource_dump dump dn source vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsink_out out d sink vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xsink_dump dump dn sink vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* dump holder, class ab follower of vcm
* the replica's two 10 nA legs meet at vcm, so vcm carries only their mismatch
xhold_source hold_n pgate vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_nreplica hold_n hold_n vcm vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_preplica hold_p hold_p vcm vcm sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ own well, low vsg keeps the sink saturated
xhold_sink hold_p ngate vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_up vdd hold_n dump vss sg13_lv_nmos w=4u l=2u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four replicas, 40 nA quiescent
xhold_down vss hold_p dump dump sg13_lv_pmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ own well

.ends
