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
*   its bleed; the sources that the magnitude leaves out have no path (both of their paths open),
*   so SUM's common mode current is |2c - 127| x unit plus the two bleeds (16 + 40 uA at balance,
*   2.03 mA + 40 uA at codes 0 and 127).
* Array: a half-step source of 1 unit (always on, to the side of the sign) and magnitude bits
*   i = 0..5 of 2^(i+1) units, 127 unit sources in all (one instance each, m = weight, so the kit's
*   per-instance mismatch averages like a real array). Magnitude bit i is B_i for B6 = 1 and not B_i
*   for B6 = 0, so bit i's units go to IOUTP when B6 = B_i = 1, to IOUTN when B6 = B_i = 0, and
*   nowhere when B_i differs from B6. Each bit has two paths of two series nMOS switches, so the
*   AND is in the switches themselves: source -[B_i]-[B6]- IOUTP and source -[!B_i]-[!B6]- IOUTN.
*   Codes 63 -> 64 move only the half-step unit from IOUTN to IOUTP: the middle carry cannot be
*   non-monotonic; each half is a binary 6-bit DAC of 2-unit steps (carries as the 6-bit idac's).
* Idle: bias switches this DAC's reference off (a pMOS in its copy's source, gate on IDLE), and XMI
*   pulls the gate line to VSS, so every unit source and both bleeds stop together: both outputs
*   off. No idle gate a bit is needed: a path left closed in idle leads to a source that carries
*   nothing. (The first cut gated every path with IDLE in NOR gates: 80 of its 118
*   sg13_lv devices, each a full PSP103 evaluation at every Newton iteration; design review of the
*   training round, T9.) Wake: the gate line recharges from VSS on the reference's 100 uA; after
*   100 ns of idle the outputs are within 1 % 22.5 ns after IDLE falls (first cut: 18.6 ns, its line
*   had decayed only to 0.16 V; typ, hand run of idle entry and wake on the real bias).
* Sizes as the 6-bit idac: reference diode W=20u L=1u at 100 uA (Vov ~0.2 V); a unit source is the
*   same device at W = 20u*unit/100 (same current density and Vgs, ratio = unit/100 exactly), L = 1u
*   for matching and output resistance. Switches at l=0.13u: the one switch of the 6-bit idac (and
*   of the half step here) has W = 1u*unit/24 (>= 0.3u); a magnitude path has two in series, each at
*   1.75 times that width. The closed switches work as cascodes of the unit sources (their gates at
*   VDD set the sources' drains), and at 1.75 times the stack holds the drains where the single
*   switch did: every output current at every code within 0.43 uA (0.02 %) of the first cut's at
*   typ, 0.75 uA at slow (twice the width: +0.5 %, and the half step out of step by 0.005 LSB).
*   A source with no path has its drain at VSS; it recharges in well under a calibration window
*   when its bit is turned on again (the code changes only during offset calibration).
* Compliance: IOUTP/IOUTN sit at 0.5-0.8 V on the emitters of npn13G2 cascodes in gm_summer; the
*   sources need ~0.25 V, the switches ~0.15 V more. An output carrying only its bleed (one side at
*   every code) or nothing (both in idle) floats up to at most VCAS - Vbe(0) ~ 1.0 V, as the 6-bit
*   idac's at code 0, and takes a closed path's inner nodes with it: every sg13_lv terminal stays
*   within 1.32 V of every other (F6).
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
