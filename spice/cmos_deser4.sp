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
* copies of NB2 for bits 0..2 (bit 3 below): ~10 kohm into ~5 fF, settled within the ~0.27 ns copy at
* slow (at half these widths a copied one reached only 0.62 V of 1.14 V at slow: design notes)
XMs0n NB2 PH0 S0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ; small next to the ~5 fF they hold (channel charge)
XMs0p NB2 PH0B S0 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMs1n NB2 PH1 S1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs1p NB2 PH1B S1 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
XMs2n NB2 PH2 S2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs2p NB2 PH2B S2 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
* outputs: an inverter, then a transmission gate open during PH3 onto Q (10 fF, ~6 kohm:
* ~0.06 ns at slow, within PH3's ~0.25 ns); the inverters' gates are most of the ~5 fF that holds Sj
XMi0n O0 S0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMi0p O0 S0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMt0n O0 PH3 Q0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt0p O0 PH3B Q0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMi1n O1 S1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMi1p O1 S1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMt1n O1 PH3 Q1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt1p O1 PH3B Q1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMi2n O2 S2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMi2p O2 S2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMt2n O2 PH3 Q2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMt2p O2 PH3B Q2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* bit 3: copied during PH3 like the others, and Q3 = not S3 straight from its inverter (driven)
XMs3n NB2 PH3 S3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMs3p NB2 PH3B S3 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1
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
