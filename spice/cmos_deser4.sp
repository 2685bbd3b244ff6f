* cmos_deser4: static sg13_lv CMOS 1:4 deserialiser, 1.25 Gb/s in, 4 bits at 312.5 MHz out.
* DIN changes just after CK1G25 rises; the shift register S0..S3 takes it on CK1G25 falling edges
* (mid-bit): after an edge S0 holds the latest bit and S3 the earliest.
* Lock-up latches H0..H3, transparent while CK1G25 is high, copy S0..S3 half a clock later, so
* H changes just after CK1G25 rises and holds for a whole period. The output register takes
* H3..H0 into Q0..Q3 on CKW falling edges; CKW toggles on CK1G25 rising edges one cmos_div4 delay
* later (~0.3-0.6 ns over the corners), i.e. inside H's stable window with margin both sides.
* (Taken straight from S, the window would close at the next CK1G25 falling edge: only ~80 ps of
* hold at typ with the div4 delay near half a clock period.)
* Q0 = earliest bit of the four, Q3 = latest. Q changes after CKW falls; the logic captures it on
* CKW rising, half a word period (1.6 ns) later.
* Flop: static transmission-gate master-slave (TG 0.5u n / 0.5u p, equal so that the two gates'
* opposite clock edges cancel their charge injection into the stored node (F6 overshoot); inverters 0.4u/0.8u; keepers
* 0.3u/0.3u behind a TG that is open only while the latch holds, so nothing fights a write). Static,
* so it keeps its state with the clock stopped (idle, F7). All devices L = 0.13u.
.subckt cmos_deser4 DIN CK1G25 Q0 Q1 Q2 Q3 CKW VDD VSS
* shift-register clock: the flops take D on the rising edge of CKN = not CK1G25
XMk1n CKN CK1G25 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ; drives 4 flops + 4 latches on CKN (~14 fF); one of ten loads on the K1 shifter
XMk1p CKN CK1G25 VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMk2n CKP CKN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 ; and CKP likewise
XMk2p CKP CKN VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
* output-register clock: rising edge of WN = not CKW
XMw1n WN CKW VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ; one of nine loads on CKW (~2.5 fF)
XMw1p WN CKW VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMw2n WP WN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMw2p WP WN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
* S0: shift register, latest bit
XMS0an DIN CKP S0_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0ap DIN CKN S0_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0bn S0_MB S0_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMS0bp S0_MB S0_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS0cn S0_MF S0_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS0cp S0_MF S0_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS0dn S0_MF CKN S0_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS0dp S0_MF CKP S0_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS0en S0_MB CKN S0_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS0ep S0_MB CKP S0_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS0fn S0Q S0_S VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMS0fp S0Q S0_S VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS0gn S0_SF S0Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS0gp S0_SF S0Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS0hn S0_SF CKP S0_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS0hp S0_SF CKN S0_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* S1: shift register
XMS1an S0Q CKP S1_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1ap S0Q CKN S1_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1bn S1_MB S1_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMS1bp S1_MB S1_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS1cn S1_MF S1_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1cp S1_MF S1_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS1dn S1_MF CKN S1_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1dp S1_MF CKP S1_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS1en S1_MB CKN S1_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS1ep S1_MB CKP S1_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS1fn S1Q S1_S VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMS1fp S1Q S1_S VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS1gn S1_SF S1Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1gp S1_SF S1Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS1hn S1_SF CKP S1_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS1hp S1_SF CKN S1_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* S2: shift register
XMS2an S1Q CKP S2_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2ap S1Q CKN S2_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS2bn S2_MB S2_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMS2bp S2_MB S2_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS2cn S2_MF S2_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS2cp S2_MF S2_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS2dn S2_MF CKN S2_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS2dp S2_MF CKP S2_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS2en S2_MB CKN S2_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS2ep S2_MB CKP S2_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS2fn S2Q S2_S VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMS2fp S2Q S2_S VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS2gn S2_SF S2Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS2gp S2_SF S2Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS2hn S2_SF CKP S2_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS2hp S2_SF CKN S2_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* S3: shift register, earliest bit
XMS3an S2Q CKP S3_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3ap S2Q CKN S3_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS3bn S3_MB S3_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMS3bp S3_MB S3_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS3cn S3_MF S3_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS3cp S3_MF S3_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS3dn S3_MF CKN S3_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS3dp S3_MF CKP S3_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS3en S3_MB CKN S3_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMS3ep S3_MB CKP S3_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMS3fn S3Q S3_S VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMS3fp S3Q S3_S VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMS3gn S3_SF S3Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS3gp S3_SF S3Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMS3hn S3_SF CKP S3_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS3hp S3_SF CKN S3_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* H0: lock-up latch of S0, open while CK1G25 is high
XMH0an S0Q CKP H0_L VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMH0ap S0Q CKN H0_L VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH0bn H0_LB H0_L VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMH0bp H0_LB H0_L VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMH0cn H0_LF H0_LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMH0cp H0_LF H0_LB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH0dn H0_LF CKN H0_L VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMH0dp H0_LF CKP H0_L VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH0en H0Q H0_LB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMH0ep H0Q H0_LB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* H1: lock-up latch of S1, open while CK1G25 is high
XMH1an S1Q CKP H1_L VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMH1ap S1Q CKN H1_L VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH1bn H1_LB H1_L VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMH1bp H1_LB H1_L VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMH1cn H1_LF H1_LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMH1cp H1_LF H1_LB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH1dn H1_LF CKN H1_L VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMH1dp H1_LF CKP H1_L VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH1en H1Q H1_LB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMH1ep H1Q H1_LB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* H2: lock-up latch of S2, open while CK1G25 is high
XMH2an S2Q CKP H2_L VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMH2ap S2Q CKN H2_L VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH2bn H2_LB H2_L VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMH2bp H2_LB H2_L VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMH2cn H2_LF H2_LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMH2cp H2_LF H2_LB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH2dn H2_LF CKN H2_L VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMH2dp H2_LF CKP H2_L VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH2en H2Q H2_LB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMH2ep H2Q H2_LB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* H3: lock-up latch of S3, open while CK1G25 is high
XMH3an S3Q CKP H3_L VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMH3ap S3Q CKN H3_L VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMH3bn H3_LB H3_L VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMH3bp H3_LB H3_L VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMH3cn H3_LF H3_LB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMH3cp H3_LF H3_LB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH3dn H3_LF CKN H3_L VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMH3dp H3_LF CKP H3_L VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMH3en H3Q H3_LB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMH3ep H3Q H3_LB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* R0: output register, Q0 <- H3; output inverter 0.8u/1.6u for 10 fF of logic
XMR0an H3Q WP R0_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR0ap H3Q WN R0_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR0bn R0_MB R0_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMR0bp R0_MB R0_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMR0cn R0_MF R0_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR0cp R0_MF R0_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR0dn R0_MF WN R0_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR0dp R0_MF WP R0_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR0en R0_MB WN R0_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR0ep R0_MB WP R0_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR0fn Q0 R0_S VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMR0fp Q0 R0_S VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMR0gn R0_SF Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR0gp R0_SF Q0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR0hn R0_SF WP R0_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR0hp R0_SF WN R0_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* R1: output register, Q1 <- H2; output inverter 0.8u/1.6u for 10 fF of logic
XMR1an H2Q WP R1_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR1ap H2Q WN R1_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR1bn R1_MB R1_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMR1bp R1_MB R1_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMR1cn R1_MF R1_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR1cp R1_MF R1_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR1dn R1_MF WN R1_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR1dp R1_MF WP R1_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR1en R1_MB WN R1_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR1ep R1_MB WP R1_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR1fn Q1 R1_S VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMR1fp Q1 R1_S VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMR1gn R1_SF Q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR1gp R1_SF Q1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR1hn R1_SF WP R1_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR1hp R1_SF WN R1_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* R2: output register, Q2 <- H1; output inverter 0.8u/1.6u for 10 fF of logic
XMR2an H1Q WP R2_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2ap H1Q WN R2_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR2bn R2_MB R2_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMR2bp R2_MB R2_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMR2cn R2_MF R2_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2cp R2_MF R2_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR2dn R2_MF WN R2_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2dp R2_MF WP R2_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR2en R2_MB WN R2_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR2ep R2_MB WP R2_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR2fn Q2 R2_S VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMR2fp Q2 R2_S VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMR2gn R2_SF Q2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2gp R2_SF Q2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR2hn R2_SF WP R2_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR2hp R2_SF WN R2_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* R3: output register, Q3 <- H0; output inverter 0.8u/1.6u for 10 fF of logic
XMR3an H0Q WP R3_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR3ap H0Q WN R3_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR3bn R3_MB R3_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMR3bp R3_MB R3_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMR3cn R3_MF R3_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR3cp R3_MF R3_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR3dn R3_MF WN R3_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR3dp R3_MF WP R3_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR3en R3_MB WN R3_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMR3ep R3_MB WP R3_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMR3fn Q3 R3_S VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMR3fp Q3 R3_S VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XMR3gn R3_SF Q3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR3gp R3_SF Q3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMR3hn R3_SF WP R3_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMR3hp R3_SF WN R3_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
CwCN CKN VSS 3f ; EST-WIRE
CwCP CKP VSS 3f ; EST-WIRE
CwWN WN VSS 2f ; EST-WIRE
CwWP WP VSS 2f ; EST-WIRE
.ends cmos_deser4
