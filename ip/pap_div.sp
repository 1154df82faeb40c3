.subckt pap_div OUT SNS VSS

* R1 AS SEVEN SEGMENTS OF R2
XR1A OUT N1 VSS rppd w=0.5u l=15.5u                     ; seven equal segments, so heads and bends track XR2
XR1B N1 N2 VSS rppd w=0.5u l=15.5u
XR1C N2 N3 VSS rppd w=0.5u l=15.5u
XR1D N3 N4 VSS rppd w=0.5u l=15.5u
XR1E N4 N5 VSS rppd w=0.5u l=15.5u
XR1F N5 N6 VSS rppd w=0.5u l=15.5u
XR1G N6 SNS VSS rppd w=0.5u l=15.5u

* R2
XR2 SNS VSS VSS rppd w=0.5u l=15.55u                    ; 8 kOhm, 0.3 % long for the body effect on the R1 segments

* COMPENSATION
XC1 OUT SNS cap_cmim w=3.85u l=3.85u                     ; 20 fF plus the share that cancels the R1 substrate capacitance
XC2 SNS VSS cap_cmim w=8.8u l=8.8u                      ; 140 fF less the comparator input and the R2 substrate capacitance, trimmed at tt

* ESTIMATED WIRE LOADS
CWSNS SNS VSS 2f                                        ; estimated wire load
.ends pap_div
