.subckt pap_cmp SNS VREF TCLK BIT VDD VSS

* CLOCK
XCKN CKB TCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; drives only the two drain resets
XCKP CKB TCLK VDD VDD sg13_lv_pmos w=1u l=0.13u

* TAIL GATE
* The first stage is switched off as soon as either latch output falls. The input pair then stops
* short of full inversion, which keeps its channel charge swing and the kickback small.
XTGN1 TG TCLK TG1 VSS sg13_lv_nmos w=1.5u l=0.13u        ; three in series, sized for the tail turn-on edge
XTGN2 TG1 OS TG2 VSS sg13_lv_nmos w=1.5u l=0.13u
XTGN3 TG2 OR VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XTGP1 TG TCLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u        ; small, light load on OS and OR
XTGP2 TG OS VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XTGP3 TG OR VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* FIRST STAGE
XTAIL TAIL TG VDD VDD sg13_lv_pmos w=3u l=0.13u          ; wider saturates DS and DR before the latch decides
XINS DS SNS TAIL VDD sg13_lv_pmos w=16u l=0.4u ng=8      ; area for 6 mV three-sigma offset on both edges
XINR DR VRI TAIL VDD sg13_lv_pmos w=16u l=0.4u ng=8      ; matched to XINS
XRDS DS CKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u          ; clears DS and TAIL early in the reset phase at ss_hot
XRDR DR CKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u

* LATCH
* DS and DR feed the latch through XNS and XNR in series with its NMOS pair, so the latch
* carries no current until the first stage has built up gain. Its own mismatch is divided by that gain.
XNS YS DS VSS VSS sg13_lv_nmos w=8u l=0.15u              ; wide, enters triode early for regeneration
XNR YR DR VSS VSS sg13_lv_nmos w=8u l=0.15u
XLNS OS OR YS VSS sg13_lv_nmos w=4u l=0.13u              ; cross-coupled, sets the regeneration time
XLNR OR OS YR VSS sg13_lv_nmos w=4u l=0.13u
XLPS OS OR VDD VDD sg13_lv_pmos w=2u l=0.13u             ; cross-coupled, restores the losing side
XLPR OR OS VDD VDD sg13_lv_pmos w=2u l=0.13u
XPCS OS TCLK VDD VDD sg13_lv_pmos w=1u l=0.13u           ; precharge within the reset phase at ss_hot
XPCR OR TCLK VDD VDD sg13_lv_pmos w=1u l=0.13u

* SET AND RESET
XIRN RST OS VSS VSS sg13_lv_nmos w=0.7u l=0.13u          ; fanout of about three into the NOR gates
XIRP RST OS VDD VDD sg13_lv_pmos w=1.4u l=0.13u
XISN SET OR VSS VSS sg13_lv_nmos w=0.7u l=0.13u
XISP SET OR VDD VDD sg13_lv_pmos w=1.4u l=0.13u

* NOR SR LATCH
XS1N Q QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XS2N Q RST VSS VSS sg13_lv_nmos w=1u l=0.13u
XS1P QI QB VDD VDD sg13_lv_pmos w=4u l=0.13u             ; wide, two in series on the slow BIT edge
XS2P Q RST QI VDD sg13_lv_pmos w=4u l=0.13u
XR1N QB Q VSS VSS sg13_lv_nmos w=1u l=0.13u
XR2N QB SET VSS VSS sg13_lv_nmos w=1u l=0.13u
XR1P QBI Q VDD VDD sg13_lv_pmos w=4u l=0.13u
XR2P QB SET QBI VDD sg13_lv_pmos w=4u l=0.13u

* BIT DRIVER
XBN BIT QB VSS VSS sg13_lv_nmos w=1u l=0.13u             ; isolates the latch from the counter input
XBP BIT QB VDD VDD sg13_lv_pmos w=2u l=0.13u

* REFERENCE NETWORK
* VRI copies the divider source seen from SNS (7 kOhm with the 1 kOhm outside, and C1 + C2),
* so the kickback settles alike on both inputs and stays common mode.
XRREF VREF VRI VSS rppd w=0.5u l=11.5u                    ; 6 kOhm
XCREF VRI VSS cap_cmim w=9.72u l=9.72u                    ; C1 + C2 less the wire load, equal to the SNS side within a few fF

* ESTIMATED WIRE LOADS
CWCKB CKB VSS 1f
CWTG TG VSS 1f
CWTAIL TAIL VSS 1f
CWDS DS VSS 1f
CWDR DR VSS 1f
CWYS YS VSS 0.5f
CWYR YR VSS 0.5f
CWOS OS VSS 1f
CWOR OR VSS 1f
CWRST RST VSS 0.5f
CWSET SET VSS 0.5f
CWQ Q VSS 0.5f
CWQB QB VSS 0.5f
CWVRI VRI VSS 2f
.ends pap_cmp
