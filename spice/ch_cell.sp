.subckt ch_cell INP INN OUTP OUTN IB VCC VSS
* ---- local always-on divider VCAS ~0.6 VCC, 25 kohm
XRD1 VCC VCAS VSS rppd w=1u l=38.6u
* 10 kohm
XRD2 VCAS VSS VSS rppd w=1u l=58.1u
* 15 kohm
XCD1 VCAS VSS cap_cmim w=20u l=20u
* ~0.6 pF decoupling (F6)
* ---- stage 1: two Nx=1 instances per side (its offset is input-referred at SUM)
XQ1A XN INP E1 VSS npn13G2 Nx=1
XQ1B XN INP E1 VSS npn13G2 Nx=1
XQ2A XP INN E1 VSS npn13G2 Nx=1
XQ2B XP INN E1 VSS npn13G2 Nx=1
XQC1 E1 VCAS T1 VSS npn13G2 Nx=2
XQT1 T1 IB R1 VSS npn13G2 Nx=4
XRT1 R1 VSS VSS rppd w=4u l=1.284u
* 2 mA tail: Nx=4 at 0.5 mA/unit, 100 ohm = 200 mV / 2 mA; cascode Nx=2
XRX1 VCC XP VSS rppd w=2u l=2.84u
* R1 = 400 ohm: node-X CM ~VCC-0.35 V (stage-1 Vce ~0.7 V); larger R1 gains little and costs headroom
XRX2 VCC XN VSS rppd w=2u l=2.84u
* ---- stage 2 with shunt feedback
XQ3 OUTN XP E2 VSS npn13G2 Nx=1
XQ4 OUTP XN E2 VSS npn13G2 Nx=1
XQC2 E2 VCAS T2 VSS npn13G2 Nx=2
XQT2 T2 IB R2 VSS npn13G2 Nx=4
XRT2 R2 VSS VSS rppd w=4u l=1.284u
* 2 mA tail as stage 1
XRF1 OUTN XP VSS rppd w=1u l=4.397u
* RF = 1.2 kohm feedback: ~18.7 dB and ~28 GHz at typ into a ch_cell load (500 ohm: 12 dB, 42 GHz)
XRF2 OUTP XN VSS rppd w=1u l=4.397u
XRC1 VCC OUTP VSS rppd w=2u l=0.895u
* RC = 150 ohm: 2 mA * 150 ohm = 0.3 V single-ended CML swing
XRC2 VCC OUTN VSS rppd w=2u l=0.895u
.ends ch_cell
