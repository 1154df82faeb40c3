.subckt pap_buf DIN EN D DB VDD VSS

* NAND2 OF DIN AND EN
XNA1 NX DIN NS VSS sg13_lv_nmos w=8u l=0.13u ng=2  ; series pair, drives the D inverter and DB through the gate
XNA2 NS EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2
XPA1 NX DIN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 ; one pull-up active at a time
XPA2 NX EN VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2

* D DRIVER
XND D NX VSS VSS sg13_lv_nmos w=9u l=0.13u ng=3    ; MN1 gate plus kick capacitor CB, about 60 fF
XPD D NX VDD VDD sg13_lv_pmos w=18u l=0.13u ng=6

* DB THROUGH AN ALWAYS-ON TRANSMISSION GATE
* the gate stands in for the inversion that the DB path lacks
XNT DB VDD NX VSS sg13_lv_nmos w=6u l=0.13u ng=2   ; sized like the D driver's delay into the same load
XPT DB VSS NX VDD sg13_lv_pmos w=12u l=0.13u ng=2

* D TO DB ALIGNMENT
* weak cross-coupled inverters pull the earlier edge toward the later one
XNK1 D DB VSS VSS sg13_lv_nmos w=0.5u l=0.13u      ; a twentieth of the D driver, so it never holds an edge
XPK1 D DB VDD VDD sg13_lv_pmos w=1u l=0.13u
XNK2 DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPK2 DB D VDD VDD sg13_lv_pmos w=1u l=0.13u

* ESTIMATED WIRE LOAD
CWNX NX VSS 1.5f
CWD D VSS 3f                                       ; route to the hv latch
CWDB DB VSS 3f
.ends pap_buf
