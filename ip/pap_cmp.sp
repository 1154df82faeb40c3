* PAP_CMP
.subckt pap_cmp SNS VREF TCLK BIT VDD VSS

* CLOCK INVERTER
XCKN CKB TCLK VSS VSS sg13_lv_nmos w=1u l=0.13u         ; drives the tail and four reset gates
XCKP CKB TCLK VDD VDD sg13_lv_pmos w=2u l=0.13u         ; balanced edges into the tail

* TAIL AND INPUT PAIR
XTAIL TAIL CKB VDD VDD sg13_lv_pmos w=8u l=0.13u        ; sets the integration current and decision time
XINS XS SNS TAIL VDD sg13_lv_pmos w=8u l=0.6u ng=4      ; area for 6 mV three-sigma offset, long enough to hide dl mismatch
XINR XR VRI TAIL VDD sg13_lv_pmos w=8u l=0.6u ng=4      ; matched to XINS

* REGENERATION
XLPS ON OP XS VDD sg13_lv_pmos w=3u l=0.13u             ; cross-coupled, sized for decision time
XLPR OP ON XR VDD sg13_lv_pmos w=3u l=0.13u
XLNS ON OP VSS VSS sg13_lv_nmos w=2u l=0.13u            ; cross-coupled, sets most of the regeneration gain
XLNR OP ON VSS VSS sg13_lv_nmos w=2u l=0.13u

* RESET LOW WHILE TCLK IS LOW
XRXS XS CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; small, all four see equal load
XRXR XR CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRON ON CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XROP OP CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT BUFFERS
* ON and OP drive only these inverters, because the NOR gates load them by their held state
* and that difference alone sets several mV of offset toward the last decision.
XBSN ONI ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u         ; minimum, small load on the latch nodes
XBSP ONI ON VDD VDD sg13_lv_pmos w=1u l=0.13u
XBRN OPI OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XBRP OPI OP VDD VDD sg13_lv_pmos w=1u l=0.13u
XDSN RST ONI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDSP RST ONI VDD VDD sg13_lv_pmos w=1u l=0.13u
XDRN SET OPI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XDRP SET OPI VDD VDD sg13_lv_pmos w=1u l=0.13u

* NOR SR LATCH
XS1N Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS2N Q RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XS1P QI QB VDD VDD sg13_lv_pmos w=1u l=0.13u
XS2P Q RST QI VDD sg13_lv_pmos w=1u l=0.13u
XR1N QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR2N QB SET VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XR1P QBI Q VDD VDD sg13_lv_pmos w=1u l=0.13u
XR2P QB SET QBI VDD sg13_lv_pmos w=1u l=0.13u

* BIT DRIVER
XBN BIT QB VSS VSS sg13_lv_nmos w=1u l=0.13u            ; isolates the latch from the counter input
XBP BIT QB VDD VDD sg13_lv_pmos w=2u l=0.13u

* REFERENCE NETWORK
* VRI copies the divider source seen from SNS (7 kOhm with the 1 kOhm outside, and C1 + C2),
* so the kickback settles alike on both inputs and stays common mode.
XRREF VREF VRI VSS rppd w=0.5u l=11.5u                  ; 6 kOhm
XCREF VRI VSS cap_cmim w=9.9u l=9.9u                    ; C1 + C2 less the wire load

* ESTIMATED WIRE LOADS
CWCKB CKB VSS 2f                                        ; estimated wire load
CWTAIL TAIL VSS 1f                                      ; estimated wire load
CWXS XS VSS 0.5f                                        ; estimated wire load
CWXR XR VSS 0.5f                                        ; estimated wire load
CWON ON VSS 1f                                          ; estimated wire load
CWOP OP VSS 1f                                          ; estimated wire load
CWONI ONI VSS 0.5f                                       ; estimated wire load
CWOPI OPI VSS 0.5f                                       ; estimated wire load
CWRST RST VSS 0.5f                                       ; estimated wire load
CWSET SET VSS 0.5f                                       ; estimated wire load
CWQ Q VSS 0.5f                                          ; estimated wire load
CWQB QB VSS 0.5f                                        ; estimated wire load
CWVRI VRI VSS 2f                                        ; estimated wire load
.ends pap_cmp
