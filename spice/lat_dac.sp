* lat_dac: LAT_CODE (L0..L5, 1.2 V CMOS, bit 0 first) to the latency leaf's tap sink currents
* ITAPS0..7. sg13_lv, VDD domain. IREF = 100 uA sourced into the pin (from bias).
* Mapping (64 codes onto 8 taps, 7 segments x 8 fine steps + end saturation):
*   k = L5..L3 (coarse), f = L2..L0 (fine), u = 250 uA, total 8u = 2 mA at every code;
*   k = 0..6: ITAPS[k] = (8-f)*u, ITAPS[k+1] = f*u, every other tap 0;
*   k = 7 (codes 56..63): ITAPS7 = 8u (the slowest tap, saturated).
*   Code 8k+8 (tap k+1 alone) is the next step after 8k+7 (tap k : tap k+1 = 1 : 7), so the
*   coarse segments join by one fine step; latency is monotonic in the code by construction.
* Structure: a mirror of IREF makes four sources (fixed 1u, bit0 1u, bit1 2u, bit2 4u); each bit's
* source is steered by Lb onto line A (next tap) or line B (this tap); the fixed unit is on B.
* A 3-to-8 decoder of L5..L3 closes B->ITAPS[k] and A->ITAPS[k+1] (A->ITAPS7 at k = 7).
* The outputs sit at ~0.6 V (the latency leaf's cascode emitters); an open output floats to at
* most VCAS-Vbe(leak) ~1.1 V: every device stays within 1.32 V. IDLE high pulls the mirror gate low.
.subckt lat_dac L0 L1 L2 L3 L4 L5 IREF ITAPS0 ITAPS1 ITAPS2 ITAPS3 ITAPS4 ITAPS5 ITAPS6 ITAPS7 IDLE VDD VSS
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
* front-end run: over 900 CPU-s against 126 with 10 uA; design notes). 8 x 10 uA of off-tap current
* is 4 % of the 2 mA and code-independent; each unselected pair steers its 10 uA by its own tap.
XMK0 ITAPS0 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK1 ITAPS1 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK2 ITAPS2 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK3 ITAPS3 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK4 ITAPS4 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK5 ITAPS5 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK6 ITAPS6 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XMK7 ITAPS7 IREF VSS VSS sg13_lv_nmos w=2u l=1u ng=1
* ---- fine steering: Lb high puts the bit's current on A (tap k+1). Switch W scaled to current.
XMA1 A L0 S1 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMB1 B NL0 S1 VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XMA2 A L1 S2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMB2 B NL1 S2 VSS sg13_lv_nmos w=5u l=0.13u ng=1
XMA3 A L2 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=1
XMB3 B NL2 S3 VSS sg13_lv_nmos w=10u l=0.13u ng=1
* ---- complements of every code bit (static CMOS inverters, minimum-ish size)
XIN0 NL0 L0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP0 NL0 L0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN1 NL1 L1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP1 NL1 L1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN2 NL2 L2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP2 NL2 L2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN3 NL3 L3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP3 NL3 L3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN4 NL4 L4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP4 NL4 L4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XIN5 NL5 L5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIP5 NL5 L5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* ---- 3-to-8 decoder of k = L5..L3: NAND3 + inverter per output, DEC<t> high selects tap t
* DEC0: k = 0 (NL5 NL4 NL3)
XDN0A ND0 NL3 ND0X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN0B ND0X NL4 ND0Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN0C ND0Y NL5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP0A ND0 NL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP0B ND0 NL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP0C ND0 NL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDI0N DEC0 ND0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDI0P DEC0 ND0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* DEC1: k = 1 (NL5 NL4 L3)
XDN1A ND1 L3 ND1X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN1B ND1X NL4 ND1Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN1C ND1Y NL5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP1A ND1 L3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP1B ND1 NL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP1C ND1 NL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDI1N DEC1 ND1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDI1P DEC1 ND1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* DEC2: k = 2 (NL5 L4 NL3)
XDN2A ND2 NL3 ND2X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN2B ND2X L4 ND2Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN2C ND2Y NL5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP2A ND2 NL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP2B ND2 L4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP2C ND2 NL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDI2N DEC2 ND2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDI2P DEC2 ND2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* DEC3: k = 3 (NL5 L4 L3)
XDN3A ND3 L3 ND3X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN3B ND3X L4 ND3Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN3C ND3Y NL5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP3A ND3 L3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP3B ND3 L4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP3C ND3 NL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDI3N DEC3 ND3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDI3P DEC3 ND3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* DEC4: k = 4 (L5 NL4 NL3)
XDN4A ND4 NL3 ND4X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN4B ND4X NL4 ND4Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN4C ND4Y L5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP4A ND4 NL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP4B ND4 NL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP4C ND4 L5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDI4N DEC4 ND4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDI4P DEC4 ND4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* DEC5: k = 5 (L5 NL4 L3)
XDN5A ND5 L3 ND5X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN5B ND5X NL4 ND5Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN5C ND5Y L5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP5A ND5 L3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP5B ND5 NL4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP5C ND5 L5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDI5N DEC5 ND5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDI5P DEC5 ND5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* DEC6: k = 6 (L5 L4 NL3)
XDN6A ND6 NL3 ND6X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN6B ND6X L4 ND6Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN6C ND6Y L5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP6A ND6 NL3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP6B ND6 L4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP6C ND6 L5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDI6N DEC6 ND6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDI6P DEC6 ND6 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* DEC7: k = 7 (L5 L4 L3)
XDN7A ND7 L3 ND7X VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN7B ND7X L4 ND7Y VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDN7C ND7Y L5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XDP7A ND7 L3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP7B ND7 L4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDP7C ND7 L5 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDI7N DEC7 ND7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XDI7P DEC7 ND7 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
* ---- tap selection: B -> ITAPS[k], A -> ITAPS[k+1] (A -> ITAPS7 at k = 7). W = 20u for up to
* 2 mA at ~50 mV drop with Vgs ~0.8 V (slow, VDD 1.14 V)
XSB0 ITAPS0 DEC0 B VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSA0 ITAPS1 DEC0 A VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSB1 ITAPS1 DEC1 B VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSA1 ITAPS2 DEC1 A VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSB2 ITAPS2 DEC2 B VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSA2 ITAPS3 DEC2 A VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSB3 ITAPS3 DEC3 B VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSA3 ITAPS4 DEC3 A VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSB4 ITAPS4 DEC4 B VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSA4 ITAPS5 DEC4 A VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSB5 ITAPS5 DEC5 B VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSA5 ITAPS6 DEC5 A VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSB6 ITAPS6 DEC6 B VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSA6 ITAPS7 DEC6 A VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSB7 ITAPS7 DEC7 B VSS sg13_lv_nmos w=20u l=0.13u ng=2
XSA7 ITAPS7 DEC7 A VSS sg13_lv_nmos w=20u l=0.13u ng=2
.ends lat_dac
