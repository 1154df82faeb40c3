papshift power-up with MP2's threshold moved in B's favour, 1 us ramp, core supply absent
.include ../ip/papshift.sp
.include drivers.inc

* SUPPLIES
* VDD absent, held at ground through a resistance
RVDD vdd 0 1k
VDDHS vddhs 0 pwl(0 0 10n 0 1.01u 2.75)
RVDDH vddhs vddh 0.5
VDDB vddb 0 0

* REFERENCE, ALSO ABSENT
RREF vref 0 1k

* INPUTS FROM UNPOWERED DRIVERS
VLOW lows 0 0
XDRD lows din vddb 0 bench_drv
XDRE lows en vddb 0 bench_drv
XDRT lows tclk vddb 0 bench_drv

XDUT din en tclk vref out bit vdd vddh 0 papshift
CSEG out 0 150f

* MP2 THRESHOLD SHIFTS
* 6.75 mV is three sigma of an MP2 of 4.0 um2 by the kit's mismatch model (4.5 mV um); the present
* 5.0 um2 gives 6.04 mV, so the step stays above three sigma. The wider shifts show the margin. A negative delvto strengthens the hv PMOS. Schematic only, because
* alter names the schematic's device.
.control
alter @n.xdut.xls.xmp2.nsg13_hv_pmos[delvto] = -6.75m
tran 0.6n 1.22u
meas tran out_max_3sigma_v max v(out)
alter @n.xdut.xls.xmp2.nsg13_hv_pmos[delvto] = -50m
tran 0.6n 1.22u
meas tran out_max_50mv_v max v(out)
alter @n.xdut.xls.xmp2.nsg13_hv_pmos[delvto] = -150m
tran 0.6n 1.22u
meas tran out_max_150mv_v max v(out)
quit
.endc
.end
