* idac7: 7-bit offset-trim current DAC in sign-magnitude form, sg13_lv, on VDD = 1.2 V.
* Parameter unit = LSB current in uA. Code c = B6..B0 (binary, 0..127); the difference it makes is
*   IOUTP - IOUTN = (2c - 127) x unit, the same transfer as a 127-unit steering DAC (IOUTP c units,
*   IOUTN 127 - c), balance between codes 63 and 64, one code = 2 units of difference.
* Why not a 127-unit steering array: a steering DAC draws its whole full scale out of SUMP + SUMN at
*   every code, and the part min(c, 127 - c) x unit of it on both sides only adds common mode. At
*   unit = 16 uA that would be 2.03 mA (the 6-bit trim: 1.01 mA): SUM's common mode ~43 mV lower
*   again (60 ohm x 0.5 mA a side + 13 ohm x 1 mA), inside a window of VCC-0.15 ... -0.35 V, and
*   2.5 mW more from VCC. Here only the difference is drawn: the side that the sign B6 picks sinks
*   (2m + 1) x unit, m the magnitude (m = c - 64 for B6 = 1, 63 - c for B6 = 0), the other side only
*   its bleed; the sources that the magnitude leaves out are switched off (both switches open), so
*   SUM's common mode current is |2c - 127| x unit plus the two bleeds (16 + 40 uA at balance, 2.03 mA + 40 uA at codes 0 and 127).
* Array: a half-step source of 1 unit (always on, to the side of the sign) and magnitude bits
*   i = 0..5 of 2^(i+1) units, 127 unit sources in all (one instance each, m = weight, so the kit's
*   per-instance mismatch averages like a real array). Magnitude bit i is B_i for B6 = 1 and not B_i
*   for B6 = 0, so bit i's units go to IOUTP when B6 = B_i = 1, to IOUTN when B6 = B_i = 0, and
*   nowhere when B_i differs from B6: GP_i = NOR(!B6, !B_i, IDLE), GN_i = NOR(B6, B_i, IDLE).
*   Codes 63 -> 64 move only the half-step unit from IOUTN to IOUTP: the middle carry cannot be
*   non-monotonic; each half is a binary 6-bit DAC of 2-unit steps (carries as the 6-bit idac's).
* IDLE high opens every switch: both outputs off but for the bleeds, which stop with the reference
*   (bias switches the DACs' IREF off in idle).
* Sizes as the 6-bit idac: reference diode W=20u L=1u at 100 uA (Vov ~0.2 V); a unit source is the
*   same device at W = 20u*unit/100 (same current density and Vgs, ratio = unit/100 exactly), L = 1u
*   for matching and output resistance. Switches W = 1u*unit/24 (>= 0.3u) at l=0.13u, Vgs ~0.8 V.
*   A switched-off source's drain falls to VSS; it recharges in well under a calibration window when
*   its bit is turned on again (the code changes only during offset calibration).
* Compliance: IOUTP/IOUTN sit at 0.5-0.8 V on the emitters of npn13G2 cascodes in gm_summer; the
*   sources need ~0.25 V, the switches ~0.15 V more. An output carrying only its bleed (one side at
*   every code) or nothing (both in idle) floats up to at most VCAS - Vbe(0) ~ 1.0 V, as the 6-bit idac's at code
*   0: every sg13_lv terminal stays within 1.32 V of every other (F6).
.subckt idac7 B0 B1 B2 B3 B4 B5 B6 IREF IOUTP IOUTN IDLE VDD VSS params: unit=16
XMR  IREF IREF VSS VSS sg13_lv_nmos w=20u l=1u ng=4   ; reference diode, 100 uA
CwR  IREF VSS 15f ; EST-WIRE gate line along the array (127 units, twice the 6-bit idac's)
* bleeds (L1): ~20 uA always on in each output (W/L 1/5 of the reference diode, same L, on its gate
* line), so the cascode that an output feeds is never held by a trickle when the sign leaves that
* side without units (one side at every code). At ~2 uA (the 6-bit idac's bleed) gm_summer's offset
* cascode on that side ran so starved at the fast corner (-40 C) that the transient's Newton stalled
* there: 20 bits of the front end took 1507 instead of 78 CPU-s (design notes, fast corner). Outside
* the code: both outputs gain the same ~20 uA (mismatch ~1 % of it, 0.02 mV at SUM, trimmed away),
* IOUTP - IOUTN unchanged; SUM's common mode 40 uA lower, ~1 mV.
XBP  IOUTP IREF VSS VSS sg13_lv_nmos w=4u l=1u        ; IOUTP bleed, ~20 uA
XBN  IOUTN IREF VSS VSS sg13_lv_nmos w=4u l=1u        ; IOUTN bleed, ~20 uA
* sign: B6B = not B6 (one inverter for the whole array)
XI6p B6B B6 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI6n B6B B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* half step: 1 unit, to IOUTP when B6, to IOUTN when !B6; GPH = NOR(B6B, IDLE), GNH = NOR(B6, IDLE)
XSH  SH IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=1   ; 1 x unit source
XPH  IOUTP GPH SH VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=1 ; to IOUTP when B6
XNH  IOUTN GNH SH VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=1 ; to IOUTN when !B6
XAHp1 VDD IDLE AH VDD sg13_lv_pmos w=1.5u l=0.13u
XAHp2 AH B6B GPH VDD sg13_lv_pmos w=1.5u l=0.13u
XAHn1 GPH B6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XAHn2 GPH IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCHp1 VDD IDLE CH VDD sg13_lv_pmos w=1.5u l=0.13u
XCHp2 CH B6 GNH VDD sg13_lv_pmos w=1.5u l=0.13u
XCHn1 GNH B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCHn2 GNH IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* magnitude bits: three-input NORs, pMOS stack of three at W = 2u (static gates, no speed needed)
* bit 0: 2 unit(s)
XS0  S0 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=2   ; 2 x unit sources
XP0  IOUTP GP0 S0 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=2 ; to IOUTP when B6 and B0
XN0  IOUTN GN0 S0 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=2 ; to IOUTN when !B6 and !B0
* GP0 = NOR(B6B, BB0, IDLE), GN0 = NOR(B6, B0, IDLE); inverter first
XI0p BB0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI0n BB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA0p1 VDD IDLE A0 VDD sg13_lv_pmos w=2u l=0.13u
XA0p2 A0 B6B D0 VDD sg13_lv_pmos w=2u l=0.13u
XA0p3 D0 BB0 GP0 VDD sg13_lv_pmos w=2u l=0.13u
XA0n1 GP0 BB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA0n2 GP0 B6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA0n3 GP0 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC0p1 VDD IDLE C0 VDD sg13_lv_pmos w=2u l=0.13u
XC0p2 C0 B6 E0 VDD sg13_lv_pmos w=2u l=0.13u
XC0p3 E0 B0 GN0 VDD sg13_lv_pmos w=2u l=0.13u
XC0n1 GN0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC0n2 GN0 B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC0n3 GN0 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 1: 4 unit(s)
XS1  S1 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=4   ; 4 x unit sources
XP1  IOUTP GP1 S1 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=4 ; to IOUTP when B6 and B1
XN1  IOUTN GN1 S1 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=4 ; to IOUTN when !B6 and !B1
* GP1 = NOR(B6B, BB1, IDLE), GN1 = NOR(B6, B1, IDLE); inverter first
XI1p BB1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI1n BB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA1p1 VDD IDLE A1 VDD sg13_lv_pmos w=2u l=0.13u
XA1p2 A1 B6B D1 VDD sg13_lv_pmos w=2u l=0.13u
XA1p3 D1 BB1 GP1 VDD sg13_lv_pmos w=2u l=0.13u
XA1n1 GP1 BB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA1n2 GP1 B6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA1n3 GP1 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC1p1 VDD IDLE C1 VDD sg13_lv_pmos w=2u l=0.13u
XC1p2 C1 B6 E1 VDD sg13_lv_pmos w=2u l=0.13u
XC1p3 E1 B1 GN1 VDD sg13_lv_pmos w=2u l=0.13u
XC1n1 GN1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC1n2 GN1 B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC1n3 GN1 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 2: 8 unit(s)
XS2  S2 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=8   ; 8 x unit sources
XP2  IOUTP GP2 S2 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=8 ; to IOUTP when B6 and B2
XN2  IOUTN GN2 S2 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=8 ; to IOUTN when !B6 and !B2
* GP2 = NOR(B6B, BB2, IDLE), GN2 = NOR(B6, B2, IDLE); inverter first
XI2p BB2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI2n BB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA2p1 VDD IDLE A2 VDD sg13_lv_pmos w=2u l=0.13u
XA2p2 A2 B6B D2 VDD sg13_lv_pmos w=2u l=0.13u
XA2p3 D2 BB2 GP2 VDD sg13_lv_pmos w=2u l=0.13u
XA2n1 GP2 BB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA2n2 GP2 B6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA2n3 GP2 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC2p1 VDD IDLE C2 VDD sg13_lv_pmos w=2u l=0.13u
XC2p2 C2 B6 E2 VDD sg13_lv_pmos w=2u l=0.13u
XC2p3 E2 B2 GN2 VDD sg13_lv_pmos w=2u l=0.13u
XC2n1 GN2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC2n2 GN2 B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC2n3 GN2 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 3: 16 unit(s)
XS3  S3 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=16   ; 16 x unit sources
XP3  IOUTP GP3 S3 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=16 ; to IOUTP when B6 and B3
XN3  IOUTN GN3 S3 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=16 ; to IOUTN when !B6 and !B3
* GP3 = NOR(B6B, BB3, IDLE), GN3 = NOR(B6, B3, IDLE); inverter first
XI3p BB3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI3n BB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA3p1 VDD IDLE A3 VDD sg13_lv_pmos w=2u l=0.13u
XA3p2 A3 B6B D3 VDD sg13_lv_pmos w=2u l=0.13u
XA3p3 D3 BB3 GP3 VDD sg13_lv_pmos w=2u l=0.13u
XA3n1 GP3 BB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA3n2 GP3 B6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA3n3 GP3 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC3p1 VDD IDLE C3 VDD sg13_lv_pmos w=2u l=0.13u
XC3p2 C3 B6 E3 VDD sg13_lv_pmos w=2u l=0.13u
XC3p3 E3 B3 GN3 VDD sg13_lv_pmos w=2u l=0.13u
XC3n1 GN3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC3n2 GN3 B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC3n3 GN3 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 4: 32 unit(s)
XS4  S4 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=32   ; 32 x unit sources
XP4  IOUTP GP4 S4 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=32 ; to IOUTP when B6 and B4
XN4  IOUTN GN4 S4 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=32 ; to IOUTN when !B6 and !B4
* GP4 = NOR(B6B, BB4, IDLE), GN4 = NOR(B6, B4, IDLE); inverter first
XI4p BB4 B4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI4n BB4 B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA4p1 VDD IDLE A4 VDD sg13_lv_pmos w=2u l=0.13u
XA4p2 A4 B6B D4 VDD sg13_lv_pmos w=2u l=0.13u
XA4p3 D4 BB4 GP4 VDD sg13_lv_pmos w=2u l=0.13u
XA4n1 GP4 BB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA4n2 GP4 B6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA4n3 GP4 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC4p1 VDD IDLE C4 VDD sg13_lv_pmos w=2u l=0.13u
XC4p2 C4 B6 E4 VDD sg13_lv_pmos w=2u l=0.13u
XC4p3 E4 B4 GN4 VDD sg13_lv_pmos w=2u l=0.13u
XC4n1 GN4 B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC4n2 GN4 B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC4n3 GN4 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 5: 64 unit(s)
XS5  S5 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=64   ; 64 x unit sources
XP5  IOUTP GP5 S5 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=64 ; to IOUTP when B6 and B5
XN5  IOUTN GN5 S5 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=64 ; to IOUTN when !B6 and !B5
* GP5 = NOR(B6B, BB5, IDLE), GN5 = NOR(B6, B5, IDLE); inverter first
XI5p BB5 B5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI5n BB5 B5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA5p1 VDD IDLE A5 VDD sg13_lv_pmos w=2u l=0.13u
XA5p2 A5 B6B D5 VDD sg13_lv_pmos w=2u l=0.13u
XA5p3 D5 BB5 GP5 VDD sg13_lv_pmos w=2u l=0.13u
XA5n1 GP5 BB5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA5n2 GP5 B6B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA5n3 GP5 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC5p1 VDD IDLE C5 VDD sg13_lv_pmos w=2u l=0.13u
XC5p2 C5 B6 E5 VDD sg13_lv_pmos w=2u l=0.13u
XC5p3 E5 B5 GN5 VDD sg13_lv_pmos w=2u l=0.13u
XC5n1 GN5 B5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC5n2 GN5 B6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC5n3 GN5 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CwP IOUTP VSS 30f ; EST-WIRE output rail along the array (twice the 6-bit idac's) and to gm_summer
CwN IOUTN VSS 30f ; EST-WIRE
.ends idac7
