.subckt cml_ckfol CKP CKN CSP CSN IB IBT VCC VSS ief=0.5m nt=1 nf=1
* sizes: tail emitter R = (200 mV + Vt ln(nt 0.5 mA / ief)) / ief in rppd w = max(2 um, 200 ohm um / R)
* (at most 1 mA/um against the kit's 1.2 mA/um; l >= 0.506 um against 0.50 um for any ief)
.param re={(0.2+0.0257*ln(nt*0.5m/ief))/ief}
.param we={max(2e-6, 200e-6/re)}
* followers
XQ1 VCC CKP CSP VSS npn13G2 Nx={nf}
XQ2 VCC CKN CSN VSS npn13G2 Nx={nf}
* cascoded tails (cascodes at the tails' unit count: same Vbe as the tails)
XQ3 CSP VCAS C3 VSS npn13G2 Nx={nt}
XQ5 C3 IB E5 VSS npn13G2 Nx={nt}
XRE5 E5 VSS VSS rppd w={we} l={(re*we*1e6-70)/257*1e-6}
XQ4 CSN VCAS C4 VSS npn13G2 Nx={nt}
XQ6 C4 IB E6 VSS npn13G2 Nx={nt}
XRE6 E6 VSS VSS rppd w={we} l={(re*we*1e6-70)/257*1e-6}
* always-on VCAS divider, 0.36 / 0.64 of Rdiv = min(25 V / ief, 250k): ~ief/10 (10 uA at least),
* so the two cascode base currents (2 ief / beta) move it by ~2 %;
* w=0.5u rppd: ~509 ohm/um + 78 ohm of heads. MIM-decoupled.
XRV1 VCC VCAS VSS rppd w=0.5u l={(0.36*min(25/ief,250k)-78)/509*1u}
XRV2 VCAS VSS VSS rppd w=0.5u l={(0.64*min(25/ief,250k)-78)/509*1u}
XCV VCAS VSS cap_cmim w=6u l=6u
* and compensated (C from VCC in the divider's inverse ratio: 64 / 36 um2 = 0.64 / 0.36), so that VCAS
* follows VCC on a power-up ramp: uncompensated it lagged by ~1 ns and the cascodes saw 1.60 V at fast
XCV1 VCC VCAS cap_cmim w=8u l=8u
* the net's tail line IBT = IB - 0.1 V, so the latches' tails take 100 mV emitter drops (cml_latch
* vre = 0.1) and gain 0.1 V of Vce (the design review of the lean lane, U5): a 0.1 mA sink (Nx=1 on
* IB, (200 mV + Vt ln 5) over 2.41 kohm, tracking bias's diode and its rppd) through 900 ohm from IB
* (90 mV; the latches' base currents and the sink's own add about 10 mV). Small, since it loads
* bias's line (whose helper has 0.1 V of Vce at slow_cold). MIM-decoupled (0.9 kohm x ~0.16 pF)
XRT IB IBT VSS rppd w=1u l=3.23u
XQS IBT IB ES VSS npn13G2 Nx=1
XRS ES VSS VSS rppd w=1u l=9.12u
XCT IBT VSS cap_cmim w=10u l=10u
* the outputs' wire (the trunk to the net's latches) is estimated in the parent, per net
.ends cml_ckfol
