* GENERATED FILE, do not edit: `make model && build/bin/chan_gen -o tests/cases/channel.sp` (model/bin/chan_gen.cpp, model/src/chan_spice.cpp)
* Bench channel of the receiver lane: 20-inch FR-4-style differential backplane, two connectors.
* C++ RLGC model (model/src/channel.cpp), per side of the pair: Z0 = 50 ohm (100 ohm diff.),
*   er = 4.00 and tand = 0.0181 at 1 GHz (Djordjevic-Sarkar), R_dc = 7.60 ohm/m,
*   R_s = 0.002341 ohm/(m sqrt(Hz)); 1 in card + connector + 18 in backplane + connector + 1 in card;
*   connector = 0.2 pF/2, 0.6 nH, 0.2 pF/2. Loss between 100 ohm terminations at 5 GHz: 16.00 dB.
* This netlist: two 50 ohm halves referred to node 0 (INP->OUTP, INN->OUTN); each loss section's
*   DC shunt is drawn line to line, so no DC path leads from the lines to ground.
*   The loss with the pure delay taken out is 4 constant-resistance bridged-T sections
*   (skin effect and dielectric loss as R||L cells in the bridge, R-C branches in the shunt),
*   and a lossless T line behind them carries the delay (2.965 ns). 129 elements per side.
*   Fit: S21 at 5 GHz 15.983 dB; pulse through the bench fixture within 0.13 % of the model's
*   cursor peak (ABCD/FFT); fitted 10 MHz - 30 GHz.
* Use (lane deck): TX 50 ohm per side, 100 nF AC cap per leg, X... CHP CHN PADP PADN channel,
*   200 fF pad+ESD per side at PADP/PADN, then the receiver's 100 ohm termination.
.subckt channel INP INN OUTP OUTN
* ---- P side (50 ohm to node 0) ----
* line-card trace, 1 inch (its loss is in the loss sections)
Tc1p INP 0 k1p 0 Z0=50 TD=1.69193e-10 rel=10
* connector: C/2, L, C/2
Ck1ap k1p 0 1e-13
Lk1p k1p s0p 6e-10
Ck1bp s0p 0 1e-13
* loss section 1 of 4: bridged T, R0 = 50
Rta1p s0p m1p 50
Rtb1p m1p s1p 50
Rz1p s0p z1_1p 0.623064
Rz0_1p z1_1p z2_1p 0.310594
Lz0_1p z1_1p z2_1p 9.88651e-09
Rz1_1p z2_1p z3_1p 0.477724
Lz1_1p z2_1p z3_1p 3.17807e-09
Rz2_1p z3_1p z4_1p 1.39442
Lz2_1p z3_1p z4_1p 1.93873e-09
Rz3_1p z4_1p z5_1p 3.54878
Lz3_1p z4_1p z5_1p 1.03119e-09
Rz4_1p z5_1p z6_1p 8.56596
Lz4_1p z5_1p z6_1p 5.20202e-10
Rz6_1p z6_1p z7_1p 109.864
Lz6_1p z6_1p z7_1p 2.91424e-10
Lze1p z7_1p s1p 1.07834e-09
Ry1 m1p m1n 8024.86  ; line to line, for both sides
Cye1p m1p 0 4.31336e-13
Ry0_1p m1p y0_1p 8049.1
Cy0_1p y0_1p 0 3.9546e-12
Ry1_1p m1p y1_1p 5233.15
Cy1_1p y1_1p 0 1.27123e-12
Ry2_1p m1p y2_1p 1792.86
Cy2_1p y2_1p 0 7.75491e-13
Ry3_1p m1p y3_1p 704.468
Cy3_1p y3_1p 0 4.12476e-13
Ry4_1p m1p y4_1p 291.853
Cy4_1p y4_1p 0 2.08081e-13
Ry6_1p m1p y6_1p 22.7554
Cy6_1p y6_1p 0 1.16569e-13
* loss section 2 of 4: bridged T, R0 = 50
Rta2p s1p m2p 50
Rtb2p m2p s2p 50
Rz2p s1p z1_2p 0.623064
Rz0_2p z1_2p z2_2p 0.310594
Lz0_2p z1_2p z2_2p 9.88651e-09
Rz1_2p z2_2p z3_2p 0.477724
Lz1_2p z2_2p z3_2p 3.17807e-09
Rz2_2p z3_2p z4_2p 1.39442
Lz2_2p z3_2p z4_2p 1.93873e-09
Rz3_2p z4_2p z5_2p 3.54878
Lz3_2p z4_2p z5_2p 1.03119e-09
Rz4_2p z5_2p z6_2p 8.56596
Lz4_2p z5_2p z6_2p 5.20202e-10
Rz6_2p z6_2p z7_2p 109.864
Lz6_2p z6_2p z7_2p 2.91424e-10
Lze2p z7_2p s2p 1.07834e-09
Ry2 m2p m2n 8024.86  ; line to line, for both sides
Cye2p m2p 0 4.31336e-13
Ry0_2p m2p y0_2p 8049.1
Cy0_2p y0_2p 0 3.9546e-12
Ry1_2p m2p y1_2p 5233.15
Cy1_2p y1_2p 0 1.27123e-12
Ry2_2p m2p y2_2p 1792.86
Cy2_2p y2_2p 0 7.75491e-13
Ry3_2p m2p y3_2p 704.468
Cy3_2p y3_2p 0 4.12476e-13
Ry4_2p m2p y4_2p 291.853
Cy4_2p y4_2p 0 2.08081e-13
Ry6_2p m2p y6_2p 22.7554
Cy6_2p y6_2p 0 1.16569e-13
* loss section 3 of 4: bridged T, R0 = 50
Rta3p s2p m3p 50
Rtb3p m3p s3p 50
Rz3p s2p z1_3p 0.623064
Rz0_3p z1_3p z2_3p 0.310594
Lz0_3p z1_3p z2_3p 9.88651e-09
Rz1_3p z2_3p z3_3p 0.477724
Lz1_3p z2_3p z3_3p 3.17807e-09
Rz2_3p z3_3p z4_3p 1.39442
Lz2_3p z3_3p z4_3p 1.93873e-09
Rz3_3p z4_3p z5_3p 3.54878
Lz3_3p z4_3p z5_3p 1.03119e-09
Rz4_3p z5_3p z6_3p 8.56596
Lz4_3p z5_3p z6_3p 5.20202e-10
Rz6_3p z6_3p z7_3p 109.864
Lz6_3p z6_3p z7_3p 2.91424e-10
Lze3p z7_3p s3p 1.07834e-09
Ry3 m3p m3n 8024.86  ; line to line, for both sides
Cye3p m3p 0 4.31336e-13
Ry0_3p m3p y0_3p 8049.1
Cy0_3p y0_3p 0 3.9546e-12
Ry1_3p m3p y1_3p 5233.15
Cy1_3p y1_3p 0 1.27123e-12
Ry2_3p m3p y2_3p 1792.86
Cy2_3p y2_3p 0 7.75491e-13
Ry3_3p m3p y3_3p 704.468
Cy3_3p y3_3p 0 4.12476e-13
Ry4_3p m3p y4_3p 291.853
Cy4_3p y4_3p 0 2.08081e-13
Ry6_3p m3p y6_3p 22.7554
Cy6_3p y6_3p 0 1.16569e-13
* loss section 4 of 4: bridged T, R0 = 50
Rta4p s3p m4p 50
Rtb4p m4p s4p 50
Rz4p s3p z1_4p 0.623064
Rz0_4p z1_4p z2_4p 0.310594
Lz0_4p z1_4p z2_4p 9.88651e-09
Rz1_4p z2_4p z3_4p 0.477724
Lz1_4p z2_4p z3_4p 3.17807e-09
Rz2_4p z3_4p z4_4p 1.39442
Lz2_4p z3_4p z4_4p 1.93873e-09
Rz3_4p z4_4p z5_4p 3.54878
Lz3_4p z4_4p z5_4p 1.03119e-09
Rz4_4p z5_4p z6_4p 8.56596
Lz4_4p z5_4p z6_4p 5.20202e-10
Rz6_4p z6_4p z7_4p 109.864
Lz6_4p z6_4p z7_4p 2.91424e-10
Lze4p z7_4p s4p 1.07834e-09
Ry4 m4p m4n 8024.86  ; line to line, for both sides
Cye4p m4p 0 4.31336e-13
Ry0_4p m4p y0_4p 8049.1
Cy0_4p y0_4p 0 3.9546e-12
Ry1_4p m4p y1_4p 5233.15
Cy1_4p y1_4p 0 1.27123e-12
Ry2_4p m4p y2_4p 1792.86
Cy2_4p y2_4p 0 7.75491e-13
Ry3_4p m4p y3_4p 704.468
Cy3_4p y3_4p 0 4.12476e-13
Ry4_4p m4p y4_4p 291.853
Cy4_4p y4_4p 0 2.08081e-13
Ry6_4p m4p y6_4p 22.7554
Cy6_4p y6_4p 0 1.16569e-13
* the delay, lossless
Tmp s4p 0 k2p 0 Z0=50 TD=2.9647e-09 rel=10
* connector
Ck2ap k2p 0 1e-13
Lk2p k2p k3p 6e-10
Ck2bp k3p 0 1e-13
* line-card trace, 1 inch
Tc2p k3p 0 OUTP 0 Z0=50 TD=1.69193e-10 rel=10
* ---- N side (50 ohm to node 0) ----
* line-card trace, 1 inch (its loss is in the loss sections)
Tc1n INN 0 k1n 0 Z0=50 TD=1.69193e-10 rel=10
* connector: C/2, L, C/2
Ck1an k1n 0 1e-13
Lk1n k1n s0n 6e-10
Ck1bn s0n 0 1e-13
* loss section 1 of 4: bridged T, R0 = 50
Rta1n s0n m1n 50
Rtb1n m1n s1n 50
Rz1n s0n z1_1n 0.623064
Rz0_1n z1_1n z2_1n 0.310594
Lz0_1n z1_1n z2_1n 9.88651e-09
Rz1_1n z2_1n z3_1n 0.477724
Lz1_1n z2_1n z3_1n 3.17807e-09
Rz2_1n z3_1n z4_1n 1.39442
Lz2_1n z3_1n z4_1n 1.93873e-09
Rz3_1n z4_1n z5_1n 3.54878
Lz3_1n z4_1n z5_1n 1.03119e-09
Rz4_1n z5_1n z6_1n 8.56596
Lz4_1n z5_1n z6_1n 5.20202e-10
Rz6_1n z6_1n z7_1n 109.864
Lz6_1n z6_1n z7_1n 2.91424e-10
Lze1n z7_1n s1n 1.07834e-09
Cye1n m1n 0 4.31336e-13
Ry0_1n m1n y0_1n 8049.1
Cy0_1n y0_1n 0 3.9546e-12
Ry1_1n m1n y1_1n 5233.15
Cy1_1n y1_1n 0 1.27123e-12
Ry2_1n m1n y2_1n 1792.86
Cy2_1n y2_1n 0 7.75491e-13
Ry3_1n m1n y3_1n 704.468
Cy3_1n y3_1n 0 4.12476e-13
Ry4_1n m1n y4_1n 291.853
Cy4_1n y4_1n 0 2.08081e-13
Ry6_1n m1n y6_1n 22.7554
Cy6_1n y6_1n 0 1.16569e-13
* loss section 2 of 4: bridged T, R0 = 50
Rta2n s1n m2n 50
Rtb2n m2n s2n 50
Rz2n s1n z1_2n 0.623064
Rz0_2n z1_2n z2_2n 0.310594
Lz0_2n z1_2n z2_2n 9.88651e-09
Rz1_2n z2_2n z3_2n 0.477724
Lz1_2n z2_2n z3_2n 3.17807e-09
Rz2_2n z3_2n z4_2n 1.39442
Lz2_2n z3_2n z4_2n 1.93873e-09
Rz3_2n z4_2n z5_2n 3.54878
Lz3_2n z4_2n z5_2n 1.03119e-09
Rz4_2n z5_2n z6_2n 8.56596
Lz4_2n z5_2n z6_2n 5.20202e-10
Rz6_2n z6_2n z7_2n 109.864
Lz6_2n z6_2n z7_2n 2.91424e-10
Lze2n z7_2n s2n 1.07834e-09
Cye2n m2n 0 4.31336e-13
Ry0_2n m2n y0_2n 8049.1
Cy0_2n y0_2n 0 3.9546e-12
Ry1_2n m2n y1_2n 5233.15
Cy1_2n y1_2n 0 1.27123e-12
Ry2_2n m2n y2_2n 1792.86
Cy2_2n y2_2n 0 7.75491e-13
Ry3_2n m2n y3_2n 704.468
Cy3_2n y3_2n 0 4.12476e-13
Ry4_2n m2n y4_2n 291.853
Cy4_2n y4_2n 0 2.08081e-13
Ry6_2n m2n y6_2n 22.7554
Cy6_2n y6_2n 0 1.16569e-13
* loss section 3 of 4: bridged T, R0 = 50
Rta3n s2n m3n 50
Rtb3n m3n s3n 50
Rz3n s2n z1_3n 0.623064
Rz0_3n z1_3n z2_3n 0.310594
Lz0_3n z1_3n z2_3n 9.88651e-09
Rz1_3n z2_3n z3_3n 0.477724
Lz1_3n z2_3n z3_3n 3.17807e-09
Rz2_3n z3_3n z4_3n 1.39442
Lz2_3n z3_3n z4_3n 1.93873e-09
Rz3_3n z4_3n z5_3n 3.54878
Lz3_3n z4_3n z5_3n 1.03119e-09
Rz4_3n z5_3n z6_3n 8.56596
Lz4_3n z5_3n z6_3n 5.20202e-10
Rz6_3n z6_3n z7_3n 109.864
Lz6_3n z6_3n z7_3n 2.91424e-10
Lze3n z7_3n s3n 1.07834e-09
Cye3n m3n 0 4.31336e-13
Ry0_3n m3n y0_3n 8049.1
Cy0_3n y0_3n 0 3.9546e-12
Ry1_3n m3n y1_3n 5233.15
Cy1_3n y1_3n 0 1.27123e-12
Ry2_3n m3n y2_3n 1792.86
Cy2_3n y2_3n 0 7.75491e-13
Ry3_3n m3n y3_3n 704.468
Cy3_3n y3_3n 0 4.12476e-13
Ry4_3n m3n y4_3n 291.853
Cy4_3n y4_3n 0 2.08081e-13
Ry6_3n m3n y6_3n 22.7554
Cy6_3n y6_3n 0 1.16569e-13
* loss section 4 of 4: bridged T, R0 = 50
Rta4n s3n m4n 50
Rtb4n m4n s4n 50
Rz4n s3n z1_4n 0.623064
Rz0_4n z1_4n z2_4n 0.310594
Lz0_4n z1_4n z2_4n 9.88651e-09
Rz1_4n z2_4n z3_4n 0.477724
Lz1_4n z2_4n z3_4n 3.17807e-09
Rz2_4n z3_4n z4_4n 1.39442
Lz2_4n z3_4n z4_4n 1.93873e-09
Rz3_4n z4_4n z5_4n 3.54878
Lz3_4n z4_4n z5_4n 1.03119e-09
Rz4_4n z5_4n z6_4n 8.56596
Lz4_4n z5_4n z6_4n 5.20202e-10
Rz6_4n z6_4n z7_4n 109.864
Lz6_4n z6_4n z7_4n 2.91424e-10
Lze4n z7_4n s4n 1.07834e-09
Cye4n m4n 0 4.31336e-13
Ry0_4n m4n y0_4n 8049.1
Cy0_4n y0_4n 0 3.9546e-12
Ry1_4n m4n y1_4n 5233.15
Cy1_4n y1_4n 0 1.27123e-12
Ry2_4n m4n y2_4n 1792.86
Cy2_4n y2_4n 0 7.75491e-13
Ry3_4n m4n y3_4n 704.468
Cy3_4n y3_4n 0 4.12476e-13
Ry4_4n m4n y4_4n 291.853
Cy4_4n y4_4n 0 2.08081e-13
Ry6_4n m4n y6_4n 22.7554
Cy6_4n y6_4n 0 1.16569e-13
* the delay, lossless
Tmn s4n 0 k2n 0 Z0=50 TD=2.9647e-09 rel=10
* connector
Ck2an k2n 0 1e-13
Lk2n k2n k3n 6e-10
Ck2bn k3n 0 1e-13
* line-card trace, 1 inch
Tc2n k3n 0 OUTN 0 Z0=50 TD=1.69193e-10 rel=10
.ends channel
