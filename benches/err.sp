* err: design deck of the error slicer's front, err_preamp, followed by FF_E (design review of the
* training round, T1). Not a sign-off bench. Runnable by hand from build/work/<name>/ with the
* corner header as the first .include (change typ to slow or fast), PDK=ihp-sg13g2 and the kit's
* .spiceinit beside it:
*   ngspice -b ../../../benches/err.sp
* With .param old=1 it runs the same decision test on the third round's err_preamp (err_r3 below,
* its netlist as it was, kept here only for the comparison) at its own codes.
*
* What it shows, at the corner of the header:
*  (1) the threshold line: the SUM level at which err_preamp's differential output crosses zero
*      (the DC reading the lane script makes), at codes 0, 8, ... 56, 63; mV a code, INL against
*      the least-squares line, full scale (code 63);
*  (2) the decision boundary after a 0 and after a 1, at two codes (thresholds about h0 and
*      0.75 h0): SUM carries groups of three bits, [0 0 T] and [1 1 T], the zeros at -h0 and the
*      ones at +h0, T at VTH + d with d stepped (new: -12 ... +12 mV by 2 mV; old: -10 ... +60 mV
*      by 5 mV), the same d in both groups; the boundary is the SUM level midway between the last
*      d that E reads 0 and the first that it reads 1 (none if E is not monotonic in d). The rows
*      at d = -10 and +10 mV are the bits of VTH -+ 10 mV after a 0 and after a 1;
*  (3) delays on one SUM edge of -h0 -> +h0 and back (threshold at code 0): err_preamp from SUM
*      crossing its threshold to OUT crossing zero; lim_amp from SUM crossing zero to its OUT
*      crossing zero, on the same SUM;
*  (4) err_preamp's current from VCC (the DAC's current included: it flows through the preamp)
*      over the decision run at the first code;
*  (5) Vce of every npn13G2 of err_preamp: extremes over the decision run at the first code, at
*      the DAC's end codes 0 and 63 with SUM at -+200 mV (operating points), and in idle (IB lines
*      and the DAC reference at zero, IDLE high, SUM at VCC as gm_summer leaves it in idle).
*
* The circuit: err_preamp on the real idac (unit 16 uA, IREF from an ideal 100 uA source on VDD:
* bias's IRERR line stand-in); FF_E a cml_dff (it=1m nt=2 ief=0.3m, as in cml_tree) on err_preamp's
* output with 15 fF a side of route to it (estimate), its Q loaded by 20 fF a side (the error
* path's first flip-flop and wire, estimate); lim_amp on the same SUM, its output loaded by 40 fF a
* side (FF_D, the latency leaf's input and wire, estimate).
* Bench fixtures (ideal, not IP): SUM from behavioural sources through 60 ohm a side (gm_summer's
* load resistance) and 25 fF a side (wire and ch_cell input, estimate), CM VCC - 0.2 V, levels
* +-h0 = +-155 mV, linear edges of 50 ps (20-80 % 30 ps, 10-90 % 40 ps) centred on the bit
* boundaries; the 10 GHz clock an ideal CML-level trapezoid (VCC / VCC - 0.3 V, 20 ps edges), its
* rising crossing at the SUM bit centre + lim_amp's delay at the corner (17.8 / 22.4 / 14.2 ps at
* typ / slow / fast: the lane bench's trained front-end runs, sign-off run of the third round), as
* the lane sets the clock for FF_D (F1), FF_D's aperture offset taken as zero; IB lines from the
* ideal stand-in the design decks use (0.5 mA into an npn13G2 diode over a 400 ohm rppd, buffered),
* which idle pulls to VSS.
* Options: rshunt=1e10 (10 Gohm from every node to ground: 0.25 nA at 2.5 V) and the .nodeset on
* the DAC and IB nodes are simulator aids: without them the operating point failed at slow (the
* first Newton iterate's NaN, design notes, every fall-back failing).
*
* Hand runs of this deck at typ, slow and fast (1.5-2.5 CPU-minutes a corner): the table in
* spice/err_preamp.sp.
.include ../../hdr/typ.spice
.include ../../../spice/idac.sp
.include ../../../spice/cml_latch.sp
.include ../../../spice/cml_dff.sp
.include ../../../spice/ch_cell.sp
.include ../../../spice/lim_amp.sp
.include ../../../spice/err_preamp.sp

* ---- the third round's err_preamp (commit f283fa1), for the comparison only (old=1)
.subckt err_r3 INP INN OUTP OUTN ITHP ITHN IB VCC VSS
XQ1A AN INP E1 VSS npn13G2 Nx=1
XQ1B AN INP E1 VSS npn13G2 Nx=1
XQ2A AP INN E2 VSS npn13G2 Nx=1
XQ2B AP INN E2 VSS npn13G2 Nx=1
XRE E1 E2 VSS rppd w=2u l=6.66u
XRL1P VCC AP VSS rppd w=2u l=2.84u
XRL1N VCC AN VSS rppd w=2u l=2.84u
XQTP E2 VCAS ITHP VSS npn13G2 Nx=1
XQTN1 E1 VCAS ITHN VSS npn13G2 Nx=1
XQTN2 E2 VCAS ITHN VSS npn13G2 Nx=1
XRL2P VCC BP VSS rppd w=1u l=2.65u
XRL2N VCC BN VSS rppd w=1u l=2.65u
XQ5 BN AP E5 VSS npn13G2 Nx=1
XQ6 BP AN E5 VSS npn13G2 Nx=1
XQ5C E5 VCAS T5 VSS npn13G2 Nx=1
XQ5T T5 IB T5E VSS npn13G2 Nx=1
XRE5 T5E VSS VSS rppd w=1u l=1.73u
XRL3P VCC OUTP VSS rppd w=1u l=1.19u
XRL3N VCC OUTN VSS rppd w=1u l=1.19u
XQ7 OUTN BP E7 VSS npn13G2 Nx=1
XQ8 OUTP BN E7 VSS npn13G2 Nx=1
XQ7C E7 VCAS T7 VSS npn13G2 Nx=2
XQ7T T7 IB T7E VSS npn13G2 Nx=2
XRE7 T7E VSS VSS rppd w=2u l=1.70u
XRV1 VCC VCAS VSS rppd w=0.5u l=11.67u
XRV2 VCAS VSS VSS rppd w=0.5u l=19.3u
XCV VCAS VSS cap_cmim w=10u l=10u
CwAP AP VSS 2f ; EST-WIRE
CwAN AN VSS 2f ; EST-WIRE
CwBP BP VSS 2f ; EST-WIRE
CwBN BN VSS 2f ; EST-WIRE
CwOP OUTP VSS 3f ; EST-WIRE
CwON OUTN VSS 3f ; EST-WIRE
.ends err_r3

.param old=0
* lim_amp's delay in the lane at the corner (typ / slow / fast, told apart by VCC)
.param dlim={vcc < 2.45 ? 22.4 : (vcc > 2.55 ? 14.2 : 17.8)}
* thresholds about h0 and 0.75 h0 (new: ~5.0 mV a code; old: ~6.8 mV a code), the overdrive grid,
* the threshold estimate that centres each DC sweep
.param codea={old == 1 ? 23 : 32}
.param codeb={old == 1 ? 17 : 24}
.param dmin={old == 1 ? -0.010 : -0.012}
.param dstep={old == 1 ? 0.005 : 0.002}
.param nd={old == 1 ? 15 : 13}
.param mvc={old == 1 ? 6.8e-3 : 5.0e-3}
.param h0=0.155 scm=0.2 tr=50p t0=1n
.csparam oldc={old}
.csparam vddc={vdd}
.csparam dlimc={dlim}
.csparam codeac={codea}
.csparam codebc={codeb}
.csparam dminc={dmin}
.csparam dstepc={dstep}
.csparam ndc={nd}
.csparam mvcc={mvc}
.csparam h0c={h0}
.csparam t0c={t0}
.option itl1=100 itl2=100 reltol=3e-3 rshunt=1e10

* ---- supplies: err_preamp on its own VCC source (its power)
VVCC VCC 0 {vcc}
VVCE VCCE 0 {vcc}
VVDD VDD 0 {vdd}
VIDLE IDLE 0 0
* ---- IB lines: ideal stand-in for bias (0.5 mA into an npn13G2 diode over 400 ohm rppd), buffered;
*      IBEN = 0 pulls them to VSS (idle)
VCCB VCCB 0 {vcc}
IBR VCCB IBR0 0.5m
XQBR IBR0 IBR0 IBRE 0 npn13G2 Nx=1
XRBR IBRE 0 0 rppd w=2u l=2.81u
CBR IBR0 0 1p
VIBEN IBEN 0 dc 1
BIBL IBL 0 V = v(ibr0)*v(iben)
BIBD IBD 0 V = v(ibr0)*v(iben)
* ---- threshold DAC: the real idac, 16 uA a unit; IREF stand-in for bias's IRERR (off in idle)
IRE VDD IRERR 100u
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VB3 B3 0 0
VB4 B4 0 0
VB5 B5 0 0
Xdac B0 B1 B2 B3 B4 B5 IRERR ITHP ITHN IDLE VDD 0 idac unit=16
* ---- SUM (bench fixture). Differential level:
*   sd = en x (h0 x s x (1 - q) + q x (vth + dd)) + (1 - en) x dcs
* q = 1 on the T bits (bits 2 and 5 of each 600 ps group from t0), s = -1 on bits 0-2 and +1 on bits
* 3-5 (its steps fall inside the T bits, where 1 - q = 0), so the levels are -h0, -h0, T, +h0, +h0,
* T with linear 50 ps edges; dd steps by dstep each group, changing at the centre of bit 0 (q = 0).
* en ramps in over the first 300 ps from dcs (-50 mV, the operating point), so every analysis
* starts from a DC point with the latches decided; for the DC sweeps en = 0 and dcs is swept.
VEN en 0 PWL(0 0 300p 1)
VDCS dcs 0 dc -0.05
VVTH vth 0 dc 0.15
VDMIN dmn 0 dc {dmin}
VDSTEP dst 0 dc {dstep}
VSCM scmn 0 dc {scm}
VQ q 0 PULSE(0 1 {t0+200p-tr/2} {tr} {tr} {100p-tr} 300p)
VS s 0 PULSE(-1 1 {t0+250p} 10p 10p 290p 600p)
BDD dd 0 V = v(dmn) + v(dst)*max(0, floor((time-{t0}-50p)/600p))
BSD sd 0 V = v(en)*({h0}*v(s)*(1-v(q)) + v(q)*(v(vth)+v(dd))) + (1-v(en))*v(dcs)
BSP sp0 0 V = v(vcc) - v(scmn) + 0.5*v(sd)
BSN sn0 0 V = v(vcc) - v(scmn) - 0.5*v(sd)
RSP sp0 SUMP 60
RSN sn0 SUMN 60
CwSP SUMP 0 25f
CwSN SUMN 0 25f
* ---- 10 GHz clock (bench fixture): rising crossing at 50 ps + dlim + k x 100 ps
VCKP CKP 0 PULSE({vcc-0.3} {vcc} {40p+dlim*1p} 20p 20p 30p 100p)
VCKN CKN 0 PULSE({vcc} {vcc-0.3} {40p+dlim*1p} 20p 20p 30p 100p)
* ---- the device under test and FF_E
.if (old == 1)
Xdut SUMP SUMN EPP EPN ITHP ITHN IBL VCCE 0 err_r3
.else
Xdut SUMP SUMN EPP EPN ITHP ITHN IBL VCCE 0 err_preamp
.endif
CwEP EPP 0 15f
CwEN EPN 0 15f
XFFE EPP EPN CKP CKN QEP QEN IBD VCC 0 cml_dff it=1m nt=2 ief=0.3m
CQEP QEP 0 20f
CQEN QEN 0 20f
* ---- lim_amp on the same SUM, for its delay
XLIM SUMP SUMN LOP LON IBL VCC 0 lim_amp
CwLP LOP 0 40f
CwLN LON 0 40f
.nodeset v(ithp)=0.75 v(ithn)=0.75 v(irerr)=0.4 v(ibl)=1.0 v(ibd)=1.0 v(ibr0)=1.0

.control
set num_threads=1
set wr_singlescale
echo "err.sp: clock at the bit centre + $&dlimc ps (lim_amp delay at this corner); old = $&oldc"
* vectors that outlive an analysis are made here, before the first one (each analysis makes a
* new current plot); values carried from one analysis to the next are kept in `set` variables;
* no vector is named as a node (b0 ... b5 are nodes: the code bits here are cb0 ... cb5)
let codes = vector(9)*8
let codes[8] = 63
let vths = vector(9)
let tl = vector(2)
let tl[0] = codeac
let tl[1] = codebc
let tend = t0c + ndc*600e-12 + 100e-12
let cl = vector(2)
let cl[1] = vddc
let sl = vector(2)
let sl[0] = -0.2
let sl[1] = 0.2
* ================= (1) the threshold line
let i = 0
while i < 9
  let c = codes[i]
  let cb0 = (c - 2*floor(c/2))*vddc
  let cb1 = (floor(c/2) - 2*floor(c/4))*vddc
  let cb2 = (floor(c/4) - 2*floor(c/8))*vddc
  let cb3 = (floor(c/8) - 2*floor(c/16))*vddc
  let cb4 = (floor(c/16) - 2*floor(c/32))*vddc
  let cb5 = (floor(c/32) - 2*floor(c/64))*vddc
  alter vb0 dc = $&cb0
  alter vb1 dc = $&cb1
  alter vb2 dc = $&cb2
  alter vb3 dc = $&cb3
  alter vb4 dc = $&cb4
  alter vb5 dc = $&cb5
  let lo = c*mvcc*0.85 - 0.03
  let hi = c*mvcc*1.15 + 0.03
  dc vdcs $&lo $&hi 0.001
  let epd = v(epp)-v(epn)
  let vt = 0
  meas dc vt when epd=0 cross=1
  let vths[i] = vt
  let vtm = vt*1000
  echo "threshold code $&c : $&vtm mV"
  let i = i + 1
end
* least-squares line over the nine codes, INL, full scale
let mx = mean(codes)
let my = mean(vths)
let sxy = mean((codes-mx)*(vths-my))
let sxx = mean((codes-mx)*(codes-mx))
let slope = sxy/sxx
let icpt = my - slope*mx
let devs = vths - (icpt + slope*codes)
let inl = vecmax(abs(devs))*1000
let slm = slope*1000
let icm = icpt*1000
let fsm = vths[8]*1000
let inll = inl/slm
echo "threshold line: $&icm mV + $&slm mV x code; INL $&inl mV ($&inll LSB); full scale (code 63) $&fsm mV"
* ================= (2) decision boundaries, after a 0 and after a 1, at codes a and b
* the run: t0 + nd groups + 100 ps (tend)
set kk = 0
foreach kk 0 1
  * a fresh start for each code's DC sweep (from the last transient's state, gmin stepping once
  * found a hot self-heating solution of the IB stand-in's diode, hand run at typ)
  reset
  let c = tl[$kk]
  set cv = $&c
  let cb0 = (c - 2*floor(c/2))*vddc
  let cb1 = (floor(c/2) - 2*floor(c/4))*vddc
  let cb2 = (floor(c/4) - 2*floor(c/8))*vddc
  let cb3 = (floor(c/8) - 2*floor(c/16))*vddc
  let cb4 = (floor(c/16) - 2*floor(c/32))*vddc
  let cb5 = (floor(c/32) - 2*floor(c/64))*vddc
  alter vb0 dc = $&cb0
  alter vb1 dc = $&cb1
  alter vb2 dc = $&cb2
  alter vb3 dc = $&cb3
  alter vb4 dc = $&cb4
  alter vb5 dc = $&cb5
  * the DC threshold at this code (as in (1))
  let lo = c*mvcc*0.85 - 0.03
  let hi = c*mvcc*1.15 + 0.03
  dc vdcs $&lo $&hi 0.001
  let epd = v(epp)-v(epn)
  let vt = 0
  meas dc vt when epd=0 cross=1
  set vtv = $&vt
  alter vvth dc = $&vt
  tran 1p $&tend 0 2p
  let eo = v(qep)-v(qen)
  let sumd = v(sump)-v(sumn)
  let vtm = $vtv*1000
  echo "code $cv : DC threshold $&vtm mV"
  let n0 = 0
  let n1 = 0
  let t0n = 0
  let t1n = 0
  let p0 = -1
  let p1 = -1
  set s0 = "e:"
  set s1 = "e:"
  let j = 0
  while j < ndc
    let ta = t0c + j*600e-12 + 250e-12
    let tb = ta + 300e-12
    let tea = ta + dlimc*1e-12 + 80e-12
    let teb = tb + dlimc*1e-12 + 80e-12
    let ea = 0
    let eb = 0
    let sa = 0
    let sb = 0
    meas tran ea find eo at=$&tea
    meas tran eb find eo at=$&teb
    meas tran sa find sumd at=$&ta
    meas tran sb find sumd at=$&tb
    let xa = ea gt 0
    let xb = eb gt 0
    let n0 = n0 + xa
    let n1 = n1 + xb
    if p0 ge 0
      let t0n = t0n + (xa ne p0)
      let t1n = t1n + (xb ne p1)
    end
    let p0 = xa
    let p1 = xb
    let dm = (dminc + j*dstepc)*1000
    let sam = sa*1000
    let sbm = sb*1000
    echo "  d $&dm mV: after a 0 SUM $&sam mV E $&xa ; after a 1 SUM $&sbm mV E $&xb"
    set s0 = $s0$&xa
    set s1 = $s1$&xb
    let j = j + 1
  end
  echo "  E after a 0, d ascending: $s0 ; after a 1: $s1"
  * boundary = VTH + dmin + dstep x (nd - ones - 1/2) when E is monotonic (one 0 -> 1 step)
  if (t0n eq 1) & (p0 eq 1) & (n0 lt ndc)
    let bd0 = ($vtv + dminc + dstepc*(ndc - n0 - 0.5))*1000
    let o0 = bd0 - vtm
    echo "  code $cv : boundary after a 0: $&bd0 mV (DC threshold + $&o0 mV)"
  else
    echo "  code $cv : boundary after a 0: not within the grid or not monotonic"
  end
  if (t1n eq 1) & (p1 eq 1) & (n1 lt ndc)
    let bd1 = ($vtv + dminc + dstepc*(ndc - n1 - 0.5))*1000
    let o1 = bd1 - vtm
    echo "  code $cv : boundary after a 1: $&bd1 mV (DC threshold + $&o1 mV)"
  else
    echo "  code $cv : boundary after a 1: not within the grid or not monotonic"
  end
  if $kk eq 0
    * (4) power, and (5) Vce over the decision run at code a
    let ivcce = -i(vvce)
    let icc = 0
    meas tran icc avg ivcce from=$&t0c to=$&tend
    let iccm = icc*1000
    let pmw = iccm*mean(v(vcce))
    echo "err_preamp from VCC (DAC current included), code $cv : $&iccm mA, $&pmw mW"
    if oldc eq 0
      let vce1 = v(xdut.an)-v(xdut.e1)
      let vce2 = v(xdut.ap)-v(xdut.e2)
      let vce3 = v(xdut.e2)-v(ithp)
      let vce4 = v(xdut.e1)-v(xdut.n1)
      let vce5 = v(xdut.e2)-v(xdut.n2)
      let vce6 = v(xdut.c3n)-v(xdut.e3)
      let vce7 = v(xdut.c3p)-v(xdut.e3)
      let vce8 = v(epn)-v(xdut.c3n)
      let vce9 = v(epp)-v(xdut.c3p)
      let vce10 = v(xdut.e3)-v(xdut.t3)
      let vce11 = v(xdut.t3)-v(xdut.t3e)
      let vmx = vector(11)
      let vmn = vector(11)
      let vmx[0] = vecmax(vce1)
      let vmn[0] = vecmin(vce1)
      let vmx[1] = vecmax(vce2)
      let vmn[1] = vecmin(vce2)
      let vmx[2] = vecmax(vce3)
      let vmn[2] = vecmin(vce3)
      let vmx[3] = vecmax(vce4)
      let vmn[3] = vecmin(vce4)
      let vmx[4] = vecmax(vce5)
      let vmn[4] = vecmin(vce5)
      let vmx[5] = vecmax(vce6)
      let vmn[5] = vecmin(vce6)
      let vmx[6] = vecmax(vce7)
      let vmn[6] = vecmin(vce7)
      let vmx[7] = vecmax(vce8)
      let vmn[7] = vecmin(vce8)
      let vmx[8] = vecmax(vce9)
      let vmn[8] = vecmin(vce9)
      let vmx[9] = vecmax(vce10)
      let vmn[9] = vecmin(vce10)
      let vmx[10] = vecmax(vce11)
      let vmn[10] = vecmin(vce11)
      echo "Vce over the decision run (Q1 Q2 QTP QTN1 QTN2 Q3 Q4 Q3K Q4K Q3C2 Q3T), max: $&vmx"
      echo "Vce over the decision run (same order), min: $&vmn"
    end
  end
end
* ================= (3) delays: threshold at code 0, T bits at +h0 (SUM -h0 -> +h0 at t0 + 200 ps,
* back at t0 + 600 ps)
let vt0 = vths[0]
set vt0v = $&vt0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
alter vvth dc = $&h0c
alter vdmin dc = 0
alter vdstep dc = 0
let tst = t0c + 800e-12
tran 1p $&tst 0 1p
let sumd = v(sump)-v(sumn)
let epd = v(epp)-v(epn)
let lod = v(lop)-v(lon)
let tf1 = t0c + 100e-12
let tf2 = t0c + 500e-12
let tsr = 0
let ter = 0
let tzr = 0
let tlr = 0
let tsf = 0
let tef = 0
let tzf = 0
let tlf = 0
meas tran tsr when sumd=$vt0v rise=1 from=$&tf1
meas tran ter when epd=0 rise=1 from=$&tf1
meas tran tzr when sumd=0 rise=1 from=$&tf1
meas tran tlr when lod=0 rise=1 from=$&tf1
meas tran tsf when sumd=$vt0v fall=1 from=$&tf2
meas tran tef when epd=0 fall=1 from=$&tf2
meas tran tzf when sumd=0 fall=1 from=$&tf2
meas tran tlf when lod=0 fall=1 from=$&tf2
let der = (ter-tsr)*1e12
let def = (tef-tsf)*1e12
let dlr = (tlr-tzr)*1e12
let dlf = (tlf-tzf)*1e12
let dem = (der+def)/2
let dlm = (dlr+dlf)/2
echo "delay err_preamp (SUM at its threshold -> OUT 0): rise $&der ps, fall $&def ps, mean $&dem ps"
echo "delay lim_amp (SUM 0 -> OUT 0), same SUM: rise $&dlr ps, fall $&dlf ps, mean $&dlm ps"
* ================= (5) Vce at the DAC's end codes (operating points, SUM at -+200 mV) and in idle
if oldc eq 0
  foreach av 0 1
    let bb = cl[$av]
    alter vb0 dc = $&bb
    alter vb1 dc = $&bb
    alter vb2 dc = $&bb
    alter vb3 dc = $&bb
    alter vb4 dc = $&bb
    alter vb5 dc = $&bb
    foreach bs 0 1
      let sv = sl[$bs]
      alter vdcs dc = $&sv
      let cc = 63*cl[$av]/vddc
      let svm = sl[$bs]*1000
      set ccv = $&cc
      set svv = $&svm
      op
      let vo = vector(11)
      let vo[0] = v(xdut.an)-v(xdut.e1)
      let vo[1] = v(xdut.ap)-v(xdut.e2)
      let vo[2] = v(xdut.e2)-v(ithp)
      let vo[3] = v(xdut.e1)-v(xdut.n1)
      let vo[4] = v(xdut.e2)-v(xdut.n2)
      let vo[5] = v(xdut.c3n)-v(xdut.e3)
      let vo[6] = v(xdut.c3p)-v(xdut.e3)
      let vo[7] = v(epn)-v(xdut.c3n)
      let vo[8] = v(epp)-v(xdut.c3p)
      let vo[9] = v(xdut.e3)-v(xdut.t3)
      let vo[10] = v(xdut.t3)-v(xdut.t3e)
      echo "Vce at code $ccv, SUM $svv mV (same order): $&vo"
    end
  end
  * idle: IB lines at VSS, the DAC's reference off, IDLE high, SUM at VCC on both sides (from a
  * fresh start: from the last operating point its op failed at typ, hand run)
  reset
  alter viben dc = 0
  alter ire dc = 0
  alter vidle dc = $&vddc
  alter vdcs dc = 0
  alter vscm dc = 0
  op
  let vo = vector(11)
  let vo[0] = v(xdut.an)-v(xdut.e1)
  let vo[1] = v(xdut.ap)-v(xdut.e2)
  let vo[2] = v(xdut.e2)-v(ithp)
  let vo[3] = v(xdut.e1)-v(xdut.n1)
  let vo[4] = v(xdut.e2)-v(xdut.n2)
  let vo[5] = v(xdut.c3n)-v(xdut.e3)
  let vo[6] = v(xdut.c3p)-v(xdut.e3)
  let vo[7] = v(epn)-v(xdut.c3n)
  let vo[8] = v(epp)-v(xdut.c3p)
  let vo[9] = v(xdut.e3)-v(xdut.t3)
  let vo[10] = v(xdut.t3)-v(xdut.t3e)
  echo "Vce in idle (same order): $&vo"
  let iid = -i(vvce)*1e6
  echo "err_preamp from VCC in idle: $&iid uA"
end
.endc
.end
