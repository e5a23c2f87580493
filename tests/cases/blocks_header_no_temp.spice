* slow
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.option seed=7 method=gear reltol=1e-4 abstol=1e-11
.param vdd=1.08
