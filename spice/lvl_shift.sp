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
* --- level into the 1.2 V domain (the design review of the lean lane, U1, U2): the DC level by a
*     ratio of like resistors, AP = 0.4 * CP, no Vbe term: CM 0.87 V at slow, 0.98 V at fast; in
*     idle (tail off, CP at ~VCC) AP at most 1.12 V in its first ns, all under 1.32 V.
*     The edge by a capacitor across the upper leg: XCa1 against AP's own ~9 fF (pair gate, switch
*     drain, wire, the legs' ends) passes ~0.77 of CP's swing, so AP/AN swing ~0.3 V a side
*     (0.74-1.03 V at slow) where the resistive ratio alone gives 0.14 V (a pair that 0.14 V leaves
*     a quarter on, design notes). The level moves from the one ratio to the other with
*     58 kohm x 39 fF, ~2 ns: a clock keeps the full swing; on a data line a run of like bits ends
*     at no less than the resistive 0.14 V a side, which still switches the pair's current over.
*     The legs' ratio mismatch (rhigh, ~1 % a leg) puts up to ~30 mV of offset between AP and AN
*     in 20 samples; against ~0.6 Vppd with ~35 ps edges it moves an OUT edge by a few ps.
XRa1 CP  AP  VSS rhigh w=0.5u l=52u      ; ~144 kohm (rhigh, 0.5 um wide carries 0.3 mA): ~16 uA a side,
*                                          so idle costs ~45 uA from VCC a shifter
XRa2 AP  VSS VSS rhigh w=0.5u l=34.8u    ; ~96 kohm: 96 / (144 + 96) = 0.4
XCa1 CP  AP  cap_cmim w=4.5u l=4.5u      ; ~30 fF across XRa1: the edge's divider, ~0.77 with AP's own C
XRn1 CN  AN  VSS rhigh w=0.5u l=52u      ; the same on the other side
XRn2 AN  VSS VSS rhigh w=0.5u l=34.8u
XCn1 CN  AN  cap_cmim w=4.5u l=4.5u
CwA1 AP VSS 2f ; EST-WIRE
CwA2 AN VSS 2f ; EST-WIRE
* --- power-up: a supply ramp of a few hundred ps (the benches' 0.2 ns) would pass CP's ramp
*     through XCa1 at ~0.77, before the legs restore 0.4 (AP at 1.93 V at fast). While PUB, VDD's
*     ramp delayed ~1.5 ns by XRu and XCu, is low, a pMOS switch hangs XCba under AP: the divider is
*     then compensated (0.4 by R and by C) and AP follows 0.4 CP through the ramp (at most 1.11 V
*     over the whole run at fast, slow, slow_cold, ss_passives_bcs). In mission PUB is VDD, switch off;
*     XCba keeps AP's level, so the switch leaves no step. A slower ramp needs no switch: the
*     legs follow it.
XRu  VDD PUB VSS rhigh w=0.5u l=17u      ; ~50 kohm: with XCu PUB lags VDD by ~1.5 ns
XCu  PUB VSS cap_cmim w=4.5u l=4.5u      ; ~30 fF
XMsa AP  PUB BA  VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; on while PUB is low: ~50 ps with XCba, against
XMsn AN  PUB BN  VDD sg13_lv_pmos w=4u l=0.13u ng=1  ; the 0.2 ns ramp; off (gate at VDD) in mission
XCba BA  VSS cap_cmim w=5u l=5u          ; ~37 fF: with AP's own ~9 fF, 1.5 x XCa1 (compensated, 0.4)
XCbn BN  VSS cap_cmim w=5u l=5u
* --- CMOS receiver: nMOS pair on a current-source tail, pMOS mirror, two inverters. Its output
*     crossing follows the input's: D2 swings from ~0.1 V to within ~0.1 V of VDD in each half at
*     slow, and E trips near mid-swing, so OUT's delay is the same for both edges (duty 0.50-0.55 at
*     every corner run) and an input offset moves an edge by offset / input slope, not by a level
*     shift of a slow ramp.
XRb  VDD  NB   VSS rhigh w=0.5u l=24u                       ; ~65 kohm: ~9 uA into XMb
XMb  NB   NB   VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1     ; tail reference diode, long: saturates at low Vds
XMnb NB   IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; idle: NB low, tail off (XRb's ~18 uA remain)
XMtl S    NB   VSS VSS sg13_lv_nmos w=9u l=0.5u ng=1       ; tail, 18 x XMb (~140 uA at slow): the current
*                                                             slews D2 through its swing in ~60 ps
XMn1 D1   AP   S   VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; pair: AP high pulls D1 (mirror input) down, so
XMn2 D2   AN   S   VSS sg13_lv_nmos w=2u l=0.13u ng=1      ; D2 goes high when INP is high; ~90 % of the
*                                                             tail steered by 0.25 V (DC sweep at slow)
XMp1 D1   D1   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1      ; mirror diode
XMp2 D2   D1   VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1      ; mirror output
XMpd D2   IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; idle: D2 held low, so OUT low (F7)
* E = not D2, its nMOS a little stronger than its pMOS: D2 rises through the mirror ~15 ps slower
* than it falls, and E's slightly low trip point evens that; then OUT = not E, sized per use (wn,
* pMOS 2 wn, L5): clock 1u, data 0.3u. No stack (F6).
XMe1 E    D2   VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMe2 E    D2   VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XMo1 OUT  E    VDD VDD sg13_lv_pmos w={2*wn} l=0.13u ng=1
XMo3 OUT  E    VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends lvl_shift
