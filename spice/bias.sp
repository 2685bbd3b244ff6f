* bias: the lane's tail-reference lines IBC, IBL, IBD and the DAC reference currents, from IREF.
* IREF: 100 uA drawn out of the pin by the bench; MP0 (diode-connected sg13_lv pMOS on VDD) sources
*   it, and its gate line mirrors it: 4 x 100 uA into the DACs' IREF pins (IRTAP IRLAT IRERR IROFS),
*   and 50 uA into an nMOS diode that sets three 50 uA sinks.
* Each IB line: an npn13G2 diode Qd (Nx=1) at 0.5 mA with a 400 ohm rppd emitter resistor (200 mV),
*   its 0.5 mA from a VCC-domain sg13_lv pMOS mirror (n-well on VCC, every terminal within 1.32 V of
*   VCC) fed by the 50 uA sink through an npn13G2 cascode (base VCB = 0.6*VCC), x11. A beta helper Qh
*   (collector on VH, base on Qd's collector C, emitter = the line) supplies all the tails' base
*   current: the line's load only moves Qh's Vbe, which the loop absorbs; Qd's current changes by
*   I_load/beta_h, so a line feeding 100 mA of tails (~0.3 mA of base current) sags < 1 mV.
* VH: helpers' collector supply, an npn follower from 0.92*VCC (1.5 V typ): low enough that a helper
*   whose line is clamped to VSS in idle sees Vce = VH <= 1.6 V, high enough to leave it ~0.4 V in
*   mission.
* MPK (own n-well on its source, gate at VGK = 0.36*VCC) sits between each mirror pMOS and C: in
*   idle C falls to ~0.5 V (helper base-emitter on a grounded line) and MPK takes the difference.
* IDLE (1.2 V CMOS, high = idle): IBL and IBD sinks open and their lines are clamped to VSS by nMOS;
*   IBC's sink drops from 50 to 5 uA, so IBC keeps about a tenth of its tails' current; the four
*   DAC references are switched off.
.subckt bias IREF IBC IBL IBD IRTAP IRLAT IRERR IROFS IDLE VCC VDD VSS
* --- VDD domain: IREF diode, DAC references, sink reference
XMP0 IREF IREF VDD VDD sg13_lv_pmos w=10u l=1u ng=2       ; 100 uA diode, |Vgs| ~0.6 V
XMPIRTAP KIRTAP IREF VDD VDD sg13_lv_pmos w=10u l=1u ng=2   ; 100 uA copy
XMSIRTAP IRTAP IDLE KIRTAP VDD sg13_lv_pmos w=4u l=0.13u      ; off in idle
XMPIRLAT KIRLAT IREF VDD VDD sg13_lv_pmos w=10u l=1u ng=2   ; 100 uA copy
XMSIRLAT IRLAT IDLE KIRLAT VDD sg13_lv_pmos w=4u l=0.13u      ; off in idle
XMPIRERR KIRERR IREF VDD VDD sg13_lv_pmos w=10u l=1u ng=2   ; 100 uA copy
XMSIRERR IRERR IDLE KIRERR VDD sg13_lv_pmos w=4u l=0.13u      ; off in idle
XMPIROFS KIROFS IREF VDD VDD sg13_lv_pmos w=10u l=1u ng=2   ; 100 uA copy
XMSIROFS IROFS IDLE KIROFS VDD sg13_lv_pmos w=4u l=0.13u      ; off in idle
XMP1 NG IREF VDD VDD sg13_lv_pmos w=5u l=1u                ; 50 uA into the sink diode
XMN0 NG NG VSS VSS sg13_lv_nmos w=4u l=1u                   ; sink reference diode, 50 uA
XIVp IDLEB IDLE VDD VDD sg13_lv_pmos w=1u l=0.13u           ; IDLE inverter
XIVn IDLEB IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* --- always-on dividers from VCC: VCB = 0.6*VCC (sink cascodes), VGK = 0.36*VCC (MPK gates),
*     VHB = 0.92*VCC (VH follower's base). 25 uA + 20 uA.
XRd1 VCC VCB VSS rppd w=0.5u l=77.7u      ; 40 kohm
XRd2 VCB VGK VSS rppd w=0.5u l=46.6u      ; 24 kohm
XRd3 VGK VSS VSS rppd w=0.5u l=69.9u      ; 36 kohm
XCd1 VCB VSS cap_cmim w=10u l=10u
XCd2 VGK VSS cap_cmim w=10u l=10u
XRh1 VCC VHB VSS rppd w=0.5u l=15.3u      ; 8 kohm
XRh2 VHB VSS VSS rppd w=0.5u l=178.7u     ; 92 kohm -> 0.92*VCC
XCh  VHB VSS cap_cmim w=10u l=10u
XQVH VCC VHB VH VSS npn13G2 Nx=2          ; VH follower: VH = 0.92*VCC - Vbe ~ 1.5 V
XRVH VH VSS VSS rppd w=0.5u l=58.2u       ; 30 kohm: ~50 uA minimum in the follower
XCVH VH VSS cap_cmim w=20u l=20u          ; 0.6 pF
* --- line IBC
XNSIBC SIBC NG WIBC VSS sg13_lv_nmos w=3.6u l=1u   ; 45 uA part of the sink
XNWIBC WIBC IDLEB VSS VSS sg13_lv_nmos w=2u l=0.13u   ; opens in idle
XNKIBC SIBC NG VSS VSS sg13_lv_nmos w=0.4u l=1u      ; 5 uA keep-alive part (a tenth)
XQKIBC MIBC VCB SIBC VSS npn13G2 Nx=1    ; cascode: sink drain at VCB - Vbe ~0.7 V
XPMIBC MIBC MIBC VCC VCC sg13_lv_pmos w=4u l=1u      ; VCC-domain master diode, 50 uA
XPCIBC KIBC MIBC VCC VCC sg13_lv_pmos w=4u l=1u m=11 ; x11 copy (x10 nominal, +10% for the cascode base current and Vds): 0.5 mA into C
XPKIBC CIBC VGK KIBC KIBC sg13_lv_pmos w=20u l=0.13u ng=4 ; protects the copy in idle
XQDIBC CIBC IBC EIBC VSS npn13G2 Nx=1       ; reference diode, 0.5 mA
XRDIBC EIBC VSS VSS rppd w=2u l=2.81u          ; 400 ohm, 200 mV
XQHIBC VH CIBC IBC VSS npn13G2 Nx=2           ; beta helper, drives the line
XRPIBC IBC VSS VSS rppd w=0.5u l=38.8u         ; 20 kohm, ~50 uA minimum in the helper
XCCIBC CIBC VSS cap_cmim w=10u l=10u           ; loop compensation
CIBCw IBC VSS 50f ; EST-WIRE line to the tails
* --- line IBL
XNSIBL SIBL NG WIBL VSS sg13_lv_nmos w=4u l=1u     ; 50 uA sink
XNWIBL WIBL IDLEB VSS VSS sg13_lv_nmos w=2u l=0.13u   ; opens in idle
XQKIBL MIBL VCB SIBL VSS npn13G2 Nx=1    ; cascode: sink drain at VCB - Vbe ~0.7 V
XPMIBL MIBL MIBL VCC VCC sg13_lv_pmos w=4u l=1u      ; VCC-domain master diode, 50 uA
XPCIBL KIBL MIBL VCC VCC sg13_lv_pmos w=4u l=1u m=11 ; x11 copy (x10 nominal, +10% for the cascode base current and Vds): 0.5 mA into C
XPKIBL CIBL VGK KIBL KIBL sg13_lv_pmos w=20u l=0.13u ng=4 ; protects the copy in idle
XQDIBL CIBL IBL EIBL VSS npn13G2 Nx=1       ; reference diode, 0.5 mA
XRDIBL EIBL VSS VSS rppd w=2u l=2.81u          ; 400 ohm, 200 mV
XQHIBL VH CIBL IBL VSS npn13G2 Nx=2           ; beta helper, drives the line
XRPIBL IBL VSS VSS rppd w=0.5u l=38.8u         ; 20 kohm, ~50 uA minimum in the helper
XCCIBL CIBL VSS cap_cmim w=10u l=10u           ; loop compensation
CIBLw IBL VSS 50f ; EST-WIRE line to the tails
XNIIBL IBL IDLE VSS VSS sg13_lv_nmos w=4u l=0.13u ; clamps the line to VSS in idle
* --- line IBD
XNSIBD SIBD NG WIBD VSS sg13_lv_nmos w=4u l=1u     ; 50 uA sink
XNWIBD WIBD IDLEB VSS VSS sg13_lv_nmos w=2u l=0.13u   ; opens in idle
XQKIBD MIBD VCB SIBD VSS npn13G2 Nx=1    ; cascode: sink drain at VCB - Vbe ~0.7 V
XPMIBD MIBD MIBD VCC VCC sg13_lv_pmos w=4u l=1u      ; VCC-domain master diode, 50 uA
XPCIBD KIBD MIBD VCC VCC sg13_lv_pmos w=4u l=1u m=11 ; x11 copy (x10 nominal, +10% for the cascode base current and Vds): 0.5 mA into C
XPKIBD CIBD VGK KIBD KIBD sg13_lv_pmos w=20u l=0.13u ng=4 ; protects the copy in idle
XQDIBD CIBD IBD EIBD VSS npn13G2 Nx=1       ; reference diode, 0.5 mA
XRDIBD EIBD VSS VSS rppd w=2u l=2.81u          ; 400 ohm, 200 mV
XQHIBD VH CIBD IBD VSS npn13G2 Nx=2           ; beta helper, drives the line
XRPIBD IBD VSS VSS rppd w=0.5u l=38.8u         ; 20 kohm, ~50 uA minimum in the helper
XCCIBD CIBD VSS cap_cmim w=10u l=10u           ; loop compensation
CIBDw IBD VSS 50f ; EST-WIRE line to the tails
XNIIBD IBD IDLE VSS VSS sg13_lv_nmos w=4u l=0.13u ; clamps the line to VSS in idle
.ends bias
