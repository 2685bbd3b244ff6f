* cmos_div4: the back end's word clock, the clock lines and the four copy phases that the nine
* cmos_deser4 share. sg13_lv CMOS, 90 MOSFETs: line drivers, two flops, a transmission-gate
* demultiplexer and phase buffers; no series stack (no inner node floats to be kicked by a gate
* edge: stress, L5).
*
* CK1G25 here is the 1.25 GHz clock's complement (rx_lane swaps the clock shifter's CML pair): low
* in each bit's first half, rising mid-bit. It drives one gate here (the clock shifter's load).
* Clock lines (each: nine deserialisers, the flops or the demultiplexer, ~20 fF of wire):
*   SCKN = not CK1G25, SCKP = not SCKN: the deserialisers' sampler (open in each bit's first half)
*   and second latch (open in each second half). IDLEB: low in idle (the second latch's idle pMOS).
* Counter: a two-flop Johnson counter (F1 <- not F2, F2 <- F1) on SCKN's rising edges (bit start).
* Its four states form one cycle, so it needs no reset and cannot lock up; it may start (power-up)
* or resume (after idle) in any state: only the word boundary moves, which lane_ctrl re-locks.
* States, each for one bit:  F1F2 = 10 -> 11 -> 01 -> 00 -> 10 ...
*   PH0 = CK1G25 high in state 10   (copy of the word's bit 0 in each deserialiser)
*   PH1 = CK1G25 high in state 11   (bit 1)
*   PH2 = CK1G25 high in state 01   (bit 2)
*   PH3 = CK1G25 high in state 00   (bit 3, and every Q of the word)
*   CKW = F2: high in 11 and 01, low in 00 and 10: 50 % duty; it falls on entering state 00, half
*         a bit before PH3 rises: D changes after CKW falls and the logic takes it on CKW's rising
*         edge, 1.6 ns later (the second review, case 5).
* So PHj is high in the second half of bit j of the word and ends a few gate delays after the
* next bit starts; the state changes only a flop delay after that edge, within the next bit's
* first half, so no phase is cut short or doubled. The phases need not be precise: each must only
* end inside the deserialisers' second latch's bit (0.8 ns wide).
* Idle (IDLE high): CK1G25 is held low, so SCKN is high and SCKP low; IDLEB is low, and the phase
* buffers hold every PHj high and PHjB low: every deserialiser node is driven from the shifters'
* held-low outputs. The counter stops with its static slaves
* holding the state, so CKW stays at its last level, static (state need not survive idle, the codes
* live in lane_ctrl).
* Flops: transmission-gate master-slave; the master (open while SCKN is low) is dynamic, the slave
* (open while SCKN is high) static, its feedback gate equal to its input gate and on the opposite
* clock, so their channel charges cancel on the held node; the feedback inverter gives the
* complement F1B / F2B. All devices L = 0.13u.
.subckt cmos_div4 CK1G25 IDLE CKW SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B VDD VSS
* clock lines
XMk1n SCKN CK1G25 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; ~35 fF: samplers, second latches, flops,
XMk1p SCKN CK1G25 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ; SCKP's driver, the demux, the wire
XMk2n SCKP SCKN VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ; ~30 fF: samplers, second latches, flops, the wire; strong,
XMk2p SCKP SCKN VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1   ; so that SCKP follows SCKN closely (the
*                                          samplers' two gates then close nearly together)
* IDLEB (also a line: the deserialisers' idle pMOS) and IDLEP (= IDLE) for the phase buffers'
* gates: those gates pass the phases' edges through their channels into their gates, so both are
* driven hard here (and the IDLE pin carries one gate)
XMvn IDLEB IDLE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMvp IDLEB IDLE VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMv2n IDLEP IDLEB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMv2p IDLEP IDLEB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
* flop 1 (D = F2B): dynamic master, static slave
XMa1n F2B SCKP M1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; master gate, smallest: M1 is held on
XMa1p F2B SCKN M1 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ; a gate while SCKN is high
XMb1n MB1 M1 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMb1p MB1 M1 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMc1n MB1 SCKN SF1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; slave gate, open while SCKN is high
XMc1p MB1 SCKP SF1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMd1n F1 SF1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; F1: demux gates and the other flop or
XMd1p F1 SF1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; CKW, driven hard against the clock's
XMe1n F1B F1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; coupling through the demux's gates
XMe1p F1B F1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMf1n F1B SCKP SF1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; feedback gate, open while SCKN is low
XMf1p F1B SCKN SF1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* flop 2 (D = F1): dynamic master, static slave
XMa2n F1 SCKP M2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; master gate, smallest: M2 is held on
XMa2p F1 SCKN M2 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1 ; a gate while SCKN is high
XMb2n MB2 M2 VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1
XMb2p MB2 M2 VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1
XMc2n MB2 SCKN SF2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; slave gate, open while SCKN is high
XMc2p MB2 SCKP SF2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMd2n F2 SF2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; F2: demux gates and the other flop or
XMd2p F2 SF2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ; CKW, driven hard against the clock's
XMe2n F2B F2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; coupling through the demux's gates
XMe2p F2B F2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMf2n F2B SCKP SF2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; feedback gate, open while SCKN is low
XMf2p F2B SCKN SF2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
*
* demultiplexer: SCKN (low in each bit's second half) passed by two transmission gates to the phase
* of the state, the other three held high by pMOS: Yj is low in the second half of each bit of
* state j. Level 1 (F1): UA = SCKN in states 1x, UB in states 0x, else high.
XMu1n SCKN F1 UA VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ; its channel couples the clock's edges into
XMu1p SCKN F1B UA VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 ; its gates: F1 and F1B are driven hard
XMu1u UA F1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ; holds UA high when not selected
XMu0n SCKN F1B UB VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMu0p SCKN F1 UB VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMu0u UB SF1 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 ; on SF1 (not F1, a stage earlier than F1B):
*                                          on before the pMOS it relieves is off
* level 2 (F2): Y0 = state 10, Y1 = 11, Y2 = 01, Y3 = 00
XMy0n UA F2B Y0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMy0p UA F2 Y0 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMy0u Y0 SF2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMy1n UA F2 Y1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMy1p UA F2B Y1 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMy1u Y1 F2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMy2n UB F2 Y2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMy2p UB F2B Y2 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMy2u Y2 F2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMy3n UB F2B Y3 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMy3p UB F2 Y3 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMy3u Y3 SF2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
*
* phase buffers: Yj -> A (light load on Yj) -> transmission gate (open in mission) -> Zj -> B ->
* PHjB (line) -> C -> PHj (line), fan-out ~4 a stage. In idle the gate shuts and a pMOS holds Zj
* high, so PHjB is low and PHj high. Every node is driven in every state, idle entry and wake
* included (no series stack, no floating inner node). PH0..PH2 each carry nine 0.15u/0.2u gates and
* ~20 fF of wire; PH3 and PH3B nine x four 0.25u gates (~12 fF) and the wire.
XMpa0n A0 Y0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMpa0p A0 Y0 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMpg0n A0 IDLEB Z0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMpg0p A0 IDLEP Z0 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMph0 Z0 IDLEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; idle: holds Z0 high
XMpb0n PH0B Z0 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMpb0p PH0B Z0 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMpc0n PH0 PH0B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMpc0p PH0 PH0B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMpa1n A1 Y1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMpa1p A1 Y1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMpg1n A1 IDLEB Z1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMpg1p A1 IDLEP Z1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMph1 Z1 IDLEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; idle: holds Z1 high
XMpb1n PH1B Z1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMpb1p PH1B Z1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMpc1n PH1 PH1B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMpc1p PH1 PH1B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMpa2n A2 Y2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMpa2p A2 Y2 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMpg2n A2 IDLEB Z2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMpg2p A2 IDLEP Z2 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMph2 Z2 IDLEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; idle: holds Z2 high
XMpb2n PH2B Z2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMpb2p PH2B Z2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMpc2n PH2 PH2B VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1
XMpc2p PH2 PH2B VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1
XMpa3n A3 Y3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMpa3p A3 Y3 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMpg3n A3 IDLEB Z3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMpg3p A3 IDLEP Z3 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XMph3 Z3 IDLEB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ; idle: holds Z3 high
XMpb3n PH3B Z3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMpb3p PH3B Z3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMpc3n PH3 PH3B VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMpc3p PH3 PH3B VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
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
