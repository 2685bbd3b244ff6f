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
.subckt ctle INP INN OUTP OUTN B0 B1 B2 IB VCC VDD VSS
X1 INP INN MIDP MIDN S0 S1 VDD IB VCC VDD VSS ctle_stage  ; stage 1, from term, code max(B, 4)
X2 MIDP MIDN OUTP OUTN B0 B1 B2 IB VCC VDD VSS ctle_stage zs=2 ; stage 2, into gm_summer, code B, half gain
* stage-1 code bits: S2 = 1 (tied to VDD above), S1 = B1 & B2, S0 = B0 & B2 (NAND2 + inverter
* each); static sg13_lv CMOS on VDD driving gates only (nMOS 0.5-0.75u, pMOS 1u, l=0.13u).
XaP1 NS1 B1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XaP2 NS1 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XaN1 NS1 B1 qa VSS sg13_lv_nmos w=0.75u l=0.13u
XaN2 qa B2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XaIP S1 NS1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XaIN S1 NS1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XbP1 NS0 B0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XbP2 NS0 B2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XbN1 NS0 B0 qb VSS sg13_lv_nmos w=0.75u l=0.13u
XbN2 qb B2 VSS VSS sg13_lv_nmos w=0.75u l=0.13u
XbIP S0 NS0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XbIN S0 NS0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends ctle
