.subckt ctle INP INN OUTP OUTN B0 B1 B2 IB VCC VDD VSS
X1 INP INN MIDP MIDN VDD VDD VDD VDD T5 T6 T7 IB VCC VDD VSS ctle_stage       ; stage 1, from term, code max(B, 4)
X2 MIDP MIDN OUTP OUTN T1 T2 T3 B2 T5 T6 T7 IB VCC VDD VSS ctle_stage zs=2    ; stage 2, into gm_summer, code B, half gain
* complements of the code
XI0p NB0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI0n NB0 B0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI1p NB1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI1n NB1 B1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XI2p NB2 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XI2n NB2 B2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* T1 = B0 | B1 | B2 = NAND3(NB0, NB1, NB2)
XaP1 T1 NB0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XaP2 T1 NB1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XaP3 T1 NB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XaN1 T1 NB0 qa1 VSS sg13_lv_nmos w=0.75u l=0.13u
XaN2 qa1 NB1 qa2 VSS sg13_lv_nmos w=0.75u l=0.13u
XaN3 qa2 NB2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
* T2 = B1 | B2 = NAND2(NB1, NB2)
XbP1 T2 NB1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XbP2 T2 NB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XbN1 T2 NB1 qb1 VSS sg13_lv_nmos w=0.75u l=0.13u
XbN2 qb1 NB2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
* T3 = B2 | (B1 & B0) = OAI21: pull-down NB2 in series with (NB1 || NB0), pull-up NB2 || (NB1 - NB0)
XcN1 T3 NB2 qc1 VSS sg13_lv_nmos w=0.75u l=0.13u
XcN2 qc1 NB1 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XcN3 qc1 NB0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XcP1 T3 NB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XcP2 T3 NB1 qc2 VDD sg13_lv_pmos w=1u l=0.13u
XcP3 qc2 NB0 VDD VDD sg13_lv_pmos w=1u l=0.13u
* T5 = B2 & (B1 | B0) = AOI21: pull-down NB2 || (NB1 - NB0), pull-up NB2 in series with (NB1 || NB0)
XeN1 T5 NB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XeN2 T5 NB1 qe1 VSS sg13_lv_nmos w=0.75u l=0.13u
XeN3 qe1 NB0 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XeP1 T5 NB2 qe2 VDD sg13_lv_pmos w=1u l=0.13u
XeP2 qe2 NB1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XeP3 qe2 NB0 VDD VDD sg13_lv_pmos w=1u l=0.13u
* T6 = B2 & B1 = NOR2(NB1, NB2)
XfP1 T6 NB1 qf1 VDD sg13_lv_pmos w=1u l=0.13u
XfP2 qf1 NB2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XfN1 T6 NB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XfN2 T6 NB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* T7 = B0 & B1 & B2 = NOR3(NB0, NB1, NB2)
XgP1 T7 NB0 qg1 VDD sg13_lv_pmos w=1.5u l=0.13u
XgP2 qg1 NB1 qg2 VDD sg13_lv_pmos w=1.5u l=0.13u
XgP3 qg2 NB2 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XgN1 T7 NB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XgN2 T7 NB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XgN3 T7 NB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ctle
