.subckt pap_sw EN VDD VDDC VSS

* EN COMPLEMENT
XNI ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XPI ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u

* HEADER
* off while EN is low, because the routed counter alone leaks 0.9 uA at ff_hot
XSW VDDC ENB VDD VDD sg13_lv_pmos w=120u l=0.3u ng=24  ; 54 Ohm at ss_hot, about 50 nA off at ff_hot; L=0.13 leaks eight times more

* DECOUPLING
XDC VDDC VSS cap_cmim w=26u l=26u                      ; 1 pF over the counter; the header recharges it in about 54 ps, so the header still carries each clock edge's peak

* ESTIMATED WIRE LOADS
CWENB ENB VSS 2f
.ends pap_sw
