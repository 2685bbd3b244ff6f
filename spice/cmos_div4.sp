* cmos_div4: static sg13_lv CMOS divide-by-4 of the 1.25 GHz CMOS clock; CKW = 312.5 MHz, 50 % duty.
* A two-flop Johnson counter (F1 <- not F2, F2 <- F1) toggles on CK1G25 rising edges. Its four
* states form one cycle, so it needs no reset and cannot lock up; each flop output is high for
* exactly two input periods. CKW is F2 through three inverters (polarity is free with no reset),
* sized for ~100 fF: nine cmos_deser4 CKW inputs, the lane CLKW output and wiring.
* Flop: static transmission-gate master-slave (TG 0.5u n / 0.5u p, equal so that the two gates'
* opposite clock edges cancel their charge injection into the stored node (F6 overshoot); inverters 0.4u/0.8u; keepers
* 0.3u/0.3u behind a TG that is open only while the latch holds, so nothing fights a write). Static,
* so it keeps its state with the clock stopped (idle, F7). All devices L = 0.13u.
.subckt cmos_div4 CK1G25 CKW VDD VSS
* local clock: CK1G25 (from lvl_shift, ~0.3u/0.6u input) -> CKB -> CKI
XMk1n CKB CK1G25 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ; input inverter, light load on the shifter
XMk1p CKB CK1G25 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMk2n CKI CKB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 ; drives 2 flops x 4 TG gates (~6 fF)
XMk2p CKI CKB VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
* F1: takes not F2
XMF1an F2B CKB F1_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF1ap F2B CKI F1_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMF1bn F1_MB F1_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMF1bp F1_MB F1_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMF1cn F1_MF F1_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF1cp F1_MF F1_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMF1dn F1_MF CKI F1_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF1dp F1_MF CKB F1_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMF1en F1_MB CKI F1_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF1ep F1_MB CKB F1_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMF1fn F1Q F1_S VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMF1fp F1Q F1_S VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMF1gn F1_SF F1Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF1gp F1_SF F1Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMF1hn F1_SF CKB F1_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF1hp F1_SF CKI F1_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* F2: takes F1
XMF2an F1Q CKB F2_M VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2ap F1Q CKI F2_M VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMF2bn F2_MB F2_M VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMF2bp F2_MB F2_M VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMF2cn F2_MF F2_MB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF2cp F2_MF F2_MB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMF2dn F2_MF CKI F2_M VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF2dp F2_MF CKB F2_M VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMF2en F2_MB CKI F2_S VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMF2ep F2_MB CKB F2_S VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMF2fn F2Q F2_S VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMF2fp F2Q F2_S VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMF2gn F2_SF F2Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF2gp F2_SF F2Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMF2hn F2_SF CKB F2_S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMF2hp F2_SF CKI F2_S VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* not F2 for the Johnson feedback (kept off the flop's internal node)
XMnbn F2B F2Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XMnbp F2B F2Q VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* CKW driver, fan-out ~3.5 a stage into 100 fF; both edges follow CK1G25 rising edges
XMo1n O1 F2Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 ; stage 1
XMo1p O1 F2Q VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMo2n O2 O1 VSS VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 ; stage 2
XMo2p O2 O1 VDD VDD sg13_lv_pmos w=2.8u l=0.13u ng=1
XMo3n CKW O2 VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=1 ; stage 3: ~100 fF with <= 100 ps edges at slow
XMo3p CKW O2 VDD VDD sg13_lv_pmos w=10.0u l=0.13u ng=1
CwCK CKI VSS 2f ; EST-WIRE
CwF2 F2Q VSS 1f ; EST-WIRE
.ends cmos_div4
