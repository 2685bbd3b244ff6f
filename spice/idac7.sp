.subckt idac7 B0 B1 B2 B3 B4 B5 B6 IREF IOUTP IOUTN IDLE VDD VSS params: unit=16
XMR  IREF IREF VSS VSS sg13_lv_nmos w=20u l=1u ng=4   ; reference diode, 100 uA
XMI  IREF IDLE VSS VSS sg13_lv_nmos w=8u l=0.13u      ; idle: gate line to VSS (~5 pF of unit gates)
CwR  IREF VSS 15f ; EST-WIRE gate line along the array (127 units, twice the 6-bit idac's)
* bleeds (L1): ~20 uA always on in each output (W/L 1/5 of the reference diode, same L, on its gate
* line), so the cascode that an output feeds is never held by a trickle when the sign leaves that
* side without units (one side at every code). At ~2 uA (the 6-bit idac's bleed) gm_summer's offset
* cascode on that side ran so starved at the fast corner (-40 C) that the transient's Newton stalled
* there: 20 bits of the front end took 1507 instead of 78 CPU-s (design notes, fast corner). Outside
* the code: both outputs gain the same ~20 uA (mismatch ~1 % of it, 0.02 mV at SUM, trimmed away),
* IOUTP - IOUTN unchanged; SUM's common mode 40 uA lower, ~1 mV. Off in idle with the reference.
XBP  IOUTP IREF VSS VSS sg13_lv_nmos w=4u l=1u        ; IOUTP bleed, ~20 uA
XBN  IOUTN IREF VSS VSS sg13_lv_nmos w=4u l=1u        ; IOUTN bleed, ~20 uA
* sign: B6B = not B6 (one inverter for the whole array, 8u / 4u: B6B holds the gates of every N
* path's upper switch, ~150 um, which the floating outputs kick on entering idle; at 1u it reached
* 1.33 V at fast, VDD 1.26 V, hand run of idle entry. The bits' inverters 4u / 2u for the same reason)
XI6p B6B B6 VDD VDD sg13_lv_pmos w=8u l=0.13u
XI6n B6B B6 VSS VSS sg13_lv_nmos w=4u l=0.13u
* half step: 1 unit, to IOUTP when B6, to IOUTN when !B6 (one switch a side, at the single width)
XSH  SH IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=1   ; 1 x unit source
XPH  IOUTP B6 SH VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=1  ; to IOUTP when B6
XNH  IOUTN B6B SH VSS sg13_lv_nmos w={max(0.3u,1u*unit/24)} l=0.13u m=1 ; to IOUTN when !B6
* magnitude bit 0: 2 unit(s); BB0 = not B0
XS0  S0 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=2   ; 2 x unit sources
XPA0 P0 B0 S0 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=2   ; P path: B0 ...
XPB0 IOUTP B6 P0 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=2  ; ... and B6
XNA0 N0 BB0 S0 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=2 ; N path: !B0 ...
XNB0 IOUTN B6B N0 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=2 ; ... and !B6
XI0p BB0 B0 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI0n BB0 B0 VSS VSS sg13_lv_nmos w=2u l=0.13u
* magnitude bit 1: 4 unit(s); BB1 = not B1
XS1  S1 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=4   ; 4 x unit sources
XPA1 P1 B1 S1 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=4   ; P path: B1 ...
XPB1 IOUTP B6 P1 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=4  ; ... and B6
XNA1 N1 BB1 S1 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=4 ; N path: !B1 ...
XNB1 IOUTN B6B N1 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=4 ; ... and !B6
XI1p BB1 B1 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI1n BB1 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u
* magnitude bit 2: 8 unit(s); BB2 = not B2
XS2  S2 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=8   ; 8 x unit sources
XPA2 P2 B2 S2 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=8   ; P path: B2 ...
XPB2 IOUTP B6 P2 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=8  ; ... and B6
XNA2 N2 BB2 S2 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=8 ; N path: !B2 ...
XNB2 IOUTN B6B N2 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=8 ; ... and !B6
XI2p BB2 B2 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI2n BB2 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u
* magnitude bit 3: 16 unit(s); BB3 = not B3
XS3  S3 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=16   ; 16 x unit sources
XPA3 P3 B3 S3 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=16   ; P path: B3 ...
XPB3 IOUTP B6 P3 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=16  ; ... and B6
XNA3 N3 BB3 S3 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=16 ; N path: !B3 ...
XNB3 IOUTN B6B N3 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=16 ; ... and !B6
XI3p BB3 B3 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI3n BB3 B3 VSS VSS sg13_lv_nmos w=2u l=0.13u
* magnitude bit 4: 32 unit(s); BB4 = not B4
XS4  S4 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=32   ; 32 x unit sources
XPA4 P4 B4 S4 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=32   ; P path: B4 ...
XPB4 IOUTP B6 P4 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=32  ; ... and B6
XNA4 N4 BB4 S4 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=32 ; N path: !B4 ...
XNB4 IOUTN B6B N4 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=32 ; ... and !B6
XI4p BB4 B4 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI4n BB4 B4 VSS VSS sg13_lv_nmos w=2u l=0.13u
* magnitude bit 5: 64 unit(s); BB5 = not B5
XS5  S5 IREF VSS VSS sg13_lv_nmos w={20u*unit/100} l=1u m=64   ; 64 x unit sources
XPA5 P5 B5 S5 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=64   ; P path: B5 ...
XPB5 IOUTP B6 P5 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=64  ; ... and B6
XNA5 N5 BB5 S5 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=64 ; N path: !B5 ...
XNB5 IOUTN B6B N5 VSS sg13_lv_nmos w={1.75*max(0.3u,1u*unit/24)} l=0.13u m=64 ; ... and !B6
XI5p BB5 B5 VDD VDD sg13_lv_pmos w=4u l=0.13u
XI5n BB5 B5 VSS VSS sg13_lv_nmos w=2u l=0.13u
CwP IOUTP VSS 30f ; EST-WIRE output rail along the array (twice the 6-bit idac's) and to gm_summer
CwN IOUTN VSS 30f ; EST-WIRE
.ends idac7
