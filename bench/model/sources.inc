* MODEL BENCH SOURCES

* D or DB from a PWL: the bench driver into an inverter of the buffer's output size
.subckt model_lv_src IN OUT VDD VSS
XDRV IN MID VDD VSS bench_drv
XN OUT MID VSS VSS sg13_lv_nmos w=12.25u l=0.13u
XP OUT MID VDD VDD sg13_lv_pmos w=14.5u l=0.13u
.ends model_lv_src

* OUT from a PWL at VDDH levels: three hv inverters, the last two of the driver's mid and last sizes
.subckt model_out_src IN OUT VDDH VSS
XN1 M1 IN VSS VSS sg13_hv_nmos w=2u l=0.45u
XP1 M1 IN VDDH VDDH sg13_hv_pmos w=4.25u l=0.4u
XN2 M2 M1 VSS VSS sg13_hv_nmos w=5.6u l=0.45u
XP2 M2 M1 VDDH VDDH sg13_hv_pmos w=9.6u l=0.4u
XN3 OUT M2 VSS VSS sg13_hv_nmos w=15u l=0.45u ng=8
XP3 OUT M2 VDDH VDDH sg13_hv_pmos w=34u l=0.4u ng=14
.ends model_out_src
