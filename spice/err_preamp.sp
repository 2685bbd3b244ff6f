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
* CE = 26 fF (1.5 fF/um2 MIM): zero at RE x CE ~17 ps against stage 1's output pole (doc/blocks.md, err_preamp)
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
*      when steered, at Vce ~0.4-0.55 V: ~0.15 mW an instance; self-heating: doc/blocks.md, err_preamp)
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
