* idac: 6-bit binary current DAC, sg13_lv, on VDD = 1.2 V. Parameter unit = LSB current in uA.
* IREF: 100 uA sourced into the pin (bias's IRxx line) feeds an nMOS diode; each bit i has 2^i unit
*   nMOS sources (one instance each, m = 2^i, so the kit's per-instance mismatch averages like a real
*   array) and an nMOS steering pair: B_i high sends its 2^i units to IOUTP, low to IOUTN, so IOUTP
*   sinks code*unit and IOUTN (63 - code)*unit, total constant (63*unit), each plus a ~2 uA bleed
*   (below). The pair's gates are the code pin B_i itself and its complement (one inverter a bit).
* Idle: bias switches this DAC's reference off (a pMOS in its copy's source, gate on IDLE), and XMI
*   pulls the gate line to VSS, so every unit source and both bleeds stop together: both outputs off.
*   No idle gate a bit is needed: a steering switch left closed in idle leads to a source that
*   carries nothing. (The first cut also opened both switches of every bit in idle, through two NOR
*   gates a bit: 48 of its 81 sg13_lv devices, each a full PSP103 evaluation at every Newton
*   iteration of every lane run; design review of the training round, T9.) Wake: the gate line
*   recharges from VSS on the reference's 100 uA; after 100 ns of idle the outputs are within 1 %
*   17.0 ns (unit 24) / 11.9 ns (unit 16) after IDLE falls, against 14.2 / 10.1 ns for the first cut,
*   whose line had decayed only to 0.13-0.15 V (typ, hand run of idle entry and wake, real bias).
* Sizes scale with unit: the reference diode is fixed (W=20u L=1u at 100 uA, Vov ~0.2 V); a unit
*   source is the same device at W = 20u*unit/100, so it runs at the same current density and Vgs
*   (ratio = unit/100 exactly). L = 1u for matching and output resistance. Switches: W = 1u*unit/24
*   (>= 0.3u) at l=0.13u, Vgs ~0.8 V with its source near 0.35 V. The complement inverters at 4u / 2u:
*   on entering idle the outputs float up within ~1 ns and kick the closed switches' gates through
*   their overlap; a 1u pMOS let BB5 reach 1.31 V at fast (VDD 1.26 V, hand run of idle entry).
* Compliance: IOUTP/IOUTN sit at 0.5-0.8 V on the emitters of npn13G2 cascodes in the CML leaf;
*   the sources need ~0.25 V, the switches ~0.15 V more. In idle the outputs float up to at most
*   VCAS - Vbe(0) ~ 1.0 V, and a closed switch takes its source's drain up with them (Vds ~1.0 V at
*   Vgs ~0): every sg13_lv terminal stays within 1.32 V of every other (F6).
.subckt idac B0 B1 B2 B3 B4 B5 IREF IOUTP IOUTN IDLE VDD VSS params: unit=24
XMR  IREF IREF VSS VSS sg13_lv_nmos w=20u l=1u ng=4   ; reference diode, 100 uA
XMI  IREF IDLE VSS VSS sg13_lv_nmos w=8u l=0.13u      ; idle: gate line to VSS (~3 pF of unit gates)
CwR  IREF VSS 10f ; EST-WIRE gate line along the array
* bleeds (L1): ~2 uA always on in each output (W/L 1/50 of the reference diode, same L, on its gate
* line), so the cascode or steering pair that an output feeds is never held by leakage alone at the
* end codes (code 0: IOUTP carries no unit). Outside the code: both outputs gain the same constant
* ~2 uA, so LSB, DNL and INL are unchanged, IOUTP - IOUTN is unchanged, and IOUTP at code 0 is the
* bleed (0.08 LSB at unit=24). Off in idle with the reference.
XBP  IOUTP IREF VSS VSS sg13_lv_nmos w=0.4u l=1u      ; IOUTP bleed, ~2 uA
XBN  IOUTN IREF VSS VSS sg13_lv_nmos w=0.4u l=1u      ; IOUTN bleed, ~2 uA
* bit 0: 1 unit(s); BB0 = not B0
XS0  S0 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=1   ; 1 x unit sources
XP0  IOUTP B0 S0 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=1 ; to IOUTP when B0
XN0  IOUTN BB0 S0 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=1 ; to IOUTN when !B0
XI0p BB0 B0 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI0n BB0 B0 VSS VSS sg13_lv_nmos w=2u l=0.13u
* bit 1: 2 unit(s); BB1 = not B1
XS1  S1 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=2   ; 2 x unit sources
XP1  IOUTP B1 S1 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=2 ; to IOUTP when B1
XN1  IOUTN BB1 S1 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=2 ; to IOUTN when !B1
XI1p BB1 B1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI1n BB1 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u
* bit 2: 4 unit(s); BB2 = not B2
XS2  S2 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=4   ; 4 x unit sources
XP2  IOUTP B2 S2 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=4 ; to IOUTP when B2
XN2  IOUTN BB2 S2 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=4 ; to IOUTN when !B2
XI2p BB2 B2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI2n BB2 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u
* bit 3: 8 unit(s); BB3 = not B3
XS3  S3 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=8   ; 8 x unit sources
XP3  IOUTP B3 S3 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=8 ; to IOUTP when B3
XN3  IOUTN BB3 S3 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=8 ; to IOUTN when !B3
XI3p BB3 B3 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI3n BB3 B3 VSS VSS sg13_lv_nmos w=2u l=0.13u
* bit 4: 16 unit(s); BB4 = not B4
XS4  S4 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=16   ; 16 x unit sources
XP4  IOUTP B4 S4 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=16 ; to IOUTP when B4
XN4  IOUTN BB4 S4 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=16 ; to IOUTN when !B4
XI4p BB4 B4 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI4n BB4 B4 VSS VSS sg13_lv_nmos w=2u l=0.13u
* bit 5: 32 unit(s); BB5 = not B5
XS5  S5 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=32   ; 32 x unit sources
XP5  IOUTP B5 S5 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=32 ; to IOUTP when B5
XN5  IOUTN BB5 S5 VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=32 ; to IOUTN when !B5
XI5p BB5 B5 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI5n BB5 B5 VSS VSS sg13_lv_nmos w=2u l=0.13u
CwP IOUTP VSS 20f ; EST-WIRE output rail along the array and to the CML leaf
CwN IOUTN VSS 20f ; EST-WIRE
.ends idac
