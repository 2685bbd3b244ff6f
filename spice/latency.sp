.subckt latency INP INN OUTP OUTN ITAPS0 ITAPS1 ITAPS2 ITAPS3 ITAPS4 ITAPS5 ITAPS6 ITAPS7 ITAPS8 IB VCC VSS
* ---- local always-on divider VCAS ~0.6 VCC, 25 kohm
XRD1 VCC VCAS VSS rppd w=1u l=38.6u
* 10 kohm (about 0.1 mA in 1 um: far under the kit's 1.2 mA/um)
XRD2 VCAS VSS VSS rppd w=1u l=58.1u
* 15 kohm
XCD1 VCAS VSS cap_cmim w=20u l=20u
* ~0.6 pF decoupling (F6)
* ---- lead: one CML buffer, IN -> D0, no tap on IN: tap 0 one cell (about 19 ps typ) after IN, so
* code 0 stays under what the latency scan finds in time at slow (about 61 ps) and code 63 reaches
* past it at fast (about 150 ps), with the chain's cells a little slower (MIM 4.55u)
* cell B (IN -> D0, tap 0)
XQBA D0N INP EB VSS npn13G2 Nx=1
XQBB D0P INN EB VSS npn13G2 Nx=1
XQBC EB VCAS TB VSS npn13G2 Nx=1
XQBT TB IB RB VSS npn13G2 Nx=1
XRBT RB VSS VSS rppd w=1u l=1.284u
XRBP VCC D0P VSS rppd w=1u l=2.06u
XCBP D0P VSS cap_cmim w=4u l=4u
XRBN VCC D0N VSS rppd w=1u l=2.06u
XCBN D0N VSS cap_cmim w=4u l=4u
* as the chain cells below (D0 carries tap 0's pair and cell 1, as each tap node does), MIM 4u: a
* little faster than theirs, so code 0 keeps its margin at slow; tap 0's edge is a chain cell's
* edge, not lim_amp's sharper one
* ---- tapped slow path: eight CML buffers, D(k-1) -> Dk
* cell 1
XQ1A D1N D0P E1 VSS npn13G2 Nx=1
XQ1B D1P D0N E1 VSS npn13G2 Nx=1
XQ1C E1 VCAS T1 VSS npn13G2 Nx=1
XQ1T T1 IB R1 VSS npn13G2 Nx=1
XR1T R1 VSS VSS rppd w=1u l=1.284u
XR1P VCC D1P VSS rppd w=1u l=2.06u
XC1P D1P VSS cap_cmim w=4.55u l=4.55u
XR1N VCC D1N VSS rppd w=1u l=2.06u
XC1N D1N VSS cap_cmim w=4.55u l=4.55u
* 0.5 mA: pair Nx=1, cascode Nx=1, tail Nx=1 on IB with 400 ohm (200 mV / 0.5 mA, as bias);
* loads 600 ohm (0.3 V swing); MIM CW x CW per side: the cell is RC-limited on purpose, so its
* delay is set by R*C (~0.69*600 ohm*~40 fF) and its edges are ~3x its delay, as interpolation needs.
* MIM 4.55u x 4.55u (~31 fF) per side in cells 1-7: segments of about 20 ps typ, 16 ps fast, 25 ps
* slow (4u: 17 and 13 ps, and code 63 at 125 ps at fast, inside what the scan finds in time; 4.4u:
* 156 ps at fast); the largest step then 3.4 ps typ (the budget's 3.5), 3.9 ps slow (the row's 5).
* Cell 8 4.95u (no next cell to load it). (Cell 1 was 3.4u while tap 0 was IN itself, lim_amp's
* sharper edge.)
* Sizes legal for the kit (Rppd.a width >= 0.5 um, Rppd.e length >= 0.5 um; rppd at most 1.2 mA a um
* of width, process specification): tail 1u x 1.284u carries 0.5 mA (0.5 mA/um), loads 1u x 2.06u
* at most 0.5 mA (0.5 mA/um).
* cell 2
XQ2A D2N D1P E2 VSS npn13G2 Nx=1
XQ2B D2P D1N E2 VSS npn13G2 Nx=1
XQ2C E2 VCAS T2 VSS npn13G2 Nx=1
XQ2T T2 IB R2 VSS npn13G2 Nx=1
XR2T R2 VSS VSS rppd w=1u l=1.284u
XR2P VCC D2P VSS rppd w=1u l=2.06u
XC2P D2P VSS cap_cmim w=4.55u l=4.55u
XR2N VCC D2N VSS rppd w=1u l=2.06u
XC2N D2N VSS cap_cmim w=4.55u l=4.55u
* cell 3
XQ3A D3N D2P E3 VSS npn13G2 Nx=1
XQ3B D3P D2N E3 VSS npn13G2 Nx=1
XQ3C E3 VCAS T3 VSS npn13G2 Nx=1
XQ3T T3 IB R3 VSS npn13G2 Nx=1
XR3T R3 VSS VSS rppd w=1u l=1.284u
XR3P VCC D3P VSS rppd w=1u l=2.06u
XC3P D3P VSS cap_cmim w=4.55u l=4.55u
XR3N VCC D3N VSS rppd w=1u l=2.06u
XC3N D3N VSS cap_cmim w=4.55u l=4.55u
* cell 4
XQ4A D4N D3P E4 VSS npn13G2 Nx=1
XQ4B D4P D3N E4 VSS npn13G2 Nx=1
XQ4C E4 VCAS T4 VSS npn13G2 Nx=1
XQ4T T4 IB R4 VSS npn13G2 Nx=1
XR4T R4 VSS VSS rppd w=1u l=1.284u
XR4P VCC D4P VSS rppd w=1u l=2.06u
XC4P D4P VSS cap_cmim w=4.55u l=4.55u
XR4N VCC D4N VSS rppd w=1u l=2.06u
XC4N D4N VSS cap_cmim w=4.55u l=4.55u
* cell 5
XQ5A D5N D4P E5 VSS npn13G2 Nx=1
XQ5B D5P D4N E5 VSS npn13G2 Nx=1
XQ5C E5 VCAS T5 VSS npn13G2 Nx=1
XQ5T T5 IB R5 VSS npn13G2 Nx=1
XR5T R5 VSS VSS rppd w=1u l=1.284u
XR5P VCC D5P VSS rppd w=1u l=2.06u
XC5P D5P VSS cap_cmim w=4.55u l=4.55u
XR5N VCC D5N VSS rppd w=1u l=2.06u
XC5N D5N VSS cap_cmim w=4.55u l=4.55u
* cell 6
XQ6A D6N D5P E6 VSS npn13G2 Nx=1
XQ6B D6P D5N E6 VSS npn13G2 Nx=1
XQ6C E6 VCAS T6 VSS npn13G2 Nx=1
XQ6T T6 IB R6 VSS npn13G2 Nx=1
XR6T R6 VSS VSS rppd w=1u l=1.284u
XR6P VCC D6P VSS rppd w=1u l=2.06u
XC6P D6P VSS cap_cmim w=4.55u l=4.55u
XR6N VCC D6N VSS rppd w=1u l=2.06u
XC6N D6N VSS cap_cmim w=4.55u l=4.55u
* cell 7
XQ7A D7N D6P E7 VSS npn13G2 Nx=1
XQ7B D7P D6N E7 VSS npn13G2 Nx=1
XQ7C E7 VCAS T7 VSS npn13G2 Nx=1
XQ7T T7 IB R7 VSS npn13G2 Nx=1
XR7T R7 VSS VSS rppd w=1u l=1.284u
XR7P VCC D7P VSS rppd w=1u l=2.06u
XC7P D7P VSS cap_cmim w=4.55u l=4.55u
XR7N VCC D7N VSS rppd w=1u l=2.06u
XC7N D7N VSS cap_cmim w=4.55u l=4.55u
* cell 8 (the top segment's end: k = 7 blends taps 7 and 8, so codes 56-63 are distinct)
XQ8A D8N D7P E8 VSS npn13G2 Nx=1
XQ8B D8P D7N E8 VSS npn13G2 Nx=1
XQ8C E8 VCAS T8 VSS npn13G2 Nx=1
XQ8T T8 IB R8 VSS npn13G2 Nx=1
XR8T R8 VSS VSS rppd w=1u l=1.284u
XR8P VCC D8P VSS rppd w=1u l=2.06u
XC8P D8P VSS cap_cmim w=4.95u l=4.95u
XR8N VCC D8N VSS rppd w=1u l=2.06u
XC8N D8N VSS cap_cmim w=4.95u l=4.95u
* cell 8 as cells 2-7; MIM 4.95u, 0.4u over the chain's (no next cell on D8: 0.5u over 4u left its
* segment 1.5 ps short; 0.6u over 4.4u slowed tap 8's edge, the top segment's fine steps 3.9-4.0 ps
* at slow against 3.7 elsewhere; 0.3u over it left the segment 2.5 ps short).
* Lead and cell 8: two cells (1 mA, 2.5 mW) and one tap pair more than the eight-tap leaf
* ---- tap output pairs: collectors summed on OUT; tail = ITAPSk through a cascode
XP0A OUTN D0P F0 VSS npn13G2 Nx=1
XP0B OUTP D0N F0 VSS npn13G2 Nx=1
XP0C F0 VCAS ITAPS0 VSS npn13G2 Nx=1
* Nx=1 pair and cascode: 0-2 mA (< 3 mA/unit); small, as nine hang on OUT
XP1A OUTN D1P F1 VSS npn13G2 Nx=1
XP1B OUTP D1N F1 VSS npn13G2 Nx=1
XP1C F1 VCAS ITAPS1 VSS npn13G2 Nx=1
XP2A OUTN D2P F2 VSS npn13G2 Nx=1
XP2B OUTP D2N F2 VSS npn13G2 Nx=1
XP2C F2 VCAS ITAPS2 VSS npn13G2 Nx=1
XP3A OUTN D3P F3 VSS npn13G2 Nx=1
XP3B OUTP D3N F3 VSS npn13G2 Nx=1
XP3C F3 VCAS ITAPS3 VSS npn13G2 Nx=1
XP4A OUTN D4P F4 VSS npn13G2 Nx=1
XP4B OUTP D4N F4 VSS npn13G2 Nx=1
XP4C F4 VCAS ITAPS4 VSS npn13G2 Nx=1
XP5A OUTN D5P F5 VSS npn13G2 Nx=1
XP5B OUTP D5N F5 VSS npn13G2 Nx=1
XP5C F5 VCAS ITAPS5 VSS npn13G2 Nx=1
XP6A OUTN D6P F6 VSS npn13G2 Nx=1
XP6B OUTP D6N F6 VSS npn13G2 Nx=1
XP6C F6 VCAS ITAPS6 VSS npn13G2 Nx=1
XP7A OUTN D7P F7 VSS npn13G2 Nx=1
XP7B OUTP D7N F7 VSS npn13G2 Nx=1
XP7C F7 VCAS ITAPS7 VSS npn13G2 Nx=1
XP8A OUTN D8P F8 VSS npn13G2 Nx=1
XP8B OUTP D8N F8 VSS npn13G2 Nx=1
XP8C F8 VCAS ITAPS8 VSS npn13G2 Nx=1
XROP VCC OUTP VSS rppd w=2u l=0.895u
* 150 ohm: 2 mA total tap current -> 0.3 V single-ended; OUT CM ~VCC-0.15 V; w = 2u: at most
* 2 mA plus the nine 10 uA bleeds (2.09 mA) in 2 um, 1.05 mA/um of the kit's 1.2; l 0.895u >= 0.5u
XRON VCC OUTN VSS rppd w=2u l=0.895u
.ends latency
