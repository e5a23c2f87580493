.subckt riclock vdd vss in vcm en clk phi win init d dn t0 t1 t2 t3 t4

xreference vdd vss en vcm iota idac reference
xintegrator vdd vss in in vcm vout phi win init en iota integrator
xcomparator vdd vss vout vcm clk d dn comparator
xdac vdd vss en d dn in vcm idac t0 t1 t2 t3 t4 dac

* estimated wire loads
xcw_in in vss cparasitic c=15f
xcw_vout vout vss cparasitic c=10f
xcw_vcm vcm vss cparasitic c=20f
xcw_iota iota vss cparasitic c=5f
xcw_idac idac vss cparasitic c=5f

.ends
