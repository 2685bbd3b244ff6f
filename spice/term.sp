.subckt term INP INN VCM VCC VSS
XRTP INP VCM VSS rppd w=10u l=1.65u     ; 50 ohm (1.65 sq + two 3.5 ohm heads), w=10u for 8 mA peaks
XRTN INN VCM VSS rppd w=10u l=1.65u     ; 50 ohm
XRV1 VCC VCM VSS rppd w=1u l=10.06u     ; 2.67 kohm, divider top
XRV2 VCM VSS VSS rppd w=1u l=30.7u      ; 8.0 kohm, divider bottom: 0.75*VCC, 2.0 kohm Thevenin, 234 uA
XCV1 VCM VSS cap_cmim w=30u l=30u       ; 1.35 pF: VCM pole ~60 MHz with the divider; holds VCM against
XCV2 VCM VSS cap_cmim w=30u l=30u       ; 1.35 pF   common-mode kicks from the pads
CwIP INP VSS 10f ; EST-WIRE pad to termination
CwIN INN VSS 10f ; EST-WIRE
.ends term
