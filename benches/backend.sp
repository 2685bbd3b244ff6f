* backend bench: level shifters, cmos_div4 and cmos_deser4 as rx_lane builds them, on the real bias
* (a bench of the crossed sweep: signoff supplies models, corner, temperature, {vdd}, {vcc} and the
* cells). The clock's shifter (wn = 1u) drives cmos_div4, one data shifter (wn = 0.3u) the cmos_deser4
* under test; the other eight deserialisers are their gate loads on the lines. It prints, as figures:
* bits_read_right (rows: >= 127), copy_margin_ps (>= 50), shifter_idle_stress_v (<= 1.32), and for
* the datasheet select_margin_ps, sample_after_edge_ps, sample_before_edge_ps, ckw_duty,
* ck1g25_duty, Q's delay after CKW falls, shifter delays, power in mission and idle, idle levels,
* lv_mos_max_v (every back-end sg13_lv device, whole run) and deck_cpu_s.
.param sw=0.3 cmo=0.15 dly=0

* supplies from zero in 200 ps (uic, as the lane deck starts), one source per block to read its power
VCC1 VCCK 0 PWL(0 0 0.2n {vcc})
VCC2 VCCD 0 PWL(0 0 0.2n {vcc})
VDD1 VDDK 0 PWL(0 0 0.2n {vdd})
VDD2 VDDD 0 PWL(0 0 0.2n {vdd})
VDD3 VDDV 0 PWL(0 0 0.2n {vdd})
VDD4 VDDS 0 PWL(0 0 0.2n {vdd})
VCCB VCCB 0 PWL(0 0 0.2n {vcc})
VDDB VDDB 0 PWL(0 0 0.2n {vdd})
VRMP RMP 0 PWL(0 0 0.2n 1)

