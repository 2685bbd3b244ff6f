* cml_latch: npn13G2 CML D-latch, transparent while CKP > CKN.
* Ports (doc/blocks.md): DP DN CKP CKN QP QN IB VCC VSS.
* D, CK and Q are at CML logic level (high ~VCC, low ~VCC-0.3 V).
* Parameters (defaults = the 10 GHz retimer size):
*   it  = tail current (A); the load is 0.3 V / it, so the swing is 0.3 V single-ended.
*   nt  = emitter units of the tail (it / 0.5 mA, at least 1).
*   ief = current of each clock emitter follower (A).
*   np  = emitter units of each data, latch and clock transistor (1; 2 above ~1.5 mA, where one
*         unit's internal rb/rc drops would forward its base-collector junction at slow).
* Structure: data pair Q1/Q2 and cross-coupled latch pair Q3/Q4 on the loads; clock pair Q5/Q6
* below them, its bases one Vbe down through emitter followers Q7/Q8 (the level it needs);
* tail Q9 on IB with a 200 mV emitter resistor. There is no room for a VCAS cascode under the
* clock pair (data emitters ~VCC-0.9, clock emitters ~VCC-1.75, tail collector ~0.75 V at typ),
* so the clock pair is the tail's cascode in mission; for zero current (IB at VSS in idle,
* power-up) the bleed RB keeps the tail's collector below the clock bases (measured: every Vce
* <= 1.33 V in mission and idle at all three corners, every size used). The follower tails Q10/Q12 can go to zero too and are cascoded (Q11/Q13)
* from the leaf's own always-on divider VCAS ~ 0.62 VCC (F6).
.subckt cml_latch DP DN CKP CKN QP QN IB VCC VSS it=1m nt=2 ief=0.3m np=1
* loads: 0.3 V / it (w=1u rppd: R ~ 257 ohm/um of length + 70 ohm of heads)
XRLP VCC QP VSS rppd w=1u l={(0.3/it-70)/257*1u}
XRLN VCC QN VSS rppd w=1u l={(0.3/it-70)/257*1u}
* data pair: DP high pulls QN low (Q follows D); np units each (fT peak 1.5-3 mA/unit)
XQ1 QN DP ED VSS npn13G2 Nx={np}
XQ2 QP DN ED VSS npn13G2 Nx={np}
* latch pair: cross-coupled, holds Q while CK is low
XQ3 QN QP EL VSS npn13G2 Nx={np}
XQ4 QP QN EL VSS npn13G2 Nx={np}
* clock pair: CKP high steers the tail into the data pair (transparent)
XQ5 ED CKPS ET VSS npn13G2 Nx={np}
XQ6 EL CKNS ET VSS npn13G2 Nx={np}
* tail: same density as bias's diode (0.5 mA a unit), emitter R = 200 mV / it (+ Vt ln of density)
XQ9 ET IB ETE VSS npn13G2 Nx={nt}
XRE ETE VSS VSS rppd w=2u l={((0.2+0.0257*ln(nt*0.5m/it))/it-35)/128.5*1u}
* bleed: holds ET one Vbe under the clock bases when the tail carries nothing (~10 uA in mission)
XRB ET VSS VSS rppd w=0.5u l=140u
* clock emitter followers: shift CK one Vbe down for the clock pair
XQ7 VCC CKP CKPS VSS npn13G2 Nx=1
XQ8 VCC CKN CKNS VSS npn13G2 Nx=1
* follower tails on IB (one unit, emitter R = (200 mV + Vt ln(0.5 mA/ief)) / ief), cascoded from VCAS
XQ11 CKPS VCAS C11 VSS npn13G2 Nx=1
XQ10 C11 IB E10 VSS npn13G2 Nx=1
XRE10 E10 VSS VSS rppd w=1u l={((0.2+0.0257*ln(0.5m/ief))/ief-70)/257*1u}
XQ13 CKNS VCAS C13 VSS npn13G2 Nx=1
XQ12 C13 IB E12 VSS npn13G2 Nx=1
XRE12 E12 VSS VSS rppd w=1u l={((0.2+0.0257*ln(0.5m/ief))/ief-70)/257*1u}
* always-on VCAS divider, 0.36 / 0.64 of Rdiv = min(25 V / ief, 250k): ~ief/10 (10 uA at least),
* so the two cascode base currents (2 ief / beta, beta ~ 270 at slow) drop it < 2% (0.62 VCC loaded);
* w=0.5u rppd: ~509 ohm/um + 78 ohm of heads. MIM-decoupled.
XRV1 VCC VCAS VSS rppd w=0.5u l={(0.36*min(25/ief,250k)-78)/509*1u}
XRV2 VCAS VSS VSS rppd w=0.5u l={(0.64*min(25/ief,250k)-78)/509*1u}
XCV VCAS VSS cap_cmim w=6u l=6u
* estimated wiring
CwQP QP VSS 2f ; EST-WIRE
CwQN QN VSS 2f ; EST-WIRE
CwCKPS CKPS VSS 1f ; EST-WIRE
CwCKNS CKNS VSS 1f ; EST-WIRE
.ends cml_latch
