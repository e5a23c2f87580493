* a made-up extracted cell for tests/merge.test, written here
.subckt cell a b g vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.2p ps=1.5u w=1u l=2u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.1p pd=1u as=0.3p ps=2u w=1u l=2u pre_layout=0
X2 b g vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=2u pre_layout=0
X3 a g vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=4u pre_layout=0
X4 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=1u as=1p ps=1u w=1u l=1u pre_layout=0
X5 a b vss rhigh l=30u w=0.5u
C0 a b 1.5f
.ends cell
