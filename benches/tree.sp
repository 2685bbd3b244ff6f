* tree bench: the CML tree (spice/cml_tree.sp) on the lane's bias, PRBS7 at 10 Gb/s
* Starts from zero as the lane deck does (uic, no DC point: the tree's operating point was not found
* at slow, with the ideal bias stand-in or the lane's bias; design notes): VCC, VDD, IREF and the
* sources' DC level ramp up in 200 ps, the dividers start in whatever phase, bias settles in 5-6 ns.
* D and E: PRBS7 at 10 Gb/s (200 bits) from ideal CML-level sources with 20 ps edges, a 2 ps RC on
* each; CK: 10 GHz CML-level clock, rising mid-bit. IB: the lane's bias (spice/bias.sp) from a
* 100 uA IREF, IDLE low, the tree on its IBD line. Loads: 20 fF a side on every line and LE, 200 fF
* a side on K1 (ten level shifters). The tree's netlist is the lane's (the parents are included here,
* the leaves come from the sign-off's cells).
* Prints from the deck: tree_power_mw (the tree's VCC power from 6 ns on), ibd_v (IB at the end);
* from benches/tree_check.py (the bench's post script, which reads tree_out.txt and tree.raw, and
* judges from 6 ns on, after bias has settled): the line bits compared and right (tree_bits_right,
* 0 if any line bit or error sample is wrong), the smallest Vce of every latch tail (vce_tail_min),
* the smallest and largest Vce of every npn13G2 of the tree, the delay from K1 rising to the
* lines, the smallest latch-output swing.
*   D bits:
*   00000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010111111100000010000011000010100011110010001011001110101001111101000011100010010011011010
*   E bits:
*   11111100000010000011000010100011110010001011001110101001111101000011100010010011011010110111101100011010010111011100110010101011111110000001000001100001010001111001000101100111010100111110100001110001
VDP DP DCI PWL(
+ 0p -0.3 490p -0.3 510p 0 690p 0 710p -0.3 1090p -0.3
+ 1110p 0 1190p 0 1210p -0.3 1290p -0.3 1310p 0 1390p 0
+ 1410p -0.3 1690p -0.3 1710p 0 2090p 0 2110p -0.3 2290p -0.3
+ 2310p 0 2390p 0 2410p -0.3 2690p -0.3 2710p 0 2790p 0
+ 2810p -0.3 2890p -0.3 2910p 0 3090p 0 3110p -0.3 3290p -0.3
+ 3310p 0 3590p 0 3610p -0.3 3690p -0.3 3710p 0 3790p 0
+ 3810p -0.3 3890p -0.3 3910p 0 3990p 0 4010p -0.3 4190p -0.3
+ 4210p 0 4690p 0 4710p -0.3 4790p -0.3 4810p 0 4890p 0
+ 4910p -0.3 5290p -0.3 5310p 0 5590p 0 5610p -0.3 5890p -0.3
+ 5910p 0 5990p 0 6010p -0.3 6190p -0.3 6210p 0 6290p 0
+ 6310p -0.3 6490p -0.3 6510p 0 6690p 0 6710p -0.3 6790p -0.3
+ 6810p 0 6990p 0 7010p -0.3 7090p -0.3 7110p 0 7190p 0
+ 7210p -0.3 7290p -0.3 7310p 0 7490p 0 7510p -0.3 7590p -0.3
+ 7610p 0 7990p 0 8010p -0.3 8090p -0.3 8110p 0 8290p 0
+ 8310p -0.3 8590p -0.3 8610p 0 8790p 0 8810p -0.3 8890p -0.3
+ 8910p 0 8990p 0 9010p -0.3 9190p -0.3 9210p 0 9290p 0
+ 9310p -0.3 9390p -0.3 9410p 0 9690p 0 9710p -0.3 9790p -0.3
+ 9810p 0 10090p 0 10110p -0.3 10290p -0.3 10310p 0 10490p 0
+ 10510p -0.3 10690p -0.3 10710p 0 10790p 0 10810p -0.3 10890p -0.3
+ 10910p 0 10990p 0 11010p -0.3 11090p -0.3 11110p 0 11190p 0
+ 11210p -0.3 11290p -0.3 11310p 0 11990p 0 12010p -0.3 12590p -0.3
+ 12610p 0 12690p 0 12710p -0.3 13190p -0.3 13210p 0 13390p 0
+ 13410p -0.3 13790p -0.3 13810p 0 13890p 0 13910p -0.3 13990p -0.3
+ 14010p 0 14090p 0 14110p -0.3 14390p -0.3 14410p 0 14790p 0
+ 14810p -0.3 14990p -0.3 15010p 0 15090p 0 15110p -0.3 15390p -0.3
+ 15410p 0 15490p 0 15510p -0.3 15590p -0.3 15610p 0 15790p 0
+ 15810p -0.3 15990p -0.3 16010p 0 16290p 0 16310p -0.3 16390p -0.3
+ 16410p 0 16490p 0 16510p -0.3 16590p -0.3 16610p 0 16690p 0
+ 16710p -0.3 16890p -0.3 16910p 0 17390p 0 17410p -0.3 17490p -0.3
+ 17510p 0 17590p 0 17610p -0.3 17990p -0.3 18010p 0 18290p 0
+ 18310p -0.3 18590p -0.3 18610p 0 18690p 0 18710p -0.3 18890p -0.3
+ 18910p 0 18990p 0 19010p -0.3 19190p -0.3 19210p 0 19390p 0
+ 19410p -0.3 19490p -0.3 19510p 0 19690p 0 19710p -0.3 19790p -0.3
+ 19810p 0 19890p 0 19910p -0.3
+ )
VDN DN DCI PWL(
+ 0p 0 490p 0 510p -0.3 690p -0.3 710p 0 1090p 0
+ 1110p -0.3 1190p -0.3 1210p 0 1290p 0 1310p -0.3 1390p -0.3
+ 1410p 0 1690p 0 1710p -0.3 2090p -0.3 2110p 0 2290p 0
+ 2310p -0.3 2390p -0.3 2410p 0 2690p 0 2710p -0.3 2790p -0.3
+ 2810p 0 2890p 0 2910p -0.3 3090p -0.3 3110p 0 3290p 0
+ 3310p -0.3 3590p -0.3 3610p 0 3690p 0 3710p -0.3 3790p -0.3
+ 3810p 0 3890p 0 3910p -0.3 3990p -0.3 4010p 0 4190p 0
+ 4210p -0.3 4690p -0.3 4710p 0 4790p 0 4810p -0.3 4890p -0.3
+ 4910p 0 5290p 0 5310p -0.3 5590p -0.3 5610p 0 5890p 0
+ 5910p -0.3 5990p -0.3 6010p 0 6190p 0 6210p -0.3 6290p -0.3
+ 6310p 0 6490p 0 6510p -0.3 6690p -0.3 6710p 0 6790p 0
+ 6810p -0.3 6990p -0.3 7010p 0 7090p 0 7110p -0.3 7190p -0.3
+ 7210p 0 7290p 0 7310p -0.3 7490p -0.3 7510p 0 7590p 0
+ 7610p -0.3 7990p -0.3 8010p 0 8090p 0 8110p -0.3 8290p -0.3
+ 8310p 0 8590p 0 8610p -0.3 8790p -0.3 8810p 0 8890p 0
+ 8910p -0.3 8990p -0.3 9010p 0 9190p 0 9210p -0.3 9290p -0.3
+ 9310p 0 9390p 0 9410p -0.3 9690p -0.3 9710p 0 9790p 0
+ 9810p -0.3 10090p -0.3 10110p 0 10290p 0 10310p -0.3 10490p -0.3
+ 10510p 0 10690p 0 10710p -0.3 10790p -0.3 10810p 0 10890p 0
+ 10910p -0.3 10990p -0.3 11010p 0 11090p 0 11110p -0.3 11190p -0.3
+ 11210p 0 11290p 0 11310p -0.3 11990p -0.3 12010p 0 12590p 0
+ 12610p -0.3 12690p -0.3 12710p 0 13190p 0 13210p -0.3 13390p -0.3
+ 13410p 0 13790p 0 13810p -0.3 13890p -0.3 13910p 0 13990p 0
+ 14010p -0.3 14090p -0.3 14110p 0 14390p 0 14410p -0.3 14790p -0.3
+ 14810p 0 14990p 0 15010p -0.3 15090p -0.3 15110p 0 15390p 0
+ 15410p -0.3 15490p -0.3 15510p 0 15590p 0 15610p -0.3 15790p -0.3
+ 15810p 0 15990p 0 16010p -0.3 16290p -0.3 16310p 0 16390p 0
+ 16410p -0.3 16490p -0.3 16510p 0 16590p 0 16610p -0.3 16690p -0.3
+ 16710p 0 16890p 0 16910p -0.3 17390p -0.3 17410p 0 17490p 0
+ 17510p -0.3 17590p -0.3 17610p 0 17990p 0 18010p -0.3 18290p -0.3
+ 18310p 0 18590p 0 18610p -0.3 18690p -0.3 18710p 0 18890p 0
+ 18910p -0.3 18990p -0.3 19010p 0 19190p 0 19210p -0.3 19390p -0.3
+ 19410p 0 19490p 0 19510p -0.3 19690p -0.3 19710p 0 19790p 0
+ 19810p -0.3 19890p -0.3 19910p 0
+ )
VEP EP DCI PWL(
+ 0p 0 590p 0 610p -0.3 1190p -0.3 1210p 0 1290p 0
+ 1310p -0.3 1790p -0.3 1810p 0 1990p 0 2010p -0.3 2390p -0.3
+ 2410p 0 2490p 0 2510p -0.3 2590p -0.3 2610p 0 2690p 0
+ 2710p -0.3 2990p -0.3 3010p 0 3390p 0 3410p -0.3 3590p -0.3
+ 3610p 0 3690p 0 3710p -0.3 3990p -0.3 4010p 0 4090p 0
+ 4110p -0.3 4190p -0.3 4210p 0 4390p 0 4410p -0.3 4590p -0.3
+ 4610p 0 4890p 0 4910p -0.3 4990p -0.3 5010p 0 5090p 0
+ 5110p -0.3 5190p -0.3 5210p 0 5290p 0 5310p -0.3 5490p -0.3
+ 5510p 0 5990p 0 6010p -0.3 6090p -0.3 6110p 0 6190p 0
+ 6210p -0.3 6590p -0.3 6610p 0 6890p 0 6910p -0.3 7190p -0.3
+ 7210p 0 7290p 0 7310p -0.3 7490p -0.3 7510p 0 7590p 0
+ 7610p -0.3 7790p -0.3 7810p 0 7990p 0 8010p -0.3 8090p -0.3
+ 8110p 0 8290p 0 8310p -0.3 8390p -0.3 8410p 0 8490p 0
+ 8510p -0.3 8590p -0.3 8610p 0 8790p 0 8810p -0.3 8890p -0.3
+ 8910p 0 9290p 0 9310p -0.3 9390p -0.3 9410p 0 9590p 0
+ 9610p -0.3 9890p -0.3 9910p 0 10090p 0 10110p -0.3 10190p -0.3
+ 10210p 0 10290p 0 10310p -0.3 10490p -0.3 10510p 0 10590p 0
+ 10610p -0.3 10690p -0.3 10710p 0 10990p 0 11010p -0.3 11090p -0.3
+ 11110p 0 11390p 0 11410p -0.3 11590p -0.3 11610p 0 11790p 0
+ 11810p -0.3 11990p -0.3 12010p 0 12090p 0 12110p -0.3 12190p -0.3
+ 12210p 0 12290p 0 12310p -0.3 12390p -0.3 12410p 0 12490p 0
+ 12510p -0.3 12590p -0.3 12610p 0 13290p 0 13310p -0.3 13890p -0.3
+ 13910p 0 13990p 0 14010p -0.3 14490p -0.3 14510p 0 14690p 0
+ 14710p -0.3 15090p -0.3 15110p 0 15190p 0 15210p -0.3 15290p -0.3
+ 15310p 0 15390p 0 15410p -0.3 15690p -0.3 15710p 0 16090p 0
+ 16110p -0.3 16290p -0.3 16310p 0 16390p 0 16410p -0.3 16690p -0.3
+ 16710p 0 16790p 0 16810p -0.3 16890p -0.3 16910p 0 17090p 0
+ 17110p -0.3 17290p -0.3 17310p 0 17590p 0 17610p -0.3 17690p -0.3
+ 17710p 0 17790p 0 17810p -0.3 17890p -0.3 17910p 0 17990p 0
+ 18010p -0.3 18190p -0.3 18210p 0 18690p 0 18710p -0.3 18790p -0.3
+ 18810p 0 18890p 0 18910p -0.3 19290p -0.3 19310p 0 19590p 0
+ 19610p -0.3 19890p -0.3 19910p 0
+ )
VEN EN DCI PWL(
+ 0p -0.3 590p -0.3 610p 0 1190p 0 1210p -0.3 1290p -0.3
+ 1310p 0 1790p 0 1810p -0.3 1990p -0.3 2010p 0 2390p 0
+ 2410p -0.3 2490p -0.3 2510p 0 2590p 0 2610p -0.3 2690p -0.3
+ 2710p 0 2990p 0 3010p -0.3 3390p -0.3 3410p 0 3590p 0
+ 3610p -0.3 3690p -0.3 3710p 0 3990p 0 4010p -0.3 4090p -0.3
+ 4110p 0 4190p 0 4210p -0.3 4390p -0.3 4410p 0 4590p 0
+ 4610p -0.3 4890p -0.3 4910p 0 4990p 0 5010p -0.3 5090p -0.3
+ 5110p 0 5190p 0 5210p -0.3 5290p -0.3 5310p 0 5490p 0
+ 5510p -0.3 5990p -0.3 6010p 0 6090p 0 6110p -0.3 6190p -0.3
+ 6210p 0 6590p 0 6610p -0.3 6890p -0.3 6910p 0 7190p 0
+ 7210p -0.3 7290p -0.3 7310p 0 7490p 0 7510p -0.3 7590p -0.3
+ 7610p 0 7790p 0 7810p -0.3 7990p -0.3 8010p 0 8090p 0
+ 8110p -0.3 8290p -0.3 8310p 0 8390p 0 8410p -0.3 8490p -0.3
+ 8510p 0 8590p 0 8610p -0.3 8790p -0.3 8810p 0 8890p 0
+ 8910p -0.3 9290p -0.3 9310p 0 9390p 0 9410p -0.3 9590p -0.3
+ 9610p 0 9890p 0 9910p -0.3 10090p -0.3 10110p 0 10190p 0
+ 10210p -0.3 10290p -0.3 10310p 0 10490p 0 10510p -0.3 10590p -0.3
+ 10610p 0 10690p 0 10710p -0.3 10990p -0.3 11010p 0 11090p 0
+ 11110p -0.3 11390p -0.3 11410p 0 11590p 0 11610p -0.3 11790p -0.3
+ 11810p 0 11990p 0 12010p -0.3 12090p -0.3 12110p 0 12190p 0
+ 12210p -0.3 12290p -0.3 12310p 0 12390p 0 12410p -0.3 12490p -0.3
+ 12510p 0 12590p 0 12610p -0.3 13290p -0.3 13310p 0 13890p 0
+ 13910p -0.3 13990p -0.3 14010p 0 14490p 0 14510p -0.3 14690p -0.3
+ 14710p 0 15090p 0 15110p -0.3 15190p -0.3 15210p 0 15290p 0
+ 15310p -0.3 15390p -0.3 15410p 0 15690p 0 15710p -0.3 16090p -0.3
+ 16110p 0 16290p 0 16310p -0.3 16390p -0.3 16410p 0 16690p 0
+ 16710p -0.3 16790p -0.3 16810p 0 16890p 0 16910p -0.3 17090p -0.3
+ 17110p 0 17290p 0 17310p -0.3 17590p -0.3 17610p 0 17690p 0
+ 17710p -0.3 17790p -0.3 17810p 0 17890p 0 17910p -0.3 17990p -0.3
+ 18010p 0 18190p 0 18210p -0.3 18690p -0.3 18710p 0 18790p 0
+ 18810p -0.3 18890p -0.3 18910p 0 19290p 0 19310p -0.3 19590p -0.3
+ 19610p 0 19890p 0 19910p -0.3
+ )
.include spice/cml_dff.sp
.include spice/div2.sp
.include spice/demux12.sp
.include spice/cml_tree.sp
VCC VCC 0 PWL(0 0 200p {vcc})
VD VDD 0 PWL(0 0 200p {vdd})
* the lane's bias on its own VCC source (its power is not the tree's); DAC references into 0 V
VCB VCB 0 PWL(0 0 200p {vcc})
IIREF IREF 0 PWL(0 0 200p 100u)
VIDLE IDLE 0 0
Xbias IREF IBC IBL IB IRTAP IRLAT IRERR IROFS IDLE VCB VDD 0 bias
VRTAP IRTAP 0 0
VRLAT IRLAT 0 0
VRERR IRERR 0 0
VROFS IROFS 0 0
* the sources' DC level (VCC, CML high) ramps with the supplies
VDCI DCI 0 PWL(0 0 200p {vcc})
VCKP CKP DCI PULSE(-0.3 0 40p 20p 20p 30p 100p)
VCKN CKN DCI PULSE(0 -0.3 40p 20p 20p 30p 100p)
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
.option klu abstol=1e-10 vntol=1e-5 chgtol=1e-13   ; as the lane deck (no DC point is solved: uic)
.control
set num_threads=1
* 20 ns: the post script judges K1's falling edges from 6 ns on (17 groups of 8 line bits);
* a 4 ps maximum step (the kit's self-heating HBTs stall at larger steps with these edges)
tran 2p 20n 0 4p uic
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
meas tran itree avg ivcc from=6n to=20n
let tree_power_mw=itree*1000*v(vcc)[length(v(vcc))-1]
let ibd_v=v(ib)[length(v(ib))-1]
print tree_power_mw ibd_v
.endc
.end
