.subckt cmos_div4 CK1G25 IDLE CKW SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B VDD VSS
XMk0n CKI CK1G25 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; one small gate on the clock shifter (~4 fF)
XMk0p CKI CK1G25 IDLEB VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; sourced from IDLEB: no pull-up in idle
XMk0d CKI IDLEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; idle: CKI low, so SCKN high and SCKP low (CK3 low)
XMk3n CK2 CKI VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; two inverters that delay the lines (~0.1-0.15 ns at slow):
XMk3p CK2 CKI VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; the samplers close ~0.45 ns after the data line changes;
XMk4n CK3 CK2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; CKI (in CK3's place, as SCKP) and CK2 (as SCKN) clock the
XMk4p CK3 CK2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ; counter, so its state and the selects change that much
*                                          earlier in the half (from CK2/CK3 the selects came 14 ps before the mid-bit
*                                          at ss_passives_bcs, 77 ps from CKI/CK2); CKI low and CK2 high in idle, as CK3/CK2
XMk1n SCKN CK3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; ~50 fF: samplers, second latches, flops, the
XMk1p SCKN CK3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ; wire and SCKP's driver
XMk2n SCKP SCKN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; ~40 fF: samplers, second latches, flops, the
XMk2p SCKP SCKN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ; wire and the Wj gates; follows SCKN closely
* IDLEB (a line: the deserialisers' idle pMOS) and IDLEP (= IDLE): gates of the select logic and the
* sources the unselected phase lines are held to
XMvn IDLEB IDLE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMvp IDLEB IDLE VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMv2n IDLEP IDLEB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMv2p IDLEP IDLEB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
* flop 1 (D = F2B): dynamic master, static slave
XMa1n F2B CKI M1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; master gate: settles M1 within the bit's second
XMa1p F2B CK2 M1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; half (CK1G25's low half: 0.35-0.42 ns over mismatch, make mismatch)
XMb1n MB1 M1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMb1p MB1 M1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMc1n MB1 CK2 SF1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; slave gate, open while SCKN is high
XMc1p MB1 CKI SF1 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMd1n F1 SF1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; F1: demux gates and the other flop or
XMd1p F1 SF1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; CKW, driven hard against the clock's
XMe1n F1B F1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; coupling through the demux's gates
XMe1p F1B F1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMf1n F1B CKI SF1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; feedback gate, open while SCKN is low
XMf1p F1B CK2 SF1 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* flop 2 (D = F1): dynamic master, static slave
XMa2n F1 CKI M2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; master gate: settles M2 within the bit's second
XMa2p F1 CK2 M2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; half (CK1G25's low half: 0.35-0.42 ns over mismatch, make mismatch)
XMb2n MB2 M2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMb2p MB2 M2 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMc2n MB2 CK2 SF2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; slave gate, open while SCKN is high
XMc2p MB2 CKI SF2 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMd2n F2 SF2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; F2: demux gates and the other flop or
XMd2p F2 SF2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; CKW, driven hard against the clock's
XMe2n F2B F2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; coupling through the demux's gates
XMe2p F2B F2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMf2n F2B CKI SF2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; feedback gate, open while SCKN is low
XMf2p F2B CK2 SF2 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
*
*
* selects (static between bit starts): SELj high in state j in mission, every SELj low in idle.
* G = F2B and H = F2, each passed while IDLEB is high (else held low); then X0 = F1.G (state 10),
* X1 = F1.H (11), X2 = F1B.H (01), X3 = F1B.G (00), each buffered by two inverters into SELBj, SELj. Transmission gates and pull-downs: every
* node driven in every state, no series stack. They settle in the bit's first half, while every
* phase line's two sources are at the same level (below), so a select change makes no glitch.
XMgn F2B IDLEB G VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; pMOS 2x: a rising select passes through two
*                                          gates, a falling one through one pull-down
XMgp F2B IDLEP G VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMgd G IDLEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; idle: G low
XMhn F2 IDLEB H VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMhp F2 IDLEP H VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMhd H IDLEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; idle: H low
XMs0n G F1 X0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs0p G F1B X0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMs0d X0 F1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs1n H F1 X1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs1p H F1B X1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMs1d X1 F1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs2n H F1B X2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs2p H F1 X2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMs2d X2 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs3n G F1B X3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMs3p G F1 X3 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMs3d X3 F1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMz0n SELB0 X0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; SELBj = not Xj, SELj = not SELBj: ~3 fF of gates
*                                          each and the other inverter; buffered, so the selects settle early in the half (the decode
*                                          node Xj alone, loaded by them, took ~0.27 ns at slow_cold)
XMz0p SELB0 X0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMy0n SEL0 SELB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMy0p SEL0 SELB0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMz1n SELB1 X1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMz1p SELB1 X1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMy1n SEL1 SELB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMy1p SEL1 SELB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMz2n SELB2 X2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMz2p SELB2 X2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMy2n SEL2 SELB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMy2p SEL2 SELB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMz3n SELB3 X3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMz3p SELB3 X3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMy3n SEL3 SELB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMy3p SEL3 SELB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
*
* copy phases (the design review of the lean lane, U3): Wj = SCKP while SELj, else IDLEP, through one
* transmission gate each; PHjB = not Wj and PHj = not PHjB, two inverters per line. So PHj is SCKP
* (high in each bit's second half) in state j: it ends a gate and two inverters after the bit start,
* and the deserialisers' next data change is SCKP's next rise, half a bit later. In a bit's first
* half SCKP and IDLEP are both low, so a select changes under equal sources and makes no glitch. In
* idle every SELj is low: Wj = IDLEP = VDD, so PHjB = 0 and PHj = VDD (every deserialiser node driven).
* Line loads: PH0..PH2 nine 0.15u gates and ~20 fF of wire; PH0B..PH2B nine 0.2u gates, the wire and
* PHj's driver; PH3 and PH3B nine x four gates (~12 fF) and the wire.
XMp0n SCKP SEL0 W0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; ~12 fF at Wj: the gate of PHjB's driver
XMp0p SCKP SELB0 W0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMq0n IDLEP SELB0 W0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds an unselected Wj (0; VDD in idle)
XMq0p IDLEP SEL0 W0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr0n PH0B W0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; ~35 fF: line, gates and PHj's driver
XMr0p PH0B W0 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMt0n PH0 PH0B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 ; ~25 fF: line and gates
XMt0p PH0 PH0B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMp1n SCKP SEL1 W1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMp1p SCKP SELB1 W1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMq1n IDLEP SELB1 W1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMq1p IDLEP SEL1 W1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr1n PH1B W1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMr1p PH1B W1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMt1n PH1 PH1B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMt1p PH1 PH1B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMp2n SCKP SEL2 W2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMp2p SCKP SELB2 W2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMq2n IDLEP SELB2 W2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMq2p IDLEP SEL2 W2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr2n PH2B W2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMr2p PH2B W2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMt2n PH2 PH2B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMt2p PH2 PH2B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMp3n SCKP SEL3 W3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMp3p SCKP SELB3 W3 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMq3n IDLEP SELB3 W3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMq3p IDLEP SEL3 W3 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMr3n PH3B W3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 ; PH3, PH3B: ~45 fF each
XMr3p PH3B W3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMt3n PH3 PH3B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMt3p PH3 PH3B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
*
* CKW = F2, two inverters, fan-out ~8 a stage into ~100 fF (the lane's CLKW pin, its wire and the
* logic's clock input)
XMw1n CW1 F2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMw1p CW1 F2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMw3n CKW CW1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 ; ~100 fF with <= 100 ps edges at slow
XMw3p CKW CW1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
CwM1 M1 VSS 0.5f ; EST-WIRE
CwM2 M2 VSS 0.5f ; EST-WIRE
CwS1 SF1 VSS 0.5f ; EST-WIRE
CwS2 SF2 VSS 0.5f ; EST-WIRE
.ends cmos_div4
