.subckt lvl_shift INP INN OUT IB IDLE VCC VDD VSS wn=0.6u
* --- always-on cascode reference: VCAS = 0.6*VCC, ~10 uA, MIM-decoupled (only the ratio matters)
XRv1 VCC VCAS VSS rhigh w=0.5u l=34u     ; upper divider leg, ~100 kohm
XRv2 VCAS VSS VSS rhigh w=0.5u l=51u     ; lower divider leg, ~150 kohm -> VCAS = 1.5 V typ
XCv  VCAS VSS cap_cmim w=4.5u l=4.5u     ; ~30 fF: holds VCAS through the tail's edges
XCvt VCC VCAS cap_cmim w=5.5u l=5.5u     ; ~45 fF = 1.5 x XCv: compensated, VCAS follows 0.6*VCC at
*                                          once on a supply ramp (XCv alone lagged: cascode Vce 1.9 V, F6)
* --- CML pair, 0.2 mA: buffers the tree's lines (the attenuator's DC current stays off them)
XQt  NT  IB   ET  VSS npn13G2 Nx=1       ; tail on the lane's IBD line; off in idle (IBD at VSS)
XRt  ET  VSS  VSS rppd w=1u l=4.1u       ; 1.1 kohm emitter resistor -> 0.2 mA typ (rppd 1.2 mA/um: 6x)
XQc  NE  VCAS NT  VSS npn13G2 Nx=1       ; cascode: tail collector at VCAS - Vbe (~0.7 V) (F6)
XQ1  CN  INP  NE  VSS npn13G2 Nx=1       ; one unit each: 0.2 mA is ample for 1.25 GHz,
XQ2  CP  INN  NE  VSS npn13G2 Nx=1       ; fully switched by 0.3 Vppd
XRl1 VCC CN   VSS rppd w=1u l=6.6u       ; 1.75 kohm: 0.35 V swing, Vbc(on) <= 0.4 V with the
XRl2 VCC CP   VSS rppd w=1u l=6.6u       ; attenuator's ~16 uA (its DC drop is common mode only)
CwC1 CN VSS 3f ; EST-WIRE
CwC2 CP VSS 3f ; EST-WIRE
* --- attenuator into the 1.2 V domain (the design review of the lean lane, U1, U2): AP = 0.4 * CP
*     by a ratio of like resistors, no Vbe term: CM 0.86 V at slow_cold, 0.95 V at ff / 105 C / high
*     supplies, 1.03 V in idle there (tail off, CP at ~VCC), all under 1.32 V; 0.14 V swing a side.
*     Compensated (Ca1 / (Ca1 + Ca2 + gate and wire) = 0.4), so the edge is divided, not filtered.
XRa1 CP  AP  VSS rhigh w=0.5u l=52u      ; ~144 kohm (rhigh, 0.5 um wide carries 0.3 mA): ~16 uA a side,
*                                          so idle costs ~45 uA from VCC a shifter
XRa2 AP  VSS VSS rhigh w=0.5u l=34.8u    ; ~96 kohm: 96 / (144 + 96) = 0.4
XCa1 CP  AP  cap_cmim w=2.6u l=2.6u      ; ~10 fF across XRa1
XCa2 AP  VSS cap_cmim w=2.7u l=2.7u      ; ~11 fF + ~4 fF of pair gate and wire = 1.5 x XCa1
XRn1 CN  AN  VSS rhigh w=0.5u l=52u      ; the same on the other side
XRn2 AN  VSS VSS rhigh w=0.5u l=34.8u
XCn1 CN  AN  cap_cmim w=2.6u l=2.6u
XCn2 AN  VSS cap_cmim w=2.7u l=2.7u
CwA1 AP VSS 2f ; EST-WIRE
CwA2 AN VSS 2f ; EST-WIRE
* --- CMOS receiver: nMOS pair on a current-source tail, pMOS mirror, two inverters (full swing from
*     D2's swing at every corner: one inverter left OUT at 0.2 V above VSS for ~0.2 ns at slow)
XRb  VDD  NB   VSS rhigh w=0.5u l=24u                       ; ~65 kohm: ~10 uA into XMb
XMb  NB   NB   VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1     ; tail reference diode, long: saturates at low Vds
XMnb NB   IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; idle: NB low, tail off (XRb's ~18 uA remain)
XMtl S    NB   VSS VSS sg13_lv_nmos w=6u l=0.5u ng=1       ; tail, 12 x XMb (~120 uA): still saturated at
*                                                             S = 0.14 V (slow_cold), where the pair's Vgs is largest
XMn1 D1   AP   S   VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; pair: AP high pulls D1 (mirror input) down, so
XMn2 D2   AN   S   VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; D2 goes high when INP is high; wide: low Vov,
*                                                             fully steered by 0.28 Vppd
XMp1 D1   D1   VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1    ; mirror diode
XMp2 D2   D1   VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1    ; mirror output
XMpd D2   IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; idle: D2 held low, so OUT low (F7)
* E = not D2, its nMOS twice its pMOS: it trips low on D2's slow rise (through the mirror) and late on
* its fast fall, which evens the duty; then OUT = not E, sized per use (wn, pMOS 2 wn, L5): clock 1u,
* data 0.3u. No stack (F6).
XMe1 E    D2   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMe2 E    D2   VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMo1 OUT  E    VDD VDD sg13_lv_pmos w={2*wn} l=0.13u ng=1
XMo3 OUT  E    VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends lvl_shift
