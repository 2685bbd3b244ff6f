.subckt ctle_stage INP INN OUTP OUTN T1 T2 T3 T4 T5 T6 T7 IB VCC VDD VSS zs=1

* --- loads: 3 mA x 203 ohm = 0.61 V drop, output CM 0.02-0.05 V above VCM, so stage 2's emitters
*     sit about as high as the F5 window lets them at fast (1.15 V, about 1.2 V on an ideal reference).
*     203 ohm = 0.746 sq plus two 35 ohm.um heads; w=8.5u (54 um2) for mismatch:
*     1.5%/sqrt(54) = 0.2% a load, 1.8 mV of stage output offset (sigma, diff.) for both.
XRLP VCC OUTP VSS rppd w=8.5u l=6.35u      ; load, P side
XRLN VCC OUTN VSS rppd w=8.5u l=6.35u      ; load, N side

* --- pair: 6 instances of Nx=1 a side at 0.5 mA a unit (the lane's reference density).
*     Six instances cut the pair's Vbe mismatch to 1/sqrt(3) of two (10% of area per instance:
*     sigma(dVbe) = Vt*0.1/sqrt(6) a side, 1.3 mV at 105 C), and the lower density lifts EP/EN by
*     ~65 mV against two instances at 1.5 mA (Vt*ln3 plus the internal re drop) for the cascode
*     and tail below (L4).
XQ1a OUTN INP EP VSS npn13G2 Nx=1        ; input pair, P side: INP up pulls OUTN down (OUT = +IN)
XQ1b OUTN INP EP VSS npn13G2 Nx=1
XQ1c OUTN INP EP VSS npn13G2 Nx=1
XQ1d OUTN INP EP VSS npn13G2 Nx=1
XQ1e OUTN INP EP VSS npn13G2 Nx=1
XQ1f OUTN INP EP VSS npn13G2 Nx=1
XQ2a OUTP INN EN VSS npn13G2 Nx=1        ; input pair, N side
XQ2b OUTP INN EN VSS npn13G2 Nx=1
XQ2c OUTP INN EN VSS npn13G2 Nx=1
XQ2d OUTP INN EN VSS npn13G2 Nx=1
XQ2e OUTP INN EN VSS npn13G2 Nx=1
XQ2f OUTP INN EN VSS npn13G2 Nx=1

* --- degeneration between EP and EN: a fixed rppd (the top code) and seven switched branches,
*     one per code step (thermometer T1..T7 from the parent), so that each step adds ~1 dB of
*     peaking per stage: R_E(code) = 126, 189, 249, 308, 370, 438, 511, 592 ohm x zs for codes 0..7 (a binary set of
*     parallel branches is linear in conductance and bunches the low codes within 1 dB).
*     Branch j = 0.425*Rb rppd - pMOS (Ron ~0.15*Rb typ) - 0.425*Rb rppd, pMOS off when T_j is high.
*     The pMOS width follows 1/Rb (Ron*W ~ 2.8 kohm.um at |Vgs| = 0.95 V typ, 3.4 at 0.87 V slow).
XRF  EP EN VSS rppd w={1u/zs} l=2.02u         ; fixed 592 ohm: code 7, ~8 dB peaking a stage
XCE  EP EN cap_cmim w={9u/sqrt(zs)} l={9u/sqrt(zs)} ; 120 fF / zs: zero at 1/(2 pi 592 ohm 120 fF) = 2.2 GHz at code 7
XR1a EP  D1a VSS rppd w={2u/zs} l=0.98u   ; 162 ohm  (branch 1: 382 ohm, on for code < 1)
XM1  D1a T1 D1b VDD sg13_lv_pmos w={48u/zs} l=0.13u ng=10 ; Ron ~57 ohm typ
XR1b D1b EN VSS rppd w={2u/zs} l=0.98u   ; 162 ohm
XR2a EP  D2a VSS rppd w={1u/zs} l=1.01u   ; 330 ohm  (branch 2: 777 ohm, on for code < 2)
XM2  D2a T2 D2b VDD sg13_lv_pmos w={24u/zs} l=0.13u ng=5 ; Ron ~117 ohm typ
XR2b D2b EN VSS rppd w={1u/zs} l=1.01u   ; 330 ohm
XR3a EP  D3a VSS rppd w={1u/zs} l=1.87u   ; 554 ohm  (branch 3: 1304 ohm, on for code < 3)
XM3  D3a T3 D3b VDD sg13_lv_pmos w={14u/zs} l=0.13u ng=3 ; Ron ~196 ohm typ
XR3b D3b EN VSS rppd w={1u/zs} l=1.87u   ; 554 ohm
XR4a EP  D4a VSS rppd w={1u/zs} l=2.74u   ; 779 ohm  (branch 4: 1833 ohm, on for code < 4)
XM4  D4a T4 D4b VDD sg13_lv_pmos w={10u/zs} l=0.13u ng=2 ; Ron ~275 ohm typ
XR4b D4b EN VSS rppd w={1u/zs} l=2.74u   ; 779 ohm
XR5a EP  D5a VSS rppd w={1u/zs} l=3.70u   ; 1026 ohm  (branch 5: 2414 ohm, on for code < 5)
XM5  D5a T5 D5b VDD sg13_lv_pmos w={7.6u/zs} l=0.13u ng=2 ; Ron ~362 ohm typ
XR5b D5b EN VSS rppd w={1u/zs} l=3.70u   ; 1026 ohm
XR6a EP  D6a VSS rppd w={1u/zs} l=4.71u   ; 1288 ohm  (branch 6: 3031 ohm, on for code < 6)
XM6  D6a T6 D6b VDD sg13_lv_pmos w={6u/zs} l=0.13u ng=1 ; Ron ~455 ohm typ
XR6b D6b EN VSS rppd w={1u/zs} l=4.71u   ; 1288 ohm
XR7a EP  D7a VSS rppd w={1u/zs} l=5.94u   ; 1604 ohm  (branch 7: 3774 ohm, on for code < 7)
XM7  D7a T7 D7b VDD sg13_lv_pmos w={5u/zs} l=0.13u ng=1 ; Ron ~566 ohm typ
XR7b D7b EN VSS rppd w={1u/zs} l=5.94u   ; 1604 ohm

