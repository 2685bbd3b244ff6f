.subckt lat_dac L0 L1 L2 L3 L4 L5 IREF ITAPS0 ITAPS1 ITAPS2 ITAPS3 ITAPS4 ITAPS5 ITAPS6 ITAPS7 ITAPS8 IDLE VDD VSS
* ---- reference mirror: unit nMOS W/L = 5u/0.5u at 50 uA (Vov ~0.2 V, Vdsat well under the
* ~0.45 V left at the source drains); reference = 2 units (100 uA), each output unit u = 5 units
XMR IREF IREF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=2
XMI IREF IDLE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* idle: shorts the mirror gate (the 100 uA from bias then flows in this switch, or bias stops it)
XMU0 S0 IREF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=5
* fixed unit (250 uA), always on line B
XMB0 B VDD S0 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
* always-on switch: same drop as the steered units
XMU1 S1 IREF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=5
* bit 0 source: 1u = 250 uA
XMU2 S2 IREF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=10
* bit 1 source: 2u = 500 uA
XMU3 S3 IREF VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 m=20
* bit 2 source: 4u = 1 mA
* ---- keep-alive bleeds, ~10 uA on every output (W/L 1/5 of a 50 uA unit): an unselected tap's pin
* and its cascode emitter were otherwise held only by leakage, and the closed loop's operating point
* then failed for some codes. 2 uA (the first size) was not enough at fast (-40 C): with the loop
* chattering on a quiet input, Newton stalled on the unselected taps' cascodes (20 bits of the
* front-end run: over 900 CPU-s against 126 with 10 uA; design notes). 9 x 10 uA of off-tap current
* is 4.5 % of the 2 mA and code-independent; each unselected pair steers its 10 uA by its own tap.
XMK0 ITAPS0 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK1 ITAPS1 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK2 ITAPS2 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK3 ITAPS3 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK4 ITAPS4 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK5 ITAPS5 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK6 ITAPS6 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK7 ITAPS7 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK8 ITAPS8 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* ---- fine steering: Lb high puts the bit's current on A (tap k+1). Switch W scaled to current.
XMA1 A L0 S1 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMB1 B NL0 S1 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMA2 A L1 S2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMB2 B NL1 S2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMA3 A L2 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMB3 B NL2 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=1
* ---- complements of every code bit (static CMOS inverters, 4u / 2u: they hold the trees' and the
* steering switches' gates, which the outputs kick through the overlap when they float up on entering
* idle; at 1u / 0.5u NL5 reached 1.31 V at fast, VDD 1.26 V, hand run of idle entry)
XIN0 NL0 L0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP0 NL0 L0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIN1 NL1 L1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP1 NL1 L1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIN2 NL2 L2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP2 NL2 L2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIN3 NL3 L3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP3 NL3 L3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIN4 NL4 L4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP4 NL4 L4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XIN5 NL5 L5 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XIP5 NL5 L5 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
* ---- selection trees: B -> ITAPS[k], A -> ITAPS[k+1], k = L5..L3 (k = 7: taps 7 and 8). Every
* path is three series switches, one a level. The first cut's one switch a path was W = 20u (ng=2)
* for up to 2 mA at ~50 mV drop with Vgs ~0.8 V (slow, VDD 1.14 V); here three in series, each at
* 57u (ng=6). The switches and the steering pair above them work as cascodes of the sources (gates
* at VDD), so the stack's width is the one that holds the sources' drains where the single switch
* did: every tap current at every code within 1.0 uA (0.05 %) of the first cut's at typ and 5.0 uA
* (0.3 %) at slow, compliance unchanged (60u: +0.95 % at slow). The inner nodes carry only the
* selected path's current (no leak path to VSS).
* B tree: level L5 (B -> BH / BL), level L4, level L3 to the taps
XBH  BH   L5  B  VSS sg13_lv_nmos w=57u l=0.13u ng=6
XBL  BL   NL5 B  VSS sg13_lv_nmos w=57u l=0.13u ng=6
XBHH BHH  L4  BH VSS sg13_lv_nmos w=57u l=0.13u ng=6
XBHL BHL  NL4 BH VSS sg13_lv_nmos w=57u l=0.13u ng=6
XBLH BLH  L4  BL VSS sg13_lv_nmos w=57u l=0.13u ng=6
XBLL BLL  NL4 BL VSS sg13_lv_nmos w=57u l=0.13u ng=6
XSB0 ITAPS0 NL3 BLL VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 0
XSB1 ITAPS1 L3  BLL VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 1
XSB2 ITAPS2 NL3 BLH VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 2
XSB3 ITAPS3 L3  BLH VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 3
XSB4 ITAPS4 NL3 BHL VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 4
XSB5 ITAPS5 L3  BHL VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 5
XSB6 ITAPS6 NL3 BHH VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 6
XSB7 ITAPS7 L3  BHH VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 7
* A tree: the same, each leaf one tap further (k = 7 on ITAPS8, the latency leaf's ninth tap: codes
* 56-63 blend taps 7 and 8, every one of the 64 codes a distinct current split)
XAH  AH   L5  A  VSS sg13_lv_nmos w=57u l=0.13u ng=6
XAL  AL   NL5 A  VSS sg13_lv_nmos w=57u l=0.13u ng=6
XAHH AHH  L4  AH VSS sg13_lv_nmos w=57u l=0.13u ng=6
XAHL AHL  NL4 AH VSS sg13_lv_nmos w=57u l=0.13u ng=6
XALH ALH  L4  AL VSS sg13_lv_nmos w=57u l=0.13u ng=6
XALL ALL  NL4 AL VSS sg13_lv_nmos w=57u l=0.13u ng=6
XSA0 ITAPS1 NL3 ALL VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 0
XSA1 ITAPS2 L3  ALL VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 1
XSA2 ITAPS3 NL3 ALH VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 2
XSA3 ITAPS4 L3  ALH VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 3
XSA4 ITAPS5 NL3 AHL VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 4
XSA5 ITAPS6 L3  AHL VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 5
XSA6 ITAPS7 NL3 AHH VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 6
XSA7 ITAPS8 L3  AHH VSS sg13_lv_nmos w=57u l=0.13u ng=6   ; k = 7
.ends lat_dac
