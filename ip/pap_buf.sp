.subckt pap_buf DIN EN D DB VDD VSS

* NAND2 OF DIN AND EN
XNA1 NX DIN NS VSS sg13_lv_nmos w=16u l=0.13u ng=4  ; series pair, pulls NX down under the D driver and the DB load
XNA2 NS EN VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4
XPA1 NX DIN VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4 ; lifts NX and DB through the gate, so D falling is not late
XPA2 NX EN VDD VDD sg13_lv_pmos w=14u l=0.13u ng=4

* D DRIVER
XND D NX VSS VSS sg13_lv_nmos w=24u l=0.13u ng=8   ; strong fall, so D falling keeps pace with DB rising through the gate
XPD D NX VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8   ; MN1 gate and kick capacitor CB, about 120 fF

* DB THROUGH AN ALWAYS-ON TRANSMISSION GATE
* the gate stands in for the inversion that the DB path lacks
XNT DB VDD NX VSS sg13_lv_nmos w=8u l=0.13u ng=2   ; sized against the D driver into the same load
XPT DB VSS NX VDD sg13_lv_pmos w=20u l=0.13u ng=4

* D TO DB ALIGNMENT
* weak cross-coupled inverters pull the earlier edge toward the later one
XNK1 D DB VSS VSS sg13_lv_nmos w=1u l=0.13u        ; about a twentieth of the D driver, so it never holds an edge
XPK1 D DB VDD VDD sg13_lv_pmos w=2u l=0.13u
XNK2 DB D VSS VSS sg13_lv_nmos w=1u l=0.13u
XPK2 DB D VDD VDD sg13_lv_pmos w=2u l=0.13u

* ESTIMATED WIRE LOAD
CWNX NX VSS 1.5f
CWD D VSS 3f                                       ; route to the hv latch
CWDB DB VSS 3f
.ends pap_buf
