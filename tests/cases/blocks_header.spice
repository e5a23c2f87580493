* slow
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.option seed=7 method=gear reltol=1e-4 abstol=1e-11
.temp 0
.param vdd=1.08
.param vddio=3.0
