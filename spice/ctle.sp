* ctle: two ctle_stage leaves in cascade (F5: each stage's output CM equals its input CM to within
* a few tens of mV, VCM = VCC - 0.65 V, so one leaf serves both). Both take the tail reference IB
* (the IBC line of bias). Stage 1 is loaded by stage 2's input; stage 2 drives gm_summer's input.
* Codes: stage 2 takes the code B2..B0; stage 1 takes max(code, 4). Stage 1's DC gain is then at
*   most about 0 dB (its code 4) instead of +8 dB (its code 0), so the pads' long runs reach stage 2
*   at about their own size, and stage 2's emitters, which follow its input down, leave its cascode
*   and tail >= 0.3 V of Vce at slow with 400 mVppd at the pads (L4; the F5 window keeps stage 2's
*   emitters from sitting higher). Boost DC->5 GHz at slow is the sum of the two stages' codes
*   (4+0, 4+1, 4+2, 4+3, 4+4, 5+5, 6+6, 7+7); figures per code in the ctle bench.
* Stage 2 at zs = 2 (its degeneration network at twice the impedance, same zero): about half the gain
*   at every frequency, so that SUM's ones stay below gm_summer's knee at slow. At full gain the
*   mission code put SUM's ones at about 216 mV at slow, where gm_summer's incremental gain is down
*   to about 0.5 of its small-signal value (its 10 % compression is at 142 mV there): the first tap
*   then sees only that fraction of h1 and trains to 0-1 codes (row dfe_in_use), and the h1 left
*   by one code spread 47 mV over the corners against a window of 46 mV (12 mV at slow for 8 tap
*   codes .. 58 mV at fast, the tap range / 1.5). At half gain the ones sit near 140 mV at code 1
*   and the spread in mV halves (code 1: h1 17.8 / 32.0 / 45.2 mV at slow / typ / fast).
* One thermometer decoder serves both stages: T_j = (code >= j), j = 1..7, high turns branch j off.
*   Stage 1's code max(K, 4) has T1..T4 = 1 at every code and T5..T7 equal to stage 2's, so stage 1
*   takes VDD on T1..T4 and stage 2's T5..T7. T4 = B2 is the pin itself. The other six lines are
*   single static CMOS gates on the complemented code (NB = not B; every T_j rises with the code, so
*   one inverting gate on NB makes it): T1 = NAND3(NB0, NB1, NB2), T2 = NAND2(NB1, NB2),
*   T3 = OAI21(NB1 | NB0, NB2) = B2 | B1 B0, T5 = AOI21(NB1 NB0, NB2) = B2 (B1 | B0),
*   T6 = NOR2(NB1, NB2), T7 = NOR3(NB0, NB1, NB2). 38 sg13_lv in all; the first cut had a
*   decoder in each stage (48 each) and a max(K, 4) decoder here (12): 108, each a full PSP103
*   evaluation at every Newton iteration of every lane run (design review of the training round, T9).
*   The gates drive the branch switches' gates only (static 0 / VDD): nMOS 0.5u, pMOS 1u, series
*   stacks wider (two: 0.75u nMOS / 1u pMOS, three: 0.75u / 1.5u), l=0.13u; speed irrelevant.
*   Inner nodes are named q.. so that none is a port (ngspice is case-insensitive: b1 is B1).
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
