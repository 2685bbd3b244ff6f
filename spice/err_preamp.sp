* err_preamp: preamplifier of the error comparator, SUM level in, CML logic out (to FF_E).
* Ports (doc/blocks.md): INP INN OUTP OUTN ITHP ITHN IB VCC VSS.
* OUT is positive when (INP - INN) > VTH = ITHP x RE / 2 (RE drawn for 890 ohm; with the DAC at
* 16 uA a step, 63 x 16 uA = 1.008 mA: full scale 426 / 458 / 398 mV, 6.76 / 7.28 / 6.32 mV a code,
* INL <= 1.8 mV at typ / slow / fast, hand runs on a bias stand-in; L2 asks >= 350 mV at slow).
* Stage 1: a pair with RE between its emitters whose two emitter currents ARE the DAC's outputs:
*   ITHP (code x unit) is drawn out of the INN side's emitter E2; ITHN ((63 - code) x unit) is split
*   in half by two matched cascodes onto E1 and E2. So E2 carries ITHP + ITHN/2 and E1 ITHN/2,
*   a difference of ITHP. The output crosses zero where both collector currents are equal, i.e.
*   both pair devices run at the same current (63 x unit / 2 at every code) and their Vbe are
*   equal: the whole input then sits across RE, which carries ITHP/2, so VTH = ITHP x RE / 2,
*   linear by construction (no Vbe term, no compression of the pair) over every code, and the
*   pair's current, gain, common mode and delay at the crossing do not move with the code.
*   Around the crossing, SUM may swing +-250 mV: 250 mV / (RE + 2 re) ~ 0.25 mA of the 0.5 mA a side.
*   Each DAC output enters through an npn13G2 cascode on VCAS, so the DAC drains sit at VCAS - Vbe:
*   0.61-0.88 V at the three corners (the top where an output carries only idac's ~2 uA bleed),
*   0.86-0.92 V in idle (F6); the stage needs no tail of its own (the DAC's total is constant).
* Stages 2 and 3: CML gain stages to 0.3 V single-ended (~6x each). Delay 22-24 ps typ, 28-30 slow,
* 17-19 fast for a 200 mV SUM step (lim_amp ~17 / 22 ps typ / slow).
* Tails of stages 2 and 3 on IB (200 mV emitter resistor, 0.5 mA a unit), cascoded from VCAS (F6).
.subckt err_preamp INP INN OUTP OUTN ITHP ITHN IB VCC VSS
* ---- stage 1: the pair, two Nx=1 instances a side (HBT mismatch is per instance), 0.25 mA each
XQ1A AN INP E1 VSS npn13G2 Nx=1
XQ1B AN INP E1 VSS npn13G2 Nx=1
XQ2A AP INN E2 VSS npn13G2 Nx=1
XQ2B AP INN E2 VSS npn13G2 Nx=1
* RE = 890 ohm (w=2u rppd: ~128.5 ohm/um + 35 ohm of heads): VTH = ITHP x RE / 2; wide for matching
XRE E1 E2 VSS rppd w=2u l=6.66u
* loads 400 ohm: 0.2 V drop at the crossing (0.5 mA a side), 0.4 V when one side takes all 1 mA;
* gain at the crossing 2 x 400 / (890 + 2 x 52) ~ 0.8. w=2u for 1 mA (density)
XRL1P VCC AP VSS rppd w=2u l=2.84u
XRL1N VCC AN VSS rppd w=2u l=2.84u
* ITHP out of E2 through one cascode (Vce ~0.75 V: E2 ~1.45 V, drain ~0.7 V)
XQTP E2 VCAS ITHP VSS npn13G2 Nx=1
* ITHN split in half onto E1 and E2 by a matched pair of cascodes (emitters on ITHN, equal Vbe)
XQTN1 E1 VCAS ITHN VSS npn13G2 Nx=1
XQTN2 E2 VCAS ITHN VSS npn13G2 Nx=1
* ---- stage 2: 0.4 mA, 750 ohm loads (0.3 V), gain ~ 0.3 / (2 Vt) ~ 6
XRL2P VCC BP VSS rppd w=1u l=2.65u
XRL2N VCC BN VSS rppd w=1u l=2.65u
XQ5 BN AP E5 VSS npn13G2 Nx=1
XQ6 BP AN E5 VSS npn13G2 Nx=1
XQ5C E5 VCAS T5 VSS npn13G2 Nx=1
XQ5T T5 IB T5E VSS npn13G2 Nx=1
XRE5 T5E VSS VSS rppd w=1u l=1.73u
* ---- stage 3: 0.8 mA, 375 ohm loads (0.3 V), drives FF_E's master (one latch input + wire)
XRL3P VCC OUTP VSS rppd w=1u l=1.19u
XRL3N VCC OUTN VSS rppd w=1u l=1.19u
XQ7 OUTN BP E7 VSS npn13G2 Nx=1
XQ8 OUTP BN E7 VSS npn13G2 Nx=1
XQ7C E7 VCAS T7 VSS npn13G2 Nx=2
XQ7T T7 IB T7E VSS npn13G2 Nx=2
XRE7 T7E VSS VSS rppd w=2u l=1.70u
* ---- always-on divider 6.1k / 9.9k (~160 uA): VCAS = 0.62 VCC, Thevenin ~3.8k for ~2.2 mA of
* cascodes (< 40 mV of base-current drop at slow), MIM-decoupled
XRV1 VCC VCAS VSS rppd w=0.5u l=11.67u
XRV2 VCAS VSS VSS rppd w=0.5u l=19.3u
XCV VCAS VSS cap_cmim w=10u l=10u
* estimated wiring
CwAP AP VSS 2f ; EST-WIRE
CwAN AN VSS 2f ; EST-WIRE
CwBP BP VSS 2f ; EST-WIRE
CwBN BN VSS 2f ; EST-WIRE
CwOP OUTP VSS 3f ; EST-WIRE
CwON OUTN VSS 3f ; EST-WIRE
.ends err_preamp
