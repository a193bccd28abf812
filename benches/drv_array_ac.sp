Choir driver array transconductance at 864 MHz

* supply and 100 ohm rppd loads, each read through its own sense source
vdd vdd 0 {vdd}
vsensep vdd loadp 0
vsensen vdd loadn 0
xrp loadp rfp 0 rppd w=2e-6 l=5.9e-6 m=8 b=0
xrn loadn rfn 0 rppd w=2e-6 l=5.9e-6 m=8 b=0

* cascode gate from a diode over rppd, at the load cell's 10 uA
icas vdd vcas 10u
xmcas vcas vcas vrep 0 sg13_lv_nmos w=1.6u l=0.3u ng=1
xrrep vrep 0 0 rppd w=0.5e-6 l=64e-6 b=0

* gate bias from a replica of one unit side at 135 uA; its devices follow choir_drv_unit
irep vdd vg 135u
xmrepcas vg vcas repmid 0 sg13_lv_nmos w=12u l=0.3u ng=4
xmrepin repmid vg 0 0 sg13_lv_nmos w=6u l=0.13u ng=2

* I gates driven differentially through the coupling capacitors, Q gates held at AC ground
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
.subckt gate g drive vg
xc drive g cap_cmim w=60e-6 l=60e-6
xr vg g 0 rppd w=0.5e-6 l=96e-6 b=1
.ends
xgiap ia_p inp vg gate
xgian ia_n inn vg gate
xgibp ib_p inp vg gate
xgibn ib_n inn vg gate
xgicp ic_p inp vg gate
xgicn ic_n inn vg gate
xgqap qa_p 0 vg gate
xgqan qa_n 0 vg gate
xgqbp qb_p 0 vg gate
xgqbn qb_n 0 vg gate
xgqcp qc_p 0 vg gate
xgqcn qc_n 0 vg gate

xdut 0 vcas rfp rfn ia_p ia_n ib_p ib_n ic_p ic_n qa_p qa_n qb_p qb_n qc_p qc_n choir_drv_array

.control
* operating point: bias and the current of one unit side
op
let vg_v = v(vg)
let vcas_v = v(vcas)
let rfp_v = v(rfp)
let unit_side_ua = 1e6*(i(vsensep) + i(vsensen))/68
print vg_v vcas_v rfp_v unit_side_ua

* one channel's current into the loads over its gate voltage, groups weighted 5:7:5
ac lin 1 864e6 864e6
let vgate = (5*(v(ia_p) - v(ia_n)) + 7*(v(ib_p) - v(ib_n)) + 5*(v(ic_p) - v(ic_n)))/17
let gm_ms = 1000*mag(i(vsensep) - i(vsensen))/mag(vgate)
print gm_ms
rusage time
.endc
.end
