* Leakers test cell
.subckt stage vdd vss in out
XP1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XN1 out in mid vss sg13_lv_nmos w=1u l=1u ng=1 m=1
XN2 mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XR1 vdd out vss rppd w=1e-6 l=20e-6 m=1 b=0
.ends stage
