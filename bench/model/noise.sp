papshift model, pap_drv and pap_cmp input: noise at a switching point

* SUPPLIES
VDDS vdds 0 {vdd}
RVDD vdds vdd 0.5
VDDHS vddhs 0 {vddh}
RVDDH vddhs vddh 0.5

* REFERENCE AND STOPPED TEST CLOCK
VREFS vrefs 0 {vddh/16}
RREF vrefs vref 1k
VTCK tclk 0 0

* DRIVER WITH ITS LOAD
* The run adds the sources on A and B and the one that holds a stage's input.
XDRV a b 0 out vddh 0 pap_drv
CSEG out 0 150f
XDIV out sns 0 pap_div
XCMP sns vref tclk bit vdd 0 pap_cmp
