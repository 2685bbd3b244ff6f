* cmos_deser4: sg13_lv CMOS 1:4 of one 1.25 Gb/s line, 4 bits a word at 312.5 MHz, 31 MOSFETs:
* dynamic (keeper-less) storage in transmission gates and inverters only, no series stack.
* The clocking is not made here: cmos_div4 makes the clock lines and four copy phases once and
* shares them with the nine deserialisers.
*
* DINB is the line's complement (rx_lane swaps the data shifter's CML pair) and changes just after
* each bit starts. Clock lines (cmos_div4): SCKN high and SCKP low in each bit's first half, both
* switching mid-bit; IDLEB low in idle.
* 1. Sampler flop: a transmission gate open in the bit's first half takes DINB onto MID and closes
*    mid-bit: every bit of the line is sampled here, straight off the clock lines; a second gate,
*    open in the bit's second half, passes NB = not MID onto MID2, which holds it until the next
*    mid-bit. So NB2 = not MID2 carries each bit (inverted) for a whole bit period, from just after
*    its mid-bit to just after the next one.
* 2. Copies: PHj (PHjB its complement, from cmos_div4) is high in the second half of the word's
*    bit j and ends a few gate delays (0.2-0.5 ns over the corners) after the next bit starts, well
*    inside NB2's bit j: S0, S1, S2 take NB2 and hold it on an inverter's gate until PHj comes again.
* 3. Outputs: during PH3 (bit 3's second half, ending inside NB2's bit 3) Q0..Q2 take not S0..S2
*    through transmission gates, and S3 takes NB2, so that Q3 = not S3 changes with them; Q0..Q2
*    (10 fF of logic input) then hold for a whole word, Q3 is driven. Q0 = bit 0 = the earliest of
*    the four, Q3 the latest, each the bit's true polarity.
* Timing: the phases need not be precise: each must end within NB2's bit (0.8 ns wide) after the
* copy has settled. S2's copy ends ~0.4 ns before PH3 opens and S0's next copy opens ~0.4 ns after
* PH3 has ended. Q changes in PH3, after CKW falls (cmos_div4), and the logic takes it on CKW's
* rising edge.
* Idle: CK1G25 is held low, so SCKN is high and SCKP low (the sampler open, the second gate shut);
* a pMOS on IDLEB opens MID2 to NB, and cmos_div4 holds every PH high (PHB low), so every node is
* driven from DINB, which lvl_shift holds low: Q0..Q3 sit at VDD, driven and static (the state is
* not kept: the codes live in lane_ctrl). Power-up from zero needs nothing.
* Stress (L5): no series stack, so no inner node floats to be kicked by a gate edge; the gates that
* close on a held node are small next to it. All devices L = 0.13u.
.subckt cmos_deser4 DINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B Q0 Q1 Q2 Q3 VDD VSS
* sampler flop: ~15-25 kohm into ~6 fF at each half: settles within the half bit at slow
XMan DINB SCKN MID VSS sg13_lv_nmos w=0.2u l=0.13u ng=1
XMap DINB SCKP MID VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMbn NB MID VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMbp NB MID VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMcn NB SCKP MID2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMcp NB SCKN MID2 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
XMci NB IDLEB MID2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 ; idle: NB (high) onto MID2, so MID2 is driven
XMdn NB2 MID2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ; drives four copy gates, one held node at
XMdp NB2 MID2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 ; a time
* copies of NB2 for bits 0..2 (bit 3 below): ~25 kohm into ~5 fF, within the ~0.4 ns copy at slow
XMs0n NB2 PH0 S0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 ; smallest: the charge they leave on S
XMs0p NB2 PH0B S0 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
XMs1n NB2 PH1 S1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs1p NB2 PH1B S1 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
XMs2n NB2 PH2 S2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs2p NB2 PH2B S2 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
* outputs: an inverter, then a transmission gate open during PH3 onto Q (10 fF, ~12 kohm:
* ~0.15 ns at slow); the inverters' gates are most of the ~5 fF that holds Sj
XMi0n O0 S0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMi0p O0 S0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMt0n O0 PH3 Q0 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XMt0p O0 PH3B Q0 VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XMi1n O1 S1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMi1p O1 S1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMt1n O1 PH3 Q1 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XMt1p O1 PH3B Q1 VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
XMi2n O2 S2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMi2p O2 S2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMt2n O2 PH3 Q2 VSS sg13_lv_nmos w=0.25u l=0.13u ng=1
XMt2p O2 PH3B Q2 VDD sg13_lv_pmos w=0.25u l=0.13u ng=1
* bit 3: copied during PH3 like the others, and Q3 = not S3 straight from its inverter (driven)
XMs3n NB2 PH3 S3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMs3p NB2 PH3B S3 VDD sg13_lv_pmos w=0.2u l=0.13u ng=1
XMi3n Q3 S3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ; 10 fF of logic input at <= 100 ps at slow
XMi3p Q3 S3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
CwM MID VSS 0.5f ; EST-WIRE
CwM2 MID2 VSS 0.5f ; EST-WIRE
CwNB NB VSS 0.5f ; EST-WIRE
CwN2 NB2 VSS 0.5f ; EST-WIRE
CwS0 S0 VSS 0.5f ; EST-WIRE
CwS1 S1 VSS 0.5f ; EST-WIRE
CwS2 S2 VSS 0.5f ; EST-WIRE
CwS3 S3 VSS 0.5f ; EST-WIRE
.ends cmos_deser4
