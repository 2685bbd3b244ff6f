* bias bench: power-up ramp and operating point of bias with the lane's loads on its lines
* bias (transistors) feeds its three IB lines and its four DAC references:
* - each IB line carries an equivalent of the lane's tails on it (counted in rx_front, rx_lane and
*   their children): npn13G2 tails at the lane's density, each with its emitter rppd and an npn13G2
*   cascode whose base is at 0.6*VCC (bench aid: an ideal source that follows VCC)
*     IBC: ctle, 2 stages x 6 units at 0.5 mA: 24 units (Nx=1, 400 ohm), 12 mA
*     IBL: gm_summer 8, ch_cell 2 x 8, latency 8, err_preamp ~5 units at 0.5 mA: 37 units, 18.5 mA
*     IBD: clk_buf, retimers, dividers, demux tree, error path, lvl_shift: 38 mA in 191 emitter
*          units (most at low density): 190 units of 0.2 mA (Nx=1, 1.1 kohm)
* - the four DAC references feed the lane's real DACs (idac tap unit=24, the 7-bit offset trim
*   idac7 unit=16, error unit=5, lat_dac), codes 0, outputs held at 0.6 V (their cascode emitters)
* Supplies: VCC, VDD and IREF rise from 0 in 200 ps (uic: every node starts at 0 V); the IREF sink
* is ideal with a real sink's compliance (it fades within 50 mV of VSS). IDLE low (mission).
* Prints: the operating point from full supplies (.op, must converge): each line's voltage
* (ibc_v, ibl_v, ibd_v), bias_power_mw (all that bias draws from VCC and VDD, the lines' base
* currents and the DAC references included), bias_vcc_ma, bias_vdd_ma; from the ramp:
* bias_settle_ns (last time any IB line is outside 1 % of its operating-point value, from t = 0),
* dac_settle_ns (same for the DACs' total output currents), and bias_end_error_pct (largest
* difference between a line at the end of the ramp run and its operating-point value).
* the 7-bit offset trim DAC (a library cell too: signoff then drops this copy)
.include $ROOT/spice/idac7.sp
.param tramp=200p
* supplies of bias (measured) and of the loads (not counted)
VCC VCC 0 dc {vcc} pwl(0 0 {tramp} {vcc})
VDD VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VCCL VCCL 0 dc {vcc} pwl(0 0 {tramp} {vcc})
VDDL VDDL 0 dc {vdd} pwl(0 0 {tramp} {vdd})
VRMP RMP 0 dc 1 pwl(0 0 {tramp} 1)
BIREF IREF 0 I=100u*v(RMP)*(1-exp(-max(v(IREF),0)/0.05))
VIDLE IDLE 0 0
Xbias IREF IBC IBL IBD IRTAP IRLAT IRERR IROFS IDLE VCC VDD 0 bias
* tail loads: cascode base at 0.6*VCC
ECAS VCASL 0 VCCL 0 0.6
XQCC NCC VCASL NTC 0 npn13G2 Nx=1 m=24
XQTC NTC IBC NEC 0 npn13G2 Nx=1 m=24
XRTC NEC 0 0 rppd w=2u l=2.81u m=24
RCC VCCL NCC 1
XQCL NCL VCASL NTL 0 npn13G2 Nx=1 m=37
XQTL NTL IBL NEL 0 npn13G2 Nx=1 m=37
XRTL NEL 0 0 rppd w=2u l=2.81u m=37
RCL VCCL NCL 1
XQCD NCD VCASL NTD 0 npn13G2 Nx=1 m=190
XQTD NTD IBD NED 0 npn13G2 Nx=1 m=190
XRTD NED 0 0 rppd w=1u l=4.1u m=190
RCD VCCL NCD 1
* DAC loads (the lane's DACs at code 0), outputs at 0.6 V
VOUT DOUT 0 dc 0.6 pwl(0 0 {tramp} 0.6)
VTP TPP DOUT 0
VTN TPN DOUT 0
XTAP 0 0 0 0 0 0 IRTAP TPP TPN IDLE VDDL 0 idac unit=24
VOP OPP DOUT 0
VON OPN DOUT 0
XOFS 0 0 0 0 0 0 0 IROFS OPP OPN IDLE VDDL 0 idac7 unit=16
VEP EPP DOUT 0
VEN EPN DOUT 0
XERR 0 0 0 0 0 0 IRERR EPP EPN IDLE VDDL 0 idac unit=5
VL0 LT0 DOUT 0
VL1 LT1 DOUT 0
VL2 LT2 DOUT 0
VL3 LT3 DOUT 0
VL4 LT4 DOUT 0
VL5 LT5 DOUT 0
VL6 LT6 DOUT 0
VL7 LT7 DOUT 0
VL8 LT8 DOUT 0
XLAT 0 0 0 0 0 0 IRLAT LT0 LT1 LT2 LT3 LT4 LT5 LT6 LT7 LT8 IDLE VDDL 0 lat_dac

.control
set num_threads=1
* ---- operating point from full supplies
op
let ibc_v = v(ibc)
let ibl_v = v(ibl)
let ibd_v = v(ibd)
let bias_vcc_ma = -i(vcc)*1000
let bias_vdd_ma = -i(vdd)*1000
let bias_power_mw = bias_vcc_ma*v(vcc) + bias_vdd_ma*v(vdd)
let itap_ua = (i(vtp)+i(vtn))*1e6
let iofs_ua = (i(vop)+i(von))*1e6
let ierr_ua = (i(vep)+i(ven))*1e6
let ilat_ua = (i(vl0)+i(vl1)+i(vl2)+i(vl3)+i(vl4)+i(vl5)+i(vl6)+i(vl7)+i(vl8))*1e6
print ibc_v ibl_v ibd_v bias_power_mw bias_vcc_ma bias_vdd_ma
print itap_ua iofs_ua ierr_ua ilat_ua
set fc = "$&ibc_v"
set fl = "$&ibl_v"
set fd = "$&ibd_v"
set ft = "$&itap_ua"
set fo = "$&iofs_ua"
set fe = "$&ierr_ua"
set fa = "$&ilat_ua"
* ---- power-up ramp from zero
tran 2p 15n 0 5p uic
* last time each line is outside 1 % of its operating-point value (0 if never)
let tc = vecmax(time*(abs(v(ibc)/$fc - 1) gt 0.01))
let tl = vecmax(time*(abs(v(ibl)/$fl - 1) gt 0.01))
let td = vecmax(time*(abs(v(ibd)/$fd - 1) gt 0.01))
let bias_settle_ns = tc
if tl > bias_settle_ns
  let bias_settle_ns = tl
end
if td > bias_settle_ns
  let bias_settle_ns = td
end
let bias_settle_ns = bias_settle_ns*1e9
let ibc_settle_ns = tc*1e9
let ibl_settle_ns = tl*1e9
let ibd_settle_ns = td*1e9
print ibc_settle_ns ibl_settle_ns ibd_settle_ns
print bias_settle_ns
let it = (i(vtp)+i(vtn))*1e6
let io = (i(vop)+i(von))*1e6
let ie = (i(vep)+i(ven))*1e6
let ia = (i(vl0)+i(vl1)+i(vl2)+i(vl3)+i(vl4)+i(vl5)+i(vl6)+i(vl7)+i(vl8))*1e6
let dt = vecmax(time*(abs(it/$ft - 1) gt 0.01))
let do = vecmax(time*(abs(io/$fo - 1) gt 0.01))
let de = vecmax(time*(abs(ie/$fe - 1) gt 0.01))
let da = vecmax(time*(abs(ia/$fa - 1) gt 0.01))
let dac_settle_ns = dt
if do > dac_settle_ns
  let dac_settle_ns = do
end
if de > dac_settle_ns
  let dac_settle_ns = de
end
if da > dac_settle_ns
  let dac_settle_ns = da
end
let dac_settle_ns = dac_settle_ns*1e9
print dac_settle_ns
let n = length(time) - 1
let ec = abs(v(ibc)[n]/$fc - 1)
let el = abs(v(ibl)[n]/$fl - 1)
let ed = abs(v(ibd)[n]/$fd - 1)
let bias_end_error_pct = ec*100
if el > ec
  let bias_end_error_pct = el*100
end
if ed*100 > bias_end_error_pct
  let bias_end_error_pct = ed*100
end
print bias_end_error_pct
* this run's CPU for .ci/run's table of CPU-minutes per bench (a report figure)
shell sh $ROOT/benches/cpu.sh
.endc
.end
