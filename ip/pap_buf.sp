.subckt pap_buf DIN EN D DB VDD VSS

* SHARED NAND2
* One NAND feeds both paths, so its delay and process skew are common to D and DB.
* EN low holds NX high, so D is low and DB high.
XNA1 NX DIN NS VSS sg13_lv_nmos w=10.75u l=0.13u   ; NX falls in about 40 ps at tt
XNA2 NS EN VSS VSS sg13_lv_nmos w=10.75u l=0.13u
XPA1 NX DIN VDD VDD sg13_lv_pmos w=10.9u l=0.13u    ; N to P ratio centres the path's DCD over the corners
XPA2 NX EN VDD VDD sg13_lv_pmos w=10.9u l=0.13u

* D PATH
* The gate passes NX's fall on its NMOS and its rise on its PMOS, so each edge of D
* crosses as many NMOS-type and PMOS-type stages as the matching edge of DB.
XTN DT VDD NX VSS sg13_lv_nmos w=2.2u l=0.13u       ; sets skew_rise
XTP DT VSS NX VDD sg13_lv_pmos w=5.2u l=0.13u       ; sets skew_fall
XND D DT VSS VSS sg13_lv_nmos w=8u l=0.13u
XPD D DT VDD VDD sg13_lv_pmos w=12u l=0.13u         ; MN1 gate and CB

* DB PATH
XI2N NY NX VSS VSS sg13_lv_nmos w=3u l=0.13u        ; matched to the gate at every corner
XI2P NY NX VDD VDD sg13_lv_pmos w=5u l=0.13u
XNDB DB NY VSS VSS sg13_lv_nmos w=8u l=0.13u
XPDB DB NY VDD VDD sg13_lv_pmos w=12u l=0.13u       ; MN2 gate and CA

* DT TO NY ALIGNMENT
* The gate leaves DT with slow tails; a weak pair lends it NY's edge so both final inverters see alike inputs.
XNKI1 DT NY VSS VSS sg13_lv_nmos w=0.5u l=0.13u     ; a fifth of the gate, shapes the tail only
XPKI1 DT NY VDD VDD sg13_lv_pmos w=1u l=0.13u
XNKI2 NY DT VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPKI2 NY DT VDD VDD sg13_lv_pmos w=1u l=0.13u

* D TO DB ALIGNMENT
XNK1 D DB VSS VSS sg13_lv_nmos w=1u l=0.13u         ; an eighth of the final inverters, never holds an edge
XPK1 D DB VDD VDD sg13_lv_pmos w=2u l=0.13u
XNK2 DB D VSS VSS sg13_lv_nmos w=1u l=0.13u
XPK2 DB D VDD VDD sg13_lv_pmos w=2u l=0.13u

* ESTIMATED WIRE LOAD
CWNX NX VSS 1f
CWDT DT VSS 1f
CWNY NY VSS 1f
CWD D VSS 3f                                        ; route to the hv latch
CWDB DB VSS 3f
.ends pap_buf
