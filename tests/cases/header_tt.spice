* tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vref=1.0
.param vcm_in=0.6
