.subckt gm_summer INP INN FBP FBN SUMP SUMN ITAPP ITAPN IOFSP IOFSN IB VCC VSS
* ---- local always-on divider: VCAS2 = 0.8 VCC (upper cascodes), VCAS = 0.615 VCC unloaded (tail
* cascodes), 400 uA, MIM-decoupled (F6). Thevenin 1.48 kohm at VCAS: the cascodes on VCAS carry
* ~5.6 mA (main 4 mA, tap and dump 1.5 mA, trim), whose base current (~29 uA at slow, 105 C; ~9 uA
* at slow_cold, -40 C) pulls VCAS 44 / 13 mV below its unloaded value. The first cut (100 uA,
* 6.1 kohm, sized for 10 uA) sagged 177 mV at slow: VCAS 1.20 V against 1.38 V unloaded, the tails
* in saturation at Vce 0.18 V (T8). The ratio: at slow VCAS 1.42 V puts the tails at Vce 0.39 V and
* leaves the cascodes 0.31 V at the emitters' lowest; at slow_cold, where the lighter base current
* sags VCAS 31 mV less, 1.45 V gives the tails 0.32 V and the cascodes 0.31 V (front-end runs at the
* slow corner's trained codes, 182 bits). Both corners have ~12 mV to spare: the stack under the
* emitters is 0.70 V at slow and 0.63 V at slow_cold at their lowest, and the ratio splits it.
* w = 2u: 0.2 mA a um of width.
XRD1 VCC VCAS2 VSS rppd w=2u l=9.455u
* 1.25 kohm (257 ohm/sq, 70 ohm.um heads)
XRD2 VCAS2 VCAS VSS rppd w=2u l=8.725u
* 1.156 kohm
XRD3 VCAS VSS VSS rppd w=2u l=29.64u
* 3.844 kohm
XCD1 VCAS VSS cap_cmim w=20u l=20u
* ~0.6 pF decoupling of VCAS (F6)
XCD2 VCAS2 VSS cap_cmim w=20u l=20u
* ~0.6 pF decoupling of VCAS2
* ---- loads
XRCM VCC VTOP VSS rppd w=15u l=0.5u
* 13 ohm common-mode drop: puts SUM CM inside VCC-0.15...-0.35 V without more differential gain
XRLP VTOP SUMP VSS rppd w=8u l=1.595u
* R_SUM = 60 ohm (>= 42 ohm, F11); wide for current density and low mismatch
XRLN VTOP SUMN VSS rppd w=8u l=1.595u
* ---- main pair: two Nx=2 instances per side (matched pair, per-instance mismatch), 1 mA each at
* 0.5 mA a unit: Vbe 41 mV (slow) / 33 mV (slow_cold) below Nx=1's at 1 mA, for the tail's headroom
XQ1A SUMN INP EP VSS npn13G2 Nx=2
XQ1B SUMN INP EP VSS npn13G2 Nx=2
XQ2A SUMP INN EN VSS npn13G2 Nx=2
XQ2B SUMP INN EN VSS npn13G2 Nx=2
XRDG EP EN VSS rppd w=4u l=1.409u
* 108 ohm between emitters (54 ohm a side): gain R_SUM/(re+rx+Re) ~ 60/(13+9+54) = 0.79 V/V; the
* first cut had Nx=1 (rx 18 ohm a side) and 90 ohm. Simulated (gm_summer alone, real bias): 0.78 V/V
* (-2.17 dB) at 2 GHz, typ, the first cut's within 0.02 dB (slow: +0.08 dB); at 1 MHz 0.75 V/V,
* 0.22 dB above the first cut's, whose denser pair lost more to its own self-heating at low frequency
* ---- split tails, 2 mA each: cascode Nx=2 (1 mA/unit), tail Nx=4 at 0.5 mA/unit on IB, 100 ohm
XQCP EP VCAS TP VSS npn13G2 Nx=2
XQTP TP IB RP VSS npn13G2 Nx=4
XRTP RP VSS VSS rppd w=4u l=1.284u
* 100 ohm = 200 mV / 2 mA (same geometry per unit as bias's 400 ohm, for tracking)
XQCN EN VCAS TN VSS npn13G2 Nx=2
XQTN TN IB RN VSS npn13G2 Nx=4
XRTN RN VSS VSS rppd w=4u l=1.284u
* ---- tap (feedback) pair: FBP high pulls ITAPP out of SUMP. Nx=1 each (0-1.5 mA)
XQF1 SUMP FBP EF VSS npn13G2 Nx=1
XQF2 SUMN FBN EF VSS npn13G2 Nx=1
XQFC EF VCAS ITAPP VSS npn13G2 Nx=1
* cascode: the DAC drain sits at VCAS-Vbe ~0.6 V, never on a CML node (F6)
* ---- ITAPN dump to VCC: two stacked cascodes so that no Vce exceeds 1.6 V at any current
XQD1 ED VCAS ITAPN VSS npn13G2 Nx=1
XQD2 VCC VCAS2 ED VSS npn13G2 Nx=1
* ---- offset trim: stacked cascodes (SUM ~2.3 V to the DAC drain ~0.6 V is > 1.6 V for one npn)
XQO1 EOP VCAS IOFSP VSS npn13G2 Nx=1
XQO2 SUMP VCAS2 EOP VSS npn13G2 Nx=1
XQO3 EON VCAS IOFSN VSS npn13G2 Nx=1
XQO4 SUMN VCAS2 EON VSS npn13G2 Nx=1
.ends gm_summer
