.subckt comparator vdd vss vout vcm clk en d dn

* matched input networks
* the latch takes its kickback from equal capacitors behind equal resistors, so it is common to both gates
* driven directly, the kickback moved vout, an ota output, by about 10 mV and vcm on its 9 pF by almost nothing
xr_a vout gate_a vss rhigh w=0.5u l=100u $ 320 kohm with 150 fF, long against a decision and short against a half cycle
xr_b vcm gate_b vss rhigh w=0.5u l=100u $ matched to xr_a
xc_a gate_a vss cap_cmim w=10u l=10u
xc_b gate_b vss cap_cmim w=10u l=10u $ matched to xc_a

* input pair and clocked tail
xm1 xa gate_a tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ large area for offset near 3 mV sigma
xm2 xb gate_b tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to xm1
xmt tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong tail for a short decision

* cross-coupled latch
xm3 outa outb xa vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, latch speed only
xm4 outb outa xb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to xm3
xm5 outa outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
xm6 outb outa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to xm5

* precharge while clk is low
xm7 outa clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ small, precharge has half a cycle
xm8 outb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm9 xa clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ clears the pair's drains, less memory
xm10 xb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* inverters keep the sr latch state off the latch nodes, to avoid hysteresis
xm11 setn outb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum load on the latch
xm12 setn outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm13 resetn outa vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xm14 resetn outa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* nor sr latch, set when outb falls (vout below vcm)
xm15 qb setn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum logic
xm16 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm17 qb setn sq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pair, twice as wide
xm18 sq q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* q is a three-input nor with enable_n, so power-down holds q low and leaves qb = not setn
* with the clock stopped low setn is low, so sleep gives qb high, d low and dn high with no stored state
* d low keeps the dac's nmos switch from in open, so a charged sensor keeps its charge, and matches the logic's reset
* a decision taken while en is still low reaches d, so the first strobe after a wake counts however late en rises
xm23 q resetn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm24 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm29 q enable_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears q in power-down
xm25 q resetn rq vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm26 rq qb rq2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm30 rq2 enable_n vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ static; wide so the stack keeps its drive, 0.2u so it leaks less in sleep

* enable inverter
xm31 enable_n en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum; a longer lv nmos leaks more, not less
xm32 enable_n en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* output drivers for the dac switches and the logic input
xm19 d qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives about 20 fF
xm20 d qb vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 0.2u leaks a fifth of 0.13u off in sleep, 1.5u keeps the drive
xm21 dn q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm22 dn q vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ matched to xm20

* estimated wire loads
xcw1 outa vss cparasitic c=2f
xcw2 outb vss cparasitic c=2f
xcw3 q vss cparasitic c=1.5f
xcw4 qb vss cparasitic c=1.5f
xcw5 d vss cparasitic c=5f
xcw6 dn vss cparasitic c=5f
xwire_xa xa vss cparasitic c=2f
xwire_tail tail vss cparasitic c=1f
xwire_xb xb vss cparasitic c=2f
xwire_setn setn vss cparasitic c=2f
xwire_resetn resetn vss cparasitic c=2f
xwire_sq sq vss cparasitic c=1f
xwire_enable_n enable_n vss cparasitic c=2f
xwire_rq rq vss cparasitic c=1f
xwire_rq2 rq2 vss cparasitic c=1f

.ends
