.subckt pap_buf DIN EN D DB VDD VSS

* EN COMPLEMENT
XENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u

* D PATH
* gate, NAND2, gate, inverter: two NMOS-type and two PMOS-type edges each way, as in the DB path
XTN1 DI1 VDD DIN VSS sg13_lv_nmos w=3u l=0.13u     ; stands in for the DB path's first inverter
XTP1 DI1 VSS DIN VDD sg13_lv_pmos w=6u l=0.13u
XNA1 NX DI1 NS VSS sg13_lv_nmos w=8u l=0.13u       ; stack twice the NOR's NMOS, so NX falls like NY
XNA2 NS EN VSS VSS sg13_lv_nmos w=8u l=0.13u
XPA1 NX DI1 VDD VDD sg13_lv_pmos w=8u l=0.13u      ; half the NOR's stacked PMOS, so both gates load DIN alike
XPA2 NX EN VDD VDD sg13_lv_pmos w=8u l=0.13u
XTN DT VDD NX VSS sg13_lv_nmos w=8u l=0.13u        ; same as the DB path's gate, so both final inverters see one source
XTP DT VSS NX VDD sg13_lv_pmos w=16u l=0.13u
XND D DT VSS VSS sg13_lv_nmos w=12.25u l=0.13u     ; N to P ratio sets the turn-on against the turn-off edge
XPD D DT VDD VDD sg13_lv_pmos w=14.5u l=0.13u      ; MN1 gate and kick capacitor CB

* DB PATH
XI1N DI DIN VSS VSS sg13_lv_nmos w=4u l=0.13u
XI1P DI DIN VDD VDD sg13_lv_pmos w=8u l=0.13u
XNO1 NY DI VSS VSS sg13_lv_nmos w=4u l=0.13u
XNO2 NY ENB VSS VSS sg13_lv_nmos w=4u l=0.13u
XPO1 NY DI PS VDD sg13_lv_pmos w=16u l=0.13u
XPO2 PS ENB VDD VDD sg13_lv_pmos w=16u l=0.13u
XTNB NYT VDD NY VSS sg13_lv_nmos w=8u l=0.13u
XTPB NYT VSS NY VDD sg13_lv_pmos w=16u l=0.13u
XNDB DB NYT VSS VSS sg13_lv_nmos w=12.25u l=0.13u
XPDB DB NYT VDD VDD sg13_lv_pmos w=14.5u l=0.13u   ; MN2 gate and kick capacitor CA

* D TO DB ALIGNMENT
* weak cross-coupled inverters pull the earlier edge toward the later one
XNK1 D DB VSS VSS sg13_lv_nmos w=2u l=0.13u        ; a sixth of the final inverters, so it never holds an edge
XPK1 D DB VDD VDD sg13_lv_pmos w=4u l=0.13u
XNK2 DB D VSS VSS sg13_lv_nmos w=2u l=0.13u
XPK2 DB D VDD VDD sg13_lv_pmos w=4u l=0.13u

* ESTIMATED WIRE LOAD
CWDI1 DI1 VSS 1f
CWDI DI VSS 1f
CWNX NX VSS 1f
CWDT DT VSS 1f
CWNY NY VSS 1f
CWNYT NYT VSS 1f
CWD D VSS 3f                                       ; route to the hv latch
CWDB DB VSS 3f
.ends pap_buf