* --- split tails: 3 mA each = 6 units of the 0.5 mA reference, each unit its own instance:
*     npn13G2 Nx=1 at 0.5 mA over the lane's 400 ohm rppd unit (200 mV), as bias's reference.
*     Six instances a side (not three of Nx=2) cut the tail's current mismatch by 1/sqrt(2):
*     per unit dI/I = 0.1*Vt/(0.2 V + Vt) = 1.4% at 105 C (HBT) and 0.5% (rppd, 1.5%/sqrt(5.6 um2)).
XQcP EP VCASC TP VSS npn13G2 Nx=4        ; cascode P (0.75 mA/unit), keeps TP at VCASC - Vbe
XQtPa TP IB TPa VSS npn13G2 Nx=1         ; tail P, 6 x 0.5 mA
XRtPa TPa VSS VSS rppd w=2u l=2.81u      ; 400 ohm unit, 200 mV
XQtPb TP IB TPb VSS npn13G2 Nx=1
XRtPb TPb VSS VSS rppd w=2u l=2.81u
XQtPc TP IB TPc VSS npn13G2 Nx=1
XRtPc TPc VSS VSS rppd w=2u l=2.81u
XQtPd TP IB TPd VSS npn13G2 Nx=1
XRtPd TPd VSS VSS rppd w=2u l=2.81u
XQtPe TP IB TPe VSS npn13G2 Nx=1
XRtPe TPe VSS VSS rppd w=2u l=2.81u
XQtPf TP IB TPf VSS npn13G2 Nx=1
XRtPf TPf VSS VSS rppd w=2u l=2.81u
XQcN EN VCASC TN VSS npn13G2 Nx=4        ; cascode N
XQtNa TN IB TNa VSS npn13G2 Nx=1         ; tail N, 6 x 0.5 mA
XRtNa TNa VSS VSS rppd w=2u l=2.81u
XQtNb TN IB TNb VSS npn13G2 Nx=1
XRtNb TNb VSS VSS rppd w=2u l=2.81u
XQtNc TN IB TNc VSS npn13G2 Nx=1
XRtNc TNc VSS VSS rppd w=2u l=2.81u
XQtNd TN IB TNd VSS npn13G2 Nx=1
XRtNd TNd VSS VSS rppd w=2u l=2.81u
XQtNe TN IB TNe VSS npn13G2 Nx=1
XRtNe TNe VSS VSS rppd w=2u l=2.81u
XQtNf TN IB TNf VSS npn13G2 Nx=1
XRtNf TNf VSS VSS rppd w=2u l=2.81u

* --- always-on cascode reference VCASC = 0.585*VCC unloaded, ~300 uA, MIM-decoupled (F6). The two
*     cascodes' base current (25 uA at 105 C, 9 uA at 27 C, ~5 uA at -40 C) through the 2 kohm
*     Thevenin pulls it to 1.34 V at slow (tails ~0.31 V of Vce there), 1.45 V typ, 1.53 V fast;
*     the stiffer divider (first cut: 156 uA, 3.8 kohm) halves that temperature swing, which had
*     left the cascodes ~0.30 V under signal at typ while the tails were short at slow (L4).
XRc1 VCC VCASC VSS rppd w=0.5u l=6.34u   ; 3.4 kohm
XRc2 VCASC VSS VSS rppd w=0.5u l=9.07u   ; 4.8 kohm
XCc  VCASC VSS cap_cmim w=12u l=12u      ; 216 fF: holds VCASC through the tails' edges

* --- estimated wire capacitance until drawn
CwOP OUTP VSS 15f ; EST-WIRE load rails to the next stage
CwON OUTN VSS 15f ; EST-WIRE
CwEP EP VSS 5f    ; EST-WIRE emitter node, degeneration bank
CwEN EN VSS 5f    ; EST-WIRE
CwIP INP VSS 5f   ; EST-WIRE
CwIN INN VSS 5f   ; EST-WIRE
.ends ctle_stage
