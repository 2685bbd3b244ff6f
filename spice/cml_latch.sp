.subckt cml_latch DP DN CSP CSN QP QN IB VCC VSS it=1m nt=2 np=1 vre=0.1
* sizes: loads 0.3 V / it in rppd w = max(1 um, it / 0.8 mA) (at most 0.8 mA/um at typ against the
* kit's 1.2 mA/um, 1.0 with the fast corner's currents and edges; l >= 1.187 um against 0.50 um for any
* tail above 0.8 mA); tail emitter R = (vre + Vt ln(nt 0.5 mA / it)) / it in w = max(2 um, 200 ohm um / R)
* (at most 0.5 mA/um at vre = 0.1 V; l >= 0.506 um)
.param wl={max(1e-6, it*1.25e-3)}
.param re={(vre+0.0257*ln(nt*0.5m/it))/it}
.param we={max(2e-6, 200e-6/re)}
* loads: 0.3 V / it (rppd: R ~ 257 ohm um / w of length + 70 ohm um / w of heads)
XRLP VCC QP VSS rppd w={wl} l={(0.3/it*wl*1e6-70)/257*1e-6}
XRLN VCC QN VSS rppd w={wl} l={(0.3/it*wl*1e6-70)/257*1e-6}
* data pair: DP high pulls QN low (Q follows D); np units each (fT peak 1.5-3 mA/unit)
XQ1 QN DP ED VSS npn13G2 Nx={np}
XQ2 QP DN ED VSS npn13G2 Nx={np}
* latch pair: cross-coupled, holds Q while CS is low
XQ3 QN QP EL VSS npn13G2 Nx={np}
XQ4 QP QN EL VSS npn13G2 Nx={np}
* clock pair on the shared followers' outputs: CSP high steers the tail into the data pair
XQ5 ED CSP ET VSS npn13G2 Nx={np}
XQ6 EL CSN ET VSS npn13G2 Nx={np}
* tail on the net's IB line (cml_ckfol's IBT, 0.1 V under bias's line): same density as bias's
* diode (0.5 mA a unit), emitter drop vre (+ Vt ln of density), so that its Vce gains 0.1 V
XQ9 ET IB ETE VSS npn13G2 Nx={nt}
XRE ETE VSS VSS rppd w={we} l={(re*we*1e6-70)/257*1e-6}
* bleed: holds ET one Vbe under the clock bases when the tail carries nothing (~10 uA in mission)
XRB ET VSS VSS rppd w=0.5u l=140u
* estimated wiring
CwQP QP VSS 2f ; EST-WIRE
CwQN QN VSS 2f ; EST-WIRE
.ends cml_latch
