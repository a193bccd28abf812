* Two-unit array as Magic extracts it, one transistor a finger
.subckt pair vss rfp inp vcas
X0 mid inp vss vss sg13_lv_nmos w=4u l=0.13u ad=1p as=2p pd=5u ps=6u
X1 vss inp mid vss sg13_lv_nmos w=4u l=0.13u ad=3p as=4p pd=7u ps=8u
X2 rfp vcas mid vss sg13_lv_nmos w=4u l=0.3u ad=1p as=1p pd=5u ps=5u
X3 mid2 inp vss vss sg13_lv_nmos w=4u l=0.13u ad=1p as=1p pd=5u ps=5u
X4 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ad=1p as=1p pd=5u ps=5u
C0 rfp vss 1f
.ends
