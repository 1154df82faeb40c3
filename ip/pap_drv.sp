.subckt pap_drv A B OUT VDDH VSS

* FIRST STAGE
* switching point set well below VDDH/2, because B rises on MP2 alone and falls fast on MN2
XN1 N1 B VSS VSS sg13_hv_nmos w=7.5u l=0.45u ng=2   ; strong, so a slow rising B is seen early
XP1 N1 B VDDH VDDH sg13_hv_pmos w=6.5u l=0.4u ng=4  ; sized with XN2 against the DCD spread between sf_cold and fs_hot

* DUMMY FIRST STAGE ON A
XN1D N1D A VSS VSS sg13_hv_nmos w=7.5u l=0.45u ng=2
XP1D N1D A VDDH VDDH sg13_hv_pmos w=6.5u l=0.4u ng=4

* LAST STAGE
* sized at ss_hot for 20-80 % edges below 150 ps into 150 fF plus the sampler
XN2 OUT N1 VSS VSS sg13_hv_nmos w=17u l=0.45u ng=8
XP2 OUT N1 VDDH VDDH sg13_hv_pmos w=36u l=0.4u ng=14

* ESTIMATED WIRE LOAD
CWN1 N1 VSS 3f
CWN1D N1D VSS 3f
CWOUT OUT VSS 5f                                   ; route to the segment pad
.ends pap_drv
