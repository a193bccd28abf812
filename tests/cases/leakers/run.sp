Leakers test: a CMOS stage with a resistor to vdd, at 85 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.temp 85
.include cells.spice
vdd vdd 0 1.32
vin in 0 0.9
xdut vdd 0 in out stage
xoff vdd 0 0 off stage
.control
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
op
let supply_ua = -i(vdd)*1e6
print supply_ua
set altshow
show n : ids ide ige ise ibe vds vgs v r_dc
.endc
.end
