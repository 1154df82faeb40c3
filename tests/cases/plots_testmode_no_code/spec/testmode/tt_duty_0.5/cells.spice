* The cells of bench testmode
* pap_ls, extracted by Magic
.subckt pap_ls D DB EN A B X VDD VDDH VSS
.ends pap_ls
* pap_drv, extracted by Magic
.subckt pap_drv A B X OUT VDDH VSS
.ends pap_drv
* pap_buf
.subckt pap_buf DIN EN D DB VDD VSS
.ends pap_buf
