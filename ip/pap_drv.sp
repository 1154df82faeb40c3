.subckt pap_drv A B OUT VDDH VSS

* FIRST STAGE
XN1 N1 B VSS VSS sg13_hv_nmos w=7u l=0.45u ng=2     ; strong, so a rising B is seen early
XP1 N1 B VDDH VDDH sg13_hv_pmos w=7u l=0.4u ng=4    ; switching point below VDDH/2 balances the slow latch rise

* DUMMY FIRST STAGE ON A
XN1D N1D A VSS VSS sg13_hv_nmos w=7u l=0.45u ng=2
XP1D N1D A VDDH VDDH sg13_hv_pmos w=7u l=0.4u ng=4

* LAST STAGE
* sized at ss_hot for 20-80 % edges near 130 ps into 150 fF plus the sampler
XN2 OUT N1 VSS VSS sg13_hv_nmos w=20u l=0.45u ng=10
XP2 OUT N1 VDDH VDDH sg13_hv_pmos w=40u l=0.4u ng=16

* ESTIMATED WIRE LOAD
CWN1 N1 VSS 3f
CWN1D N1D VSS 3f
CWOUT OUT VSS 5f                                   ; route to the segment pad
.ends pap_drv
