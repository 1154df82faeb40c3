FO4 delay of one sg13_lv and one sg13_hv inverter

* LV INVERTER, kit default length
.subckt lvinv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=2u l=0.13u
.ends lvinv

* HV INVERTER, kit default lengths
.subckt hvinv A Y VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends hvinv

VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}

* LV CHAIN
VINL inl 0 pulse(0 {vdd} 100p 30p 30p 1.5n 3n)
XL1 inl l1 vdd 0 lvinv
XL2 l1 l2 vdd 0 lvinv
XL2A l1 l2a vdd 0 lvinv
XL2B l1 l2b vdd 0 lvinv
XL2C l1 l2c vdd 0 lvinv
XL3 l2 l3 vdd 0 lvinv
XL3A l2 l3a vdd 0 lvinv
XL3B l2 l3b vdd 0 lvinv
XL3C l2 l3c vdd 0 lvinv
XL4 l3 l4 vdd 0 lvinv
XL4A l3 l4a vdd 0 lvinv
XL4B l3 l4b vdd 0 lvinv
XL4C l3 l4c vdd 0 lvinv

* HV CHAIN
VINH inh 0 pulse(0 {vddh} 100p 30p 30p 1.5n 3n)
XH1 inh h1 vddh 0 hvinv
XH2 h1 h2 vddh 0 hvinv
XH2A h1 h2a vddh 0 hvinv
XH2B h1 h2b vddh 0 hvinv
XH2C h1 h2c vddh 0 hvinv
XH3 h2 h3 vddh 0 hvinv
XH3A h2 h3a vddh 0 hvinv
XH3B h2 h3b vddh 0 hvinv
XH3C h2 h3c vddh 0 hvinv
XH4 h3 h4 vddh 0 hvinv
XH4A h3 h4a vddh 0 hvinv
XH4B h3 h4b vddh 0 hvinv
XH4C h3 h4c vddh 0 hvinv

.tran 1p 3.2n

* stage l2 to l3 is the one with fanout four on both sides
.meas tran lv_r trig v(l2) val='vdd/2' fall=1 targ v(l3) val='vdd/2' rise=1
.meas tran lv_f trig v(l2) val='vdd/2' rise=1 targ v(l3) val='vdd/2' fall=1
.meas tran hv_r trig v(h2) val='vddh/2' fall=1 targ v(h3) val='vddh/2' rise=1
.meas tran hv_f trig v(h2) val='vddh/2' rise=1 targ v(h3) val='vddh/2' fall=1
.meas tran lv_fo4_ps param='(lv_r+lv_f)/2*1e12'
.meas tran hv_fo4_ps param='(hv_r+hv_f)/2*1e12'
.end
