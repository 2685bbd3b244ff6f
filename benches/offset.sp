* offset bench: offset at the summing node before and after the dithered trim (rows offset_trimmed,
* offset_sigma, trim_range; goal trim_cover_sigma; F9, L3). One run = one mismatch sample.
* The front end (rx_front: term, real bias from IREF = 100 uA, CTLE, the four DACs, the first-tap
* loop, err_preamp) with the pads left to the termination's VCM (no source: the link partner holds
* electrical idle) and TAP code 0 (tap dumped, as lane_ctrl does during calibration).
* For each CTLE code judged (0 = lowest, 3 = mission placeholder, 7 = top), DC operating points only:
*   zero-trim offset = mean of SUMP-SUMN at OFS codes 63 and 64 (the 7-bit trim balances between
*   them: IOFSP - IOFSN = (2c - 127) units);
*   trim range = how far the trim moves SUM from zero trim to OFS code 0 and to 127, the smaller side
*   (SUM at 0 and 127 against 64 solved at CTLE code 0 only, once a sample: the DAC feeds
*   gm_summer's loads, which the CTLE code does not touch);
*   trim search as lane_ctrl's: start at the reset code 64, step the OFS code by one toward balance
*   from the sign of the decision (lim_amp output OUTP-OUTN; raising the code lowers SUM) until the
*   decision flips; the code before and the code after the flip are the dither pair (lane_ctrl
*   stops once the direction has reversed, on either). A search that reaches code 0 or 127 without
*   a flip is lane_ctrl's time-out.
* What the trim does: it balances the DECISION, not SUM. After trim SUM sits at lim_amp's own
* threshold referred to SUM (limamp_vth_mv: the SUM level at which the decision flips, interpolated
* across the dither pair; lim_amp follows SUM, so it is the same at every CTLE code) give or take
* the dither step. The offset the trim removes, and the one the architecture's budget "dithered to
* <= 3 mV" holds, is the offset between the summing node and the decision:
*   trimmed_mv_cK = |SUMP-SUMN - limamp_vth|, the larger over the dither pair (at most one step);
*   at a time-out: |SUM at the end code - limamp_vth| with the threshold from a CTLE code whose
*   search flipped (none flipped: the run fails with an Error line).
* The absolute SUM level after trim is reported apart, with the threshold beside it:
*   sum_level_trimmed_mv_cK = |SUMP-SUMN| after trim, the larger over the dither pair (time-out: at
*   the end code); it is |limamp_vth| plus or minus up to one step.
* Figures: trimmed_mv (decision-referred offset at SUM after trim, worst over the codes and the two
* dither codes; row offset_trimmed), sum_level_trimmed_mv (worst absolute SUM level after trim),
* limamp_vth_mv (signed threshold of largest magnitude over the codes), untrimmed_mv (signed
* zero-trim offset of largest magnitude over the codes; row offset_sigma), trim_range_mv (worst
* smaller side over the codes; row trim_range), ops (operating points solved); and per CTLE code K:
* untrimmed_mv_cK, lsb_mv_cK (SUM step 63 -> 64, the half-step unit changing sides), trim_range_mv_cK,
* limamp_vth_mv_cK, trimmed_mv_cK, sum_level_trimmed_mv_cK, ofs_code_cK (the code after the flip,
* or the end code at a time-out).
* Measured: DC only, with the input at the termination's VCM; the decision is lim_amp's output at DC
* (the retimer after it is not in this deck). Any failed operating point ends the run with no figures.
* Cost: 8 anchor ops a sample (OFS 63 and 64 at each code, 0 and 127 once) plus the codes of the
* search (see the control section). Every op is the next point of one DC sweep held paused between
* ops (the codes altered on their sources, no reset), so Newton starts from the op before it; where
* that fails, ngspice's sweep solves the point from scratch by gmin stepping.
.include $ROOT/spice/rx_front.sp
* the 7-bit offset trim DAC (a library cell too: signoff then drops this copy)
.include $ROOT/spice/idac7.sp
.include $ROOT/spice/ctle.sp
.include $ROOT/spice/lim_amp.sp
.include $ROOT/spice/dfe_loop.sp

* TAP 0 (dumped); latency and error threshold at mid and zero codes: neither reaches SUM at DC
* with the tap dumped (lat_dac feeds the latency leaf, err_preamp's threshold is inside it)
.param ktap=0
.param klat=32
.param kerr=0

VVCC VCC 0 {vcc}
VVDD VDD 0 {vdd}
IIREF IREF 0 100u    ; the lane's reference, drawn out of IREF (bias leaf)
VIDLE IDLE 0 0
* the counter that the control section sweeps, one point an op (a bench fixture, tied to nothing)
VSTEP STEP 0 0
* CTLE and OFS codes (0 / VDD a bit): the parameters give the sources' first values; the control
* section sets each code by altering the sources' DC values before each operating point
.param ccode=0 ocode=64
VC0 C0 0 {vdd*(ccode-2*floor(ccode/2))}
VC1 C1 0 {vdd*(floor(ccode/2)-2*floor(ccode/4))}
VC2 C2 0 {vdd*(floor(ccode/4)-2*floor(ccode/8))}
VO0 O0 0 {vdd*(ocode-2*floor(ocode/2))}
VO1 O1 0 {vdd*(floor(ocode/2)-2*floor(ocode/4))}
VO2 O2 0 {vdd*(floor(ocode/4)-2*floor(ocode/8))}
VO3 O3 0 {vdd*(floor(ocode/8)-2*floor(ocode/16))}
VO4 O4 0 {vdd*(floor(ocode/16)-2*floor(ocode/32))}
VO5 O5 0 {vdd*(floor(ocode/32)-2*floor(ocode/64))}
VO6 O6 0 {vdd*(floor(ocode/64)-2*floor(ocode/128))}
VT0 T0 0 {vdd*(ktap-2*floor(ktap/2))}
VT1 T1 0 {vdd*(floor(ktap/2)-2*floor(ktap/4))}
VT2 T2 0 {vdd*(floor(ktap/4)-2*floor(ktap/8))}
VT3 T3 0 {vdd*(floor(ktap/8)-2*floor(ktap/16))}
VT4 T4 0 {vdd*(floor(ktap/16)-2*floor(ktap/32))}
VT5 T5 0 {vdd*(floor(ktap/32)-2*floor(ktap/64))}
VL0 L0 0 {vdd*(klat-2*floor(klat/2))}
VL1 L1 0 {vdd*(floor(klat/2)-2*floor(klat/4))}
VL2 L2 0 {vdd*(floor(klat/4)-2*floor(klat/8))}
VL3 L3 0 {vdd*(floor(klat/8)-2*floor(klat/16))}
VL4 L4 0 {vdd*(floor(klat/16)-2*floor(klat/32))}
VL5 L5 0 {vdd*(floor(klat/32)-2*floor(klat/64))}
VE0 E0 0 {vdd*(kerr-2*floor(kerr/2))}
VE1 E1 0 {vdd*(floor(kerr/2)-2*floor(kerr/4))}
VE2 E2 0 {vdd*(floor(kerr/4)-2*floor(kerr/8))}
VE3 E3 0 {vdd*(floor(kerr/8)-2*floor(kerr/16))}
VE4 E4 0 {vdd*(floor(kerr/16)-2*floor(kerr/32))}
VE5 E5 0 {vdd*(floor(kerr/32)-2*floor(kerr/64))}
XFE PADP PADN CTP CTN SUMP SUMN OUTP OUTN EPP EPN IREF C0 C1 C2 T0 T1 T2 T3 T4 T5
+ L0 L1 L2 L3 L4 L5 E0 E1 E2 E3 E4 E5 O0 O1 O2 O3 O4 O5 O6 IDLE IBD VCC VDD 0 rx_front
* pad and ESD, per side (no source on the pads: they sit at the termination's VCM)
CPADP PADP 0 200f
CPADN PADN 0 200f
* loads outside rx_front (estimates; no DC effect): retimer FF_D on OUT, FF_E on EP, back end on IBD
COP OUTP 0 15f
CON OUTN 0 15f
CEP EPP 0 15f
CEN EPN 0 15f

.csparam vddc={vdd}
* noopiter: straight to gmin stepping (plain Newton fails here; the control section's optran turns
* the plain attempt back on, which measured cheaper: see "Continued ops" below). rshunt=1e12: 1 Tohm
* from every node to ground, fewer gmin-stepping iterations (sample 1: 1885 against 2461 for three ops); SUM moved by
* at most 0.0001 mV against the run without it (OFS 31, 32, 0 at CTLE code 0, 6-bit trim).
* Operating points by a ladder of iteration limits (control section), with ngspice's own fallbacks
* after gmin stepping switched off (optran 0 1 0 0 10u 0 before each op: no source stepping, no
* transient op). With the default fallbacks, an op whose gmin stepping ran out of iterations went on
* to source stepping (~5 CPU-minutes, failing) and then to the transient op, which failed with
* "timestep too small" (4 of 30 typ samples with the 6-bit trim) or, worse, may end "successfully" on
* a state that is not a DC solution and would be read as one. The ladder: itl2 (Newton iterations a
* gmin step may take) = 150, then 500 (itl1, the final step, 300 / 1000). With the default 50, 7 of
* ~400 ops of a 30-sample typ run failed; typ sample 1, CTLE code 3, OFS code 68 (bias leaf of that
* time) failed at 50 and 100 in a fresh session too (not a matter of the ops before it) and solved at
* 150 and 500 alike (SUM -6.378 mV); typ sample 2, CTLE code 3, OFS code 63 needed 500. The HBTs'
* self-heating nodes converge slowly at some codes, and the stepping, short of iterations, shrank
* its factor until it gave up. Limits on iterations only: an op that converges gives the same SUM to
* the last digit printed whichever rung solves it; an op costs ~9 / ~21 CPU-s (50: ~6). A failed
* rung still prints ngspice's error line, which voids the run for the sign-off: the ladder keeps
* the deck's own figures right, the first rung has to converge for the run to count.
* Lean lane (2026-12-21): rshunt 1e10. With err_preamp's cascode base line repaired, 28 of 30 typ
* samples solved every op on the 150 rung at rshunt 1e12 (5-6 CPU-s an op, 39.5 CPU-minutes for the
* 30); samples 26 and 27 each failed one op there (CTLE 3, OFS 65 / 57) that the 500 rung solved, and
* the 500 rung first made every op ~2.5x slower. At 1e10 both samples solve every op on the 150 rung,
* in 72 / 74 CPU-s against 108 / 101 (hand runs); the DAC decoders' series switches leave nodes with
* no DC path, as in the loop deck.
* Continued ops (T9, 2026-12-21): the first rung's itl2 at 50 again. Where the continuation from the
* op before fails it costs itl2 iterations, and gmin stepping's steps at 50 were no less sure than at
* 150 here: 30 of 30 typ samples solved every op on the first rung, and all 810 figures of the 30
* (ops included) lie within 0.0001 mV of the last CI run of the deck that solved each op from scratch
* (signoff sim, typ, 30 samples). Newton iterations, typ samples 1-3: 9634 / 9024 / 7371 against
* 14790 / 15194 / 15961 before. optran's first argument 0 turns ngspice's plain Newton attempt from
* the junction start back on (itl1 iterations; it fails) before gmin stepping: with it off (optran
* 1) gmin stepping took more iterations, not fewer (samples 1-3: 76-100 against 44-65 CPU-s), so it
* stays on; itl1 100 instead of 300 changed no iteration count.
.option noopiter rshunt=1e10
.control
set num_threads=1
set noinit
* the sweep keeps only what the deck reads (all 3461 node vectors a point cost ~4 % more CPU)
save sump sumn outp outn vcc
* ---- One operating point for each code solved, each the next point of a DC sweep of the counter
*      VSTEP that is paused after every point (`stop after`), the codes altered on their sources, and
*      resumed: ngspice's sweep starts Newton from the last point, and where that does not converge
*      within itl2 iterations it solves the point from scratch by gmin stepping (the op's own way).
*      An op continued from a code that differs only in the CTLE code converges in ~30 iterations,
*      and one after a 5 % step of IREF in 5; a change of the OFS code seldom does (typ sample 1's
*      ops in search order: 0 of 13 changes, also at itl2 400; 1 of 13 with keepers on idac7's inner
*      nodes or with self-heating off, both diagnostics; with the bits ramped in 12-24 steps or at
*      rshunt 1e8 most changes still fell back; idac7 alone, its outputs on ideal sources, goes
*      from 63 to 64 in 12: design notes, offset bench). So the anchors come first, in an order
*      where consecutive ops differ only in the CTLE code wherever they can; a search whose first
*      code is the one the sweep sits on is cheap too. Every figure of typ samples 1-3 within
*      0.00002 mV of the deck that solved each op from scratch, the same codes searched; 6-15 of a
*      sample's 9-20 ops still go through gmin stepping (30 typ samples).
*      No reset between ops: a reset rebuilt the whole circuit for every op (typ samples 1 and 2,
*      29 ops: 303 against 367 CPU-s).
* ---- Order of work: the anchors of all three CTLE codes (above), then the search at 0, 3, 7. It reads
*      only the codes it needs: it predicts the code where lane_ctrl's walk (from the reset code 64)
*      sees the decision flip from SUM at 64, the DAC's profile (SUM at 0, 63, 127 against 64, CTLE
*      code 0) and the decision threshold at SUM, solves that code and the one before it, and keeps a
*      bracket (the farthest code known to hold the first sign, the nearest known past the flip) until
*      the two are adjacent. The threshold is lim_amp's, after SUM: once a CTLE code has its flip
*      pair, the threshold found there predicts the next codes' pairs (each pair is still solved and
*      its flip checked).
setplot const
let nops = 0
let trw = 0
let lvw = 0
let unw = 0
let rgw = 1e9
let vthw = 0
let dlt0 = 0
let dlt63 = 0
let dlt127 = 0
let glim = 78
* lim_amp's threshold referred to SUM, from the last pair found (vthk = 1 once known)
let vthk = 0
let vthv = 0
* per CTLE code judged (0, 3, 7): time-out flag and SUM at the code where the walk ended
let tov = vector(3)*0
let tos = vector(3)*0
let tod = vector(3)*0
* ---- The anchors first (OFS 63 and 64 at CTLE codes 0, 3, 7; OFS 0 and 127 at CTLE code 0), in an
*      order where consecutive ops differ only in the CTLE code wherever they can: 0/63, 3/63, 7/63,
*      7/64, 3/64, 0/64, 0/0, 0/127. The per-code loop below reads them and solves only the search.
let sall = vector(384)*0
let dall = vector(384)*0
let kall = vector(384)*0
let dcon = 0
let kpt = 0
let pcl = vector(8)
let pol = vector(8)
compose pcl values 0 3 7 7 3 0 0 0
compose pol values 63 63 63 64 64 64 0 127
let ip = 0
while ip < 8
  let ccp = pcl[ip]
  let ocp = pol[ip]
  set ccv = "$&ccp"
  set ocv = "$&ocp"
  let okv = 0
  let rung = 0
  while rung < 2
    if okv = 0
      let ocn = $ocv
      let ccn = $ccv
      let kob0 = vddc*(ocn-2*floor(ocn/2))
      let kob1 = vddc*(floor(ocn/2)-2*floor(ocn/4))
      let kob2 = vddc*(floor(ocn/4)-2*floor(ocn/8))
      let kob3 = vddc*(floor(ocn/8)-2*floor(ocn/16))
      let kob4 = vddc*(floor(ocn/16)-2*floor(ocn/32))
      let kob5 = vddc*(floor(ocn/32)-2*floor(ocn/64))
      let kob6 = vddc*(floor(ocn/64)-2*floor(ocn/128))
      let kcb0 = vddc*(ccn-2*floor(ccn/2))
      let kcb1 = vddc*(floor(ccn/2)-2*floor(ccn/4))
      let kcb2 = vddc*(floor(ccn/4)-2*floor(ccn/8))
      alter vo0 dc = $&kob0
      alter vo1 dc = $&kob1
      alter vo2 dc = $&kob2
      alter vo3 dc = $&kob3
      alter vo4 dc = $&kob4
      alter vo5 dc = $&kob5
      alter vo6 dc = $&kob6
      alter vc0 dc = $&kcb0
      alter vc1 dc = $&kcb1
      alter vc2 dc = $&kcb2
      * sentinels: a failed point leaves no new row, and then these are what the lines below read
      let sx = 1e30
      let dx = 1e30
      let cmx = 0
      let chk = 1e30
      if rung = 1
        let dcon = 0
      end
      if dcon = 0
        * a fresh sweep (the first op, or the second rung after a failed one)
        optran 0 1 0 0 10u 0
        if rung = 0
          option itl1=300 itl2=50
        end
        if rung = 1
          option itl1=1000 itl2=500
        end
        let kpt = 1
        delete all
        stop after 1
        dc vstep 0 10000 1
        set dcpl = $curplot
        let dcon = 1
      else
        let kpt = kpt + 1
        delete all
        stop after $&kpt
        resume
      end
      setplot $dcpl
      let npt = length(v(sump))
      if npt = kpt
        let lp = kpt - 1
        if kpt = 1
          let sx = (v(sump)-v(sumn))*1000
          let dx = (v(outp)-v(outn))*1000
          let cmx = ((v(sump)+v(sumn))/2 - v(vcc))*1000
        else
          let sx = (v(sump)[lp]-v(sumn)[lp])*1000
          let dx = (v(outp)[lp]-v(outn)[lp])*1000
          let cmx = ((v(sump)[lp]+v(sumn)[lp])/2 - v(vcc)[lp])*1000
        end
      end
      set sxv = "$&sx"
      set dxv = "$&dx"
      set cmv = "$&cmx"
      setplot const
      let chk = abs($sxv) + abs($dxv)
      if chk < 1e4
        let okv = 1
        if rung = 1
          * back to the first rung's limits for the ops continued after it
          option itl1=300 itl2=50
        end
      else
        let dcon = 0
        echo "CTLE code $ccv, OFS code $ocv: no operating point at iteration limit rung $&rung"
      end
    end
    let rung = rung + 1
  end
  if okv = 0
    echo "Error: operating point failed at every iteration limit, CTLE code $ccv, OFS code $ocv"
    quit 1
  end
  let ipc = floor(ccp/3)*128 + ocp
  let sall[ipc] = $sxv
  let dall[ipc] = $dxv
  let kall[ipc] = 1
  let nops = nops + 1
  echo "CTLE code $ccv: OFS $ocv SUM $sxv mV, decision $dxv mV, SUM common mode VCC$cmv mV"
  let ip = ip + 1
end
let icc = 0
foreach cc 0 3 7
  setplot const
  let sa = vector(128)*0
  let da = vector(128)*0
  let ka = vector(128)*0
  * the anchors solved above
  foreach ja 63 64 0 127
    let ipc = icc*128 + $ja
    if kall[ipc] = 1
      let sa[$ja] = sall[ipc]
      let da[$ja] = dall[ipc]
      let ka[$ja] = 1
    end
  end
  * ---- anchors: zero trim from OFS 63 and 64; the trim's ends 0 and 127 at the first code only
  *      (the DAC's current goes into SUM's loads, which no CTLE code touches)
  let anch = 4
  if $cc > 0
    let anch = 2
  end
  * search state: cfar / cnear as above (cnear = -1 or 128 while none is known)
  let sg0 = 1
  let cfar = 64
  let cnear = 128
  let ended = 0
  let tr = -1
  let lv = -1
  let code = 64
  let guard = 0
  let ia = 0
  while ended = 0
    * ---- pick the next code to solve (t), or end
    let t = -1
    if ia < anch
      let t = 63
      if ia = 1
        let t = 64
      end
      if ia = 2
        let t = 0
      end
      if ia = 3
        let t = 127
      end
      let ia = ia + 1
    else
      if ia = anch
        * anchors done: zero trim, step, range; the walk's direction from the decision at 64
        let ia = ia + 1
        if $cc = 0
          let dlt0 = sa[0] - sa[64]
          let dlt63 = sa[63] - sa[64]
          let dlt127 = sa[127] - sa[64]
        end
        let s63 = sa[63]
        let s64 = sa[64]
        let zt = (s63 + s64)/2
        let lsb = s63 - s64
        let up = (s64 + dlt0) - zt
        let dn = zt - (s64 + dlt127)
        let rg = up
        if dn < up
          let rg = dn
        end
        echo "untrimmed_mv_c$cc = $&zt"
        echo "lsb_mv_c$cc = $&lsb"
        echo "trim_range_mv_c$cc = $&rg"
        if da[64] < 0
          let sg0 = -1
          let cnear = -1
        end
        * 63 already solved: it lies on the walk when the walk goes down (sg0 < 0)
        if (sg0 < 0) & (da[63] < 0)
          let cfar = 63
        end
        if (sg0 < 0) & (da[63] >= 0)
          let cnear = 63
        end
      end
      if abs(cnear - cfar) = 1
        let ended = 1
      else
        let guard = guard + 1
        if guard > 16
          echo "Error: trim search did not close at CTLE code $cc"
          quit 1
        end
        * threshold at SUM: from the pair of an earlier CTLE code if known, else from a code of this
        * one whose decision is inside lim_amp's linear range (|d| < 150 mV, gain ~78 from SUM), else
        * a guess of 0 kept on the side the known decisions allow (3 mV past a saturated one)
        let vth = 0
        let hi = 1e9
        let lo = -1e9
        if sg0 > 0
          let hi = sa[cfar] - 3
          if (cnear >= 0) & (cnear <= 127)
            let lo = sa[cnear] + 3
          end
        else
          let lo = sa[cfar] + 3
          if (cnear >= 0) & (cnear <= 127)
            let hi = sa[cnear] - 3
          end
        end
        if vth > hi
          let vth = hi
        end
        if vth < lo
          let vth = lo
        end
        if lo > hi
          let vth = (lo + hi)/2
        end
        let bestd = 150
        let j = 0
        while j < 128
          if ka[j] = 1
            if abs(da[j]) < bestd
              let bestd = abs(da[j])
              let vth = sa[j] - da[j]/glim
            end
          end
          let j = j + 1
        end
        if vthk = 1
          let vth = vthv
        end
        * SUM predicted along the walk: the nearest solved code of this CTLE code plus the DAC's
        * profile (piecewise linear through 0, 63, 64, 127 of CTLE code 0) between the two codes
        let t = cfar + sg0
        let pend = 0
        while pend = 0
          let cpr = t
          let dcv = dlt63 + (dlt0 - dlt63)*(63 - cpr)/63
          if cpr >= 64
            let dcv = dlt127*(cpr - 64)/63
          end
          let dm = dlt63 + (dlt0 - dlt63)*(63 - cfar)/63
          if cfar >= 64
            let dm = dlt127*(cfar - 64)/63
          end
          let spr = sa[cfar] + dcv - dm
          if sg0*(spr - vth) < 0
            let pend = 1
          else
            if (t = 0) | (t = 127)
              let pend = 1
            else
              let t = t + sg0
            end
          end
        end
        * keep t inside the bracket; the code before a known flip when the prediction passes it
        if sg0*(t - cnear) >= 0
          let t = cnear - sg0
          if (guard > 4) & (abs(cnear - cfar) > 3)
            let t = cfar + sg0*floor(abs(cnear - cfar)/2)
          end
        end
        * solve the predicted code; once it has flipped, the code before it (the pair)
        if ka[t] = 1
          let t = cnear - sg0
        end
      end
    end
    if ended = 0
      if ka[t] = 0
        set ocv = "$&t"
        set ccv = "$cc"
        * the codes onto their sources, then the op (see above: the next point of the paused
        * sweep); a rung whose op fails hands over to the next
        let okv = 0
        let rung = 0
        while rung < 2
          if okv = 0
            let ocn = $ocv
            let ccn = $ccv
            let kob0 = vddc*(ocn-2*floor(ocn/2))
            let kob1 = vddc*(floor(ocn/2)-2*floor(ocn/4))
            let kob2 = vddc*(floor(ocn/4)-2*floor(ocn/8))
            let kob3 = vddc*(floor(ocn/8)-2*floor(ocn/16))
            let kob4 = vddc*(floor(ocn/16)-2*floor(ocn/32))
            let kob5 = vddc*(floor(ocn/32)-2*floor(ocn/64))
            let kob6 = vddc*(floor(ocn/64)-2*floor(ocn/128))
            let kcb0 = vddc*(ccn-2*floor(ccn/2))
            let kcb1 = vddc*(floor(ccn/2)-2*floor(ccn/4))
            let kcb2 = vddc*(floor(ccn/4)-2*floor(ccn/8))
            alter vo0 dc = $&kob0
            alter vo1 dc = $&kob1
            alter vo2 dc = $&kob2
            alter vo3 dc = $&kob3
            alter vo4 dc = $&kob4
            alter vo5 dc = $&kob5
            alter vo6 dc = $&kob6
            alter vc0 dc = $&kcb0
            alter vc1 dc = $&kcb1
            alter vc2 dc = $&kcb2
            * sentinels: a failed point leaves no new row, and then these are what the lines below read
            let sx = 1e30
            let dx = 1e30
            let cmx = 0
            let chk = 1e30
            if rung = 1
              let dcon = 0
            end
            if dcon = 0
              * a fresh sweep (the first op, or the second rung after a failed one)
              optran 0 1 0 0 10u 0
              if rung = 0
                option itl1=300 itl2=50
              end
              if rung = 1
                option itl1=1000 itl2=500
              end
              let kpt = 1
              delete all
              stop after 1
              dc vstep 0 10000 1
              set dcpl = $curplot
              let dcon = 1
            else
              let kpt = kpt + 1
              delete all
              stop after $&kpt
              resume
            end
            setplot $dcpl
            let npt = length(v(sump))
            if npt = kpt
              let lp = kpt - 1
              if kpt = 1
                let sx = (v(sump)-v(sumn))*1000
                let dx = (v(outp)-v(outn))*1000
                let cmx = ((v(sump)+v(sumn))/2 - v(vcc))*1000
              else
                let sx = (v(sump)[lp]-v(sumn)[lp])*1000
                let dx = (v(outp)[lp]-v(outn)[lp])*1000
                let cmx = ((v(sump)[lp]+v(sumn)[lp])/2 - v(vcc)[lp])*1000
              end
            end
            set sxv = "$&sx"
            set dxv = "$&dx"
            set cmv = "$&cmx"
            setplot const
            let chk = abs($sxv) + abs($dxv)
            if chk < 1e4
              let okv = 1
              if rung = 1
                * back to the first rung's limits for the ops continued after it
                option itl1=300 itl2=50
              end
            else
              let dcon = 0
              echo "CTLE code $ccv, OFS code $ocv: no operating point at iteration limit rung $&rung"
            end
          end
          let rung = rung + 1
        end
        if okv = 0
          echo "Error: operating point failed at every iteration limit, CTLE code $ccv, OFS code $ocv"
          quit 1
        end
        let sa[$ocv] = $sxv
        let da[$ocv] = $dxv
        let ka[$ocv] = 1
        let nops = nops + 1
        echo "CTLE code $cc: OFS $ocv SUM $sxv mV, decision $dxv mV, SUM common mode VCC$cmv mV"
      end
      if ia > anch
        if da[t]*sg0 > 0
          if sg0*(t - cfar) > 0
            let cfar = t
          end
        else
          if sg0*(cnear - t) > 0
            let cnear = t
          end
        end
      end
    end
  end
  * ---- the walk's end
  if (cnear >= 0) & (cnear <= 127)
    * the walk's flip: dither pair (cfar, cnear); lane_ctrl may stop on either. The decision's
    * threshold referred to SUM (lim_amp's offset at SUM), interpolated across the pair; the
    * decision-referred offset is SUM against it, the larger of the pair (at most one step)
    let vth = sa[cfar] + (sa[cnear] - sa[cfar])*da[cfar]/(da[cfar] - da[cnear])
    let vthk = 1
    let vthv = vth
    let tr = abs(sa[cfar] - vth)
    if abs(sa[cnear] - vth) > tr
      let tr = abs(sa[cnear] - vth)
    end
    let lv = abs(sa[cnear])
    if abs(sa[cfar]) > lv
      let lv = abs(sa[cfar])
    end
    let code = cnear
    echo "limamp_vth_mv_c$cc = $&vth"
    echo "trimmed_mv_c$cc = $&tr"
    if abs(vth) > abs(vthw)
      let vthw = vth
    end
    if tr > trw
      let trw = tr
    end
  else
    * time-out: the walk reached code 0 or 127 without a flip; the decision-referred offset there is
    * judged after the loop, against the threshold found at another CTLE code
    let lv = abs(sa[cfar])
    let code = cfar
    set ic = "$&icc"
    let tov[$ic] = 1
    let tos[$ic] = sa[cfar]
    let tod[$ic] = da[cfar]
    echo "CTLE code $cc: trim search reached OFS code $&cfar without a flip (lane_ctrl time-out)"
  end
  echo "sum_level_trimmed_mv_c$cc = $&lv"
  echo "ofs_code_c$cc = $&code"
  if lv > lvw
    let lvw = lv
  end
  if abs(zt) > abs(unw)
    let unw = zt
  end
  if rg < rgw
    let rgw = rg
  end
  let icc = icc + 1
end
* ---- time-outs: SUM at the end code against lim_amp's threshold from a CTLE code that flipped
let icc = 0
foreach cc 0 3 7
  if tov[icc] = 1
    if vthk = 0
      echo "Error: no CTLE code's trim search flipped the decision: no threshold to refer the offset to"
      quit 1
    end
    let tr = abs(tos[icc] - vthv)
    echo "trimmed_mv_c$cc = $&tr"
    if tr > trw
      let trw = tr
    end
  end
  let icc = icc + 1
end
echo "trimmed_mv = $&trw"
echo "sum_level_trimmed_mv = $&lvw"
echo "limamp_vth_mv = $&vthw"
echo "untrimmed_mv = $&unw"
echo "trim_range_mv = $&rgw"
echo "ops = $&nops"
* this run's CPU for .ci/run's table of CPU-minutes per bench (a report figure)
shell sh $ROOT/benches/cpu.sh
.endc
.end
