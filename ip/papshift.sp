.include pap_buf.sp
.include pap_ls.sp
.include pap_drv.sp
.include pap_div.sp
.include pap_cmp.sp

.subckt papshift DIN EN TCLK VREF OUT BIT VDD VDDH VSS
XBUF DIN EN D DB VDD VSS pap_buf
XLS D DB EN A B X VDD VDDH VSS pap_ls
XDRV A B X OUT VDDH VSS pap_drv
XDIV OUT SNS VSS pap_div
XCMP SNS VREF TCLK BIT VDD VSS pap_cmp
.ends papshift
