.subckt clk_buf CKINP CKINN CKOUTP CKOUTN IB VCC VSS
* termination: 2 x 50 ohm rppd (w=10u: ~25.7 ohm/um + 7 ohm of heads) to VCM
XRT1 CKINP VCM VSS rppd w=10u l=1.67u
XRT2 CKINN VCM VSS rppd w=10u l=1.67u
* VCM = 0.84 VCC from 8k / 42k (~50 uA); 2 x 1 pF MIM holds it against the termination's CM current
XRM1 VCC VCM VSS rppd w=0.5u l=15.6u
XRM2 VCM VSS VSS rppd w=0.5u l=82.4u
XCM1 VCM VSS cap_cmim w=26u l=26u
XCM2 VCM VSS cap_cmim w=26u l=26u
* stage 1: 1.5 mA, 200 ohm loads (0.3 V), pair of 1 unit each (0.75 mA/unit at balance); loads
* w=2u (1.5 mA switched into one: 0.77 mA/um against the kit's 1.2 mA/um; it was 1.54 in w=1u)
XRL1P VCC O1P VSS rppd w=2u l=1.27u
XRL1N VCC O1N VSS rppd w=2u l=1.27u
XQ1 O1N CKINP E1 VSS npn13G2 Nx=1
XQ2 O1P CKINN E1 VSS npn13G2 Nx=1
XQ1C E1 VCAS T1 VSS npn13G2 Nx=3
XQ1T T1 IB T1E VSS npn13G2 Nx=3
XRE1 T1E VSS VSS rppd w=2u l=0.76u
* stage 2: 2 mA, 150 ohm loads (0.3 V), pair of 2 units each; tau ~ 150 ohm x 60 fF ~ 9 ps
XRL2P VCC CKOUTP VSS rppd w=2u l=0.88u
XRL2N VCC CKOUTN VSS rppd w=2u l=0.88u
XQ3 CKOUTN O1P E2 VSS npn13G2 Nx=2
XQ4 CKOUTP O1N E2 VSS npn13G2 Nx=2
XQ2C E2 VCAS T2 VSS npn13G2 Nx=4
XQ2T T2 IB T2E VSS npn13G2 Nx=4
XRE2 T2E VSS VSS rppd w=2u l=0.5u
* always-on VCAS divider: 5.4k / 9.6k (0.64 VCC unloaded, ~170 uA; Thevenin 3.5k: the 3.5 mA of
* cascodes take ~45 mV of it at slow, beta ~ 270), MIM-decoupled
XRV1 VCC VCAS VSS rppd w=0.5u l=10.45u
XRV2 VCAS VSS VSS rppd w=0.5u l=18.7u
XCV VCAS VSS cap_cmim w=10u l=10u
* estimated wiring
CwO1P O1P VSS 3f ; EST-WIRE
CwO1N O1N VSS 3f ; EST-WIRE
CwOUTP CKOUTP VSS 5f ; EST-WIRE
CwOUTN CKOUTN VSS 5f ; EST-WIRE
.ends clk_buf
