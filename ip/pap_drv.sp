.subckt pap_drv A B X OUT VDDH VSS

* B INVERTER
* same gate area as the hold's A inputs, so A and B carry equal loads
XNB BB B VSS VSS sg13_hv_nmos w=4u l=0.45u
XPB BB B VDDH VDDH sg13_hv_pmos w=8.5u l=0.4u

* HOLD
* Y rises when A is low and B high, falls when A is high and B low, and holds while both
* latch nodes are low or both high, so OUT follows only the rising latch node.
XHP1 YP A VDDH VDDH sg13_hv_pmos w=8.5u l=0.4u       ; wide, the set stack's speed sets DCD against the reset stack
XHP2 Y BB YP VDDH sg13_hv_pmos w=13u l=0.4u
XHN1 Y A YN VSS sg13_hv_nmos w=4u l=0.45u
XHN2 YN BB VSS VSS sg13_hv_nmos w=3.4u l=0.45u       ; narrow, slows the reset by the set's extra inverter
XKP Y M VDDH VDDH sg13_hv_pmos w=0.3u l=4u           ; keeper, long so the hot contention with XHN2 stays small
XKN Y M VSS VSS sg13_hv_nmos w=0.3u l=4u
XRY Y X VSS VSS sg13_hv_nmos w=1u l=0.45u            ; reset holds OUT low from the start of a VDDH ramp

* MID STAGE
XNM M Y VSS VSS sg13_hv_nmos w=5.6u l=0.45u          ; taper of about 3.5 to the last stage; a lighter Y lets the hold take a 800 ps pulse at ss_hot
XPM M Y VDDH VDDH sg13_hv_pmos w=9.6u l=0.4u

* LAST STAGE
* sized at ss_hot for 20-80 % edges below 150 ps into 150 fF plus the sampler
XN2 OUT M VSS VSS sg13_hv_nmos w=15u l=0.45u ng=8
XP2 OUT M VDDH VDDH sg13_hv_pmos w=34u l=0.4u ng=14

.ends pap_drv