* bias, real (the first landing's review, L10): IREF 100 uA drawn out of its pin as in the lane
* (an ideal sink with a real sink's compliance, fading within 50 mV of VSS, ramped with the
* supplies); IDLE clamps its IB lines to VSS, as in the lane. Its lines carry the lane's tails:
* IBD 190 units of 0.2 mA (the two shifters here and 188 more), IBC 24 and IBL 36 units of 0.5 mA,
* each an npn13G2 with its emitter rppd and a cascode at 0.6*VCC (fixture, as in the bias bench).
BIREF IREF 0 I=100u*v(RMP)*(1-exp(-max(v(IREF),0)/0.05))
Xbias IREF IBC IBL IB IRTAPX IRLATX IRERRX IROFSX IDLE VCCB VDDB 0 bias
ECAS VCASL 0 VCCB 0 0.6
XQCC NCC VCASL NTC 0 npn13G2 Nx=1 m=24
XQTC NTC IBC NEC 0 npn13G2 Nx=1 m=24
XRTC NEC 0 0 rppd w=2u l=2.81u m=24
XQCL NCL VCASL NTL 0 npn13G2 Nx=1 m=36
XQTL NTL IBL NEL 0 npn13G2 Nx=1 m=36
XRTL NEL 0 0 rppd w=2u l=2.81u m=36
XQCD NCD VCASL NTD 0 npn13G2 Nx=1 m=188
XQTD NTD IB NED 0 npn13G2 Nx=1 m=188
XRTD NED 0 0 rppd w=1u l=4.1u m=188
RCC VCCB NCC 1
RCL VCCB NCL 1
RCD VCCB NCD 1

* IDLE (1.2 V CMOS, high = idle) from 122 to 126 ns, 100 ps edges; the CML inputs keep toggling
VIDLE IDLE 0 PWL(0 0 122.00n 0 122.10n {vdd} 126.00n {vdd} 126.10n 0)

* CML sources (fixtures, as the lane's CML tree drives them), referred to VCC as CML levels are:
* K1 = 1.25 GHz clock, first rising edge at 1.0 ns; DATA = PRBS7 (b[n] = b[n-6] xor b[n-7]), 190
* bits, bit i from K1's edge i + 15 ps + dly; both 0.3 V single-ended at CM VCC - 0.15 V, 30 ps edges
VKP KP VCCB PULSE({-cmo-sw/2} {-cmo+sw/2} 1000p 30p 30p 370p 800p)
VKN KN VCCB PULSE({-cmo+sw/2} {-cmo-sw/2} 1000p 30p 30p 370p 800p)
VDP DP VCCB PWL(0p {-cmo-sw/2} 5815p {-cmo-sw/2} 5845p {-cmo+sw/2} 6615p {-cmo+sw/2}
+ 6645p {-cmo-sw/2} 10615p {-cmo-sw/2} 10645p {-cmo+sw/2} 12215p {-cmo+sw/2} 12245p {-cmo-sw/2}
+ 15415p {-cmo-sw/2} 15445p {-cmo+sw/2} 16215p {-cmo+sw/2} 16245p {-cmo-sw/2} 17015p {-cmo-sw/2}
+ 17045p {-cmo+sw/2} 17815p {-cmo+sw/2} 17845p {-cmo-sw/2} 20215p {-cmo-sw/2} 20245p {-cmo+sw/2}
+ 23415p {-cmo+sw/2} 23445p {-cmo-sw/2} 25015p {-cmo-sw/2} 25045p {-cmo+sw/2} 25815p {-cmo+sw/2}
+ 25845p {-cmo-sw/2} 28215p {-cmo-sw/2} 28245p {-cmo+sw/2} 29015p {-cmo+sw/2} 29045p {-cmo-sw/2}
+ 29815p {-cmo-sw/2} 29845p {-cmo+sw/2} 31415p {-cmo+sw/2} 31445p {-cmo-sw/2} 33015p {-cmo-sw/2}
+ 33045p {-cmo+sw/2} 35415p {-cmo+sw/2} 35445p {-cmo-sw/2} 36215p {-cmo-sw/2} 36245p {-cmo+sw/2}
+ 37015p {-cmo+sw/2} 37045p {-cmo-sw/2} 37815p {-cmo-sw/2} 37845p {-cmo+sw/2} 38615p {-cmo+sw/2}
+ 38645p {-cmo-sw/2} 40215p {-cmo-sw/2} 40245p {-cmo+sw/2} 44215p {-cmo+sw/2} 44245p {-cmo-sw/2}
+ 45015p {-cmo-sw/2} 45045p {-cmo+sw/2} 45815p {-cmo+sw/2} 45845p {-cmo-sw/2} 49015p {-cmo-sw/2}
+ 49045p {-cmo+sw/2} 51415p {-cmo+sw/2} 51445p {-cmo-sw/2} 53815p {-cmo-sw/2} 53845p {-cmo+sw/2}
+ 54615p {-cmo+sw/2} 54645p {-cmo-sw/2} 56215p {-cmo-sw/2} 56245p {-cmo+sw/2} 57015p {-cmo+sw/2}
+ 57045p {-cmo-sw/2} 58615p {-cmo-sw/2} 58645p {-cmo+sw/2} 60215p {-cmo+sw/2} 60245p {-cmo-sw/2}
+ 61015p {-cmo-sw/2} 61045p {-cmo+sw/2} 62615p {-cmo+sw/2} 62645p {-cmo-sw/2} 63415p {-cmo-sw/2}
+ 63445p {-cmo+sw/2} 64215p {-cmo+sw/2} 64245p {-cmo-sw/2} 65015p {-cmo-sw/2} 65045p {-cmo+sw/2}
+ 66615p {-cmo+sw/2} 66645p {-cmo-sw/2} 67415p {-cmo-sw/2} 67445p {-cmo+sw/2} 70615p {-cmo+sw/2}
+ 70645p {-cmo-sw/2} 71415p {-cmo-sw/2} 71445p {-cmo+sw/2} 73015p {-cmo+sw/2} 73045p {-cmo-sw/2}
+ 75415p {-cmo-sw/2} 75445p {-cmo+sw/2} 77015p {-cmo+sw/2} 77045p {-cmo-sw/2} 77815p {-cmo-sw/2}
+ 77845p {-cmo+sw/2} 78615p {-cmo+sw/2} 78645p {-cmo-sw/2} 80215p {-cmo-sw/2} 80245p {-cmo+sw/2}
+ 81015p {-cmo+sw/2} 81045p {-cmo-sw/2} 81815p {-cmo-sw/2} 81845p {-cmo+sw/2} 84215p {-cmo+sw/2}
+ 84245p {-cmo-sw/2} 85015p {-cmo-sw/2} 85045p {-cmo+sw/2} 87415p {-cmo+sw/2} 87445p {-cmo-sw/2}
+ 89015p {-cmo-sw/2} 89045p {-cmo+sw/2} 90615p {-cmo+sw/2} 90645p {-cmo-sw/2} 92215p {-cmo-sw/2}
+ 92245p {-cmo+sw/2} 93015p {-cmo+sw/2} 93045p {-cmo-sw/2} 93815p {-cmo-sw/2} 93845p {-cmo+sw/2}
+ 94615p {-cmo+sw/2} 94645p {-cmo-sw/2} 95415p {-cmo-sw/2} 95445p {-cmo+sw/2} 96215p {-cmo+sw/2}
+ 96245p {-cmo-sw/2} 97015p {-cmo-sw/2} 97045p {-cmo+sw/2} 102615p {-cmo+sw/2}
+ 102645p {-cmo-sw/2} 107415p {-cmo-sw/2} 107445p {-cmo+sw/2} 108215p {-cmo+sw/2}
+ 108245p {-cmo-sw/2} 112215p {-cmo-sw/2} 112245p {-cmo+sw/2} 113815p {-cmo+sw/2}
+ 113845p {-cmo-sw/2} 117015p {-cmo-sw/2} 117045p {-cmo+sw/2} 117815p {-cmo+sw/2}
+ 117845p {-cmo-sw/2} 118615p {-cmo-sw/2} 118645p {-cmo+sw/2} 119415p {-cmo+sw/2}
+ 119445p {-cmo-sw/2} 121815p {-cmo-sw/2} 121845p {-cmo+sw/2} 125015p {-cmo+sw/2}
+ 125045p {-cmo-sw/2} 126615p {-cmo-sw/2} 126645p {-cmo+sw/2} 127415p {-cmo+sw/2}
+ 127445p {-cmo-sw/2} 129815p {-cmo-sw/2} 129845p {-cmo+sw/2} 130615p {-cmo+sw/2}
+ 130645p {-cmo-sw/2} 131415p {-cmo-sw/2} 131445p {-cmo+sw/2} 133015p {-cmo+sw/2}
+ 133045p {-cmo-sw/2} 134615p {-cmo-sw/2} 134645p {-cmo+sw/2} 137015p {-cmo+sw/2}
+ 137045p {-cmo-sw/2} 137815p {-cmo-sw/2} 137845p {-cmo+sw/2} 138615p {-cmo+sw/2}
+ 138645p {-cmo-sw/2} 139415p {-cmo-sw/2} 139445p {-cmo+sw/2} 140215p {-cmo+sw/2}
+ 140245p {-cmo-sw/2} 141815p {-cmo-sw/2} 141845p {-cmo+sw/2} 145815p {-cmo+sw/2}
+ 145845p {-cmo-sw/2} 146615p {-cmo-sw/2} 146645p {-cmo+sw/2} 147415p {-cmo+sw/2}
+ 147445p {-cmo-sw/2} 150615p {-cmo-sw/2} 150645p {-cmo+sw/2}) TD={dly}
EDN DN VCCB VOL='-2*cmo-(V(DP)-V(VCCB))'

* the back end as rx_lane builds it (both shifters' CML pairs swapped)
XLSK KN KP CK IB IDLE VCCK VDDK 0 lvl_shift wn=1u
XLSD DN DP DINB IB IDLE VCCD VDDD 0 lvl_shift wn=0.3u
XDIV CK IDLE CKW SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B VDDV 0 cmos_div4
XDES DINB SCKP SCKN IDLEB PH0 PH0B PH1 PH1B PH2 PH2B PH3 PH3B Q0 Q1 Q2 Q3 VDDS 0 cmos_deser4
* wire of rx_lane (EST-WIRE there)
CWCK CK 0 5f
CWSCKP SCKP 0 20f
CWSCKN SCKN 0 20f
CWIDLEB IDLEB 0 20f
CWPH0 PH0 0 20f
CWPH0B PH0B 0 20f
CWPH1 PH1 0 20f
CWPH1B PH1B 0 20f
CWPH2 PH2 0 20f
CWPH2B PH2B 0 20f
CWPH3 PH3 0 20f
CWPH3B PH3B 0 20f
* the other eight deserialisers' gates on the lines (gate areas at ~1.5 fF/um)
CLSCKP SCKP 0 5.4f
CLSCKN SCKN 0 4.8f
CLIDLEB IDLEB 0 2.4f
CL0 PH0 0 3.6f
CL0B PH0B 0 4.8f
CL1 PH1 0 3.6f
CL1B PH1B 0 4.8f
CL2 PH2 0 3.6f
CL2B PH2B 0 4.8f
CL3 PH3 0 18f
CL3B PH3B 0 18.6f
* loads: Q 10 fF each (the logic's input), CKW 100 fF (the lane's CLKW pin, wire and the logic)
CQ0 Q0 0 10f
CQ1 Q1 0 10f
CQ2 Q2 0 10f
CQ3 Q3 0 10f
CKWL CKW 0 100f
VSS0 VSS0 0 0

.control
set num_threads=1
option numdgt=7
* largest step 5 ps: every figure within 0.1 ps and 0.3 mV of the 2 ps step's at slow, in 239 CPU-s
* against 503 (hand run of the bench's deck at slow, 2026-12-22)
tran 1p 152n 0 5p uic
let vh = 0.5*vecmax(v(vdds))
let vddmax = vecmax(v(vdds))
* ---------- words (Q0..Q3 at each CKW rising edge), checked by the PRBS7 recurrence on the words
* read (alignment-free, so it also checks the word order): before idle 10..121.5 ns (the words
* before hold bits sent while bias settles, 5-6 ns, L10); after wake from the first word whose four
* copies all follow the clock's restart (CK1G25's first rise after IDLE falls + 4 ns, at least 131 ns)
* to 151.5 ns: the words before hold copies taken in idle, which lane_ctrl's WAKE (256 words) skips.
* ck_restart_ns: CK1G25's first rise after IDLE falls, from IDLE's fall (2.9 ns at ss_passives_bcs,
* where the clock shifter's tail takes longest to come back; hand run with the waveforms)
let rx = vector(1000)*0
let nb = 0
let t = 10n
let go = 1
while go gt 0
  let tw = -1
  meas tran tw when v(ckw)=vh rise=1 from=$&t
  if tw lt t
    let go = 0
  else
  if tw gt 121.5n
    let go = 0
  else
    foreach q q0 q1 q2 q3
      meas tran qv find v($q) at=$&tw
      let rx[nb] = qv gt vh
      let nb = nb + 1
    end
    let t = tw + 1n
    if t gt 118.5n
      let go = 0
    end
  end
  end
end
let k = 7
let nerr_before = 0
while k lt nb
  let e = abs(rx[k] - abs(rx[k-6] - rx[k-7]))
  if e gt 0
    echo "  wrong bit before idle: index $&k of $&nb"
  end
  let nerr_before = nerr_before + e
  let k = k + 1
end
let bits_compared_before_idle = nb - 7
let errors_before_idle = nerr_before
* a clock that never restarts leaves tck at -1: no word after wake is read, and the figure below is 0
let tck = -1
meas tran tck when v(ck)=vh rise=1 from=126.1n
let ck_restart_ns = (tck - 126.1n)*1e9
let t = tck + 4n
if t lt 131n
  let t = 131n
end
if tck lt 0
  let t = 152n
end
print ck_restart_ns
let nb = 0
let go = 1
while go gt 0
  let tw = -1
  meas tran tw when v(ckw)=vh rise=1 from=$&t
  if tw lt t
    let go = 0
  else
  if tw gt 151.5n
    let go = 0
  else
    foreach q q0 q1 q2 q3
      meas tran qv find v($q) at=$&tw
      let rx[nb] = qv gt vh
      let nb = nb + 1
    end
    let t = tw + 1n
    if t gt 148n
      let go = 0
    end
  end
  end
end
let k = 7
let nerr_after = 0
while k lt nb
  let nerr_after = nerr_after + abs(rx[k] - abs(rx[k-6] - rx[k-7]))
  let k = k + 1
end
let bits_compared_after_wake = nb - 7
let errors_after_wake = nerr_after
* bits read right: the bits compared before idle and after wake, 0 if any is wrong or if fewer than
* 8 are compared after wake
let bits_read_right = bits_compared_before_idle + bits_compared_after_wake
if nerr_before + nerr_after gt 0
  let bits_read_right = 0
end
if bits_compared_after_wake lt 8
  let bits_read_right = 0
end
print bits_compared_before_idle errors_before_idle bits_compared_after_wake errors_after_wake
print bits_read_right
* ---------- copy phases (the design review of the lean lane, U3): each copy phase's end (the later
* of PHj falling and PHjB rising through VDD/2: its transmission gate is shut) against the next
* data change, the next mid-bit (the earlier of SCKP rising and SCKN falling: the deserialisers'
* second gate opens and NB2 takes the next bit). Six copies of each phase from 20 ns; smallest.
* A phase that does not fall within a word (3.2 ns) of the last, or whose complement or bit start is
* not found next to it, has no copy: copy_margin_ps is then -1000 (a lost copy phase, as device
* mismatch made them in the clock shifter's first design; design notes, Mismatch in the back end).
let copy_margin_ps = 1e4
let copy_end_ps = 0
set pbs = ( ph0b ph1b ph2b ph3b )
let j = 0
foreach p ph0 ph1 ph2 ph3
  let j = j + 1
  set pb = $pbs[$&j]
  let t = 20n
  let k = 0
  while k lt 6
    let tf = -1
    meas tran tf when v($p)=vh fall=1 from=$&t
    let tfa = tf - 0.3n
    let tb = -1
    if tf gt t
      meas tran tb when v($pb)=vh rise=1 from=$&tfa
    end
    let tbs = -1
    let te = (tf + tb + abs(tf - tb))/2
    let ta = te - 0.79n
    if tb gt tfa
      meas tran tbs when v(sckn)=vh rise=last from=$&ta to=$&te
    end
    let ok = (tf gt t) * (tf lt (t + 3.2n)) * (tb gt tfa) * (tb lt (tf + 0.8n)) * (tbs gt ta)
    if ok gt 0
      let tm1 = -1
      let tm2 = -1
      meas tran tm1 when v(sckp)=vh rise=1 from=$&tbs
      meas tran tm2 when v(sckn)=vh fall=1 from=$&tbs
      let ok = (tm1 gt tbs) * (tm2 gt tbs)
    end
    if ok gt 0
      let tm = (tm1 + tm2 - abs(tm1 - tm2))/2
      let m = (tm - te)*1e12
      if m lt copy_margin_ps
        let copy_margin_ps = m
      end
      let e = (te - tbs)*1e12
      if e gt copy_end_ps
        let copy_end_ps = e
      end
      let t = te + 1n
      let k = k + 1
    else
      echo "  no copy of phase $p after $&t s"
      let copy_margin_ps = -1000
      let k = 6
    end
  end
end
* copy_end_ps: the latest copy end after its bit's start (SCKN rising)
print copy_margin_ps copy_end_ps
* cmos_div4's selects change in a bit's first half, while each phase line's two sources are equal:
* each select's change (VDD/2, rising or falling) against the next mid-bit (SCKP rising); twelve of
* each from 20 ns
let select_margin_ps = 1e4
foreach s xdiv.sel0 xdiv.sel1 xdiv.sel2 xdiv.sel3
  let t = 20n
  let k = 0
  while k lt 12
    meas tran ts when v($s)=vh cross=1 from=$&t
    meas tran tsm when v(sckp)=vh rise=1 from=ts
    let m = (tsm - ts)*1e12
    if m lt select_margin_ps
      let select_margin_ps = m
    end
    let t = ts + 1n
    let k = k + 1
  end
end
print select_margin_ps
* ---------- the samplers' close (SCKN falling, VDD/2) against the data line's edges (DINB, VDD/2):
* the smallest time from DINB's last edge to a close, and from a close to DINB's next edge, over
* every bit from 20 to 110 ns (a bit with no edge within 0.8 ns on that side is skipped)
let sample_after_edge_ps = 1e4
let sample_before_edge_ps = 1e4
let t = 20n
while t lt 110n
  meas tran tsf when v(sckn)=vh fall=1 from=$&t
  let ta = tsf - 0.8n
  let tb2 = tsf + 0.8n
  let tdl = 0
  let tdn = 0
  meas tran tdl when v(dinb)=vh cross=last from=$&ta to=tsf
  meas tran tdn when v(dinb)=vh cross=1 from=tsf to=$&tb2
  if tdl gt ta
    let d = (tsf - tdl)*1e12
    if d lt sample_after_edge_ps
      let sample_after_edge_ps = d
    end
  end
  if tdn gt tsf
    let d = (tdn - tsf)*1e12
    if d lt sample_before_edge_ps
      let sample_before_edge_ps = d
    end
  end
  let t = tsf + 0.5n
end
print sample_after_edge_ps sample_before_edge_ps
* ---------- Q's delay after CKW falls (last crossing within the half word), every word 6..110 ns
let q_delay_min_ps = 1e4
let q_delay_max_ps = 0
foreach q q0 q1 q2 q3
  let t = 6n
  while t lt 108n
    meas tran tf when v(ckw)=vh fall=1 from=$&t
    let tto = tf + 1.6n
    let tq = 0
    meas tran tq when v($q)=vh cross=last from=$&tf to=$&tto
    if tq gt tf
      let d = (tq - tf)*1e12
      if d lt q_delay_min_ps
        let q_delay_min_ps = d
      end
      if d gt q_delay_max_ps
        let q_delay_max_ps = d
      end
    end
    let t = tf + 1n
  end
end
print q_delay_min_ps q_delay_max_ps
* ---------- clocks: CKW's and CK1G25's duty (high fraction), shifter delays
meas tran w_r1 when v(ckw)=vh rise=10
meas tran w_f1 when v(ckw)=vh fall=1 from=w_r1
meas tran w_r2 when v(ckw)=vh rise=1 from=w_f1
let ckw_duty = (w_f1-w_r1)/(w_r2-w_r1)
let ckw_period_ns = (w_r2-w_r1)*1e9
meas tran k_r1 when v(ck)=vh rise=40
meas tran k_f1 when v(ck)=vh fall=1 from=k_r1
meas tran k_r2 when v(ck)=vh rise=1 from=k_f1
let ck1g25_duty = (k_f1-k_r1)/(k_r2-k_r1)
print ckw_duty ckw_period_ns ck1g25_duty
let kd = v(kn)-v(kp)
meas tran kx_r when kd=0 rise=20
meas tran ko_r when v(ck)=vh rise=1 from=kx_r
meas tran kx_f when kd=0 fall=20
meas tran ko_f when v(ck)=vh fall=1 from=kx_f
let ls_clock_rise_ps = (ko_r-kx_r)*1e12
let ls_clock_fall_ps = (ko_f-kx_f)*1e12
let dd = v(dn)-v(dp)
meas tran dx_r when dd=0 rise=10
meas tran do_r when v(dinb)=vh rise=1 from=dx_r
meas tran dx_f when dd=0 fall=10
meas tran do_f when v(dinb)=vh fall=1 from=dx_f
let ls_data_rise_ps = (do_r-dx_r)*1e12
let ls_data_fall_ps = (do_f-dx_f)*1e12
print ls_clock_rise_ps ls_clock_fall_ps ls_data_rise_ps ls_data_fall_ps
* the shifters' receiver input common mode in mission (AP, AN)
meas tran ls_in_cm_v avg v(xlsk.ap) from=20n to=100n
print ls_in_cm_v
* ---------- power, mission (20..120 ns) and idle (123..126 ns)
meas tran icc_k avg i(VCC1) from=20n to=120n
meas tran icc_d avg i(VCC2) from=20n to=120n
meas tran idd_k avg i(VDD1) from=20n to=120n
meas tran idd_d avg i(VDD2) from=20n to=120n
meas tran idd_div avg i(VDD3) from=20n to=120n
meas tran idd_des avg i(VDD4) from=20n to=120n
let p_ls_clock_mw = -(icc_k*vecmax(v(vcck)) + idd_k*vddmax)*1e3
let p_ls_data_mw = -(icc_d*vecmax(v(vccd)) + idd_d*vddmax)*1e3
let p_div4_mw = -idd_div*vddmax*1e3
let p_deser4_mw = -idd_des*vddmax*1e3
print p_ls_clock_mw p_ls_data_mw p_div4_mw p_deser4_mw
meas tran icc_ki avg i(VCC1) from=123n to=126n
meas tran idd_ki avg i(VDD1) from=123n to=126n
let p_ls_idle_mw = -(icc_ki*vecmax(v(vcck)) + idd_ki*vddmax)*1e3
print p_ls_idle_mw
* levels in idle (from 1 ns after IDLE rises): D at VDD, CK1G25 and the data shifter's OUT low
let dq = v(q0)+v(q1)+v(q2)+v(q3)
meas tran idle_q_sum_min_v min dq from=123n to=126n
meas tran idle_ck1g25_max_v max v(ck) from=123n to=126n
meas tran idle_dinb_max_v max v(dinb) from=123n to=126n
meas tran idle_ls_in_max_v max v(xlsk.ap) from=123n to=126n
print idle_q_sum_min_v idle_ck1g25_max_v idle_dinb_max_v idle_ls_in_max_v
* ---------- stress: for every sg13_lv device of the back end, the largest difference between any
* two of its terminals, bulk included, at the same time (max - min of its four terminals): over
* the whole run (lv_mos_max_v), and for the shifters' devices in idle, 123..126 ns
* (shifter_idle_stress_v)
set sa = ( )
set sa = ( $sa xlsk.nb xlsk.nb xlsk.s xlsk.d1 xlsk.d2 xlsk.d1 xlsk.d2 xlsk.d2 xlsk.e xlsk.e ck ck )
set sa = ( $sa xlsd.nb xlsd.nb xlsd.s xlsd.d1 xlsd.d2 xlsd.d1 xlsd.d2 xlsd.d2 xlsd.e xlsd.e dinb )
set sa = ( $sa dinb xdiv.cki xdiv.cki xdiv.cki xdiv.ck2 xdiv.ck2 xdiv.ck3 xdiv.ck3 sckn sckn sckp )
set sa = ( $sa sckp idleb idleb xdiv.idlep xdiv.idlep xdiv.f2b xdiv.f2b xdiv.mb1 xdiv.mb1 )
set sa = ( $sa xdiv.mb1 xdiv.mb1 xdiv.f1 xdiv.f1 xdiv.f1b xdiv.f1b xdiv.f1b xdiv.f1b xdiv.f1 )
set sa = ( $sa xdiv.f1 xdiv.mb2 xdiv.mb2 xdiv.mb2 xdiv.mb2 xdiv.f2 xdiv.f2 xdiv.f2b xdiv.f2b )
set sa = ( $sa xdiv.f2b xdiv.f2b xdiv.f2b xdiv.f2b xdiv.g xdiv.f2 xdiv.f2 xdiv.h xdiv.g xdiv.g )
set sa = ( $sa xdiv.x0 xdiv.h xdiv.h xdiv.x1 xdiv.h xdiv.h xdiv.x2 xdiv.g xdiv.g xdiv.x3 )
set sa = ( $sa xdiv.selb0 xdiv.selb0 xdiv.sel0 xdiv.sel0 xdiv.selb1 xdiv.selb1 xdiv.sel1 )
set sa = ( $sa xdiv.sel1 xdiv.selb2 xdiv.selb2 xdiv.sel2 xdiv.sel2 xdiv.selb3 xdiv.selb3 )
set sa = ( $sa xdiv.sel3 xdiv.sel3 sckp sckp xdiv.idlep xdiv.idlep ph0b ph0b ph0 ph0 sckp sckp )
set sa = ( $sa xdiv.idlep xdiv.idlep ph1b ph1b ph1 ph1 sckp sckp xdiv.idlep xdiv.idlep ph2b ph2b )
set sa = ( $sa ph2 ph2 sckp sckp xdiv.idlep xdiv.idlep ph3b ph3b ph3 ph3 xdiv.cw1 xdiv.cw1 ckw )
set sa = ( $sa ckw dinb dinb xdes.nb xdes.nb xdes.nb xdes.nb xdes.nb xdes.nb2 xdes.nb2 xdes.nb2 )
set sa = ( $sa xdes.nb2 xdes.nb2 xdes.nb2 xdes.nb2 xdes.nb2 xdes.o0 xdes.o0 xdes.o0 xdes.o0 )
set sa = ( $sa xdes.o1 xdes.o1 xdes.o1 xdes.o1 xdes.o2 xdes.o2 xdes.o2 xdes.o2 xdes.nb2 xdes.nb2 )
set sa = ( $sa q3 q3 )
set sa = ( $sa xlsk.ap xlsk.an xlsd.ap xlsd.an )
set sb = ( )
set sb = ( $sb xlsk.nb idle xlsk.nb xlsk.ap xlsk.an xlsk.d1 xlsk.d1 idle xlsk.d2 xlsk.d2 xlsk.e )
set sb = ( $sb xlsk.e xlsd.nb idle xlsd.nb xlsd.ap xlsd.an xlsd.d1 xlsd.d1 idle xlsd.d2 xlsd.d2 )
set sb = ( $sb xlsd.e xlsd.e ck ck xdiv.idlep xdiv.cki xdiv.cki xdiv.ck2 xdiv.ck2 xdiv.ck3 )
set sb = ( $sb xdiv.ck3 sckn sckn idle idle idleb idleb xdiv.ck3 xdiv.ck2 xdiv.m1 xdiv.m1 )
set sb = ( $sb xdiv.ck2 xdiv.ck3 xdiv.sf1 xdiv.sf1 xdiv.f1 xdiv.f1 xdiv.ck3 xdiv.ck2 xdiv.ck3 )
set sb = ( $sb xdiv.ck2 xdiv.m2 xdiv.m2 xdiv.ck2 xdiv.ck3 xdiv.sf2 xdiv.sf2 xdiv.f2 xdiv.f2 )
set sb = ( $sb xdiv.ck3 xdiv.ck2 idleb xdiv.idlep xdiv.idlep idleb xdiv.idlep xdiv.idlep xdiv.f1 )
set sb = ( $sb xdiv.f1b xdiv.f1b xdiv.f1 xdiv.f1b xdiv.f1b xdiv.f1b xdiv.f1 xdiv.f1 xdiv.f1b )
set sb = ( $sb xdiv.f1 xdiv.f1 xdiv.x0 xdiv.x0 xdiv.selb0 xdiv.selb0 xdiv.x1 xdiv.x1 xdiv.selb1 )
set sb = ( $sb xdiv.selb1 xdiv.x2 xdiv.x2 xdiv.selb2 xdiv.selb2 xdiv.x3 xdiv.x3 xdiv.selb3 )
set sb = ( $sb xdiv.selb3 xdiv.sel0 xdiv.selb0 xdiv.selb0 xdiv.sel0 xdiv.w0 xdiv.w0 ph0b ph0b )
set sb = ( $sb xdiv.sel1 xdiv.selb1 xdiv.selb1 xdiv.sel1 xdiv.w1 xdiv.w1 ph1b ph1b xdiv.sel2 )
set sb = ( $sb xdiv.selb2 xdiv.selb2 xdiv.sel2 xdiv.w2 xdiv.w2 ph2b ph2b xdiv.sel3 xdiv.selb3 )
set sb = ( $sb xdiv.selb3 xdiv.sel3 xdiv.w3 xdiv.w3 ph3b ph3b xdiv.f2 xdiv.f2 xdiv.cw1 xdiv.cw1 )
set sb = ( $sb sckn sckp xdes.mid xdes.mid sckp sckn idleb xdes.mid2 xdes.mid2 ph0 ph0b ph1 ph1b )
set sb = ( $sb ph2 ph2b xdes.s0 xdes.s0 ph3 ph3b xdes.s1 xdes.s1 ph3 ph3b xdes.s2 xdes.s2 ph3 )
set sb = ( $sb ph3b ph3 ph3b xdes.s3 xdes.s3 )
set sb = ( $sb xlsk.pub xlsk.pub xlsd.pub xlsd.pub )
set sc = ( )
set sc = ( $sc vss0 vss0 vss0 xlsk.s xlsk.s vddk vddk vss0 vddk vss0 vddk vss0 vss0 vss0 vss0 )
set sc = ( $sc xlsd.s xlsd.s vddd vddd vss0 vddd vss0 vddd vss0 vss0 idleb vss0 vss0 vddv vss0 )
set sc = ( $sc vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv xdiv.m1 xdiv.m1 vss0 vddv xdiv.sf1 )
set sc = ( $sc xdiv.sf1 vss0 vddv vss0 vddv xdiv.sf1 xdiv.sf1 xdiv.m2 xdiv.m2 vss0 vddv xdiv.sf2 )
set sc = ( $sc xdiv.sf2 vss0 vddv vss0 vddv xdiv.sf2 xdiv.sf2 xdiv.g xdiv.g vss0 xdiv.h xdiv.h )
set sc = ( $sc vss0 xdiv.x0 xdiv.x0 vss0 xdiv.x1 xdiv.x1 vss0 xdiv.x2 xdiv.x2 vss0 xdiv.x3 )
set sc = ( $sc xdiv.x3 vss0 vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv )
set sc = ( $sc vss0 vddv xdiv.w0 xdiv.w0 xdiv.w0 xdiv.w0 vss0 vddv vss0 vddv xdiv.w1 xdiv.w1 )
set sc = ( $sc xdiv.w1 xdiv.w1 vss0 vddv vss0 vddv xdiv.w2 xdiv.w2 xdiv.w2 xdiv.w2 vss0 vddv vss0 )
set sc = ( $sc vddv xdiv.w3 xdiv.w3 xdiv.w3 xdiv.w3 vss0 vddv vss0 vddv vss0 vddv vss0 vddv )
set sc = ( $sc xdes.mid xdes.mid vss0 vdds xdes.mid2 xdes.mid2 xdes.mid2 vss0 vdds xdes.s0 )
set sc = ( $sc xdes.s0 xdes.s1 xdes.s1 xdes.s2 xdes.s2 vss0 vdds q0 q0 vss0 vdds q1 q1 vss0 vdds )
set sc = ( $sc q2 q2 xdes.s3 xdes.s3 vss0 vdds )
set sc = ( $sc xlsk.ba xlsk.bn xlsd.ba xlsd.bn )
set sd = ( )
set sd = ( $sd vss0 vss0 vss0 vss0 vss0 vddk vddk vss0 vddk vss0 vddk vss0 vss0 vss0 vss0 vss0 )
set sd = ( $sd vss0 vddd vddd vss0 vddd vss0 vddd vss0 vss0 vddv vss0 vss0 vddv vss0 vddv vss0 )
set sd = ( $sd vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 )
set sd = ( $sd vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 )
set sd = ( $sd vddv vss0 vss0 vddv vss0 vss0 vddv vss0 vss0 vddv vss0 vss0 vddv vss0 vss0 vddv )
set sd = ( $sd vss0 vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 )
set sd = ( $sd vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 )
set sd = ( $sd vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 vddv vss0 )
set sd = ( $sd vddv vss0 vddv vss0 vddv vss0 vdds vss0 vdds vss0 vdds vdds vss0 vdds vss0 vdds )
set sd = ( $sd vss0 vdds vss0 vdds vss0 vdds vss0 vdds vss0 vdds vss0 vdds vss0 vdds vss0 vdds )
set sd = ( $sd vss0 vdds vss0 vdds )
set sd = ( $sd vddk vddk vddd vddd )
set sl = ( )
set sl = ( $sl xlsk.xmb xlsk.xmnb xlsk.xmtl xlsk.xmn1 xlsk.xmn2 xlsk.xmp1 xlsk.xmp2 xlsk.xmpd )
set sl = ( $sl xlsk.xme1 xlsk.xme2 xlsk.xmo1 xlsk.xmo3 xlsd.xmb xlsd.xmnb xlsd.xmtl xlsd.xmn1 )
set sl = ( $sl xlsd.xmn2 xlsd.xmp1 xlsd.xmp2 xlsd.xmpd xlsd.xme1 xlsd.xme2 xlsd.xmo1 xlsd.xmo3 )
set sl = ( $sl xdiv.xmk0n xdiv.xmk0p xdiv.xmk0d xdiv.xmk3n xdiv.xmk3p xdiv.xmk4n xdiv.xmk4p )
set sl = ( $sl xdiv.xmk1n xdiv.xmk1p xdiv.xmk2n xdiv.xmk2p xdiv.xmvn xdiv.xmvp xdiv.xmv2n )
set sl = ( $sl xdiv.xmv2p xdiv.xma1n xdiv.xma1p xdiv.xmb1n xdiv.xmb1p xdiv.xmc1n xdiv.xmc1p )
set sl = ( $sl xdiv.xmd1n xdiv.xmd1p xdiv.xme1n xdiv.xme1p xdiv.xmf1n xdiv.xmf1p xdiv.xma2n )
set sl = ( $sl xdiv.xma2p xdiv.xmb2n xdiv.xmb2p xdiv.xmc2n xdiv.xmc2p xdiv.xmd2n xdiv.xmd2p )
set sl = ( $sl xdiv.xme2n xdiv.xme2p xdiv.xmf2n xdiv.xmf2p xdiv.xmgn xdiv.xmgp xdiv.xmgd )
set sl = ( $sl xdiv.xmhn xdiv.xmhp xdiv.xmhd xdiv.xms0n xdiv.xms0p xdiv.xms0d xdiv.xms1n )
set sl = ( $sl xdiv.xms1p xdiv.xms1d xdiv.xms2n xdiv.xms2p xdiv.xms2d xdiv.xms3n xdiv.xms3p )
set sl = ( $sl xdiv.xms3d xdiv.xmz0n xdiv.xmz0p xdiv.xmy0n xdiv.xmy0p xdiv.xmz1n xdiv.xmz1p )
set sl = ( $sl xdiv.xmy1n xdiv.xmy1p xdiv.xmz2n xdiv.xmz2p xdiv.xmy2n xdiv.xmy2p xdiv.xmz3n )
set sl = ( $sl xdiv.xmz3p xdiv.xmy3n xdiv.xmy3p xdiv.xmp0n xdiv.xmp0p xdiv.xmq0n xdiv.xmq0p )
set sl = ( $sl xdiv.xmr0n xdiv.xmr0p xdiv.xmt0n xdiv.xmt0p xdiv.xmp1n xdiv.xmp1p xdiv.xmq1n )
set sl = ( $sl xdiv.xmq1p xdiv.xmr1n xdiv.xmr1p xdiv.xmt1n xdiv.xmt1p xdiv.xmp2n xdiv.xmp2p )
set sl = ( $sl xdiv.xmq2n xdiv.xmq2p xdiv.xmr2n xdiv.xmr2p xdiv.xmt2n xdiv.xmt2p xdiv.xmp3n )
set sl = ( $sl xdiv.xmp3p xdiv.xmq3n xdiv.xmq3p xdiv.xmr3n xdiv.xmr3p xdiv.xmt3n xdiv.xmt3p )
set sl = ( $sl xdiv.xmw1n xdiv.xmw1p xdiv.xmw3n xdiv.xmw3p xdes.xman xdes.xmap xdes.xmbn )
set sl = ( $sl xdes.xmbp xdes.xmcn xdes.xmcp xdes.xmci xdes.xmdn xdes.xmdp xdes.xms0n xdes.xms0p )
set sl = ( $sl xdes.xms1n xdes.xms1p xdes.xms2n xdes.xms2p xdes.xmi0n xdes.xmi0p xdes.xmt0n )
set sl = ( $sl xdes.xmt0p xdes.xmi1n xdes.xmi1p xdes.xmt1n xdes.xmt1p xdes.xmi2n xdes.xmi2p )
set sl = ( $sl xdes.xmt2n xdes.xmt2p xdes.xms3n xdes.xms3p xdes.xmi3n xdes.xmi3p )
set sl = ( $sl xlsk.xmsa xlsk.xmsn xlsd.xmsa xlsd.xmsn )
let lv_mos_max_v = 0
let i = 1
while i le 168
  set na = $sa[$&i]
  set nb = $sb[$&i]
  set nc = $sc[$&i]
  set nd = $sd[$&i]
  let a = v($na)
  let b = v($nb)
  let c = v($nc)
  let d = v($nd)
  let hab = (a+b+abs(a-b))/2
  let hcd = (c+d+abs(c-d))/2
  let lab = (a+b-abs(a-b))/2
  let lcd = (c+d-abs(c-d))/2
  let sdiff = (hab+hcd+abs(hab-hcd))/2 - (lab+lcd-abs(lab-lcd))/2
  let s = vecmax(sdiff)
  if s gt lv_mos_max_v
    let lv_mos_max_v = s
  end
  if s gt 1.32
    set nl = $sl[$&i]
    echo "  over 1.32 V: $nl ($na $nb $nc $nd) $&s V"
  end
  let i = i + 1
end
print lv_mos_max_v
set ta = ( )
set ta = ( $ta xlsk.nb xlsk.nb xlsk.s xlsk.d1 xlsk.d2 xlsk.d1 xlsk.d2 xlsk.d2 xlsk.e xlsk.e ck ck )
set ta = ( $ta xlsd.nb xlsd.nb xlsd.s xlsd.d1 xlsd.d2 xlsd.d1 xlsd.d2 xlsd.d2 xlsd.e xlsd.e dinb )
set ta = ( $ta dinb )
set ta = ( $ta xlsk.ap xlsk.an xlsd.ap xlsd.an )
set tb = ( )
set tb = ( $tb xlsk.nb idle xlsk.nb xlsk.ap xlsk.an xlsk.d1 xlsk.d1 idle xlsk.d2 xlsk.d2 xlsk.e )
set tb = ( $tb xlsk.e xlsd.nb idle xlsd.nb xlsd.ap xlsd.an xlsd.d1 xlsd.d1 idle xlsd.d2 xlsd.d2 )
set tb = ( $tb xlsd.e xlsd.e )
set tb = ( $tb xlsk.pub xlsk.pub xlsd.pub xlsd.pub )
set tc = ( )
set tc = ( $tc vss0 vss0 vss0 xlsk.s xlsk.s vddk vddk vss0 vddk vss0 vddk vss0 vss0 vss0 vss0 )
set tc = ( $tc xlsd.s xlsd.s vddd vddd vss0 vddd vss0 vddd vss0 )
set tc = ( $tc xlsk.ba xlsk.bn xlsd.ba xlsd.bn )
set td = ( )
set td = ( $td vss0 vss0 vss0 vss0 vss0 vddk vddk vss0 vddk vss0 vddk vss0 vss0 vss0 vss0 vss0 )
set td = ( $td vss0 vddd vddd vss0 vddd vss0 vddd vss0 )
set td = ( $td vddk vddk vddd vddd )
set tl = ( )
set tl = ( $tl xlsk.xmb xlsk.xmnb xlsk.xmtl xlsk.xmn1 xlsk.xmn2 xlsk.xmp1 xlsk.xmp2 xlsk.xmpd )
set tl = ( $tl xlsk.xme1 xlsk.xme2 xlsk.xmo1 xlsk.xmo3 xlsd.xmb xlsd.xmnb xlsd.xmtl xlsd.xmn1 )
set tl = ( $tl xlsd.xmn2 xlsd.xmp1 xlsd.xmp2 xlsd.xmpd xlsd.xme1 xlsd.xme2 xlsd.xmo1 xlsd.xmo3 )
set tl = ( $tl xlsk.xmsa xlsk.xmsn xlsd.xmsa xlsd.xmsn )
let shifter_idle_stress_v = 0
let i = 1
while i le 28
  set na = $ta[$&i]
  set nb = $tb[$&i]
  set nc = $tc[$&i]
  set nd = $td[$&i]
  let a = v($na)
  let b = v($nb)
  let c = v($nc)
  let d = v($nd)
  let hab = (a+b+abs(a-b))/2
  let hcd = (c+d+abs(c-d))/2
  let lab = (a+b-abs(a-b))/2
  let lcd = (c+d-abs(c-d))/2
  let sdiff = (hab+hcd+abs(hab-hcd))/2 - (lab+lcd-abs(lab-lcd))/2
  meas tran s max sdiff from=123n to=126n
  if s gt shifter_idle_stress_v
    let shifter_idle_stress_v = s
  end
  let i = i + 1
end
print shifter_idle_stress_v
* this run's CPU (a report figure)
shell sh $ROOT/benches/cpu.sh
.endc
.end
