* BENCH INPUT DRIVER
* sg13_lv inverter pair that gives a PWL source a real edge and impedance
.subckt bench_drv IN OUT VDD VSS
XN1 MID IN VSS VSS sg13_lv_nmos w=1u l=0.13u
XP1 MID IN VDD VDD sg13_lv_pmos w=2u l=0.13u
XN2 OUT MID VSS VSS sg13_lv_nmos w=2u l=0.13u
XP2 OUT MID VDD VDD sg13_lv_pmos w=4u l=0.13u
.ends bench_drv
