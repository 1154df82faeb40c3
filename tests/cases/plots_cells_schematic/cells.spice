* The cells of bench path
* pap_ls
.subckt pap_ls D DB EN A B X VDD VDDH VSS
.ends pap_ls
* pap_buf
.subckt pap_buf DIN EN D DB VDD VSS
.ends pap_buf
