* err_preamp: preamplifier of the error comparator, SUM level in, CML logic out (to FF_E).
* Ports (doc/blocks.md): INP INN OUTP OUTN ITHP ITHN IB VCC VSS.
* OUT is positive when (INP - INN) > VTH = ITHP x RE / 2. With the threshold DAC at 16 uA a step
* (idac, 63 x 16 uA = 1.008 mA) and RE = 650 ohm: 4.9 mV a code, full scale 311 mV (typ).
*
* What it must do (the design review of the training round, T1): FF_E, clocked with FF_D at the
* SUM eye centre plus lim_amp's delay, must decide at 10 mV of overdrive at SUM whatever the
* previous bit. The third round's preamp (a linear stage, then two CML stages of about 6 with
* 750 / 375 ohm loads) limited on every zero, about 300 mV below the threshold, and did not come
* back within the bit. What the design deck (benches/err.sp) showed on the way here (hand runs at
* typ on earlier sizings, scratch variants of the same deck), and what this preamp does:
*  - A linear preamp of gain ~1 straight into FF_E is not enough: FF_E's master latch tracks only
*    in the half period before the edge and starts from its previous decision (+-0.3 V), so its
*    input needs tens of mV, not 10, to cross in time, and its kickback moved a 400 ohm output by
*    +-6 mV (stage 1 alone on 400 ohm loads: E fired 13 mV over the DC threshold after a 1 and not
*    within +16 mV after a 0). So this preamp has a DC gain of 4.6 at the threshold (stage 1 1.0,
*    stage 2 4.6; DC sweep, typ, code 32), a 300 ohm output, and reaches its +-0.3 V swing about
*    +-150 mV of SUM away from the threshold.
*  - Stage 1's output pole (400 ohm x some 30 fF) is too slow for a 10 mV decision after a zero:
*    without CE the boundary after a 0 lay beyond +12 mV. CE across RE puts a zero at RE x CE
*    (~17 ps) on it: the stage answers a large step with a small, short overshoot that hands stage
*    2 a fast edge. The boundary after a 0 moved by about 1 mV a fF of CE (20 / 24 / 28 fF: +4.8 /
*    +0.9 / -3.0 mV, the boundary after a 1 at +2.8 to +4.8 mV; stage 2 at 1.2 mA); 26 fF puts the
*    two boundaries within 2 mV of each other at every corner (table below).
*  - Self-heating: an npn13G2 Nx=1 is 11 K/mW with a 5 ns time constant, so a stage after the
*    threshold that steers all of its current on every zero grows an offset over a few ns (2 mA
*    through one Nx=1 pair device a side: 10 mV at its input after 0.7 ns of zeros). Stage 2 is
*    therefore cascoded (its pair at Vce ~0.5 V) and split into three Nx=1 instances a side
*    (~0.15 mW an instance when steered); with self-heating off in the whole preamp (a diagnostic)
*    both boundaries moved by 2 mV, one step of the grid (stage 2 at 1.2 mA, code 32).
*
* Figures (design deck benches/err.sp, schematic with estimated wire C, the design decks' ideal IB
* stand-in, the real idac; SUM +-155 mV at VCC - 0.2 V, 50 ps edges; FF_E a cml_dff clocked at the
* SUM bit centre + lim_amp's delay in the lane; boundaries on a 2 mV grid):
*                                    typ                slow               fast
*  threshold line, INL        0.70 + 4.934 mV/code  0.84 + 5.305         0.66 + 4.617
*                             INL 0.09 mV           0.21 mV              0.03 mV
*  full scale (code 63)       311.5 mV              334.9 mV (2.1 h0)    291.5 mV
*  code 32: DC threshold;     158.6 mV;             170.7 mV;            148.4 mV;
*   boundary after a 0 / a 1  159.6 / 161.6 mV      171.7 / 173.7 mV     149.4 / 151.4 mV
*  code 24: DC threshold;     119.2 mV;             128.3 mV;            111.5 mV;
*   boundary after a 0 / a 1  120.2 / 120.2 mV      129.3 / 129.3 mV     112.5 / 114.5 mV
*  delay, SUM at VTH -> OUT 0 11.3 ps               15.3 ps              8.6 ps
*   lim_amp on the same SUM   15.0 ps               19.5 ps              11.7 ps
*  current from VCC (DAC's    2.09 mA               2.04 mA              2.16 mA
*   1.008 mA included)
*  Vce, decision run          0.29 ... 0.84 V       0.24 ... 0.82 V      0.27 ... 0.88 V
*  Vce, codes 0 / 63 at       0.27 ... 0.89 V       0.18 ... 0.87 V      0.26 ... 0.92 V
*   SUM -+200 mV
*  Vce, idle (IB, DAC off)    <= 1.10 V             <= 1.19 V            <= 1.04 V
* (the third round's preamp in the same deck: boundary after a 0 / a 1 at its code 23 +27.5 / +7.5,
* +37.5 / +12.5, +17.5 / +7.5 mV over its DC threshold at typ / slow / fast; delay 25.0 / 30.8 /
* 20.3 ps.) The smallest Vce falls on stage 1's on-side device on a zero at slow (its collector
* down 0.15 V, its emitter up with SUM) and on stage 2's on-side device at fast; the boundaries
* above include it (at slow with the zeros and ones at +-230 mV: 0.19 V, boundaries -1 / +1 mV at
* code 32 and +1 / +1 mV at code 24).
*
* Stage 1 (the threshold): a pair with RE between its emitters, whose two emitter currents ARE the
*   DAC's outputs: ITHP (code x unit) out of the INN side's emitter E2; ITHN ((63 - code) x unit)
*   split in half onto E1 and E2 by two cascodes with 400 ohm emitter resistors. E2 then carries
*   ITHP + ITHN/2 and E1 ITHN/2, a difference of ITHP. The output crosses zero where both pair
*   devices run at the same current (63 x unit / 2 at every code), so their Vbe are equal and the
*   whole input sits across RE, which carries ITHP/2: VTH = ITHP x RE / 2, linear by construction
*   over every code, and the pair's current, gain and common mode at the crossing do not move
*   with the code. The pair is linear within a few % over about +-300 mV of SUM around the
*   threshold, so a zero at -h0 leaves it in range. The split's emitter resistors (0.1 V at
*   code 32) make the halves follow the resistors' match rather than two single HBTs' Vbe (the
*   review's lesser finding: about 20 mV of threshold sigma at ERR 23 from the bare split).
*   Each DAC output enters through an npn13G2 cascode on VCAS, so the DAC drains sit at
*   VCAS - Vbe (ITHN: 0.2 V lower at code 0); the stage needs no tail of its own (F6).
* Stage 2 (gain, clip): a cascoded pair, 1.0 mA from IB, 300 ohm loads: 0.3 V single-ended at
*   CML logic level (high VCC, low VCC - 0.3 V), the level FF_E's latch input takes. The cascode
*   bases sit on VCC through 0.51 kohm (their Vbc is at most the 0.3 V swing, as in the CML
*   latches); stage 1's loads
*   hang from RCM, which carries the DAC's constant 1.008 mA, so stage 1's output sits 0.5 V below
*   VCC and stage 2's pair gets ~0.5 V of Vce. Tail on IB (200 mV emitter resistor), cascoded
*   from VCAS (F6: IB falls to VSS in idle).
.subckt err_preamp INP INN OUTP OUTN ITHP ITHN IB VCC VSS
* ---- stage 1: the pair, two Nx=1 instances a side (HBT mismatch is per instance; half the
*      steered power an instance), 0.25 mA each at the crossing
XQ1A AN INP E1 VSS npn13G2 Nx=1
XQ1B AN INP E1 VSS npn13G2 Nx=1
XQ2A AP INN E2 VSS npn13G2 Nx=1
XQ2B AP INN E2 VSS npn13G2 Nx=1
* RE = 650 ohm (w=2u rppd: ~128.5 ohm/um + 35 ohm of heads): 5.1 mV a code, ~320 mV full scale
* (>= 1.5 x h0 at slow, L2: h0 ~157 mV there); wide for matching
XRE E1 E2 VSS rppd w=2u l=4.786u
* CE = 26 fF (1.5 fF/um2 MIM): zero at RE x CE ~17 ps against stage 1's output pole (see above)
XCE E1 E2 cap_cmim w=4.16u l=4.16u
* loads 400 ohm from X1: gain at the crossing 2 x 400 / (650 + 2 x 52) ~ 1.06; w=2u for 1 mA
XRL1P X1 AP VSS rppd w=2u l=2.840u
XRL1N X1 AN VSS rppd w=2u l=2.840u
* RCM = 298 ohm carries stage 1's whole (constant) 1.008 mA: 0.3 V of common-mode drop that
* leaves the differential path alone; AP/AN sit at VCC - 0.5 V at the crossing. A zero (SUM
* ~300 mV under the threshold) swings stage 1 by ~0.15 V a side, which takes Vce from stage 2's
* pair (its base rises) and from stage 1's own on-side device (its collector falls): 0.5 V leaves
* both near 0.3 V at typ (decision run of benches/err.sp: 0.25 V on stage 2 at 0.45 V of drop,
* 0.29 V on stage 1 at 0.55 V). w=4u for 1 mA
XRCM VCC X1 VSS rppd w=4u l=4.366u
* ITHP out of E2 through one cascode (Vce ~0.7 V: E2 ~1.4 V, emitter ~0.7 V)
XQTP E2 VCAS ITHP VSS npn13G2 Nx=1
* ITHN split in half onto E1 and E2: two cascodes, each with a 400 ohm emitter resistor to ITHN
* (w=2u, matched pair; 0.1 V at code 32, 0.2 V at code 0, where ITHN sits at ~0.5 V)
XQTN1 E1 VCAS N1 VSS npn13G2 Nx=1
XQTN2 E2 VCAS N2 VSS npn13G2 Nx=1
XRN1 N1 ITHN VSS rppd w=2u l=2.840u
XRN2 N2 ITHN VSS rppd w=2u l=2.840u
* ---- stage 2: cascoded pair, three Nx=1 instances a side (0.17 mA each at balance, 0.33 mA
*      when steered, at Vce ~0.4-0.55 V: ~0.15 mW an instance, see self-heating above)
XQ3A C3N AP E3 VSS npn13G2 Nx=1
XQ3B C3N AP E3 VSS npn13G2 Nx=1
XQ3C C3N AP E3 VSS npn13G2 Nx=1
XQ4A C3P AN E3 VSS npn13G2 Nx=1
XQ4B C3P AN E3 VSS npn13G2 Nx=1
XQ4C C3P AN E3 VSS npn13G2 Nx=1
* output cascodes, bases on VCC through RKB: the pair's collectors at VCC - Vbe (Vce ~0.55 V, no
* Miller C on stage 1's outputs); Nx=2 for the whole 1 mA when steered
XQ3K OUTN KB C3N VSS npn13G2 Nx=2
XQ4K OUTP KB C3P VSS npn13G2 Nx=2
* the cascodes' base line: 0.51 kohm from VCC (rppd 1u x 1.7u: 507 ohm, and the cap_cmim 101 fF, in
* an op and a 1 GHz ac run at typ; their ~5 uA of base current drops ~3 mV) and 0.1 pF to VCC,
* so KB follows VCC above ~3 GHz as a base tied to it would. With the bases on VCC itself
* ngspice found no DC point of the front end with mismatch (offset bench, 24 of 30 typ samples:
* NaN in an HBT's thermal node, then every fall-back failed); with 0.5 or 2 kohm in the base line,
* or with the cascodes removed (a diagnostic), it found them (design notes, offset bench)
XRKB VCC KB VSS rppd w=1u l=1.7u
XCKB VCC KB cap_cmim w=8.16u l=8.16u
* loads 300 ohm: 1.0 mA x 300 ohm = 0.3 V single-ended when steered (CML logic level)
XRL2P VCC OUTP VSS rppd w=2u l=2.062u
XRL2N VCC OUTN VSS rppd w=2u l=2.062u
* tail 1.0 mA: Nx=2 on IB (bias's density, 0.5 mA a unit), 200 ohm = 200 mV / 1 mA; cascode Nx=2
XQ3C2 E3 VCAS T3 VSS npn13G2 Nx=2
XQ3T T3 IB T3E VSS npn13G2 Nx=2
XRT3 T3E VSS VSS rppd w=4u l=2.840u
* ---- always-on divider 6.1k / 9.9k (~160 uA): VCAS = 0.62 VCC, Thevenin ~3.8k for ~2 mA of
* cascodes (~7 uA of base current, < 30 mV of drop), MIM-decoupled
XRV1 VCC VCAS VSS rppd w=0.5u l=11.67u
XRV2 VCAS VSS VSS rppd w=0.5u l=19.3u
XCV VCAS VSS cap_cmim w=10u l=10u
* estimated wiring (the route to FF_E is the parent's)
CwAP AP VSS 2f ; EST-WIRE
CwAN AN VSS 2f ; EST-WIRE
CwOP OUTP VSS 3f ; EST-WIRE
CwON OUTN VSS 3f ; EST-WIRE
.ends err_preamp
