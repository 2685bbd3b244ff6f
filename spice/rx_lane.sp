.subckt rx_lane INP INN CKP CKN IREF CTLE_CODE0 CTLE_CODE1 CTLE_CODE2 TAP_CODE0 TAP_CODE1 TAP_CODE2 TAP_CODE3
+ TAP_CODE4 TAP_CODE5 LAT_CODE0 LAT_CODE1 LAT_CODE2 LAT_CODE3 LAT_CODE4 LAT_CODE5 ERR_CODE0
+ ERR_CODE1 ERR_CODE2 ERR_CODE3 ERR_CODE4 ERR_CODE5 OFS_CODE0 OFS_CODE1 OFS_CODE2 OFS_CODE3
+ OFS_CODE4 OFS_CODE5 OFS_CODE6 IDLE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17
+ D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30 D31 E0 E1 E2 E3 CLKW VCC VDD VSS
* ---- front end: term, bias, CTLE, DACs, first-tap loop, err_preamp (spice/rx_front.sp)
Xfront INP INN CTP CTN SUMP SUMN OUTP OUTN EPP EPN IREF CTLE_CODE0 CTLE_CODE1 CTLE_CODE2
+ TAP_CODE0 TAP_CODE1 TAP_CODE2 TAP_CODE3 TAP_CODE4 TAP_CODE5 LAT_CODE0 LAT_CODE1 LAT_CODE2 LAT_CODE3
+ LAT_CODE4 LAT_CODE5 ERR_CODE0 ERR_CODE1 ERR_CODE2 ERR_CODE3 ERR_CODE4 ERR_CODE5 OFS_CODE0
+ OFS_CODE1 OFS_CODE2 OFS_CODE3 OFS_CODE4 OFS_CODE5 OFS_CODE6 IDLE IBD VCC VDD VSS rx_front
Cw_outp OUTP VSS 20f ; EST-WIRE lim_amp to FF_D
Cw_outn OUTN VSS 20f ; EST-WIRE
Cw_epp EPP VSS 20f ; EST-WIRE err_preamp to FF_E
Cw_epn EPN VSS 20f ; EST-WIRE
* ---- clock buffer and the CML tree (retimers, dividers, 1:8, pruned error path)
Xckb CKP CKN CKBP CKBN IBD VCC VSS clk_buf
Cw_ckbp CKBP VSS 20f ; EST-WIRE clock to FF_D, FF_E and the first divider
Cw_ckbn CKBN VSS 20f ; EST-WIRE
Xtree OUTP OUTN EPP EPN CKBP CKBN L0P L0N L1P L1N L2P L2N L3P L3N L4P L4N L5P L5N L6P L6N L7P L7N LEP LEN K1P K1N IBD VCC VSS cml_tree
* ---- level shifters: eight data lines, the error line and the 1.25 GHz clock. Every CML pair
* enters swapped, so each shifter's output is its line's complement: DLkB and DLEB carry each bit
* inverted (cmos_deser4 undoes it); CK1G25 rises as K1 falls and stays high for about half the
* period (0.49-0.55), which becomes each bit's first half in cmos_div4. wn sizes
* each use's output inverter for its load (L5): a data shifter drives one deserialiser's sampler,
* the clock shifter one gate of cmos_div4.
Xls0 L0N L0P DL0B IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xls1 L1N L1P DL1B IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xls2 L2N L2P DL2B IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xls3 L3N L3P DL3B IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xls4 L4N L4P DL4B IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xls5 L5N L5P DL5B IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xls6 L6N L6P DL6B IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xls7 L7N L7P DL7B IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xlse LEN LEP DLEB IBD IDLE VCC VDD VSS lvl_shift wn=0.3u
Xlsk K1N K1P CK1G25 IBD IDLE VCC VDD VSS lvl_shift wn=1u
Cw_ck1g25 CK1G25 VSS 5f ; EST-WIRE 1.25 GHz CMOS clock, shifter to cmos_div4
* ---- CMOS 1:4: cmos_div4 makes the word clock, the sampling clock lines (SCKP/SCKN), IDLEB and the
* copy phases once; each line runs along the nine deserialisers
Xdiv4 CK1G25 IDLE CLKW SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B VDD VSS cmos_div4
Cw_sckp SCKP VSS 20f ; EST-WIRE
Cw_sckn SCKN VSS 20f ; EST-WIRE
Cw_idleb IDLEB VSS 20f ; EST-WIRE
Cw_ph0 PH0 VSS 20f ; EST-WIRE
Cw_ph0b PH0B VSS 20f ; EST-WIRE
Cw_ph1 PH1 VSS 20f ; EST-WIRE
Cw_ph1b PH1B VSS 20f ; EST-WIRE
Cw_ph2 PH2 VSS 20f ; EST-WIRE
Cw_ph2b PH2B VSS 20f ; EST-WIRE
Cw_ph3 PH3 VSS 20f ; EST-WIRE
Cw_ph3b PH3B VSS 20f ; EST-WIRE
Xdes0 DL0B SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B D0 D8 D16 D24 VDD VSS cmos_deser4
Xdes1 DL1B SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B D1 D9 D17 D25 VDD VSS cmos_deser4
Xdes2 DL2B SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B D2 D10 D18 D26 VDD VSS cmos_deser4
Xdes3 DL3B SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B D3 D11 D19 D27 VDD VSS cmos_deser4
Xdes4 DL4B SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B D4 D12 D20 D28 VDD VSS cmos_deser4
Xdes5 DL5B SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B D5 D13 D21 D29 VDD VSS cmos_deser4
Xdes6 DL6B SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B D6 D14 D22 D30 VDD VSS cmos_deser4
Xdes7 DL7B SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B D7 D15 D23 D31 VDD VSS cmos_deser4
Xdese DLEB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B E0 E1 E2 E3 VDD VSS cmos_deser4
.ends rx_lane
