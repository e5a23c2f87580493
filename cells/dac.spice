.subckt dac vdd vss en d dn out vcm idac t0 t1 t2 t3 t4

* enable
xenable_np enable_n en vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long, static logic leaks less
xenable_nn enable_n en vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* power-down pulls
xoff_idac idac en vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ long, its leak into idac scales every current
xoff_ngate ngate enable_n vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xoff_pgate pgate en vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* trim decode
* the two top bits drive three equal segments, so every carry is one segment against at most seven units
xbit0_np bit0_n t0 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbit0_nn bit0_n t0 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbit1_np bit1_n t1 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbit1_nn bit1_n t1 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbit2_np bit2_n t2 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xbit2_nn bit2_n t2 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmiddle_np middle_n t4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xmiddle_nn middle_n t4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* low segment on t3 or t4
xlow_nor_p1 low_stack t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlow_nor_p2 low_n t4 low_stack vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlow_nor_n1 low_n t3 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlow_nor_n2 low_n t4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlow_p low low_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xlow_n low low_n vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* high segment on t3 and t4
xhigh_nand_p1 high_n t3 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhigh_nand_p2 high_n t4 vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhigh_nand_n1 high_n t3 high_stack vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhigh_nand_n2 high_stack t4 vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhigh_p high high_n vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xhigh_n high high_n vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* gate switches, on ties the element to idac, off to vdd
* the pass devices are long because an off one leaks into idac
xpass_bit0 gate_bit0 bit0_n idac vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_bit0 gate_bit0 t0 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_bit1 gate_bit1 bit1_n idac vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_bit1 gate_bit1 t1 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_bit2 gate_bit2 bit2_n idac vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_bit2 gate_bit2 t2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_low gate_low low_n idac vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_low gate_low low vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_middle gate_middle middle_n idac vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_middle gate_middle t4 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpass_high gate_high high_n idac vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u
xpull_high gate_high high vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u

* trimmed master mirror
* every element is made of 1u x 25u fingers, 0.69 nA each in weak inversion
* 25 um2 a finger holds the worst carry (one segment against seven units) inside 2% at 3 sigma
xmaster_diode idac idac vdd vdd sg13_lv_pmos w=58u l=25u ng=58 as=19.72p ad=19.72p ps=116.68u pd=116.68u $ 58 units, 40 nA from the reference
xmaster_base master_sum idac vdd vdd sg13_lv_pmos w=42u l=25u ng=42 as=14.28p ad=14.28p ps=84.68u pd=84.68u $ 42 units always on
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

* estimated wire loads
xwire_idac idac vss cparasitic c=20f
xwire_master master_sum vss cparasitic c=10f
xwire_ngate ngate vss cparasitic c=5f
xwire_pgate pgate vss cparasitic c=5f
xwire_ncasc ncasc vss cparasitic c=3f
xwire_pcasc pcasc vss cparasitic c=3f
xwire_source source vss cparasitic c=2f
xwire_sink sink vss cparasitic c=2f
xwire_dump dump vss cparasitic c=3f
xwire_out out vss cparasitic c=5f
xwire_hold_n hold_n vss cparasitic c=2f
xwire_hold_p hold_p vss cparasitic c=2f

.ends
