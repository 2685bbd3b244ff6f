* loop bench: first-tap DFE loop latency over the 64 LAT_CODEs (rows latency_low/high/step, F3)
* dfe_loop (transistors) on the real bias (its IBL line on IB, IRLAT into lat_dac) with the real
* lat_dac; ideal bench aids: the input source, bias's IREF (100 uA, as the lane's), and the tap and
* offset sinks.
* Latency = from the SUM zero crossing caused by an input step to the midpoint of the feedback
* step that the loop then makes at SUM. The midpoint level is the settled SUM with the tap off (A):
* with the tap on, SUM goes -A+T -> +A+T (input) -> +A-T (feedback), whose midpoint is +A.
* Each code: one rising and one falling input step; the latency is the mean of both edges.
* The feedback edge: the 20-80 % time of the feedback step at SUM after the rising input step
* (from +A+T to +A-T, T = A minus the settled SUM with the tap on), printed per code.
.include $ROOT/spice/lim_amp.sp
.include $ROOT/spice/dfe_loop.sp

.param code=0
* input amplitude, differential peak-to-peak, fixed at every corner (L6): the lane's SUM amplitude
* at the mission CTLE code at the slow corner, about 400 mVppd at SUM. The reference run prints the
* SUM amplitude it gives (sum_cursor_mvppd: the settled levels after a long run). Hand runs at slow
* (reference run, tap off, stand-in bias): ain 0.55 V gave 380 mVppd, 0.65 V 431 mVppd, 0.75 V 467
* mVppd at SUM (gm_summer compresses); 0.59 V about 400 mVppd. Checked against the lane at the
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
* rx_front) and IRLAT feeds lat_dac; the other lines are left unloaded. (A stand-in, an ideal 0.5 mA
* into an npn13G2 diode, served while bias had no robust DC point; with lat_dac's 10 uA bleeds it
* found no DC point at fast at code 60, at its own HBT. On the real bias, with every operating
* point solved by gmin stepping from the start (noopiter, below), all 64 codes converged at typ, slow
* and fast in hand runs.)
IIREF IREF 0 100u
Xbias IREF IBCX IB IBDX IRTAPX IRLAT IRERRX IROFSX IDLE VCC VDD 0 bias
* input: held at -ain/2 (a long run of 0), rising step at 100 ps, falling step at 400 ps, 20 ps edges,
* run to 700 ps. (500 ps and 900 ps until the design review of the training round, T9: the slowest
* feedback edge, code 63 at slow, ends by ~300 ps after the rising step and ~610 ps after the falling
* one, so 400 / 700 ps keep every window; latencies moved by at most 0.02 ps, hand runs at slow.)
* The operating point is solved at -75 mV (a side +-37.5 mV), reached -ain/2 by a ramp over the first
* 40 ps: at -ain/2 itself the DC point failed for every code at slow (the bias stand-in's HBT
* thermal node went NaN; at -75 mV it converges, as the first landing's bench did).
VINP INP 0 PWL(0 {vcm-0.0375} 40p {vcm-ain/4} 100p {vcm-ain/4} 120p {vcm+ain/4} 400p {vcm+ain/4} 420p {vcm-ain/4})
VINN INN 0 PWL(0 {vcm+0.0375} 40p {vcm+ain/4} 100p {vcm+ain/4} 120p {vcm-ain/4} 400p {vcm-ain/4} 420p {vcm+ain/4})
* tap DAC stand-in (ideal sinks), offset trim at its centre (equal 50 uA sinks)
* (each sink fades out within 50 mV of VSS only, as a real drain would: exact at the ~0.5 V it sits
* at, and no op trouble from an ideal sink on a node held by a cut-off cascode)
* The tap is steered onto ITAPP over the first 40 ps (total ITAPP+ITAPN constant): the operating
* point is solved with the loop open (ITAPP = 0), because Newton on the closed high-gain loop failed
* for a few codes in 64 at some corners; the loop has settled long before the input step at 100 ps.
* (2 uA stays on ITAPP at the operating point, as the DAC's bottom code would: a zero-current
* cascode emitter is held only by leakage, which gmin stepping handles badly at the fast corner)
BTP ITAPP 0 I=(2u+(itap-2u)*min(time/40e-12,1))*(1-exp(-max(v(ITAPP),0)/0.05))
BTN ITAPN 0 I=(itfs-2u-(itap-2u)*min(time/40e-12,1))*(1-exp(-max(v(ITAPN),0)/0.05))
BOP IOFSP 0 I=50u*(1-exp(-max(v(IOFSP),0)/0.05))
BON IOFSN 0 I=50u*(1-exp(-max(v(IOFSN),0)/0.05))
* lat_dac: real, on bias's IRLAT; code bits as CMOS levels
VL0 L0 0 {vdd*(code-2*floor(code/2))}
VL1 L1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VL2 L2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VL3 L3 0 {vdd*(floor(code/8)-2*floor(code/16))}
VL4 L4 0 {vdd*(floor(code/16)-2*floor(code/32))}
VL5 L5 0 {vdd*(floor(code/32)-2*floor(code/64))}
VIDLE IDLE 0 0
XDAC L0 L1 L2 L3 L4 L5 IRLAT TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 IDLE VDD 0 lat_dac
XDUT INP INN SUMP SUMN OUTP OUTN ITAPP ITAPN IOFSP IOFSN TS0 TS1 TS2 TS3 TS4 TS5 TS6 TS7 IB VCC 0 dfe_loop
* loads outside the loop: err_preamp input on SUM, FF_D input on OUT (bench estimates)
CSP SUMP 0 15f
CSN SUMN 0 15f
COP OUTP 0 15f
CON OUTN 0 15f


* every code's operating point goes straight to gmin stepping (noopiter): with lat_dac's 10 uA
* bleeds and the real bias, direct Newton ran into a NaN at codes 39 and 60 at fast and the op then
* failed (hand runs); gmin stepping from the start converged at all 64 codes at every corner
* Operating point methods (optran after each reset; ngspice's transient op, which can end on a state
* that is not a DC solution, is never used): gmin stepping, then source stepping; at -40 C (fast,
* slow_cold) source stepping alone. At fast dynamic and true gmin stepping both failed at all 65 ops
* and source stepping solved each of them (the sign-off's sequence of methods, 2026-12-21 tree): the
* same op (SUM within 0.1 uV) in 670 iterations instead of 2800. At typ and slow source stepping
* fails and gmin stepping converges; at slow_cold both converge. The temperature is read from a bench
* capacitor after the reference run.
* Time step: at most 1.5 ps (1 ps until the design review of the training round, T9). Latencies moved
* by +0.06 to +0.10 ps against 1 ps (codes 0, 31, 55, 63 at slow and fast; every code in the runs of
* the datasheet); 2 ps moved them by up to +0.30 ps at fast, 3 ps by up to +0.45 ps at typ.
* rshunt=1e12: 1 Tohm from every node to ground. The DACs' decoders of the lean lane (design review of
* the training round, T9) are trees of series switches, and a node between two open switches has no DC
* path: without it every op at LAT codes 6 and up failed at typ (gmin and source stepping, NaN in an
* HBT's thermal node); with it codes 6 and 9 solved, latency within 0.02 ps of the deck with the
* former decoders (hand runs of the lane bench's loop_0_30 deck at typ).
.option noopiter rshunt=1e12
.control
set num_threads=1
set noinit
* ---- reference run, tap off (ITAPP 0, all dumped): settled SUM levels A, cursor, CM, power
alterparam itap=0
alterparam code=0
reset
optran 0 1 1 0 10u 0
tran 0.5p 700p 0 1.5p
let vd = v(sump)-v(sumn)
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
* the corner's temperature (a bench capacitor's, set once an analysis has run): op method below
let tkel = @csp[temp]
set cold = 0
if tkel < 0
  set cold = 1
end
* ---- the 64 codes, tap on
alterparam itap=0.3m
set lmin = 1e9
set lmax = -1e9
set smax = 0
set nonmono = 0
set lprev = -1
set nfail = 0
foreach cc 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code=$cc
  reset
  if $cold = 1
    optran 0 0 1 0 10u 0
  else
    optran 0 1 1 0 10u 0
  end
  tran 0.5p 700p 0 1.5p
  let vd = v(sump)-v(sumn)
  let vo = v(outp)-v(outn)
  * guards: each crossing is given a default far outside, so a missed one is seen, never reused
  let tzr = 0
  let tmr = 0
  let tzf = 0
  let tmf = 0
  let tor = 0
  meas tran tzr when vd=0 rise=1 from=90p to=390p
  meas tran tmr when vd=$ahi fall=1 from=110p to=395p
  meas tran tzf when vd=0 fall=1 from=390p to=690p
  meas tran tmf when vd=$alo rise=1 from=410p to=695p
  meas tran tor when vo=0 rise=1 from=90p to=390p
  * feedback edge: 20 % and 80 % of the step +A+T -> +A-T
  let shi = 0
  let t20 = 0
  let t80 = 0
  meas tran shi find vd at=390p
  let l20 = $ahi + 0.6*($ahi - shi)
  let l80 = $ahi - 0.6*($ahi - shi)
  * each level measured only where SUM reaches it: at the fastest codes at fast the feedback can
  * turn SUM before it climbs to the 20 % level, and a crossing that is not there made ngspice print
  * an error line (lane bench at fast, code 0: 20 ps latency); the rise is then reported as -1
  let vmx = 0
  let vmn = 0
  meas tran vmx max vd from=110p to=395p
  meas tran vmn min vd from=110p to=395p
  if vmx > l20
    meas tran t20 when vd=$&l20 fall=1 from=110p to=395p
  end
  if vmn < l80
    meas tran t80 when vd=$&l80 fall=1 from=110p to=395p
  end
  let fbr = (t80-t20)*1e12
  if (t20 <= tzr) | (t80 <= t20) | (shi >= $ahi)
    let fbr = -1
  end
  let lat = ((tmr-tzr)+(tmf-tzf))/2*1e12
  let dly = (tor-tzr)*1e12
  if (tzr <= 0) | (tmr <= tzr) | (tzf <= 0) | (tmf <= tzf)
    let nf = $nfail + 1
    set nfail = "$&nf"
    let lat = -1
  end
  echo "code $cc: latency $&lat ps, lim_amp delay $&dly ps, fb rise $&fbr ps"
  if $cc = 0
    echo "limamp_delay_ps = $&dly"
  end
  if lat < $lmin
    set lmin = "$&lat"
  end
  if lat > $lmax
    set lmax = "$&lat"
  end
  if $lprev > 0
    let st = abs(lat - $lprev)
    if st > $smax
      set smax = "$&st"
    end
    if lat < $lprev - 0.2
      let nm = $nonmono + 1
      set nonmono = "$&nm"
    end
  end
  set lprev = "$&lat"
end
echo "latency_min_ps = $lmin"
echo "latency_max_ps = $lmax"
echo "latency_step_max_ps = $smax"
echo "latency_nonmonotonic_steps = $nonmono"
echo "latency_failed_codes = $nfail"
* this run's CPU for .ci/run's table of CPU-minutes per bench (a report figure)
shell sh $ROOT/benches/cpu.sh
.endc
.end
