* run at ss, 1.08 V, 125 C, res wcs, cap wcs, hbt wcs
* Header of a signoff run deck, typed in from a slow-corner run of sp_high.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs
.option seed=1 method=gear reltol=1e-4
.temp 125
.param vdd=1.08
.include cells.spice
