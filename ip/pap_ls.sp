.subckt pap_ls D DB EN A B X VDD VDDH VSS

* PULL-DOWNS, core-driven
XMN1 A D VSS VSS sg13_hv_nmos w=52u l=0.45u ng=26   ; wins clearly over MP1 at ss with VDDH 2.75 V, so threshold mismatch moves the flip less
XMN2 B DB VSS VSS sg13_hv_nmos w=52u l=0.45u ng=26

* CROSS-COUPLED LOADS
XMP1 A B VDDH VDDH sg13_hv_pmos w=8.1u l=0.62u ng=4  ; W/L 13 so B rises in time for a 800 ps pulse at ss_hot, as much as the 3 mW row allows; 5 um2 for matching
XMP2 B A VDDH VDDH sg13_hv_pmos w=8.1u l=0.62u ng=4

* KICK CAPACITORS
* each edge of D pushes B up and A down as MN1 starts, so the flip does not wait on contention
XCA A DB cap_cmim w=3.3u l=3.3u                     ; 16 fF; MN1's gate-drain coupling cancels most of the kick, and more only costs power
XCB B D cap_cmim w=3.3u l=3.3u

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
XMRB B X VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=3   ; A is forced high too, so MP2 is off and this only sets B
XMRA A XB VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=2    ; forces A high, so MP2 is off; nothing opposes it
XMDA A VSS VSS VSS sg13_hv_nmos w=4.5u l=0.45u ng=3   ; dummy, matches MRB on B
XMDB B VDDH VDDH VDDH sg13_hv_pmos w=3u l=0.4u ng=2   ; dummy, matches MRA on A

.ends pap_ls
