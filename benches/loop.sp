* loop bench: first-tap DFE loop latency over the 64 LAT_CODEs (rows latency_low/high/step, F3)
* dfe_loop (transistors) on the real bias (its IBL line on IB, IRLAT into lat_dac) with the real
* lat_dac; ideal bench aids: the input source, bias's IREF (100 uA, as the lane's), the tap and
* offset sinks, and the LAT code bits (sources standing in for lane_ctrl's register outputs).
* Latency = from the SUM zero crossing caused by an input step to the midpoint of the feedback
* step that the loop then makes at SUM. The midpoint level is the settled SUM with the tap off (A):
* with the tap on, SUM goes -A+T -> +A+T (input) -> +A-T (feedback), whose midpoint is +A.
* Each code: one rising and one falling input step; the latency is the mean of both edges.
* The feedback edge: the 20-80 % time of the feedback step at SUM after the rising input step
* (from +A+T to +A-T, T = A minus the settled SUM with the tap on), printed per code.
* One operating point and one transient for every code (design review of the training round, T9):
* a reference segment with the tap off, then one segment a code, in which the code bits step, lat_dac
* settles, and the input makes its two steps. (Until then each code had its own operating point and
* 700 ps run: 65 ops by gmin stepping, two of which failed at typ, LAT codes 61 and 62.)
* The time step is fine (about 1.45 ps) only in the windows where the loop carries an edge that is
* measured, over the reference segment and over a coarse code step, and up to 15 ps elsewhere
* (lat_dac settling, SUM's creep after the feedback): a step pacer holds it (below). A
* uniform 1.5 ps step spent 51,400 time points on 75 ns, two thirds of them settling; with the pacer
* 23,200 on 80 ns.
.include $ROOT/spice/lim_amp.sp
.include $ROOT/spice/dfe_loop.sp

* input amplitude, differential peak-to-peak, fixed at every corner (L6): the lane's SUM amplitude
* at the mission CTLE code at the slow corner, about 400 mVppd at SUM. The reference segment prints
* the SUM amplitude it gives (sum_cursor_mvppd: the settled levels after a long run). Hand runs at
* slow (reference run, tap off, stand-in bias): ain 0.55 V gave 380 mVppd, 0.65 V 431 mVppd, 0.75 V
* 467 mVppd at SUM (gm_summer compresses); 0.59 V about 400 mVppd. Checked against the lane at the
* mission code 1 at slow (lane bench's front-end runs in the sign-off run of the second round, SUM
* over 182 PRBS7 bits): 410 mVpp with the tap off, 393 mVpp trained; this deck gave 401.6 mVppd there
* on the stand-in, 393.2 mVppd on the real bias (sign-off run of 2026-12-21).
.param ain=0.59
.param vcm={vcc-0.65}
* tap near its trained value (L6): ITAPP = 0.3 mA of the 1.5 mA full scale, ITAPN = the rest (dumped)
.param itap=0.3m
.param itfs=1.5m

VCC VCC 0 {vcc}
VDD VDD 0 {vdd}
* bias, real (L10): IREF drawn out of its pin as in the lane; its IBL line is the loop's IB (as in
* rx_front) and IRLAT feeds lat_dac; the other lines are left unloaded.
IIREF IREF 0 100u
Xbias IREF IBCX IB IBDX IRTAPX IRLAT IRERRX IROFSX IDLE VCC VDD 0 bias
* input and code bits: piecewise-linear sources whose corners the .control section writes from the
* code list before the run (the values here are the operating point's only). The operating point is
* solved at -75 mV (a side +-37.5 mV), reached -ain/2 by a ramp over the first 40 ps: at -ain/2
* itself the DC point failed for every code at slow (the bias stand-in's HBT thermal node went NaN;
* at -75 mV it converges, as the first landing's bench did).
VINP INP 0 PWL(0 {vcm-0.0375} 1n {vcm-0.0375})
VINN INN 0 PWL(0 {vcm+0.0375} 1n {vcm+0.0375})
VL0 L0 0 PWL(0 0 1n 0)
VL1 L1 0 PWL(0 0 1n 0)
VL2 L2 0 PWL(0 0 1n 0)
VL3 L3 0 PWL(0 0 1n 0)
VL4 L4 0 PWL(0 0 1n 0)
VL5 L5 0 PWL(0 0 1n 0)
* tap DAC stand-in (ideal sinks), offset trim at its centre (equal 50 uA sinks)
* (each sink fades out within 50 mV of VSS only, as a real drain would: exact at the ~0.5 V it sits
* at, and no op trouble from an ideal sink on a node held by a cut-off cascode)
* The tap is off for the reference segment (2 uA on ITAPP at the operating point, as the DAC's
* bottom code would: a zero-current cascode emitter is held only by leakage, which gmin stepping
* handles badly at the fast corner; 0 from 40 ps) and is steered onto ITAPP from 700 to 740 ps (total
* ITAPP+ITAPN constant); the first code's input step comes 60 ps later, as it did after each code's
* own op with the tap ramped in.
.param tref=700p
BTP ITAPP 0 I=(2u*max(1-time/40p,0)+itap*min(max((time-tref)/40p,0),1))*(1-exp(-max(v(ITAPP),0)/0.05))
BTN ITAPN 0 I=(itfs-2u*max(1-time/40p,0)-itap*min(max((time-tref)/40p,0),1))*(1-exp(-max(v(ITAPN),0)/0.05))
BOP IOFSP 0 I=50u*(1-exp(-max(v(IOFSP),0)/0.05))
BON IOFSN 0 I=50u*(1-exp(-max(v(IOFSN),0)/0.05))
VIDLE IDLE 0 0
* step pacer: a bench aid (ideal, tied to nothing of the circuit). Two 1 pF capacitors on a sine and
* a cosine of period ppace, switched on by the gates PG (the reference segment, whose settled SUM
* levels moved by up to 0.13 mV on the coarse step, and each code's rising-edge window), PH (each
* falling-edge window) and PK (a coarse code step) that the .control section writes: their charge's
* truncation error holds ngspice's step near ppace/9 in the windows (about 1.45 ps, at most 1.9 ps,
* at 13 ps; sine and cosine together, so that no phase lets it grow), while outside them the step
* follows the circuit's own truncation error up to the transient's 15 ps limit. The circuit's own
* error barely limits the step under the lane deck's chgtol (a 10 ps limit alone, no pacer, moved
* latencies by up to 3.6 ps at typ; chgtol 1e-16 still by 1.7 ps), hence a pacer and not a
* tolerance. The rising and the falling windows are two PWL sources: one list of both (1030 words
* at 64 codes) made ngspice's `set` fail ("too many args") and keep the list it had.
.param ppace=13p
VPG PG 0 PWL(0 1 1n 1)
VPH PH 0 PWL(0 0 1n 0)
VPK PK 0 PWL(0 0 1n 0)
BPS PS 0 V=(v(pg)+v(ph)+v(pk))*sin(6.283185307*time/{ppace})
BPC PC 0 V=(v(pg)+v(ph)+v(pk))*cos(6.283185307*time/{ppace})
CPS PS 0 1p
CPC PC 0 1p
XDAC L0 L1 L2 L3 L4 L5 IRLAT TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 IDLE VDD 0 lat_dac
XDUT INP INN SUMP SUMN OUTP OUTN ITAPP ITAPN IOFSP IOFSN TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 TS8 IB VCC 0 dfe_loop
* loads outside the loop: err_preamp input on SUM, FF_D input on OUT (bench estimates)
CSP SUMP 0 15f
CSN SUMN 0 15f
COP OUTP 0 15f
CON OUTN 0 15f

* The one operating point: gmin stepping from the start (noopiter; with lat_dac's 10 uA bleeds and
* the real bias, direct Newton ran into a NaN at some codes), then source stepping. Under KLU gmin
* stepping solves it at fast (-40 C) too, where source stepping alone failed (hand runs, code 0: the
* same latency to 0.0001 ps as the default solver with source stepping; with the default solver at
* fast gmin stepping failed and source stepping solved).
* rshunt=1e12: 1 Tohm from every node to ground (it solved LAT codes 6 and up at typ when each code
* had its own op; lat_dac's tree nodes all have a DC path through a closed switch to a tap, but one
* that carries no current and sits near threshold). KLU and the lane deck's tolerances: every latency
* within 0.005 ps of the run with the default solver and tolerances, 30 % less CPU (typ, 64 codes).
.option noopiter rshunt=1e12 klu abstol=1e-10 vntol=1e-5 chgtol=1e-13
.control
set num_threads=1
set noinit
* ---- the codes, in the order run
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 )
* ---- schedule (s, whole ps): each code's segment: the bits step (20 ps edges, as a register's
* output) at tc, the input rises at tr = tc + tset, falls at tf = tr + 340 ps, and the next code's
* bits step at tf + hh (after the falling edge's feedback). tset: lat_dac and the loop settle. A new
* coarse code k re-routes both trees and is the slowest (tsetk: at 800 ps the latencies at codes 8,
* 16, ..., 56 were still 0.3-0.9 ps off those of each code's own op, typ and slow); the A line taking
* current (fine code from 0) next (tsetl); a share moved between two taps already on the quickest
* (tsets). Each code prints its tap outputs' largest drift over the last 50 ps before its step.
* The rising half is 340 ps (300 ps while the slowest latency was 180 ps): SUM's settled level with
* the tap on, read 10 ps before the falling step, still creeps after the feedback step (at 310 ps
* it read up to 1.8 mV low at typ and the feedback edge came out 1 ps slower). hh = 390 ps at every
* code: the slowest corner's largest latency (slow: about 250 ps at code 63, since the latency leaf
* has its lead cell and its ninth tap) plus 130 ps, so that a leaf whose latency scale is out of
* order (a fault that crosses taps) still gives both crossings at every code and prints its
* figures (until then hh followed the clean scale per code, 160 ps at code 0; the coarse step
* there makes the longer wait cheap).
* Fine-step windows (the pacer's gates): from each input step to lb after it, lb = the slowest
* corner's latency bound at the code plus 10 ps at least, past the feedback step's end at SUM (100 ps
* at code 0 to 270 ps at 63: slow 56 and 247 ps; set when a lead of two cells put slow's code 0 at
* 83 ps). A latency outside its window (a faulty leaf) is
* still measured, on the coarse step.
* The first code is set from the operating point on; its input steps at 800 ps, 60 ps after the
* tap's ramp (as after each code's own op before).
let tsets = 300e-12
let tsetl = 1000e-12
let tsetk = 2500e-12
let edge = 20e-12
let ain = 0.59
* ---- the operating point's levels, read from the deck's own sources
let wp = @vinp[pwl]
let wn = @vinn[pwl]
let vddv = @vdd[dc]
let p0 = wp[1]
let n0 = wn[1]
let vcmv = (p0 + n0)/2
let lo = vcmv - ain/4
let hi = vcmv + ain/4
* the reference segment (tap off): input held low, rising step at 100 ps, falling at 400 ps
set sg = ( 0 1 760e-12 1 761e-12 0 )
set sh = ( 0 0 )
set sk = ( 0 0 )
let nk = 0
set sp = ( 0 $&p0 40e-12 $&lo 100e-12 $&lo 120e-12 $&hi 400e-12 $&hi 420e-12 $&lo )
set sn = ( 0 $&n0 40e-12 $&hi 100e-12 $&hi 120e-12 $&lo 400e-12 $&lo 420e-12 $&hi )
* ---- every segment's times (whole ps, so that they print exactly) and the bits' corners
let ncode = 0
foreach cc $codes
  let ncode = ncode + 1
end
let ttr = vector(ncode)
let ttf = vector(ncode)
let tte = vector(ncode)
let n = 0
let t = 700e-12
foreach cc $codes
  let c = $cc
  let hh = 390e-12
  let lb = floor(100 + 170*c/63)*1e-12
  if n = 0
    * the first code: set from the operating point on, its input step 60 ps after the tap's ramp
    let tr = 800e-12
    set s0 = ( 0 0 )
    set s1 = ( 0 0 )
    set s2 = ( 0 0 )
    set s3 = ( 0 0 )
    set s4 = ( 0 0 )
    set s5 = ( 0 0 )
  else
    * a step that sends the current down a path of lat_dac's trees that carried none settles
    * slowest (tsetl): a new segment (coarse code k) or the A line taking current (fine code f from
    * 0); every other step, a share moved between two taps already on, in tsets
    let tr = t + tsets
    let ka = floor(c/8)
    let pa = floor(cp/8)
    let fa = c - 8*ka
    let fp = cp - 8*pa
    if (fa > 0) & (fp = 0)
      let tr = t + tsetl
    end
    if ka <> pa
      let tr = t + tsetk
      * the pacer also over the first 150 ps of a coarse step (PK), where lat_dac re-routes both
      * trees: on a coarse step there the transient stopped at slow ("timestep too small" in bias's
      * npn13G2, LAT 15 to 16 at a 15 or 20 ps limit, and 31 to 32 with a fault in the latency leaf)
      let k0 = t + edge
      let k1 = t + 150e-12
      let k2 = k1 + 1e-12
      set sk = ( $sk $&t 0 $&k0 1 $&k1 1 $&k2 0 )
      let nk = nk + 1
    end
  end
  let t2 = t + edge
  if n = 0
    let cp = c
  end
  let b = (floor(c/1) - 2*floor(c/2))*vddv
  let bp = (floor(cp/1) - 2*floor(cp/2))*vddv
  set s0 = ( $s0 $&t $&bp $&t2 $&b )
  let b = (floor(c/2) - 2*floor(c/4))*vddv
  let bp = (floor(cp/2) - 2*floor(cp/4))*vddv
  set s1 = ( $s1 $&t $&bp $&t2 $&b )
  let b = (floor(c/4) - 2*floor(c/8))*vddv
  let bp = (floor(cp/4) - 2*floor(cp/8))*vddv
  set s2 = ( $s2 $&t $&bp $&t2 $&b )
  let b = (floor(c/8) - 2*floor(c/16))*vddv
  let bp = (floor(cp/8) - 2*floor(cp/16))*vddv
  set s3 = ( $s3 $&t $&bp $&t2 $&b )
  let b = (floor(c/16) - 2*floor(c/32))*vddv
  let bp = (floor(cp/16) - 2*floor(cp/32))*vddv
  set s4 = ( $s4 $&t $&bp $&t2 $&b )
  let b = (floor(c/32) - 2*floor(c/64))*vddv
  let bp = (floor(cp/32) - 2*floor(cp/64))*vddv
  set s5 = ( $s5 $&t $&bp $&t2 $&b )
  let tf = tr + 340e-12
  let te = tf + hh
  let ttr[n] = tr
  let ttf[n] = tf
  let tte[n] = te
  let tr2 = tr + edge
  let tf2 = tf + edge
  set sp = ( $sp $&tr $&lo $&tr2 $&hi $&tf $&hi $&tf2 $&lo )
  set sn = ( $sn $&tr $&hi $&tr2 $&lo $&tf $&lo $&tf2 $&hi )
  * the pacer's windows: on with the input's own ramp (its corners are breakpoints already), off
  * over 1 ps at lb
  let g3 = tr + lb
  let g4 = g3 + 1e-12
  set sg = ( $sg $&tr 0 $&tr2 1 $&g3 1 $&g4 0 )
  let g3 = tf + lb
  let g4 = g3 + 1e-12
  set sh = ( $sh $&tf 0 $&tf2 1 $&g3 1 $&g4 0 )
  let n = n + 1
  let cp = c
  let t = te
end
alter @vinp[pwl] = [ $sp ]
alter @vinn[pwl] = [ $sn ]
alter @vl0[pwl] = [ $s0 ]
alter @vl1[pwl] = [ $s1 ]
alter @vl2[pwl] = [ $s2 ]
alter @vl3[pwl] = [ $s3 ]
alter @vl4[pwl] = [ $s4 ]
alter @vl5[pwl] = [ $s5 ]
alter @vpg[pwl] = [ $sg ]
alter @vph[pwl] = [ $sh ]
alter @vpk[pwl] = [ $sk ]
* guard: every list holds all its corners (a `set` of too long a list fails with only a line
* "too many args" and keeps the list as it was: the last codes' steps or windows would be lost with
* no error); a short one voids the figures below
set nguard = 0
let nx = 12 + 8*ncode
let nq1 = $#sp
let nq2 = $#sn
if (nq1 <> nx) | (nq2 <> nx)
  echo "error: the input's PWL lists hold $&nq1 and $&nq2 values, $&nx expected"
  set nguard = 1
end
let nx = 6*(2 + 4*ncode) + 2*(2 + 8*ncode) + 4 + 2 + 8*nk
let nq = $#s0 + $#s1 + $#s2 + $#s3 + $#s4 + $#s5 + $#sg + $#sh + $#sk
if nq <> nx
  echo "error: the code bits' and the pacer's PWL lists hold $&nq values, $&nx expected"
  set nguard = 1
end
* ---- the one operating point (gmin then source stepping; the transient op is never used: it can
* end on a state that is not a DC solution) and the transient
* Time step: about 1.45 ps (at most 1.9 ps) in the windows (the pacer), up to 15 ps outside. Against
* the uniform 1.5 ps step used until then (1 ps until the design review of the training round, T9;
* 1.5 ps moved latencies by +0.06 to +0.10 ps against 1 ps, 2 ps by up to +0.30 ps at fast, 3 ps by
* up to +0.45 ps at typ), every latency of the 64 codes within 0.045 / 0.035 / 0.082 ps at typ /
* slow / fast (design notes); with a 12 ps pacer and a 10 ps limit within 0.025 / 0.030 / 0.045 ps
* for 11 % more time points, with 14 ps and 10 ps within 0.125 ps at fast. Without the pacer over
* a coarse code step, a 15 or 20 ps limit stopped the run at slow ("timestep too small" in bias's
* npn13G2 at LAT 15 to 16, 18.7 ns).
optran 0 1 1 0 10u 0
let tend = t
save v(pg) v(ph) v(sump) v(sumn) v(outp) v(outn) v(vcc) i(vcc) v(ts0) v(ts1) v(ts2) v(ts3) v(ts4) v(ts5) v(ts6) v(ts7) v(ts8)
tran 0.5p $&tend 0 15p
* the time points, how many lie in the pacer's edge windows, and the largest step inside them; a
* step over 2.5 ps there (1.86 ps the largest seen at typ, slow and fast) voids the figures
let gq = v(pg)+v(ph)
let nt = length(gq)
let nfine = mean(gq gt 0.5)*nt
let tt = time
let dtw = (tt[1,nt-1] - tt[0,nt-2])*(gq[1,nt-1] gt 0.5)*(gq[0,nt-2] gt 0.5)*1e12
let dtmax = vecmax(dtw)
echo "time points $&nt, in the fine-step windows $&nfine, largest step there $&dtmax ps"
if dtmax > 2.5
  echo "error: a step of $&dtmax ps in the fine-step windows"
  let ng = $nguard + 1
  set nguard = "$&ng"
end
* ---- reference segment, tap off (ITAPP 0, all dumped): settled SUM levels A, cursor, CM, power
let vd = v(sump)-v(sumn)
let vo = v(outp)-v(outn)
let vcs = (v(sump)+v(sumn))/2
let ivcc = -i(vcc)
meas tran ahi find vd at=390p
meas tran alo find vd at=690p
meas tran sumcm find vcs at=390p
meas tran icc avg ivcc from=0 to=700p
meas tran vccv find v(vcc) at=390p
let cur = (ahi-alo)*1000
let cmd = (vccv-sumcm)*1000
let pw = icc*vccv*1000
echo "sum_cursor_mvppd = $&cur"
echo "sum_cm_below_vcc_mv = $&cmd"
echo "loop_vcc_power_mw = $&pw"
set ahi = "$&ahi"
set alo = "$&alo"
* ---- the codes, tap on
set lmin = 1e9
set lmax = -1e9
set smax = 0
set smin = 1e9
set nonmono = 0
set lprev = -1
* distinct codes (design review of the lean lane, U4): the first code, and each code whose latency is
* more than 0.3 ps later than the code's before it (in the order run: 0 to 63 in this bench), so 64
* means every code distinct and rising; 0.3 ps is about a sixth of the fast corner's mean step and
* three times the pacer's largest latency error against the unpaced deck (0.082 ps, fast)
set ndist = 0
set nfail = 0
set dmax = 0
let n = 0
foreach cc $codes
  let tr = ttr[n]
  let tf = ttf[n]
  let te = tte[n]
  let a1 = tr - 10e-12
  let a2 = tf - 10e-12
  let b1 = tr + 10e-12
  let b2 = tf - 5e-12
  let c2 = te - 10e-12
  let d1 = tf + 10e-12
  let d2 = te - 5e-12
  * lat_dac's settling before the rising step: the largest move of a tap output (TS0..TS8) over the
  * last 50 ps, in uV (the slowest moves are a tap turned on from its bleed)
  let q1 = tr - 50e-12
  let drift = 0
  foreach k 0 1 2 3 4 5 6 7 8
    meas tran vq1 find v(ts$k) at=$&q1
    meas tran vq2 find v(ts$k) at=$&tr
    let dq = abs(vq2 - vq1)*1e6
    if dq > drift
      let drift = dq
    end
  end
  if drift > $dmax
    set dmax = "$&drift"
  end
  * guards: each crossing is given a default far outside, so a missed one is seen, never reused
  let tzr = 0
  let tmr = 0
  let tzf = 0
  let tmf = 0
  let tor = 0
  meas tran tzr when vd=0 rise=1 from=$&a1 to=$&a2
  meas tran tmr when vd=$ahi fall=1 from=$&b1 to=$&b2
  meas tran tzf when vd=0 fall=1 from=$&a2 to=$&c2
  meas tran tmf when vd=$alo rise=1 from=$&d1 to=$&d2
  meas tran tor when vo=0 rise=1 from=$&a1 to=$&a2
  * feedback edge: 20 % and 80 % of the step +A+T -> +A-T
  let shi = 0
  let t20 = 0
  let t80 = 0
  meas tran shi find vd at=$&a2
  let l20 = $ahi + 0.6*($ahi - shi)
  let l80 = $ahi - 0.6*($ahi - shi)
  * each level measured only where SUM reaches it: at the fastest codes at fast the feedback can
  * turn SUM before it climbs to the 20 % level, and a crossing that is not there made ngspice print
  * an error line (lane bench at fast, code 0: 20 ps latency); the rise is then reported as -1
  let vmx = 0
  let vmn = 0
  meas tran vmx max vd from=$&b1 to=$&b2
  meas tran vmn min vd from=$&b1 to=$&b2
  if vmx > l20
    meas tran t20 when vd=$&l20 fall=1 from=$&b1 to=$&b2
  end
  if vmn < l80
    meas tran t80 when vd=$&l80 fall=1 from=$&b1 to=$&b2
  end
  let fbr = (t80-t20)*1e12
  if (t20 <= tzr) | (t80 <= t20) | (shi >= $ahi)
    let fbr = -1
  end
  let lat = ((tmr-tzr)+(tmf-tzf))/2*1e12
  let dly = (tor-tzr)*1e12
  if (tzr <= a1) | (tmr <= tzr) | (tzf <= a2) | (tmf <= tzf)
    let nf = $nfail + 1
    set nfail = "$&nf"
    let lat = -1
  end
  echo "code $cc: latency $&lat ps, lim_amp delay $&dly ps, fb rise $&fbr ps, lat_dac drift $&drift uV"
  if n = 0
    echo "limamp_delay_ps = $&dly"
  end
  if lat > 0
    if lat < $lmin
      set lmin = "$&lat"
    end
    if lat > $lmax
      set lmax = "$&lat"
    end
    if $lprev < 0
      let nd = $ndist + 1
      set ndist = "$&nd"
    end
    if $lprev > 0
      let st = abs(lat - $lprev)
      if st > $smax
        set smax = "$&st"
      end
      if st < $smin
        set smin = "$&st"
      end
      if lat > $lprev + 0.3
        let nd = $ndist + 1
        set ndist = "$&nd"
      end
      if lat < $lprev - 0.2
        let nm = $nonmono + 1
        set nonmono = "$&nm"
      end
    end
  end
  set lprev = "$&lat"
  let n = n + 1
end
* a code without a latency, a source cut short or a coarse step in a window leaves the range and
* step with no value (their rows then fail), never a value from the other codes
let nbad = $nfail + $nguard
if nbad = 0
  echo "latency_min_ps = $lmin"
  echo "latency_max_ps = $lmax"
  echo "latency_step_max_ps = $smax"
  echo "latency_step_min_ps = $smin"
  echo "latency_distinct_codes = $ndist"
end
echo "latency_nonmonotonic_steps = $nonmono"
echo "latency_failed_codes = $nfail"
echo "lat_dac_drift_max_uv = $dmax"
rusage everything
* this run's CPU for .ci/run's table of CPU-minutes per bench (a report figure)
shell sh $ROOT/benches/cpu.sh
.endc
.end
