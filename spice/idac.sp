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
