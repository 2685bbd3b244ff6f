* cml_ckfol: the clock emitter followers of one clock net of the CML tree, shared by every latch
* clocked by that net (the design review of the training round, T9).
* Ports: CKP CKN CSP CSN IB VCC VSS.
* In: CK at CML logic level (high ~VCC, low ~VCC-0.3 V), from clk_buf or a divider's output.
* Out: CS = CK one Vbe down (high ~VCC-0.9 V at typ, 0.3 V single-ended), the level that the
* clock pairs of cml_latch need under their data and latch pairs.
* Parameters:
*   ief = current of each follower (A), sized for the net's load: the clock-pair bases of every
*         latch on the net and the trunk's wire; the falling edge is the follower's: it slews at
*         ief / C_net, and must keep up with the driver's own edge (see cml_tree for each net).
*   nt  = emitter units of each follower tail (ief / 0.5 mA, at least 1).
*   nf  = emitter units of each follower: its Vbe sets the clock pairs' base level, and so the
*         latches' tail headroom; a low density (0.05-0.3 mA a unit) keeps the bases high.
* Structure: followers Q1/Q2 from VCC; tails Q5/Q6 on IB at bias's density (0.5 mA a unit,
* emitter R = (200 mV + Vt ln(nt 0.5 mA / ief)) / ief), each cascoded (Q3/Q4) from the leaf's own
* always-on divider VCAS ~ 0.62 VCC (F6): in idle IB falls to VSS, the tails carry nothing and the
* cascodes keep the tails' Vce at VCAS - Vbe while the followers' emitters float up.
.subckt cml_ckfol CKP CKN CSP CSN IB VCC VSS ief=0.5m nt=1 nf=1
* followers
XQ1 VCC CKP CSP VSS npn13G2 Nx={nf}
XQ2 VCC CKN CSN VSS npn13G2 Nx={nf}
* cascoded tails (cascodes at the tails' unit count: same Vbe as the tails); emitter R in w=2u rppd
* (~128.5 ohm/um + 35 ohm of heads), so that 133 ohm at 1.5 mA is still 0.76 um long (>= 0.5 um)
XQ3 CSP VCAS C3 VSS npn13G2 Nx={nt}
XQ5 C3 IB E5 VSS npn13G2 Nx={nt}
XRE5 E5 VSS VSS rppd w=2u l={((0.2+0.0257*ln(nt*0.5m/ief))/ief-35)/128.5*1u}
XQ4 CSN VCAS C4 VSS npn13G2 Nx={nt}
XQ6 C4 IB E6 VSS npn13G2 Nx={nt}
XRE6 E6 VSS VSS rppd w=2u l={((0.2+0.0257*ln(nt*0.5m/ief))/ief-35)/128.5*1u}
* always-on VCAS divider, 0.36 / 0.64 of Rdiv = min(25 V / ief, 250k): ~ief/10 (10 uA at least),
* so the two cascode base currents (2 ief / beta) move it by ~2 %;
* w=0.5u rppd: ~509 ohm/um + 78 ohm of heads. MIM-decoupled.
XRV1 VCC VCAS VSS rppd w=0.5u l={(0.36*min(25/ief,250k)-78)/509*1u}
XRV2 VCAS VSS VSS rppd w=0.5u l={(0.64*min(25/ief,250k)-78)/509*1u}
XCV VCAS VSS cap_cmim w=6u l=6u
* the outputs' wire (the trunk to the net's latches) is estimated in the parent, per net
.ends cml_ckfol
