* PAP_CMP
.subckt pap_cmp SNS VREF TCLK BIT VDD VSS

* CLOCK
XCKN CKB TCLK VSS VSS sg13_lv_nmos w=1.5u l=0.13u
XCKP CKB TCLK VDD VDD sg13_lv_pmos w=3.0u l=0.13u

* FIRST STAGE
XTAIL TAIL CKB VDD VDD sg13_lv_pmos w=5.0u l=0.13u
XINS DS SNS TAIL VDD sg13_lv_pmos w=16u l=0.4u ng=8
XINR DR VRI TAIL VDD sg13_lv_pmos w=16u l=0.4u ng=8
XRDS DS CKB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XRDR DR CKB VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* LATCH
XLT LT TCLK VSS VSS sg13_lv_nmos w=4u l=0.13u
XLNS OS OR LT VSS sg13_lv_nmos w=3.0u l=0.13u
XLNR OR OS LT VSS sg13_lv_nmos w=3.0u l=0.13u
XLPS OS OR VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XLPR OR OS VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XPS OS DS VDD VDD sg13_lv_pmos w=3.0u l=0.13u
XPR OR DR VDD VDD sg13_lv_pmos w=3.0u l=0.13u

* SET AND RESET
XIRN RST OS VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XIRP RST OS VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XISN SET OR VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XISP SET OR VDD VDD sg13_lv_pmos w=2.0u l=0.13u

* NOR SR LATCH
XS1N Q QB VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XS2N Q RST VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XS1P QI QB VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XS2P Q RST QI VDD sg13_lv_pmos w=2.0u l=0.13u
XR1N QB Q VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XR2N QB SET VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XR1P QBI Q VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XR2P QB SET QBI VDD sg13_lv_pmos w=2.0u l=0.13u

* BIT DRIVER
XBN BIT QB VSS VSS sg13_lv_nmos w=1u l=0.13u
XBP BIT QB VDD VDD sg13_lv_pmos w=2u l=0.13u

* REFERENCE NETWORK
XRREF VREF VRI VSS rppd w=0.5u l=11.5u
XCREF VRI VSS cap_cmim w=9.9u l=9.9u

* ESTIMATED WIRE LOADS
CWCKB CKB VSS 1f
CWTAIL TAIL VSS 1f
CWDS DS VSS 1f
CWDR DR VSS 1f
CWLT LT VSS 0.5f
CWOS OS VSS 1f
CWOR OR VSS 1f
CWRST RST VSS 0.5f
CWSET SET VSS 0.5f
CWQ Q VSS 0.5f
CWQB QB VSS 0.5f
CWVRI VRI VSS 2f
.ends pap_cmp
