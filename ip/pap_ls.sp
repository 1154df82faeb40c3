.subckt pap_ls D DB EN A B VDD VDDH VSS

* PULL-DOWNS, core-driven
XMN1 A D VSS VSS sg13_hv_nmos w=48u l=0.45u ng=24   ; 1.5 times MP1 at mid-rail, sf_cold; narrow fingers for the least drain area
XMN2 B DB VSS VSS sg13_hv_nmos w=48u l=0.45u ng=24

* CROSS-COUPLED LOADS
XMP1 A B VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=2     ; sets the latch rise, the largest that MN1 still beats at sf_cold
XMP2 B A VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=2

* KICK CAPACITORS
* each edge of D pushes B up and A down as MN1 starts, so the flip does not wait on contention
XCA A DB cap_cmim w=4u l=4u                         ; 24 fF, a kick ratio near 0.15 on the loaded node
XCB B D cap_cmim w=4u l=4u

* RESET DETECTOR
* X is high whenever EN is low or VDD is absent
XMRP X VSS VDDH VDDH sg13_hv_pmos w=0.5u l=8u       ; weak, long channel, loses to the EN stack
XMRE X EN XS VSS sg13_hv_nmos w=3u l=0.45u          ; X falls 3.4 ns and XB rises 5.2 ns after EN at ss_hot
XMRV XS VDD VSS VSS sg13_hv_nmos w=3u l=0.45u
XCX VDDH X cap_cmim w=6.3u l=6.3u                   ; 60 fF, X follows a VDDH ramp before the weak pull-up conducts
XMIN XB X VSS VSS sg13_hv_nmos w=1u l=0.45u         ; complement of X for the A-side reset
XMIP XB X VDDH VDDH sg13_hv_pmos w=1u l=0.4u
XCXB XB VSS cap_cmim w=3.6u l=3.6u                  ; 20 fF, holds XB low so MRA acts from the start of a ramp

* RESET DEVICES AND THEIR MIRRORS
* both nodes carry one reset NMOS and one reset PMOS, so their loads match
XMRB B X VSS VSS sg13_hv_nmos w=9u l=0.45u ng=3     ; three times MP2 at full VDDH, sf_cold
XMRA A XB VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=2    ; forces A high, so MP2 is off; nothing opposes it
XMDA A VSS VSS VSS sg13_hv_nmos w=9u l=0.45u ng=3     ; dummy, matches MRB on B
XMDB B VDDH VDDH VDDH sg13_hv_pmos w=6u l=0.4u ng=2   ; dummy, matches MRA on A

* ESTIMATED WIRE LOAD
CWA A VSS 3f
CWB B VSS 3f
CWX X VSS 1f
CWXB XB VSS 1f
.ends pap_ls
