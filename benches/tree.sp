* tree bench: the CML tree (spice/cml_tree.sp) on the lane's bias, PRBS7 at 10 Gb/s
* D and E: PRBS7 at 10 Gb/s (160 bits) from ideal CML-level sources with 20 ps edges, a 2 ps RC on
* each; CK: 10 GHz CML-level clock, rising mid-bit. IB: the lane's bias (spice/bias.sp) from a
* 100 uA IREF, IDLE low, the tree on its IBD line. Loads: 20 fF a side on every line and LE, 200 fF
* a side on K1 (ten level shifters). The tree's netlist is the lane's (the parents are included here,
* the leaves come from the sign-off's cells).
* Prints from the deck: tree_power_mw (the tree's VCC power), ibd_v; from benches/tree_check.py (the
* bench's post script, which reads tree_out.txt and tree.raw): the line bits compared and right
* (tree_bits_right, 0 if any line bit or error sample is wrong), the smallest Vce of every latch
* tail over the transient (vce_tail_min), the smallest and largest Vce of every npn13G2 of the
* tree, the delay from K1 rising to the lines, the smallest latch-output swing.
*   D bits:
*   0000011000010100011110010001011001110101001111101000011100010010011011010110111101100011010010111011100110010101011111110000001000001100001010001111001000101100
*   E bits:
*   1111110000001000001100001010001111001000101100111010100111110100001110001001001101101011011110110001101001011101110011001010101111111000000100000110000101000111
VDP DP 0 PWL(
+ 0p {vcc-0.3} 490p {vcc-0.3} 510p {vcc} 690p {vcc} 710p {vcc-0.3} 1090p {vcc-0.3}
+ 1110p {vcc} 1190p {vcc} 1210p {vcc-0.3} 1290p {vcc-0.3} 1310p {vcc} 1390p {vcc}
+ 1410p {vcc-0.3} 1690p {vcc-0.3} 1710p {vcc} 2090p {vcc} 2110p {vcc-0.3} 2290p {vcc-0.3}
+ 2310p {vcc} 2390p {vcc} 2410p {vcc-0.3} 2690p {vcc-0.3} 2710p {vcc} 2790p {vcc}
+ 2810p {vcc-0.3} 2890p {vcc-0.3} 2910p {vcc} 3090p {vcc} 3110p {vcc-0.3} 3290p {vcc-0.3}
+ 3310p {vcc} 3590p {vcc} 3610p {vcc-0.3} 3690p {vcc-0.3} 3710p {vcc} 3790p {vcc}
+ 3810p {vcc-0.3} 3890p {vcc-0.3} 3910p {vcc} 3990p {vcc} 4010p {vcc-0.3} 4190p {vcc-0.3}
+ 4210p {vcc} 4690p {vcc} 4710p {vcc-0.3} 4790p {vcc-0.3} 4810p {vcc} 4890p {vcc}
+ 4910p {vcc-0.3} 5290p {vcc-0.3} 5310p {vcc} 5590p {vcc} 5610p {vcc-0.3} 5890p {vcc-0.3}
+ 5910p {vcc} 5990p {vcc} 6010p {vcc-0.3} 6190p {vcc-0.3} 6210p {vcc} 6290p {vcc}
+ 6310p {vcc-0.3} 6490p {vcc-0.3} 6510p {vcc} 6690p {vcc} 6710p {vcc-0.3} 6790p {vcc-0.3}
+ 6810p {vcc} 6990p {vcc} 7010p {vcc-0.3} 7090p {vcc-0.3} 7110p {vcc} 7190p {vcc}
+ 7210p {vcc-0.3} 7290p {vcc-0.3} 7310p {vcc} 7490p {vcc} 7510p {vcc-0.3} 7590p {vcc-0.3}
+ 7610p {vcc} 7990p {vcc} 8010p {vcc-0.3} 8090p {vcc-0.3} 8110p {vcc} 8290p {vcc}
+ 8310p {vcc-0.3} 8590p {vcc-0.3} 8610p {vcc} 8790p {vcc} 8810p {vcc-0.3} 8890p {vcc-0.3}
+ 8910p {vcc} 8990p {vcc} 9010p {vcc-0.3} 9190p {vcc-0.3} 9210p {vcc} 9290p {vcc}
+ 9310p {vcc-0.3} 9390p {vcc-0.3} 9410p {vcc} 9690p {vcc} 9710p {vcc-0.3} 9790p {vcc-0.3}
+ 9810p {vcc} 10090p {vcc} 10110p {vcc-0.3} 10290p {vcc-0.3} 10310p {vcc} 10490p {vcc}
+ 10510p {vcc-0.3} 10690p {vcc-0.3} 10710p {vcc} 10790p {vcc} 10810p {vcc-0.3} 10890p {vcc-0.3}
+ 10910p {vcc} 10990p {vcc} 11010p {vcc-0.3} 11090p {vcc-0.3} 11110p {vcc} 11190p {vcc}
+ 11210p {vcc-0.3} 11290p {vcc-0.3} 11310p {vcc} 11990p {vcc} 12010p {vcc-0.3} 12590p {vcc-0.3}
+ 12610p {vcc} 12690p {vcc} 12710p {vcc-0.3} 13190p {vcc-0.3} 13210p {vcc} 13390p {vcc}
+ 13410p {vcc-0.3} 13790p {vcc-0.3} 13810p {vcc} 13890p {vcc} 13910p {vcc-0.3} 13990p {vcc-0.3}
+ 14010p {vcc} 14090p {vcc} 14110p {vcc-0.3} 14390p {vcc-0.3} 14410p {vcc} 14790p {vcc}
+ 14810p {vcc-0.3} 14990p {vcc-0.3} 15010p {vcc} 15090p {vcc} 15110p {vcc-0.3} 15390p {vcc-0.3}
+ 15410p {vcc} 15490p {vcc} 15510p {vcc-0.3} 15590p {vcc-0.3} 15610p {vcc} 15790p {vcc}
+ 15810p {vcc-0.3}
+ )
VDN DN 0 PWL(
+ 0p {vcc} 490p {vcc} 510p {vcc-0.3} 690p {vcc-0.3} 710p {vcc} 1090p {vcc}
+ 1110p {vcc-0.3} 1190p {vcc-0.3} 1210p {vcc} 1290p {vcc} 1310p {vcc-0.3} 1390p {vcc-0.3}
+ 1410p {vcc} 1690p {vcc} 1710p {vcc-0.3} 2090p {vcc-0.3} 2110p {vcc} 2290p {vcc}
+ 2310p {vcc-0.3} 2390p {vcc-0.3} 2410p {vcc} 2690p {vcc} 2710p {vcc-0.3} 2790p {vcc-0.3}
+ 2810p {vcc} 2890p {vcc} 2910p {vcc-0.3} 3090p {vcc-0.3} 3110p {vcc} 3290p {vcc}
+ 3310p {vcc-0.3} 3590p {vcc-0.3} 3610p {vcc} 3690p {vcc} 3710p {vcc-0.3} 3790p {vcc-0.3}
+ 3810p {vcc} 3890p {vcc} 3910p {vcc-0.3} 3990p {vcc-0.3} 4010p {vcc} 4190p {vcc}
+ 4210p {vcc-0.3} 4690p {vcc-0.3} 4710p {vcc} 4790p {vcc} 4810p {vcc-0.3} 4890p {vcc-0.3}
+ 4910p {vcc} 5290p {vcc} 5310p {vcc-0.3} 5590p {vcc-0.3} 5610p {vcc} 5890p {vcc}
+ 5910p {vcc-0.3} 5990p {vcc-0.3} 6010p {vcc} 6190p {vcc} 6210p {vcc-0.3} 6290p {vcc-0.3}
+ 6310p {vcc} 6490p {vcc} 6510p {vcc-0.3} 6690p {vcc-0.3} 6710p {vcc} 6790p {vcc}
+ 6810p {vcc-0.3} 6990p {vcc-0.3} 7010p {vcc} 7090p {vcc} 7110p {vcc-0.3} 7190p {vcc-0.3}
+ 7210p {vcc} 7290p {vcc} 7310p {vcc-0.3} 7490p {vcc-0.3} 7510p {vcc} 7590p {vcc}
+ 7610p {vcc-0.3} 7990p {vcc-0.3} 8010p {vcc} 8090p {vcc} 8110p {vcc-0.3} 8290p {vcc-0.3}
+ 8310p {vcc} 8590p {vcc} 8610p {vcc-0.3} 8790p {vcc-0.3} 8810p {vcc} 8890p {vcc}
+ 8910p {vcc-0.3} 8990p {vcc-0.3} 9010p {vcc} 9190p {vcc} 9210p {vcc-0.3} 9290p {vcc-0.3}
+ 9310p {vcc} 9390p {vcc} 9410p {vcc-0.3} 9690p {vcc-0.3} 9710p {vcc} 9790p {vcc}
+ 9810p {vcc-0.3} 10090p {vcc-0.3} 10110p {vcc} 10290p {vcc} 10310p {vcc-0.3} 10490p {vcc-0.3}
+ 10510p {vcc} 10690p {vcc} 10710p {vcc-0.3} 10790p {vcc-0.3} 10810p {vcc} 10890p {vcc}
+ 10910p {vcc-0.3} 10990p {vcc-0.3} 11010p {vcc} 11090p {vcc} 11110p {vcc-0.3} 11190p {vcc-0.3}
+ 11210p {vcc} 11290p {vcc} 11310p {vcc-0.3} 11990p {vcc-0.3} 12010p {vcc} 12590p {vcc}
+ 12610p {vcc-0.3} 12690p {vcc-0.3} 12710p {vcc} 13190p {vcc} 13210p {vcc-0.3} 13390p {vcc-0.3}
+ 13410p {vcc} 13790p {vcc} 13810p {vcc-0.3} 13890p {vcc-0.3} 13910p {vcc} 13990p {vcc}
+ 14010p {vcc-0.3} 14090p {vcc-0.3} 14110p {vcc} 14390p {vcc} 14410p {vcc-0.3} 14790p {vcc-0.3}
+ 14810p {vcc} 14990p {vcc} 15010p {vcc-0.3} 15090p {vcc-0.3} 15110p {vcc} 15390p {vcc}
+ 15410p {vcc-0.3} 15490p {vcc-0.3} 15510p {vcc} 15590p {vcc} 15610p {vcc-0.3} 15790p {vcc-0.3}
+ 15810p {vcc}
+ )
VEP EP 0 PWL(
+ 0p {vcc} 590p {vcc} 610p {vcc-0.3} 1190p {vcc-0.3} 1210p {vcc} 1290p {vcc}
+ 1310p {vcc-0.3} 1790p {vcc-0.3} 1810p {vcc} 1990p {vcc} 2010p {vcc-0.3} 2390p {vcc-0.3}
+ 2410p {vcc} 2490p {vcc} 2510p {vcc-0.3} 2590p {vcc-0.3} 2610p {vcc} 2690p {vcc}
+ 2710p {vcc-0.3} 2990p {vcc-0.3} 3010p {vcc} 3390p {vcc} 3410p {vcc-0.3} 3590p {vcc-0.3}
+ 3610p {vcc} 3690p {vcc} 3710p {vcc-0.3} 3990p {vcc-0.3} 4010p {vcc} 4090p {vcc}
+ 4110p {vcc-0.3} 4190p {vcc-0.3} 4210p {vcc} 4390p {vcc} 4410p {vcc-0.3} 4590p {vcc-0.3}
+ 4610p {vcc} 4890p {vcc} 4910p {vcc-0.3} 4990p {vcc-0.3} 5010p {vcc} 5090p {vcc}
+ 5110p {vcc-0.3} 5190p {vcc-0.3} 5210p {vcc} 5290p {vcc} 5310p {vcc-0.3} 5490p {vcc-0.3}
+ 5510p {vcc} 5990p {vcc} 6010p {vcc-0.3} 6090p {vcc-0.3} 6110p {vcc} 6190p {vcc}
+ 6210p {vcc-0.3} 6590p {vcc-0.3} 6610p {vcc} 6890p {vcc} 6910p {vcc-0.3} 7190p {vcc-0.3}
+ 7210p {vcc} 7290p {vcc} 7310p {vcc-0.3} 7490p {vcc-0.3} 7510p {vcc} 7590p {vcc}
+ 7610p {vcc-0.3} 7790p {vcc-0.3} 7810p {vcc} 7990p {vcc} 8010p {vcc-0.3} 8090p {vcc-0.3}
+ 8110p {vcc} 8290p {vcc} 8310p {vcc-0.3} 8390p {vcc-0.3} 8410p {vcc} 8490p {vcc}
+ 8510p {vcc-0.3} 8590p {vcc-0.3} 8610p {vcc} 8790p {vcc} 8810p {vcc-0.3} 8890p {vcc-0.3}
+ 8910p {vcc} 9290p {vcc} 9310p {vcc-0.3} 9390p {vcc-0.3} 9410p {vcc} 9590p {vcc}
+ 9610p {vcc-0.3} 9890p {vcc-0.3} 9910p {vcc} 10090p {vcc} 10110p {vcc-0.3} 10190p {vcc-0.3}
+ 10210p {vcc} 10290p {vcc} 10310p {vcc-0.3} 10490p {vcc-0.3} 10510p {vcc} 10590p {vcc}
+ 10610p {vcc-0.3} 10690p {vcc-0.3} 10710p {vcc} 10990p {vcc} 11010p {vcc-0.3} 11090p {vcc-0.3}
+ 11110p {vcc} 11390p {vcc} 11410p {vcc-0.3} 11590p {vcc-0.3} 11610p {vcc} 11790p {vcc}
+ 11810p {vcc-0.3} 11990p {vcc-0.3} 12010p {vcc} 12090p {vcc} 12110p {vcc-0.3} 12190p {vcc-0.3}
+ 12210p {vcc} 12290p {vcc} 12310p {vcc-0.3} 12390p {vcc-0.3} 12410p {vcc} 12490p {vcc}
+ 12510p {vcc-0.3} 12590p {vcc-0.3} 12610p {vcc} 13290p {vcc} 13310p {vcc-0.3} 13890p {vcc-0.3}
+ 13910p {vcc} 13990p {vcc} 14010p {vcc-0.3} 14490p {vcc-0.3} 14510p {vcc} 14690p {vcc}
+ 14710p {vcc-0.3} 15090p {vcc-0.3} 15110p {vcc} 15190p {vcc} 15210p {vcc-0.3} 15290p {vcc-0.3}
+ 15310p {vcc} 15390p {vcc} 15410p {vcc-0.3} 15690p {vcc-0.3} 15710p {vcc}
+ )
VEN EN 0 PWL(
+ 0p {vcc-0.3} 590p {vcc-0.3} 610p {vcc} 1190p {vcc} 1210p {vcc-0.3} 1290p {vcc-0.3}
+ 1310p {vcc} 1790p {vcc} 1810p {vcc-0.3} 1990p {vcc-0.3} 2010p {vcc} 2390p {vcc}
+ 2410p {vcc-0.3} 2490p {vcc-0.3} 2510p {vcc} 2590p {vcc} 2610p {vcc-0.3} 2690p {vcc-0.3}
+ 2710p {vcc} 2990p {vcc} 3010p {vcc-0.3} 3390p {vcc-0.3} 3410p {vcc} 3590p {vcc}
+ 3610p {vcc-0.3} 3690p {vcc-0.3} 3710p {vcc} 3990p {vcc} 4010p {vcc-0.3} 4090p {vcc-0.3}
+ 4110p {vcc} 4190p {vcc} 4210p {vcc-0.3} 4390p {vcc-0.3} 4410p {vcc} 4590p {vcc}
+ 4610p {vcc-0.3} 4890p {vcc-0.3} 4910p {vcc} 4990p {vcc} 5010p {vcc-0.3} 5090p {vcc-0.3}
+ 5110p {vcc} 5190p {vcc} 5210p {vcc-0.3} 5290p {vcc-0.3} 5310p {vcc} 5490p {vcc}
+ 5510p {vcc-0.3} 5990p {vcc-0.3} 6010p {vcc} 6090p {vcc} 6110p {vcc-0.3} 6190p {vcc-0.3}
+ 6210p {vcc} 6590p {vcc} 6610p {vcc-0.3} 6890p {vcc-0.3} 6910p {vcc} 7190p {vcc}
+ 7210p {vcc-0.3} 7290p {vcc-0.3} 7310p {vcc} 7490p {vcc} 7510p {vcc-0.3} 7590p {vcc-0.3}
+ 7610p {vcc} 7790p {vcc} 7810p {vcc-0.3} 7990p {vcc-0.3} 8010p {vcc} 8090p {vcc}
+ 8110p {vcc-0.3} 8290p {vcc-0.3} 8310p {vcc} 8390p {vcc} 8410p {vcc-0.3} 8490p {vcc-0.3}
+ 8510p {vcc} 8590p {vcc} 8610p {vcc-0.3} 8790p {vcc-0.3} 8810p {vcc} 8890p {vcc}
+ 8910p {vcc-0.3} 9290p {vcc-0.3} 9310p {vcc} 9390p {vcc} 9410p {vcc-0.3} 9590p {vcc-0.3}
+ 9610p {vcc} 9890p {vcc} 9910p {vcc-0.3} 10090p {vcc-0.3} 10110p {vcc} 10190p {vcc}
+ 10210p {vcc-0.3} 10290p {vcc-0.3} 10310p {vcc} 10490p {vcc} 10510p {vcc-0.3} 10590p {vcc-0.3}
+ 10610p {vcc} 10690p {vcc} 10710p {vcc-0.3} 10990p {vcc-0.3} 11010p {vcc} 11090p {vcc}
+ 11110p {vcc-0.3} 11390p {vcc-0.3} 11410p {vcc} 11590p {vcc} 11610p {vcc-0.3} 11790p {vcc-0.3}
+ 11810p {vcc} 11990p {vcc} 12010p {vcc-0.3} 12090p {vcc-0.3} 12110p {vcc} 12190p {vcc}
+ 12210p {vcc-0.3} 12290p {vcc-0.3} 12310p {vcc} 12390p {vcc} 12410p {vcc-0.3} 12490p {vcc-0.3}
+ 12510p {vcc} 12590p {vcc} 12610p {vcc-0.3} 13290p {vcc-0.3} 13310p {vcc} 13890p {vcc}
+ 13910p {vcc-0.3} 13990p {vcc-0.3} 14010p {vcc} 14490p {vcc} 14510p {vcc-0.3} 14690p {vcc-0.3}
+ 14710p {vcc} 15090p {vcc} 15110p {vcc-0.3} 15190p {vcc-0.3} 15210p {vcc} 15290p {vcc}
+ 15310p {vcc-0.3} 15390p {vcc-0.3} 15410p {vcc} 15690p {vcc} 15710p {vcc-0.3}
+ )
.include spice/cml_dff.sp
.include spice/div2.sp
.include spice/demux12.sp
.include spice/cml_tree.sp
VCC VCC 0 {vcc}
VD VDD 0 {vdd}
* the lane's bias on its own VCC source (its power is not the tree's); DAC references into 0 V
VCB VCB 0 {vcc}
IIREF IREF 0 100u
VIDLE IDLE 0 0
Xbias IREF IBC IBL IB IRTAP IRLAT IRERR IROFS IDLE VCB VDD 0 bias
VRTAP IRTAP 0 0
VRLAT IRLAT 0 0
VRERR IRERR 0 0
VROFS IROFS 0 0
VCKP CKP 0 PULSE({vcc-0.3} {vcc} 40p 20p 20p 30p 100p)
VCKN CKN 0 PULSE({vcc} {vcc-0.3} 40p 20p 20p 30p 100p)
* 2 ps RC on every ideal source: the kit's VBIC (self-heating on) stalls the step control at
* the sharp corners of a PWL or PULSE driving a base directly ("timestep too small")
RSDP DP DPF 100
CSDP DPF 0 20f
RSDN DN DNF 100
CSDN DNF 0 20f
RSEP EP EPF 100
CSEP EPF 0 20f
RSEN EN ENF 100
CSEN ENF 0 20f
RSCP CKP CKPF 100
CSCP CKPF 0 20f
RSCN CKN CKNF 100
CSCN CKNF 0 20f
XT DPF DNF EPF ENF CKPF CKNF L0P L0N L1P L1N L2P L2N L3P L3N L4P L4N L5P L5N L6P L6N L7P L7N
+ LEP LEN K1P K1N IB VCC 0 cml_tree
* 20 fF a side on each line (level shifter input), 200 fF a side on K1
CL0P L0P 0 20f
CL0N L0N 0 20f
CL1P L1P 0 20f
CL1N L1N 0 20f
CL2P L2P 0 20f
CL2N L2N 0 20f
CL3P L3P 0 20f
CL3N L3N 0 20f
CL4P L4P 0 20f
CL4N L4N 0 20f
CL5P L5P 0 20f
CL5N L5N 0 20f
CL6P L6P 0 20f
CL6N L6N 0 20f
CL7P L7P 0 20f
CL7N L7N 0 20f
CLEP LEP 0 20f
CLEN LEN 0 20f
CK1P K1P 0 200f
CK1N K1N 0 200f
* start the dividers off their metastable balance (op guess only)
.nodeset v(xt.c5p)={vcc} v(xt.c5n)={vcc-0.3} v(xt.c2p)={vcc} v(xt.c2n)={vcc-0.3} v(xt.c1p)={vcc} v(xt.c1n)={vcc-0.3}
.control
set num_threads=1
* 16 ns: the post script judges K1's falling edges from 2.4 ns on (17 groups of 8 line bits);
* a 4 ps maximum step (the kit's self-heating HBTs stall at larger steps with these edges)
tran 2p 16n 0 4p
write tree.raw
let k1=v(k1p)-v(k1n)
let l0=v(l0p)-v(l0n)
let l1=v(l1p)-v(l1n)
let l2=v(l2p)-v(l2n)
let l3=v(l3p)-v(l3n)
let l4=v(l4p)-v(l4n)
let l5=v(l5p)-v(l5n)
let l6=v(l6p)-v(l6n)
let l7=v(l7p)-v(l7n)
let lerr=v(lep)-v(len)
wrdata tree_out.txt k1 l0 l1 l2 l3 l4 l5 l6 l7 lerr
let ivcc=-i(vcc)
meas tran itree avg ivcc from=2.4n to=16n
let tree_power_mw=itree*1000*mean(v(vcc))
let ibd_v=v(ib)[0]
print tree_power_mw ibd_v
.endc
.end
