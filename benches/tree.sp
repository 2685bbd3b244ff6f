* tree.sp: own test deck of cml_tree (not a sign-off bench).
* Hand run (from a folder holding the kit's .spiceinit, PDK=ihp-sg13g2):
*   ngspice -b benches/tree.sp           (corner: edit the header line below)
*   ngspice -b -D stress benches/tree.sp (also writes tree.raw, every node, for the Vce and swing check)
*   ngspice -b -D idle benches/tree.sp   (IB falls to VSS at 1 ns, as in idle; 12 ns; writes tree.raw)
* D and E: PRBS7 at 10 Gb/s from ideal CML-level sources (transitions at k x 100 ps, 20 ps edges);
* CK: ideal 10 GHz CML-level clock, rising crossing mid-bit (50 ps + k x 100 ps, 20 ps edges);
* IB: ideal stand-in for bias (0.5 mA into an npn13G2 diode over 400 ohm, unity VCVS onto IB);
* loads: 20 fF a side on every line and LE, 10 x 20 fF a side on K1 (10 level shifters).
* IB stub's 400 ohm is rppd (as in bias), so tail currents track the tails' rppd as in the lane.
* Writes tree_out.txt (time/value pairs of K1, L0..L7, LE, differential) and the tree's VCC power.
* Checks: python3 benches/tree_check.py benches/tree.sp tree_out.txt 4 [--raw tree.raw --spice spice]
* samples L0..L7 and LE at each K1 falling crossing after 4 ns: L_k of group m must equal
* D[o + 8m + k] for one offset o, LE must equal E[o + 8m]; it prints the delay from K1's rising
* crossing to each line's crossings (timing and skew), K1's edges, and from tree.raw the swing of
* every latch output and the smallest and largest Vce of every npn13G2 of the tree.
* tran's max step is 4 ps and the ideal sources are RC-smoothed: with the kit's HBT self-heating
* a larger step stalls ("timestep too small"). About 12 CPU-s per simulated ns at typ (231 s for
* 20 ns, hand run; 515 s before the clock followers were shared per net).
* D bits (bit i occupies i*100 ps .. (i+1)*100 ps):
*   00000110000101000111100100010110011101010011111010000111000100100110110101101111011000110100101110111001100101010111111100000010000011000010100011110010001011001110101001111101000011100010010011011010
* E bits:
*   11111100000010000011000010100011110010001011001110101001111101000011100010010011011010110111101100011010010111011100110010101011111110000001000001100001010001111001000101100111010100111110100001110001
.include ../build/hdr/typ.spice
.include ../spice/cml_latch.sp
.include ../spice/cml_ckfol.sp
.include ../spice/cml_dff.sp
.include ../spice/div2.sp
.include ../spice/demux12.sp
.include ../spice/cml_tree.sp
VCC VCC 0 {vcc}
* bias stand-in, on its own supply so that VCC's current is the tree's; idle=1 takes IB down to
* VSS in 200 ps from 1 ns on, as bias gates the line in idle (the buffer is an ideal multiplier)
.param idle=0
VCCB VCCB 0 {vcc}
Ibref VCCB ibd 0.5m
XQbref ibd ibd ibe 0 npn13G2 Nx=1
XRbref ibe 0 0 rppd w=1u l=1.28u
Vien ien 0 PWL(0 1 1n 1 1.2n {1-idle})
Bbuf IB 0 V=v(ibd)*v(ien)
VCKP CKP 0 PULSE({vcc-0.3} {vcc} 40p 20p 20p 30p 100p)
VCKN CKN 0 PULSE({vcc} {vcc-0.3} 40p 20p 20p 30p 100p)
VDP DP 0 PWL(
+ 0.00p {vcc-0.3} 490.00p {vcc-0.3} 510.00p {vcc-0} 690.00p {vcc-0} 710.00p {vcc-0.3} 1090.00p {vcc-0.3}
+ 1110.00p {vcc-0} 1190.00p {vcc-0} 1210.00p {vcc-0.3} 1290.00p {vcc-0.3} 1310.00p {vcc-0} 1390.00p {vcc-0}
+ 1410.00p {vcc-0.3} 1690.00p {vcc-0.3} 1710.00p {vcc-0} 2090.00p {vcc-0} 2110.00p {vcc-0.3} 2290.00p {vcc-0.3}
+ 2310.00p {vcc-0} 2390.00p {vcc-0} 2410.00p {vcc-0.3} 2690.00p {vcc-0.3} 2710.00p {vcc-0} 2790.00p {vcc-0}
+ 2810.00p {vcc-0.3} 2890.00p {vcc-0.3} 2910.00p {vcc-0} 3090.00p {vcc-0} 3110.00p {vcc-0.3} 3290.00p {vcc-0.3}
+ 3310.00p {vcc-0} 3590.00p {vcc-0} 3610.00p {vcc-0.3} 3690.00p {vcc-0.3} 3710.00p {vcc-0} 3790.00p {vcc-0}
+ 3810.00p {vcc-0.3} 3890.00p {vcc-0.3} 3910.00p {vcc-0} 3990.00p {vcc-0} 4010.00p {vcc-0.3} 4190.00p {vcc-0.3}
+ 4210.00p {vcc-0} 4690.00p {vcc-0} 4710.00p {vcc-0.3} 4790.00p {vcc-0.3} 4810.00p {vcc-0} 4890.00p {vcc-0}
+ 4910.00p {vcc-0.3} 5290.00p {vcc-0.3} 5310.00p {vcc-0} 5590.00p {vcc-0} 5610.00p {vcc-0.3} 5890.00p {vcc-0.3}
+ 5910.00p {vcc-0} 5990.00p {vcc-0} 6010.00p {vcc-0.3} 6190.00p {vcc-0.3} 6210.00p {vcc-0} 6290.00p {vcc-0}
+ 6310.00p {vcc-0.3} 6490.00p {vcc-0.3} 6510.00p {vcc-0} 6690.00p {vcc-0} 6710.00p {vcc-0.3} 6790.00p {vcc-0.3}
+ 6810.00p {vcc-0} 6990.00p {vcc-0} 7010.00p {vcc-0.3} 7090.00p {vcc-0.3} 7110.00p {vcc-0} 7190.00p {vcc-0}
+ 7210.00p {vcc-0.3} 7290.00p {vcc-0.3} 7310.00p {vcc-0} 7490.00p {vcc-0} 7510.00p {vcc-0.3} 7590.00p {vcc-0.3}
+ 7610.00p {vcc-0} 7990.00p {vcc-0} 8010.00p {vcc-0.3} 8090.00p {vcc-0.3} 8110.00p {vcc-0} 8290.00p {vcc-0}
+ 8310.00p {vcc-0.3} 8590.00p {vcc-0.3} 8610.00p {vcc-0} 8790.00p {vcc-0} 8810.00p {vcc-0.3} 8890.00p {vcc-0.3}
+ 8910.00p {vcc-0} 8990.00p {vcc-0} 9010.00p {vcc-0.3} 9190.00p {vcc-0.3} 9210.00p {vcc-0} 9290.00p {vcc-0}
+ 9310.00p {vcc-0.3} 9390.00p {vcc-0.3} 9410.00p {vcc-0} 9690.00p {vcc-0} 9710.00p {vcc-0.3} 9790.00p {vcc-0.3}
+ 9810.00p {vcc-0} 10090.00p {vcc-0} 10110.00p {vcc-0.3} 10290.00p {vcc-0.3} 10310.00p {vcc-0} 10490.00p {vcc-0}
+ 10510.00p {vcc-0.3} 10690.00p {vcc-0.3} 10710.00p {vcc-0} 10790.00p {vcc-0} 10810.00p {vcc-0.3} 10890.00p {vcc-0.3}
+ 10910.00p {vcc-0} 10990.00p {vcc-0} 11010.00p {vcc-0.3} 11090.00p {vcc-0.3} 11110.00p {vcc-0} 11190.00p {vcc-0}
+ 11210.00p {vcc-0.3} 11290.00p {vcc-0.3} 11310.00p {vcc-0} 11990.00p {vcc-0} 12010.00p {vcc-0.3} 12590.00p {vcc-0.3}
+ 12610.00p {vcc-0} 12690.00p {vcc-0} 12710.00p {vcc-0.3} 13190.00p {vcc-0.3} 13210.00p {vcc-0} 13390.00p {vcc-0}
+ 13410.00p {vcc-0.3} 13790.00p {vcc-0.3} 13810.00p {vcc-0} 13890.00p {vcc-0} 13910.00p {vcc-0.3} 13990.00p {vcc-0.3}
+ 14010.00p {vcc-0} 14090.00p {vcc-0} 14110.00p {vcc-0.3} 14390.00p {vcc-0.3} 14410.00p {vcc-0} 14790.00p {vcc-0}
+ 14810.00p {vcc-0.3} 14990.00p {vcc-0.3} 15010.00p {vcc-0} 15090.00p {vcc-0} 15110.00p {vcc-0.3} 15390.00p {vcc-0.3}
+ 15410.00p {vcc-0} 15490.00p {vcc-0} 15510.00p {vcc-0.3} 15590.00p {vcc-0.3} 15610.00p {vcc-0} 15790.00p {vcc-0}
+ 15810.00p {vcc-0.3} 15990.00p {vcc-0.3} 16010.00p {vcc-0} 16290.00p {vcc-0} 16310.00p {vcc-0.3} 16390.00p {vcc-0.3}
+ 16410.00p {vcc-0} 16490.00p {vcc-0} 16510.00p {vcc-0.3} 16590.00p {vcc-0.3} 16610.00p {vcc-0} 16690.00p {vcc-0}
+ 16710.00p {vcc-0.3} 16890.00p {vcc-0.3} 16910.00p {vcc-0} 17390.00p {vcc-0} 17410.00p {vcc-0.3} 17490.00p {vcc-0.3}
+ 17510.00p {vcc-0} 17590.00p {vcc-0} 17610.00p {vcc-0.3} 17990.00p {vcc-0.3} 18010.00p {vcc-0} 18290.00p {vcc-0}
+ 18310.00p {vcc-0.3} 18590.00p {vcc-0.3} 18610.00p {vcc-0} 18690.00p {vcc-0} 18710.00p {vcc-0.3} 18890.00p {vcc-0.3}
+ 18910.00p {vcc-0} 18990.00p {vcc-0} 19010.00p {vcc-0.3} 19190.00p {vcc-0.3} 19210.00p {vcc-0} 19390.00p {vcc-0}
+ 19410.00p {vcc-0.3} 19490.00p {vcc-0.3} 19510.00p {vcc-0} 19690.00p {vcc-0} 19710.00p {vcc-0.3} 19790.00p {vcc-0.3}
+ 19810.00p {vcc-0} 19890.00p {vcc-0} 19910.00p {vcc-0.3}
+ )
VDN DN 0 PWL(
+ 0.00p {vcc-0} 490.00p {vcc-0} 510.00p {vcc-0.3} 690.00p {vcc-0.3} 710.00p {vcc-0} 1090.00p {vcc-0}
+ 1110.00p {vcc-0.3} 1190.00p {vcc-0.3} 1210.00p {vcc-0} 1290.00p {vcc-0} 1310.00p {vcc-0.3} 1390.00p {vcc-0.3}
+ 1410.00p {vcc-0} 1690.00p {vcc-0} 1710.00p {vcc-0.3} 2090.00p {vcc-0.3} 2110.00p {vcc-0} 2290.00p {vcc-0}
+ 2310.00p {vcc-0.3} 2390.00p {vcc-0.3} 2410.00p {vcc-0} 2690.00p {vcc-0} 2710.00p {vcc-0.3} 2790.00p {vcc-0.3}
+ 2810.00p {vcc-0} 2890.00p {vcc-0} 2910.00p {vcc-0.3} 3090.00p {vcc-0.3} 3110.00p {vcc-0} 3290.00p {vcc-0}
+ 3310.00p {vcc-0.3} 3590.00p {vcc-0.3} 3610.00p {vcc-0} 3690.00p {vcc-0} 3710.00p {vcc-0.3} 3790.00p {vcc-0.3}
+ 3810.00p {vcc-0} 3890.00p {vcc-0} 3910.00p {vcc-0.3} 3990.00p {vcc-0.3} 4010.00p {vcc-0} 4190.00p {vcc-0}
+ 4210.00p {vcc-0.3} 4690.00p {vcc-0.3} 4710.00p {vcc-0} 4790.00p {vcc-0} 4810.00p {vcc-0.3} 4890.00p {vcc-0.3}
+ 4910.00p {vcc-0} 5290.00p {vcc-0} 5310.00p {vcc-0.3} 5590.00p {vcc-0.3} 5610.00p {vcc-0} 5890.00p {vcc-0}
+ 5910.00p {vcc-0.3} 5990.00p {vcc-0.3} 6010.00p {vcc-0} 6190.00p {vcc-0} 6210.00p {vcc-0.3} 6290.00p {vcc-0.3}
+ 6310.00p {vcc-0} 6490.00p {vcc-0} 6510.00p {vcc-0.3} 6690.00p {vcc-0.3} 6710.00p {vcc-0} 6790.00p {vcc-0}
+ 6810.00p {vcc-0.3} 6990.00p {vcc-0.3} 7010.00p {vcc-0} 7090.00p {vcc-0} 7110.00p {vcc-0.3} 7190.00p {vcc-0.3}
+ 7210.00p {vcc-0} 7290.00p {vcc-0} 7310.00p {vcc-0.3} 7490.00p {vcc-0.3} 7510.00p {vcc-0} 7590.00p {vcc-0}
+ 7610.00p {vcc-0.3} 7990.00p {vcc-0.3} 8010.00p {vcc-0} 8090.00p {vcc-0} 8110.00p {vcc-0.3} 8290.00p {vcc-0.3}
+ 8310.00p {vcc-0} 8590.00p {vcc-0} 8610.00p {vcc-0.3} 8790.00p {vcc-0.3} 8810.00p {vcc-0} 8890.00p {vcc-0}
+ 8910.00p {vcc-0.3} 8990.00p {vcc-0.3} 9010.00p {vcc-0} 9190.00p {vcc-0} 9210.00p {vcc-0.3} 9290.00p {vcc-0.3}
+ 9310.00p {vcc-0} 9390.00p {vcc-0} 9410.00p {vcc-0.3} 9690.00p {vcc-0.3} 9710.00p {vcc-0} 9790.00p {vcc-0}
+ 9810.00p {vcc-0.3} 10090.00p {vcc-0.3} 10110.00p {vcc-0} 10290.00p {vcc-0} 10310.00p {vcc-0.3} 10490.00p {vcc-0.3}
+ 10510.00p {vcc-0} 10690.00p {vcc-0} 10710.00p {vcc-0.3} 10790.00p {vcc-0.3} 10810.00p {vcc-0} 10890.00p {vcc-0}
+ 10910.00p {vcc-0.3} 10990.00p {vcc-0.3} 11010.00p {vcc-0} 11090.00p {vcc-0} 11110.00p {vcc-0.3} 11190.00p {vcc-0.3}
+ 11210.00p {vcc-0} 11290.00p {vcc-0} 11310.00p {vcc-0.3} 11990.00p {vcc-0.3} 12010.00p {vcc-0} 12590.00p {vcc-0}
+ 12610.00p {vcc-0.3} 12690.00p {vcc-0.3} 12710.00p {vcc-0} 13190.00p {vcc-0} 13210.00p {vcc-0.3} 13390.00p {vcc-0.3}
+ 13410.00p {vcc-0} 13790.00p {vcc-0} 13810.00p {vcc-0.3} 13890.00p {vcc-0.3} 13910.00p {vcc-0} 13990.00p {vcc-0}
+ 14010.00p {vcc-0.3} 14090.00p {vcc-0.3} 14110.00p {vcc-0} 14390.00p {vcc-0} 14410.00p {vcc-0.3} 14790.00p {vcc-0.3}
+ 14810.00p {vcc-0} 14990.00p {vcc-0} 15010.00p {vcc-0.3} 15090.00p {vcc-0.3} 15110.00p {vcc-0} 15390.00p {vcc-0}
+ 15410.00p {vcc-0.3} 15490.00p {vcc-0.3} 15510.00p {vcc-0} 15590.00p {vcc-0} 15610.00p {vcc-0.3} 15790.00p {vcc-0.3}
+ 15810.00p {vcc-0} 15990.00p {vcc-0} 16010.00p {vcc-0.3} 16290.00p {vcc-0.3} 16310.00p {vcc-0} 16390.00p {vcc-0}
+ 16410.00p {vcc-0.3} 16490.00p {vcc-0.3} 16510.00p {vcc-0} 16590.00p {vcc-0} 16610.00p {vcc-0.3} 16690.00p {vcc-0.3}
+ 16710.00p {vcc-0} 16890.00p {vcc-0} 16910.00p {vcc-0.3} 17390.00p {vcc-0.3} 17410.00p {vcc-0} 17490.00p {vcc-0}
+ 17510.00p {vcc-0.3} 17590.00p {vcc-0.3} 17610.00p {vcc-0} 17990.00p {vcc-0} 18010.00p {vcc-0.3} 18290.00p {vcc-0.3}
+ 18310.00p {vcc-0} 18590.00p {vcc-0} 18610.00p {vcc-0.3} 18690.00p {vcc-0.3} 18710.00p {vcc-0} 18890.00p {vcc-0}
+ 18910.00p {vcc-0.3} 18990.00p {vcc-0.3} 19010.00p {vcc-0} 19190.00p {vcc-0} 19210.00p {vcc-0.3} 19390.00p {vcc-0.3}
+ 19410.00p {vcc-0} 19490.00p {vcc-0} 19510.00p {vcc-0.3} 19690.00p {vcc-0.3} 19710.00p {vcc-0} 19790.00p {vcc-0}
+ 19810.00p {vcc-0.3} 19890.00p {vcc-0.3} 19910.00p {vcc-0}
+ )
VEP EP 0 PWL(
+ 0.00p {vcc-0} 590.00p {vcc-0} 610.00p {vcc-0.3} 1190.00p {vcc-0.3} 1210.00p {vcc-0} 1290.00p {vcc-0}
+ 1310.00p {vcc-0.3} 1790.00p {vcc-0.3} 1810.00p {vcc-0} 1990.00p {vcc-0} 2010.00p {vcc-0.3} 2390.00p {vcc-0.3}
+ 2410.00p {vcc-0} 2490.00p {vcc-0} 2510.00p {vcc-0.3} 2590.00p {vcc-0.3} 2610.00p {vcc-0} 2690.00p {vcc-0}
+ 2710.00p {vcc-0.3} 2990.00p {vcc-0.3} 3010.00p {vcc-0} 3390.00p {vcc-0} 3410.00p {vcc-0.3} 3590.00p {vcc-0.3}
+ 3610.00p {vcc-0} 3690.00p {vcc-0} 3710.00p {vcc-0.3} 3990.00p {vcc-0.3} 4010.00p {vcc-0} 4090.00p {vcc-0}
+ 4110.00p {vcc-0.3} 4190.00p {vcc-0.3} 4210.00p {vcc-0} 4390.00p {vcc-0} 4410.00p {vcc-0.3} 4590.00p {vcc-0.3}
+ 4610.00p {vcc-0} 4890.00p {vcc-0} 4910.00p {vcc-0.3} 4990.00p {vcc-0.3} 5010.00p {vcc-0} 5090.00p {vcc-0}
+ 5110.00p {vcc-0.3} 5190.00p {vcc-0.3} 5210.00p {vcc-0} 5290.00p {vcc-0} 5310.00p {vcc-0.3} 5490.00p {vcc-0.3}
+ 5510.00p {vcc-0} 5990.00p {vcc-0} 6010.00p {vcc-0.3} 6090.00p {vcc-0.3} 6110.00p {vcc-0} 6190.00p {vcc-0}
+ 6210.00p {vcc-0.3} 6590.00p {vcc-0.3} 6610.00p {vcc-0} 6890.00p {vcc-0} 6910.00p {vcc-0.3} 7190.00p {vcc-0.3}
+ 7210.00p {vcc-0} 7290.00p {vcc-0} 7310.00p {vcc-0.3} 7490.00p {vcc-0.3} 7510.00p {vcc-0} 7590.00p {vcc-0}
+ 7610.00p {vcc-0.3} 7790.00p {vcc-0.3} 7810.00p {vcc-0} 7990.00p {vcc-0} 8010.00p {vcc-0.3} 8090.00p {vcc-0.3}
+ 8110.00p {vcc-0} 8290.00p {vcc-0} 8310.00p {vcc-0.3} 8390.00p {vcc-0.3} 8410.00p {vcc-0} 8490.00p {vcc-0}
+ 8510.00p {vcc-0.3} 8590.00p {vcc-0.3} 8610.00p {vcc-0} 8790.00p {vcc-0} 8810.00p {vcc-0.3} 8890.00p {vcc-0.3}
+ 8910.00p {vcc-0} 9290.00p {vcc-0} 9310.00p {vcc-0.3} 9390.00p {vcc-0.3} 9410.00p {vcc-0} 9590.00p {vcc-0}
+ 9610.00p {vcc-0.3} 9890.00p {vcc-0.3} 9910.00p {vcc-0} 10090.00p {vcc-0} 10110.00p {vcc-0.3} 10190.00p {vcc-0.3}
+ 10210.00p {vcc-0} 10290.00p {vcc-0} 10310.00p {vcc-0.3} 10490.00p {vcc-0.3} 10510.00p {vcc-0} 10590.00p {vcc-0}
+ 10610.00p {vcc-0.3} 10690.00p {vcc-0.3} 10710.00p {vcc-0} 10990.00p {vcc-0} 11010.00p {vcc-0.3} 11090.00p {vcc-0.3}
+ 11110.00p {vcc-0} 11390.00p {vcc-0} 11410.00p {vcc-0.3} 11590.00p {vcc-0.3} 11610.00p {vcc-0} 11790.00p {vcc-0}
+ 11810.00p {vcc-0.3} 11990.00p {vcc-0.3} 12010.00p {vcc-0} 12090.00p {vcc-0} 12110.00p {vcc-0.3} 12190.00p {vcc-0.3}
+ 12210.00p {vcc-0} 12290.00p {vcc-0} 12310.00p {vcc-0.3} 12390.00p {vcc-0.3} 12410.00p {vcc-0} 12490.00p {vcc-0}
+ 12510.00p {vcc-0.3} 12590.00p {vcc-0.3} 12610.00p {vcc-0} 13290.00p {vcc-0} 13310.00p {vcc-0.3} 13890.00p {vcc-0.3}
+ 13910.00p {vcc-0} 13990.00p {vcc-0} 14010.00p {vcc-0.3} 14490.00p {vcc-0.3} 14510.00p {vcc-0} 14690.00p {vcc-0}
+ 14710.00p {vcc-0.3} 15090.00p {vcc-0.3} 15110.00p {vcc-0} 15190.00p {vcc-0} 15210.00p {vcc-0.3} 15290.00p {vcc-0.3}
+ 15310.00p {vcc-0} 15390.00p {vcc-0} 15410.00p {vcc-0.3} 15690.00p {vcc-0.3} 15710.00p {vcc-0} 16090.00p {vcc-0}
+ 16110.00p {vcc-0.3} 16290.00p {vcc-0.3} 16310.00p {vcc-0} 16390.00p {vcc-0} 16410.00p {vcc-0.3} 16690.00p {vcc-0.3}
+ 16710.00p {vcc-0} 16790.00p {vcc-0} 16810.00p {vcc-0.3} 16890.00p {vcc-0.3} 16910.00p {vcc-0} 17090.00p {vcc-0}
+ 17110.00p {vcc-0.3} 17290.00p {vcc-0.3} 17310.00p {vcc-0} 17590.00p {vcc-0} 17610.00p {vcc-0.3} 17690.00p {vcc-0.3}
+ 17710.00p {vcc-0} 17790.00p {vcc-0} 17810.00p {vcc-0.3} 17890.00p {vcc-0.3} 17910.00p {vcc-0} 17990.00p {vcc-0}
+ 18010.00p {vcc-0.3} 18190.00p {vcc-0.3} 18210.00p {vcc-0} 18690.00p {vcc-0} 18710.00p {vcc-0.3} 18790.00p {vcc-0.3}
+ 18810.00p {vcc-0} 18890.00p {vcc-0} 18910.00p {vcc-0.3} 19290.00p {vcc-0.3} 19310.00p {vcc-0} 19590.00p {vcc-0}
+ 19610.00p {vcc-0.3} 19890.00p {vcc-0.3} 19910.00p {vcc-0}
+ )
VEN EN 0 PWL(
+ 0.00p {vcc-0.3} 590.00p {vcc-0.3} 610.00p {vcc-0} 1190.00p {vcc-0} 1210.00p {vcc-0.3} 1290.00p {vcc-0.3}
+ 1310.00p {vcc-0} 1790.00p {vcc-0} 1810.00p {vcc-0.3} 1990.00p {vcc-0.3} 2010.00p {vcc-0} 2390.00p {vcc-0}
+ 2410.00p {vcc-0.3} 2490.00p {vcc-0.3} 2510.00p {vcc-0} 2590.00p {vcc-0} 2610.00p {vcc-0.3} 2690.00p {vcc-0.3}
+ 2710.00p {vcc-0} 2990.00p {vcc-0} 3010.00p {vcc-0.3} 3390.00p {vcc-0.3} 3410.00p {vcc-0} 3590.00p {vcc-0}
+ 3610.00p {vcc-0.3} 3690.00p {vcc-0.3} 3710.00p {vcc-0} 3990.00p {vcc-0} 4010.00p {vcc-0.3} 4090.00p {vcc-0.3}
+ 4110.00p {vcc-0} 4190.00p {vcc-0} 4210.00p {vcc-0.3} 4390.00p {vcc-0.3} 4410.00p {vcc-0} 4590.00p {vcc-0}
+ 4610.00p {vcc-0.3} 4890.00p {vcc-0.3} 4910.00p {vcc-0} 4990.00p {vcc-0} 5010.00p {vcc-0.3} 5090.00p {vcc-0.3}
+ 5110.00p {vcc-0} 5190.00p {vcc-0} 5210.00p {vcc-0.3} 5290.00p {vcc-0.3} 5310.00p {vcc-0} 5490.00p {vcc-0}
+ 5510.00p {vcc-0.3} 5990.00p {vcc-0.3} 6010.00p {vcc-0} 6090.00p {vcc-0} 6110.00p {vcc-0.3} 6190.00p {vcc-0.3}
+ 6210.00p {vcc-0} 6590.00p {vcc-0} 6610.00p {vcc-0.3} 6890.00p {vcc-0.3} 6910.00p {vcc-0} 7190.00p {vcc-0}
+ 7210.00p {vcc-0.3} 7290.00p {vcc-0.3} 7310.00p {vcc-0} 7490.00p {vcc-0} 7510.00p {vcc-0.3} 7590.00p {vcc-0.3}
+ 7610.00p {vcc-0} 7790.00p {vcc-0} 7810.00p {vcc-0.3} 7990.00p {vcc-0.3} 8010.00p {vcc-0} 8090.00p {vcc-0}
+ 8110.00p {vcc-0.3} 8290.00p {vcc-0.3} 8310.00p {vcc-0} 8390.00p {vcc-0} 8410.00p {vcc-0.3} 8490.00p {vcc-0.3}
+ 8510.00p {vcc-0} 8590.00p {vcc-0} 8610.00p {vcc-0.3} 8790.00p {vcc-0.3} 8810.00p {vcc-0} 8890.00p {vcc-0}
+ 8910.00p {vcc-0.3} 9290.00p {vcc-0.3} 9310.00p {vcc-0} 9390.00p {vcc-0} 9410.00p {vcc-0.3} 9590.00p {vcc-0.3}
+ 9610.00p {vcc-0} 9890.00p {vcc-0} 9910.00p {vcc-0.3} 10090.00p {vcc-0.3} 10110.00p {vcc-0} 10190.00p {vcc-0}
+ 10210.00p {vcc-0.3} 10290.00p {vcc-0.3} 10310.00p {vcc-0} 10490.00p {vcc-0} 10510.00p {vcc-0.3} 10590.00p {vcc-0.3}
+ 10610.00p {vcc-0} 10690.00p {vcc-0} 10710.00p {vcc-0.3} 10990.00p {vcc-0.3} 11010.00p {vcc-0} 11090.00p {vcc-0}
+ 11110.00p {vcc-0.3} 11390.00p {vcc-0.3} 11410.00p {vcc-0} 11590.00p {vcc-0} 11610.00p {vcc-0.3} 11790.00p {vcc-0.3}
+ 11810.00p {vcc-0} 11990.00p {vcc-0} 12010.00p {vcc-0.3} 12090.00p {vcc-0.3} 12110.00p {vcc-0} 12190.00p {vcc-0}
+ 12210.00p {vcc-0.3} 12290.00p {vcc-0.3} 12310.00p {vcc-0} 12390.00p {vcc-0} 12410.00p {vcc-0.3} 12490.00p {vcc-0.3}
+ 12510.00p {vcc-0} 12590.00p {vcc-0} 12610.00p {vcc-0.3} 13290.00p {vcc-0.3} 13310.00p {vcc-0} 13890.00p {vcc-0}
+ 13910.00p {vcc-0.3} 13990.00p {vcc-0.3} 14010.00p {vcc-0} 14490.00p {vcc-0} 14510.00p {vcc-0.3} 14690.00p {vcc-0.3}
+ 14710.00p {vcc-0} 15090.00p {vcc-0} 15110.00p {vcc-0.3} 15190.00p {vcc-0.3} 15210.00p {vcc-0} 15290.00p {vcc-0}
+ 15310.00p {vcc-0.3} 15390.00p {vcc-0.3} 15410.00p {vcc-0} 15690.00p {vcc-0} 15710.00p {vcc-0.3} 16090.00p {vcc-0.3}
+ 16110.00p {vcc-0} 16290.00p {vcc-0} 16310.00p {vcc-0.3} 16390.00p {vcc-0.3} 16410.00p {vcc-0} 16690.00p {vcc-0}
+ 16710.00p {vcc-0.3} 16790.00p {vcc-0.3} 16810.00p {vcc-0} 16890.00p {vcc-0} 16910.00p {vcc-0.3} 17090.00p {vcc-0.3}
+ 17110.00p {vcc-0} 17290.00p {vcc-0} 17310.00p {vcc-0.3} 17590.00p {vcc-0.3} 17610.00p {vcc-0} 17690.00p {vcc-0}
+ 17710.00p {vcc-0.3} 17790.00p {vcc-0.3} 17810.00p {vcc-0} 17890.00p {vcc-0} 17910.00p {vcc-0.3} 17990.00p {vcc-0.3}
+ 18010.00p {vcc-0} 18190.00p {vcc-0} 18210.00p {vcc-0.3} 18690.00p {vcc-0.3} 18710.00p {vcc-0} 18790.00p {vcc-0}
+ 18810.00p {vcc-0.3} 18890.00p {vcc-0.3} 18910.00p {vcc-0} 19290.00p {vcc-0} 19310.00p {vcc-0.3} 19590.00p {vcc-0.3}
+ 19610.00p {vcc-0} 19890.00p {vcc-0} 19910.00p {vcc-0.3}
+ )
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
if $?idle
  alterparam idle=1
  reset
  tran 2p 12n 0 4p
  write tree.raw
  let ivcc=-i(vcc)
  meas tran itree_idle avg ivcc from=11n to=12n
  quit
end
tran 2p 20n 0 4p
if $?stress
  write tree.raw
end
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
meas tran itree avg ivcc from=5n to=20n
let ptree_mw=itree*1000*mean(v(vcc))
print itree ptree_mw
.endc
.end
