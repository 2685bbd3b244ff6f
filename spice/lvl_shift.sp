* lvl_shift: CML logic level (high ~VCC, low ~VCC-0.3 V) to 1.2 V CMOS, OUT held low while IDLE
* is high (F7). 1.25 Gb/s data or a 1.25 GHz clock.
*
* Signal path (about 0.4 mA from VCC in mission, ~30 uA in idle):
*   1. npn13G2 pair on INP/INN, npn tail on IB (0.2 mA) cascoded from VCAS (F6), rppd loads to VCC:
*      0.35 V single-ended swing at the collectors CP/CN, which stay within 0.35 V of VCC.
*   2. Per side an emitter follower plus a diode-connected npn13G2 (two Vbe, ~75 uA into an rppd
*      to VSS) bring the pair's output into the 1.2 V domain: AP/AN, CM ~0.75 V at every corner
*      (VCC and 2*Vbe move together: -5% VCC at 105 C, +5% VCC at -40 C), 0.35 V swing.
*      Each pull-down is an always-on rhigh (~10 uA) plus an rppd switched off by IDLE: in idle, or
*      with VDD still down at power-up, AP/AN sit at VCC - 2*Vbe(10 uA) ~ 1.0-1.1 V, so no sg13_lv
*      terminal ever sees more than that, and idle costs ~30 uA from VCC.
*   3. sg13_lv nMOS differential pair with a pMOS mirror (tail switched by IDLE) and one
*      inverter sized per use (wn): full-swing OUT, held low in idle.
*
* Stress (F6): pair/follower npn Vce <= ~1.1 V; tail Vce ~0.45 V, cascode Vce ~0.8 V in mission;
* in idle (IB at VSS, inputs at VCC) the cascode keeps the tail's collector at <= VCAS - Vbe.
* Every sg13_lv device sits between VDD and VSS with gates at <= VDD, or at AP/AN (< 1 V).
.subckt lvl_shift INP INN OUT IB IDLE VCC VDD VSS wn=0.6u

* --- always-on cascode reference: VCAS = 0.6*VCC, ~10 uA (idle power: ten shifters), MIM-decoupled
*     so the tail edges do not kick it. rhigh ~1.36 kohm/sq (only the ratio matters here).
XRv1 VCC VCAS VSS rhigh w=0.5u l=34u     ; upper divider leg, ~100 kohm
XRv2 VCAS VSS VSS rhigh w=0.5u l=51u     ; lower divider leg, ~150 kohm -> VCAS = 1.5 V typ
XCv  VCAS VSS cap_cmim w=4.5u l=4.5u     ; ~30 fF: holds VCAS through the tail's edges
XCvt VCC VCAS cap_cmim w=5.5u l=5.5u     ; ~45 fF = 1.5 x XCv: a compensated divider, so VCAS follows
*                                          0.6*VCC at once on any supply ramp (with XCv alone it lagged
*                                          a 1 ns VCC ramp and the cascode saw Vce 1.9 V, F6)

* --- CML pair: 0.2 mA tail. Nx=1 at 0.4 of the reference density (0.5 mA), so its Vbe is ~24 mV
*     lower and the emitter resistor is 0.22 V / 0.2 mA = 1.1 kohm (4.1 sq + heads at w=1u).
XQt  NT  IB   ET  VSS npn13G2 Nx=1       ; tail, base on the lane's IBD line
XRt  ET  VSS  VSS rppd w=1u l=4.1u       ; 1.1 kohm emitter resistor -> 0.2 mA typ
XQc  NE  VCAS NT  VSS npn13G2 Nx=1       ; cascode: tail collector held at VCAS - Vbe (~0.7 V) (F6)
XQ1  CN  INP  NE  VSS npn13G2 Nx=1       ; input pair, one unit each: 0.2 mA is far below fT peak
XQ2  CP  INN  NE  VSS npn13G2 Nx=1       ; but ample for 1.25 GHz; fully switched by 0.3 Vppd
XRl1 VCC CN   VSS rppd w=1u l=6.6u       ; 1.75 kohm load: 0.35 V swing keeps Vbc(on) <= 0.35 V
XRl2 VCC CP   VSS rppd w=1u l=6.6u       ; (collector low VCC-0.35 V, base high ~VCC)
CwC1 CN VSS 3f ; EST-WIRE
CwC2 CP VSS 3f ; EST-WIRE

* --- shift down by two Vbe per side into the 1.2 V domain, ~75 uA each side
XQfp VCC  CP  FP  VSS npn13G2 Nx=1       ; follower, Vce = VCC - (CP - Vbe) ~ 1.0 V
XQdp FP   FP  AP  VSS npn13G2 Nx=1       ; diode-connected npn: second Vbe, tracks the first
XRap AP   VSS VSS rhigh w=0.5u l=34u     ; always-on ~100 kohm: defines AP in every state
XRsp AP   XP  VSS rppd w=0.5u l=14.6u    ; 7.7 kohm + switch: ~75 uA at 0.75 V in mission; fall slew
XMsp XP   IDLEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1    ; ~85 uA / ~8 fF. Switch ~0.3 kohm, off in idle
XQfn VCC  CN  FN  VSS npn13G2 Nx=1
XQdn FN   FN  AN  VSS npn13G2 Nx=1
XRan AN   VSS VSS rhigh w=0.5u l=34u
XRsn AN   XN  VSS rppd w=0.5u l=14.6u
XMsn XN   IDLEB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
CwA1 AP VSS 2f ; EST-WIRE
CwA2 AN VSS 2f ; EST-WIRE

* --- CMOS differential receiver, input CM ~0.75 V, 0.35 V single-ended swing
XMi1 IDLEB IDLE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; IDLE inverter (static signal)
XMi2 IDLEB IDLE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMtl S    IDLEB VSS VSS sg13_lv_nmos w=1u l=0.25u ng=1     ; tail switch, ~60 uA at S ~0.3 V; off in idle
XMn1 D1   AN    S   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   ; pair: AN high pulls D1 (mirror input) down,
XMn2 D2   AP    S   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   ; so D2 goes high when INP is low
XMp1 D1   D1    VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   ; mirror diode
XMp2 D2   D1    VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1   ; mirror output
XMpu D2   IDLEB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; idle: D2 held high (tail off: no DC path)
* --- one inverter, OUT = not D2, sized per use (parameter wn, the nMOS width; pMOS 2 wn, L5): in
* the lane the 1.25 GHz clock's shifter (wn = 1u) drives one line driver's gate in cmos_div4 (~15 fF
* with its wire) and each data shifter (wn = 0.2u) one cmos_deser4's sampler (~2 fF of gate and
* junction, and the ~6 fF node it samples onto); no larger than the load needs, since its Miller
* kick lifts a lightly loaded OUT above VDD (the 2.6u inverter of the first cut drove 3 fF to
* 1.34 V at fast). One stage replaces the first cut's three: no load here needs the gain. No series
* stack: a stacked node floats in idle and a clock edge kicked one to VDD + 0.3 V (F6).
* Idle (F7): XMpu holds D2 high, so OUT is held low, static, one inverter delay after XMpu acts.
XMo1 OUT D2   VDD VDD sg13_lv_pmos w={2*wn} l=0.13u ng=1
XMo3 OUT D2   VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
.ends lvl_shift
