* gm_summer: the DFE summing node. Main npn13G2 pair (input at VCM = VCC-0.65 V from the CTLE)
* into R_SUM = 60 ohm loads; the tap pair steers ITAPP out of SUMP while FBP is high (subtracts h1
* of a previous 1); ITAPN is dumped to VCC (F6: tap off dumps, never stops); IOFSP/IOFSN drawn out
* of SUMP/SUMN through stacked npn cascodes (offset trim).
* Main path: 2 mA per side, split tails, 125 ohm emitter degeneration: IN->SUM ~0.8 V/V,
* linear to about +-150 mV per side (CTLE cursor 150-250 mVppd).
* SUM CM = VCC - (60 ohm * side current + 13 ohm * total) ~ VCC-0.2 V (window -0.15 ... -0.35 V).
* Tails per doc/blocks.md: npn on IB at the 0.5 mA/unit density with a 200 mV emitter resistor,
* cascoded by an npn on the local VCAS divider (IBL falls to VSS in idle).
.subckt gm_summer INP INN FBP FBN SUMP SUMN ITAPP ITAPN IOFSP IOFSN IB VCC VSS
* ---- local always-on divider: VCAS2 ~0.8 VCC (upper cascodes), VCAS ~0.58 VCC (tail cascodes);
* 0.58 (not 0.6) leaves Vce >= 0.3 V on both tail and cascode with the pair emitters at ~0.95 V (slow).
* 25 kohm total: ~100 uA, stiff against ~10 uA of cascode base current.
XRD1 VCC VCAS2 VSS rppd w=1u l=19.2u
* 5.0 kohm (257 ohm/sq, 70 ohm.um heads)
XRD2 VCAS2 VCAS VSS rppd w=1u l=21.1u
* 5.5 kohm
XRD3 VCAS VSS VSS rppd w=1u l=56.2u
* 14.5 kohm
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
* ---- main pair: two Nx=1 instances per side (matched pair, per-instance mismatch), 1 mA each
XQ1A SUMN INP EP VSS npn13G2 Nx=1
XQ1B SUMN INP EP VSS npn13G2 Nx=1
XQ2A SUMP INN EN VSS npn13G2 Nx=1
XQ2B SUMP INN EN VSS npn13G2 Nx=1
XRDG EP EN VSS rppd w=4u l=1.128u
* 90 ohm between emitters (45 ohm a side): gain R_SUM/(re+rx+Re) ~ 60/(13+18+45) = 0.8 V/V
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
