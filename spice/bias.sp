.subckt bias IREF IBC IBL IBD IRTAP IRLAT IRERR IROFS IDLE VCC VDD VSS
* --- VDD domain: IREF diode, DAC references, sink reference
XDIR VSS VSS IREF VSS npn13G2 Nx=1   ; emitter on IREF, base and collector on VSS: holds IREF above VSS - Vbe
XMW0 VDDS VSS VDD VDD sg13_lv_pmos w=8u l=0.13u m=2     ; always-on copy of the DAC switches (one per copy: MP0, MP1), same drop
XMP0 IREF IREF VDDS VDD sg13_lv_pmos w=8u l=0.5u        ; 100 uA diode
XMSIRTAP SIRTAP IDLE VDD VDD sg13_lv_pmos w=8u l=0.13u  ; source switch: on in mission (Vsg = VDD), off in idle
XMPIRTAP IRTAP IREF SIRTAP VDD sg13_lv_pmos w=8u l=0.5u ; 100 uA copy
XMSIRLAT SIRLAT IDLE VDD VDD sg13_lv_pmos w=8u l=0.13u  ; source switch: on in mission (Vsg = VDD), off in idle
XMPIRLAT IRLAT IREF SIRLAT VDD sg13_lv_pmos w=8u l=0.5u ; 100 uA copy
XMSIRERR SIRERR IDLE VDD VDD sg13_lv_pmos w=8u l=0.13u  ; source switch: on in mission (Vsg = VDD), off in idle
XMPIRERR IRERR IREF SIRERR VDD sg13_lv_pmos w=8u l=0.5u ; 100 uA copy
XMSIROFS SIROFS IDLE VDD VDD sg13_lv_pmos w=8u l=0.13u  ; source switch: on in mission (Vsg = VDD), off in idle
XMPIROFS IROFS IREF SIROFS VDD sg13_lv_pmos w=8u l=0.5u ; 100 uA copy
XMP1 NG IREF VDDS VDD sg13_lv_pmos w=8u l=0.5u         ; 100 uA into the sink diode
XMN0 NG NG NGS VSS sg13_lv_nmos w=1u l=0.5u m=4        ; sink reference diode, 4 units of 25 uA
XMNW NGS VDD VSS VSS sg13_lv_nmos w=2u l=0.13u         ; always-on copy of the sinks' idle switch (same drop)
XIVp IDLEB IDLE VDD VDD sg13_lv_pmos w=1u l=0.13u      ; IDLE inverter
XIVn IDLEB IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* --- always-on divider from VCC, 10 uA: VHB = 0.92*VCC, VCB = 0.6*VCC, VGK = 0.36*VCC.
*     Compensated: C*R equal on every section (0.45 pF * 20k = 0.11 pF * 80k = 0.15 pF * 60k =
*     0.1 pF * 90k = 9 ns), so the taps follow a supply ramp without a time constant.
XRd1 VCC VHB VSS rppd w=0.5u l=39.1u      ; 20 kohm
XRd2 VHB VCB VSS rppd w=0.5u l=157u       ; 80 kohm
XRd3 VCB VGK VSS rppd w=0.5u l=117.7u     ; 60 kohm
XRd4 VGK VSS VSS rppd w=0.5u l=176.7u     ; 90 kohm
XCd1 VCC VHB cap_cmim w=17.3u l=17.3u     ; 0.45 pF
XCd2 VHB VCB cap_cmim w=8.66u l=8.66u     ; 0.11 pF
XCd3 VCB VGK cap_cmim w=10u l=10u         ; 0.15 pF
XCd4 VGK VSS cap_cmim w=8.16u l=8.16u     ; 0.1 pF
XQVH VCC VHB VH VSS npn13G2 Nx=2          ; VH follower: VH = 0.92*VCC - Vbe ~ 1.45 V
XRVH VH VSS VSS rppd w=0.5u l=117.7u      ; 60 kohm: ~25 uA minimum in the follower
XCVH VH VSS cap_cmim w=10u l=10u          ; 0.15 pF
* --- line IBC (sink 55 uA in mission, 5 uA keep-alive in idle; copies x10)
XNSIBC SIBC NG WIBC VSS sg13_lv_nmos w=1u l=0.5u m=2 ; 50 uA part of the sink
XNWIBC WIBC IDLEB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; opens in idle
XNKIBC SIBC NG VSS VSS sg13_lv_nmos w=0.3u l=1.1u    ; ~5 uA keep-alive part (a tenth)
XQKIBC MIBC VCB SIBC VSS npn13G2 Nx=1    ; cascode: sink drain at VCB - Vbe ~0.65 V
XPMIBC MIBC MIBC VCC VCC sg13_lv_pmos w=3u l=0.5u      ; VCC-domain master diode, 55 uA (Vsg ~0.8 V)
XPCIBC KIBC MIBC VCC VCC sg13_lv_pmos w=2.8u l=0.5u m=10 ; x9.3 by width, less its lower Vds: 0.5 mA into C
XPKIBC CIBC VGK KIBC KIBC sg13_lv_pmos w=10u l=0.13u ng=2 ; protects the copy in idle
XRQIBC CIBC QIBC VSS rppd w=1u l=5.95u      ; 1.6 kohm: Qd's collector near its base (Vce ~0.85 V)
XQDIBC QIBC IBC EIBC VSS npn13G2 Nx=1       ; reference diode, 0.5 mA
XRDIBC EIBC VSS VSS rppd w=2u l=2.81u          ; 400 ohm, 200 mV
XQHIBC VH CIBC IBC VSS npn13G2 Nx=2           ; beta helper, drives the line
XRPIBC IBC VSS VSS rppd w=0.5u l=78.4u         ; 40 kohm, ~25 uA minimum in the helper
XCCIBC CIBC VSS cap_cmim w=10u l=10u           ; loop compensation
CIBCw IBC VSS 50f ; EST-WIRE line to the tails
* --- line IBL
XNSIBL SIBL NG WIBL VSS sg13_lv_nmos w=1u l=0.5u m=2 ; 50 uA sink
XNWIBL WIBL IDLEB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; opens in idle
XQKIBL MIBL VCB SIBL VSS npn13G2 Nx=1    ; cascode: sink drain at VCB - Vbe ~0.65 V
XPMIBL MIBL MIBL VCC VCC sg13_lv_pmos w=3u l=0.5u      ; VCC-domain master diode, 50 uA
XPCIBL KIBL MIBL VCC VCC sg13_lv_pmos w=2.8u l=0.5u m=11 ; x10.3 by width, less its lower Vds: 0.5 mA into C
XPKIBL CIBL VGK KIBL KIBL sg13_lv_pmos w=10u l=0.13u ng=2 ; protects the copy in idle
XRQIBL CIBL QIBL VSS rppd w=1u l=5.95u      ; 1.6 kohm: Qd's collector near its base (Vce ~0.85 V)
XQDIBL QIBL IBL EIBL VSS npn13G2 Nx=1       ; reference diode, 0.5 mA
XRDIBL EIBL VSS VSS rppd w=2u l=2.81u          ; 400 ohm, 200 mV
XQHIBL VH CIBL IBL VSS npn13G2 Nx=2           ; beta helper, drives the line
XRPIBL IBL VSS VSS rppd w=0.5u l=78.4u         ; 40 kohm, ~25 uA minimum in the helper
XCCIBL CIBL VSS cap_cmim w=10u l=10u           ; loop compensation
CIBLw IBL VSS 50f ; EST-WIRE line to the tails
XNIIBL IBL IDLE VSS VSS sg13_lv_nmos w=4u l=0.13u ; clamps the line to VSS in idle
* --- line IBD
XNSIBD SIBD NG WIBD VSS sg13_lv_nmos w=1u l=0.5u m=2 ; 50 uA sink
XNWIBD WIBD IDLEB VSS VSS sg13_lv_nmos w=1u l=0.13u  ; opens in idle
XQKIBD MIBD VCB SIBD VSS npn13G2 Nx=1    ; cascode: sink drain at VCB - Vbe ~0.65 V
XPMIBD MIBD MIBD VCC VCC sg13_lv_pmos w=3u l=0.5u      ; VCC-domain master diode, 50 uA
XPCIBD KIBD MIBD VCC VCC sg13_lv_pmos w=2.8u l=0.5u m=11 ; x10.3 by width, less its lower Vds: 0.5 mA into C
XPKIBD CIBD VGK KIBD KIBD sg13_lv_pmos w=10u l=0.13u ng=2 ; protects the copy in idle
XRQIBD CIBD QIBD VSS rppd w=1u l=5.95u      ; 1.6 kohm: Qd's collector near its base (Vce ~0.85 V)
XQDIBD QIBD IBD EIBD VSS npn13G2 Nx=1       ; reference diode, 0.5 mA
XRDIBD EIBD VSS VSS rppd w=2u l=2.81u          ; 400 ohm, 200 mV
XQHIBD VH CIBD IBD VSS npn13G2 Nx=2           ; beta helper, drives the line
XRPIBD IBD VSS VSS rppd w=0.5u l=78.4u         ; 40 kohm, ~25 uA minimum in the helper
XCCIBD CIBD VSS cap_cmim w=10u l=10u           ; loop compensation
CIBDw IBD VSS 50f ; EST-WIRE line to the tails
XNIIBD IBD IDLE VSS VSS sg13_lv_nmos w=4u l=0.13u ; clamps the line to VSS in idle
.ends bias
