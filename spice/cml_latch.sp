* cml_latch: npn13G2 CML D-latch core, transparent while CSP > CSN.
* Ports: DP DN CSP CSN QP QN IB VCC VSS.
* D and Q are at CML logic level (high ~VCC, low ~VCC-0.3 V). CS is the clock at the clock
* followers' level (CML logic level one Vbe down), from the cml_ckfol of its clock net: the
* followers, their cascoded tails and their always-on divider are shared by every latch of a net
* (the design review of the training round, T9), not repeated here.
* Parameters (defaults = the 10 GHz retimer size):
*   it  = tail current (A); the load is 0.3 V / it, so the swing is 0.3 V single-ended.
*   nt  = emitter units of the tail (it / 0.5 mA, at least 1).
*   np  = emitter units of each data, latch and clock transistor (1; 2 above ~1.5 mA, where one
*         unit's internal rb/rc drops would forward its base-collector junction at slow).
* Structure: data pair Q1/Q2 and cross-coupled latch pair Q3/Q4 on the loads; clock pair Q5/Q6
* below them on the shifted clock; tail Q9 on IB with a 200 mV emitter resistor. There is no room
* for a VCAS cascode under the clock pair (data emitters ~VCC-0.9, clock emitters ~VCC-1.75, tail
* collector ~0.75 V at typ), so the clock pair is the tail's cascode in mission; for zero current
* (IB at VSS in idle, power-up) the bleed RB keeps the tail's collector below the clock bases (F6).
.subckt cml_latch DP DN CSP CSN QP QN IB VCC VSS it=1m nt=2 np=1
* loads: 0.3 V / it (w=1u rppd: R ~ 257 ohm/um of length + 70 ohm of heads)
XRLP VCC QP VSS rppd w=1u l={(0.3/it-70)/257*1u}
XRLN VCC QN VSS rppd w=1u l={(0.3/it-70)/257*1u}
* data pair: DP high pulls QN low (Q follows D); np units each (fT peak 1.5-3 mA/unit)
XQ1 QN DP ED VSS npn13G2 Nx={np}
XQ2 QP DN ED VSS npn13G2 Nx={np}
* latch pair: cross-coupled, holds Q while CS is low
XQ3 QN QP EL VSS npn13G2 Nx={np}
XQ4 QP QN EL VSS npn13G2 Nx={np}
* clock pair on the shared followers' outputs: CSP high steers the tail into the data pair
XQ5 ED CSP ET VSS npn13G2 Nx={np}
XQ6 EL CSN ET VSS npn13G2 Nx={np}
* tail: same density as bias's diode (0.5 mA a unit), emitter R = 200 mV / it (+ Vt ln of density)
XQ9 ET IB ETE VSS npn13G2 Nx={nt}
XRE ETE VSS VSS rppd w=2u l={((0.2+0.0257*ln(nt*0.5m/it))/it-35)/128.5*1u}
* bleed: holds ET one Vbe under the clock bases when the tail carries nothing (~10 uA in mission)
XRB ET VSS VSS rppd w=0.5u l=140u
* estimated wiring
CwQP QP VSS 2f ; EST-WIRE
CwQN QN VSS 2f ; EST-WIRE
.ends cml_latch
