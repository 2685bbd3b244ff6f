* idac: 6-bit binary current DAC, sg13_lv, on VDD = 1.2 V. Parameter unit = LSB current in uA.
* IREF: 100 uA sourced into the pin (bias's IRxx line) feeds an nMOS diode; each bit i has 2^i unit
*   nMOS sources (one instance each, m = 2^i, so the kit's per-instance mismatch averages like a real
*   array) and an nMOS steering pair: B_i high sends its 2^i units to IOUTP, low to IOUTN, so IOUTP
*   sinks code*unit and IOUTN (63 - code)*unit, total constant (63*unit), each plus a ~2 uA bleed
*   (below). IDLE high opens both switches of every bit: both outputs off but for the bleeds, which
*   stop with the reference (bias switches the DACs' IREF off in idle).
* Sizes scale with unit: the reference diode is fixed (W=20u L=1u at 100 uA, Vov ~0.2 V); a unit
*   source is the same device at W = 20u*unit/100, so it runs at the same current density and Vgs
*   (ratio = unit/100 exactly). L = 1u for matching and output resistance. Switches: W = 1u*unit/24
*   (>= 0.3u) at l=0.13u, Vgs ~0.8 V with its source near 0.35 V.
* Compliance: IOUTP/IOUTN sit at 0.5-0.8 V on the emitters of npn13G2 cascodes in the CML leaf;
*   the sources need ~0.25 V, the switches ~0.15 V more. In idle the outputs float up to at most
*   VCAS - Vbe(0) ~ 1.0 V: every sg13_lv terminal stays within 1.32 V of every other (F6).
.subckt idac B0 B1 B2 B3 B4 B5 IREF IOUTP IOUTN IDLE VDD VSS params: unit=24
XMR  IREF IREF VSS VSS sg13_lv_nmos w=20u l=1u ng=4   ; reference diode, 100 uA
CwR  IREF VSS 10f ; EST-WIRE gate line along the array
* bleeds (L1): ~2 uA always on in each output (W/L 1/50 of the reference diode, same L, on its gate
* line), so the cascode or steering pair that an output feeds is never held by leakage alone at the
* end codes (code 0: IOUTP carries no unit). Outside the code: both outputs gain the same constant
* ~2 uA, so LSB, DNL and INL are unchanged, IOUTP - IOUTN is unchanged, and IOUTP at code 0 is the
* bleed (0.08 LSB at unit=24). Off in idle with the reference (bias stops IREF in idle).
XBP  IOUTP IREF VSS VSS sg13_lv_nmos w=0.4u l=1u      ; IOUTP bleed, ~2 uA
XBN  IOUTN IREF VSS VSS sg13_lv_nmos w=0.4u l=1u      ; IOUTN bleed, ~2 uA
* bit 0: 1 unit(s)
XS0  S0 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=1   ; 1 x unit sources
XP0  IOUTP GP0 S0 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=1 ; to IOUTP when B0
XN0  IOUTN GN0 S0 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=1 ; to IOUTN when !B0
* GP0 = NOR(!B0, IDLE), GN0 = NOR(B0, IDLE); inverter first
XI0p BB0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI0n BB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA0p1 VDD IDLE A0 VDD sg13_lv_pmos w=1.5u l=0.13u
XA0p2 A0 BB0 GP0 VDD sg13_lv_pmos w=1.5u l=0.13u
XA0n1 GP0 BB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA0n2 GP0 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC0p1 VDD IDLE C0 VDD sg13_lv_pmos w=1.5u l=0.13u
XC0p2 C0 B0 GN0 VDD sg13_lv_pmos w=1.5u l=0.13u
XC0n1 GN0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC0n2 GN0 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 1: 2 unit(s)
XS1  S1 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=2   ; 2 x unit sources
XP1  IOUTP GP1 S1 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=2 ; to IOUTP when B1
XN1  IOUTN GN1 S1 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=2 ; to IOUTN when !B1
* GP1 = NOR(!B1, IDLE), GN1 = NOR(B1, IDLE); inverter first
XI1p BB1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI1n BB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA1p1 VDD IDLE A1 VDD sg13_lv_pmos w=1.5u l=0.13u
XA1p2 A1 BB1 GP1 VDD sg13_lv_pmos w=1.5u l=0.13u
XA1n1 GP1 BB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA1n2 GP1 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC1p1 VDD IDLE C1 VDD sg13_lv_pmos w=1.5u l=0.13u
XC1p2 C1 B1 GN1 VDD sg13_lv_pmos w=1.5u l=0.13u
XC1n1 GN1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC1n2 GN1 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 2: 4 unit(s)
XS2  S2 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=4   ; 4 x unit sources
XP2  IOUTP GP2 S2 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=4 ; to IOUTP when B2
XN2  IOUTN GN2 S2 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=4 ; to IOUTN when !B2
* GP2 = NOR(!B2, IDLE), GN2 = NOR(B2, IDLE); inverter first
XI2p BB2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI2n BB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA2p1 VDD IDLE A2 VDD sg13_lv_pmos w=1.5u l=0.13u
XA2p2 A2 BB2 GP2 VDD sg13_lv_pmos w=1.5u l=0.13u
XA2n1 GP2 BB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA2n2 GP2 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC2p1 VDD IDLE C2 VDD sg13_lv_pmos w=1.5u l=0.13u
XC2p2 C2 B2 GN2 VDD sg13_lv_pmos w=1.5u l=0.13u
XC2n1 GN2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC2n2 GN2 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 3: 8 unit(s)
XS3  S3 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=8   ; 8 x unit sources
XP3  IOUTP GP3 S3 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=8 ; to IOUTP when B3
XN3  IOUTN GN3 S3 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=8 ; to IOUTN when !B3
* GP3 = NOR(!B3, IDLE), GN3 = NOR(B3, IDLE); inverter first
XI3p BB3 B3 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI3n BB3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA3p1 VDD IDLE A3 VDD sg13_lv_pmos w=1.5u l=0.13u
XA3p2 A3 BB3 GP3 VDD sg13_lv_pmos w=1.5u l=0.13u
XA3n1 GP3 BB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA3n2 GP3 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC3p1 VDD IDLE C3 VDD sg13_lv_pmos w=1.5u l=0.13u
XC3p2 C3 B3 GN3 VDD sg13_lv_pmos w=1.5u l=0.13u
XC3n1 GN3 B3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC3n2 GN3 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 4: 16 unit(s)
XS4  S4 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=16   ; 16 x unit sources
XP4  IOUTP GP4 S4 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=16 ; to IOUTP when B4
XN4  IOUTN GN4 S4 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=16 ; to IOUTN when !B4
* GP4 = NOR(!B4, IDLE), GN4 = NOR(B4, IDLE); inverter first
XI4p BB4 B4 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI4n BB4 B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA4p1 VDD IDLE A4 VDD sg13_lv_pmos w=1.5u l=0.13u
XA4p2 A4 BB4 GP4 VDD sg13_lv_pmos w=1.5u l=0.13u
XA4n1 GP4 BB4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA4n2 GP4 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC4p1 VDD IDLE C4 VDD sg13_lv_pmos w=1.5u l=0.13u
XC4p2 C4 B4 GN4 VDD sg13_lv_pmos w=1.5u l=0.13u
XC4n1 GN4 B4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC4n2 GN4 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* bit 5: 32 unit(s)
XS5  S5 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=32   ; 32 x unit sources
XP5  IOUTP GP5 S5 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=32 ; to IOUTP when B5
XN5  IOUTN GN5 S5 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=32 ; to IOUTN when !B5
* GP5 = NOR(!B5, IDLE), GN5 = NOR(B5, IDLE); inverter first
XI5p BB5 B5 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI5n BB5 B5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA5p1 VDD IDLE A5 VDD sg13_lv_pmos w=1.5u l=0.13u
XA5p2 A5 BB5 GP5 VDD sg13_lv_pmos w=1.5u l=0.13u
XA5n1 GP5 BB5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XA5n2 GP5 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC5p1 VDD IDLE C5 VDD sg13_lv_pmos w=1.5u l=0.13u
XC5p2 C5 B5 GN5 VDD sg13_lv_pmos w=1.5u l=0.13u
XC5n1 GN5 B5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XC5n2 GN5 IDLE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
CwP IOUTP VSS 20f ; EST-WIRE output rail along the array and to the CML leaf
CwN IOUTN VSS 20f ; EST-WIRE
.ends idac
