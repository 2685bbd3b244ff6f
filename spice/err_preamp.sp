* err_preamp: preamplifier of the error comparator, SUM level in, CML logic out (to FF_E).
* Ports (doc/blocks.md): INP INN OUTP OUTN ITHP ITHN IB VCC VSS.
* OUT is positive when (INP - INN) > VTH, VTH = ITHP x (RE/2 + re) ~ 0.32 mV per uA of ITHP
* (unit 5 uA: 63 x 5 uA = 315 uA -> ~100 mV). ITHP/ITHN are the DAC's sink currents (total
* constant): ITHP is drawn out of stage 1's positive load through a cascode (base VCAS), ITHN
* is dumped to VCC through a cascode, so the DAC drains sit at VCAS - Vbe ~ 0.65 V.
* Stage 1: degenerated pair with split tails (RE between the emitters): a linear transconductor
* over +-0.3 V, so the threshold is ITHP times a resistor, not a compressed gain.
* Stages 2 and 3: CML gain stages to 0.3 V single-ended (~6x each). Delay ~25 ps (lim_amp match).
* Every tail on IB (200 mV emitter resistor, 0.5 mA a unit), cascoded from VCAS = 0.62 VCC (F6).
.subckt err_preamp INP INN OUTP OUTN ITHP ITHN IB VCC VSS
* stage 1: 2 x 0.5 mA; pair of 2 instances a side (HBT mismatch is per instance)
XQ1A AN INP E1 VSS npn13G2 Nx=1
XQ1B AN INP E1 VSS npn13G2 Nx=1
XQ2A AP INN E2 VSS npn13G2 Nx=1
XQ2B AP INN E2 VSS npn13G2 Nx=1
* degeneration 530 ohm: VTH/ITH = RE/2 + re (re ~ 52 ohm at 0.5 mA) ~ 0.32 mV/uA
XRE E1 E2 VSS rppd w=1u l=1.79u
* loads 400 ohm: 0.2 V drop at balance, gain ~ 2 x 400 / 634 ~ 1.3
XRL1P VCC AP VSS rppd w=1u l=1.28u
XRL1N VCC AN VSS rppd w=1u l=1.28u
XQ3C E1 VCAS T3 VSS npn13G2 Nx=1
XQ3T T3 IB T3E VSS npn13G2 Nx=1
XRE3 T3E VSS VSS rppd w=1u l=1.28u
XQ4C E2 VCAS T4 VSS npn13G2 Nx=1
XQ4T T4 IB T4E VSS npn13G2 Nx=1
XRE4 T4E VSS VSS rppd w=1u l=1.28u
* threshold: ITHP out of AP (subtracts ITHP x 400 ohm there), ITHN dumped to VCC; each through
* two stacked cascodes (bases VCAS2 = 0.8 VCC and VCAS) so that no Vce exceeds ~1.45 V with the
* DAC drain at ~0.7 V (one cascode alone sees ~1.8 V at fast)
XQTP2 AP VCAS2 TP VSS npn13G2 Nx=1
XQTP TP VCAS ITHP VSS npn13G2 Nx=1
XQTN2 VCC VCAS2 TN VSS npn13G2 Nx=1
XQTN TN VCAS ITHN VSS npn13G2 Nx=1
* stage 2: 0.4 mA, 750 ohm loads (0.3 V), gain ~ 0.3 / (2 Vt) ~ 6; its RC sets the total delay ~25 ps
XRL2P VCC BP VSS rppd w=1u l=2.65u
XRL2N VCC BN VSS rppd w=1u l=2.65u
XQ5 BN AP E5 VSS npn13G2 Nx=1
XQ6 BP AN E5 VSS npn13G2 Nx=1
XQ5C E5 VCAS T5 VSS npn13G2 Nx=1
XQ5T T5 IB T5E VSS npn13G2 Nx=1
XRE5 T5E VSS VSS rppd w=1u l=1.73u
* stage 3: 0.8 mA, 375 ohm loads (0.3 V), drives FF_E's master (one latch input + wire)
XRL3P VCC OUTP VSS rppd w=1u l=1.19u
XRL3N VCC OUTN VSS rppd w=1u l=1.19u
XQ7 OUTN BP E7 VSS npn13G2 Nx=1
XQ8 OUTP BN E7 VSS npn13G2 Nx=1
XQ7C E7 VCAS T7 VSS npn13G2 Nx=2
XQ7T T7 IB T7E VSS npn13G2 Nx=2
XRE7 T7E VSS VSS rppd w=2u l=1.70u
* always-on divider 3.2k / 2.9k / 9.9k (~160 uA): VCAS2 = 0.8 VCC, VCAS = 0.62 VCC (Thevenin
* ~3.8k for ~3 mA of cascodes: < 40 mV of base-current drop at slow), MIM-decoupled
XRV1 VCC VCAS2 VSS rppd w=0.5u l=6.13u
XRV3 VCAS2 VCAS VSS rppd w=0.5u l=5.54u
XRV2 VCAS VSS VSS rppd w=0.5u l=19.3u
XCV VCAS VSS cap_cmim w=10u l=10u
XCV2 VCAS2 VSS cap_cmim w=5u l=5u
* estimated wiring
CwAP AP VSS 2f ; EST-WIRE
CwAN AN VSS 2f ; EST-WIRE
CwBP BP VSS 2f ; EST-WIRE
CwBN BN VSS 2f ; EST-WIRE
CwOP OUTP VSS 3f ; EST-WIRE
CwON OUTN VSS 3f ; EST-WIRE
.ends err_preamp
