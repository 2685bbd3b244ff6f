* ctle bench: two-stage CTLE (spice/ctle.sp), ac per code, boost from DC (1 MHz) to 5 GHz
* Eight copies of the ctle, one per CTLE code (codes as DC levels 0/VDD), each from its own VCC
* source, driven by an ideal differential ac source (1 V diff) at CM = VCM = VCC - 0.65 V and loaded
* by gm_summer's input (30 fF a side). Tail reference: the lane's bias (spice/bias.sp) from a
* 100 uA IREF, IDLE low; every copy's IB on its IBC line.
* Prints boost_db (code 7), boost_db_c0..c7, dc_gain_db_c0..c7, stage-1 boost, output and
* mid-point CM per code, IB line voltage, power_mw (VCC power of one two-stage ctle at code 7), and
* at code 7 the emitter CMs of both stages and the resting Vce of their tails and cascodes (the
* smallest Vce under the lane's swing comes from a transient run, design notes).
.include spice/ctle.sp
Vd vdd 0 {vdd}
Vz zero 0 0
Vcm cm 0 {vcc-0.65}
Vcc0 vcc0 0 {vcc}
Vip0 i0p cm dc 0 ac 0.5
Vin0 i0n cm dc 0 ac -0.5
X0 i0p i0n o0p o0n zero zero zero ib vcc0 vdd 0 ctle
CLp0 o0p 0 30f
CLn0 o0n 0 30f
Vcc1 vcc1 0 {vcc}
Vip1 i1p cm dc 0 ac 0.5
Vin1 i1n cm dc 0 ac -0.5
X1 i1p i1n o1p o1n vdd zero zero ib vcc1 vdd 0 ctle
CLp1 o1p 0 30f
CLn1 o1n 0 30f
Vcc2 vcc2 0 {vcc}
Vip2 i2p cm dc 0 ac 0.5
Vin2 i2n cm dc 0 ac -0.5
X2 i2p i2n o2p o2n zero vdd zero ib vcc2 vdd 0 ctle
CLp2 o2p 0 30f
CLn2 o2n 0 30f
Vcc3 vcc3 0 {vcc}
Vip3 i3p cm dc 0 ac 0.5
Vin3 i3n cm dc 0 ac -0.5
X3 i3p i3n o3p o3n vdd vdd zero ib vcc3 vdd 0 ctle
CLp3 o3p 0 30f
CLn3 o3n 0 30f
Vcc4 vcc4 0 {vcc}
Vip4 i4p cm dc 0 ac 0.5
Vin4 i4n cm dc 0 ac -0.5
X4 i4p i4n o4p o4n zero zero vdd ib vcc4 vdd 0 ctle
CLp4 o4p 0 30f
CLn4 o4n 0 30f
Vcc5 vcc5 0 {vcc}
Vip5 i5p cm dc 0 ac 0.5
Vin5 i5n cm dc 0 ac -0.5
X5 i5p i5n o5p o5n vdd zero vdd ib vcc5 vdd 0 ctle
CLp5 o5p 0 30f
CLn5 o5n 0 30f
Vcc6 vcc6 0 {vcc}
Vip6 i6p cm dc 0 ac 0.5
Vin6 i6n cm dc 0 ac -0.5
X6 i6p i6n o6p o6n zero vdd vdd ib vcc6 vdd 0 ctle
CLp6 o6p 0 30f
CLn6 o6n 0 30f
Vcc7 vcc7 0 {vcc}
Vip7 i7p cm dc 0 ac 0.5
Vin7 i7n cm dc 0 ac -0.5
X7 i7p i7n o7p o7n vdd vdd vdd ib vcc7 vdd 0 ctle
CLp7 o7p 0 30f
CLn7 o7n 0 30f
* the lane's bias on its own VCC source (its power is not in power_mw): IREF 100 uA drawn out of
* the IREF pin, IDLE low; IB of every copy on its IBC line; the DAC reference outputs into 0 V
Vcb vcb 0 {vcc}
IIREF iref 0 100u
Vidle idle 0 0
Xbias iref ib ibl ibd irtap irlat irerr irofs idle vcb vdd 0 bias
Vrtap irtap 0 0
Vrlat irlat 0 0
Vrerr irerr 0 0
Vrofs irofs 0 0
* starting guess for the operating point of every copy (the op of eight two-stage copies with the
* kit's self-heating HBTs does not always converge from zero): CMs, emitters, tail collectors, VCASC
.nodeset v(x0.midp)={vcc-0.67} v(x0.midn)={vcc-0.67} v(o0p)={vcc-0.67} v(o0n)={vcc-0.67} v(x0.x1.ep)={vcc-1.45} v(x0.x1.en)={vcc-1.45} v(x0.x1.tp)={0.57*vcc-0.83} v(x0.x1.tn)={0.57*vcc-0.83} v(x0.x1.vcasc)={0.57*vcc} v(x0.x2.ep)={vcc-1.45} v(x0.x2.en)={vcc-1.45} v(x0.x2.tp)={0.57*vcc-0.83} v(x0.x2.tn)={0.57*vcc-0.83} v(x0.x2.vcasc)={0.57*vcc}
.nodeset v(x1.midp)={vcc-0.67} v(x1.midn)={vcc-0.67} v(o1p)={vcc-0.67} v(o1n)={vcc-0.67} v(x1.x1.ep)={vcc-1.45} v(x1.x1.en)={vcc-1.45} v(x1.x1.tp)={0.57*vcc-0.83} v(x1.x1.tn)={0.57*vcc-0.83} v(x1.x1.vcasc)={0.57*vcc} v(x1.x2.ep)={vcc-1.45} v(x1.x2.en)={vcc-1.45} v(x1.x2.tp)={0.57*vcc-0.83} v(x1.x2.tn)={0.57*vcc-0.83} v(x1.x2.vcasc)={0.57*vcc}
.nodeset v(x2.midp)={vcc-0.67} v(x2.midn)={vcc-0.67} v(o2p)={vcc-0.67} v(o2n)={vcc-0.67} v(x2.x1.ep)={vcc-1.45} v(x2.x1.en)={vcc-1.45} v(x2.x1.tp)={0.57*vcc-0.83} v(x2.x1.tn)={0.57*vcc-0.83} v(x2.x1.vcasc)={0.57*vcc} v(x2.x2.ep)={vcc-1.45} v(x2.x2.en)={vcc-1.45} v(x2.x2.tp)={0.57*vcc-0.83} v(x2.x2.tn)={0.57*vcc-0.83} v(x2.x2.vcasc)={0.57*vcc}
.nodeset v(x3.midp)={vcc-0.67} v(x3.midn)={vcc-0.67} v(o3p)={vcc-0.67} v(o3n)={vcc-0.67} v(x3.x1.ep)={vcc-1.45} v(x3.x1.en)={vcc-1.45} v(x3.x1.tp)={0.57*vcc-0.83} v(x3.x1.tn)={0.57*vcc-0.83} v(x3.x1.vcasc)={0.57*vcc} v(x3.x2.ep)={vcc-1.45} v(x3.x2.en)={vcc-1.45} v(x3.x2.tp)={0.57*vcc-0.83} v(x3.x2.tn)={0.57*vcc-0.83} v(x3.x2.vcasc)={0.57*vcc}
.nodeset v(x4.midp)={vcc-0.67} v(x4.midn)={vcc-0.67} v(o4p)={vcc-0.67} v(o4n)={vcc-0.67} v(x4.x1.ep)={vcc-1.45} v(x4.x1.en)={vcc-1.45} v(x4.x1.tp)={0.57*vcc-0.83} v(x4.x1.tn)={0.57*vcc-0.83} v(x4.x1.vcasc)={0.57*vcc} v(x4.x2.ep)={vcc-1.45} v(x4.x2.en)={vcc-1.45} v(x4.x2.tp)={0.57*vcc-0.83} v(x4.x2.tn)={0.57*vcc-0.83} v(x4.x2.vcasc)={0.57*vcc}
.nodeset v(x5.midp)={vcc-0.67} v(x5.midn)={vcc-0.67} v(o5p)={vcc-0.67} v(o5n)={vcc-0.67} v(x5.x1.ep)={vcc-1.45} v(x5.x1.en)={vcc-1.45} v(x5.x1.tp)={0.57*vcc-0.83} v(x5.x1.tn)={0.57*vcc-0.83} v(x5.x1.vcasc)={0.57*vcc} v(x5.x2.ep)={vcc-1.45} v(x5.x2.en)={vcc-1.45} v(x5.x2.tp)={0.57*vcc-0.83} v(x5.x2.tn)={0.57*vcc-0.83} v(x5.x2.vcasc)={0.57*vcc}
.nodeset v(x6.midp)={vcc-0.67} v(x6.midn)={vcc-0.67} v(o6p)={vcc-0.67} v(o6n)={vcc-0.67} v(x6.x1.ep)={vcc-1.45} v(x6.x1.en)={vcc-1.45} v(x6.x1.tp)={0.57*vcc-0.83} v(x6.x1.tn)={0.57*vcc-0.83} v(x6.x1.vcasc)={0.57*vcc} v(x6.x2.ep)={vcc-1.45} v(x6.x2.en)={vcc-1.45} v(x6.x2.tp)={0.57*vcc-0.83} v(x6.x2.tn)={0.57*vcc-0.83} v(x6.x2.vcasc)={0.57*vcc}
.nodeset v(x7.midp)={vcc-0.67} v(x7.midn)={vcc-0.67} v(o7p)={vcc-0.67} v(o7n)={vcc-0.67} v(x7.x1.ep)={vcc-1.45} v(x7.x1.en)={vcc-1.45} v(x7.x1.tp)={0.57*vcc-0.83} v(x7.x1.tn)={0.57*vcc-0.83} v(x7.x1.vcasc)={0.57*vcc} v(x7.x2.ep)={vcc-1.45} v(x7.x2.en)={vcc-1.45} v(x7.x2.tp)={0.57*vcc-0.83} v(x7.x2.tn)={0.57*vcc-0.83} v(x7.x2.vcasc)={0.57*vcc}
* Operating point and ac solver: noopiter (straight to gmin stepping; direct Newton from the
* nodesets failed at slow and dynamic gmin stepping then failed too, so that true gmin stepping
* solved it) and KLU. Each op (the explicit one and the ac's own) took about 2100 iterations at
* 41 ms with the default solver, 225 CPU-s for the bench at slow in CI; under KLU dynamic gmin
* stepping solves it in 890 iterations at 12 ms. Every printed figure within a relative 3e-9 of the
* former deck's at typ, slow and fast; 11 / 28 / 15 CPU-s against 42 / 225 / 120 (signoff sim).
.option noopiter klu
.control
set num_threads=1
op
let cmmid0 = (v(x0.midp)+v(x0.midn))/2
let cmout0 = (v(o0p)+v(o0n))/2
print cmmid0 cmout0
let cmmid1 = (v(x1.midp)+v(x1.midn))/2
let cmout1 = (v(o1p)+v(o1n))/2
print cmmid1 cmout1
let cmmid2 = (v(x2.midp)+v(x2.midn))/2
let cmout2 = (v(o2p)+v(o2n))/2
print cmmid2 cmout2
let cmmid3 = (v(x3.midp)+v(x3.midn))/2
let cmout3 = (v(o3p)+v(o3n))/2
print cmmid3 cmout3
let cmmid4 = (v(x4.midp)+v(x4.midn))/2
let cmout4 = (v(o4p)+v(o4n))/2
print cmmid4 cmout4
let cmmid5 = (v(x5.midp)+v(x5.midn))/2
let cmout5 = (v(o5p)+v(o5n))/2
print cmmid5 cmout5
let cmmid6 = (v(x6.midp)+v(x6.midn))/2
let cmout6 = (v(o6p)+v(o6n))/2
print cmmid6 cmout6
let cmmid7 = (v(x7.midp)+v(x7.midn))/2
let cmout7 = (v(o7p)+v(o7n))/2
print cmmid7 cmout7
let power_mw = -v(vcc7)*i(vcc7)*1000
print power_mw
let ep1_c7 = v(x7.x1.ep)
let ep2_c7 = v(x7.x2.ep)
let vcasc_c7 = v(x7.x1.vcasc)
print ep1_c7 ep2_c7 vcasc_c7
let vce_casc1_c7 = v(x7.x1.ep)-v(x7.x1.tp)
let vce_tail1_c7 = v(x7.x1.tp)-v(x7.x1.tpa)
let vce_casc2_c7 = v(x7.x2.ep)-v(x7.x2.tp)
let vce_tail2_c7 = v(x7.x2.tp)-v(x7.x2.tpa)
print vce_casc1_c7 vce_tail1_c7 vce_casc2_c7 vce_tail2_c7
let ib_v = v(ib)
print ib_v
ac dec 40 1e6 20e9
let g0 = db(v(o0p)-v(o0n))
let s0 = db(v(x0.midp)-v(x0.midn))
meas ac gdc0 find g0 at=1e6
meas ac g50 find g0 at=5e9
meas ac sdc0 find s0 at=1e6
meas ac s50 find s0 at=5e9
let boost_db_c0 = g50-gdc0
let stage1_boost_db_c0 = s50-sdc0
let dc_gain_db_c0 = gdc0
print boost_db_c0 stage1_boost_db_c0 dc_gain_db_c0
let g1 = db(v(o1p)-v(o1n))
let s1 = db(v(x1.midp)-v(x1.midn))
meas ac gdc1 find g1 at=1e6
meas ac g51 find g1 at=5e9
meas ac sdc1 find s1 at=1e6
meas ac s51 find s1 at=5e9
let boost_db_c1 = g51-gdc1
let stage1_boost_db_c1 = s51-sdc1
let dc_gain_db_c1 = gdc1
print boost_db_c1 stage1_boost_db_c1 dc_gain_db_c1
let g2 = db(v(o2p)-v(o2n))
let s2 = db(v(x2.midp)-v(x2.midn))
meas ac gdc2 find g2 at=1e6
meas ac g52 find g2 at=5e9
meas ac sdc2 find s2 at=1e6
meas ac s52 find s2 at=5e9
let boost_db_c2 = g52-gdc2
let stage1_boost_db_c2 = s52-sdc2
let dc_gain_db_c2 = gdc2
print boost_db_c2 stage1_boost_db_c2 dc_gain_db_c2
let g3 = db(v(o3p)-v(o3n))
let s3 = db(v(x3.midp)-v(x3.midn))
meas ac gdc3 find g3 at=1e6
meas ac g53 find g3 at=5e9
meas ac sdc3 find s3 at=1e6
meas ac s53 find s3 at=5e9
let boost_db_c3 = g53-gdc3
let stage1_boost_db_c3 = s53-sdc3
let dc_gain_db_c3 = gdc3
print boost_db_c3 stage1_boost_db_c3 dc_gain_db_c3
let g4 = db(v(o4p)-v(o4n))
let s4 = db(v(x4.midp)-v(x4.midn))
meas ac gdc4 find g4 at=1e6
meas ac g54 find g4 at=5e9
meas ac sdc4 find s4 at=1e6
meas ac s54 find s4 at=5e9
let boost_db_c4 = g54-gdc4
let stage1_boost_db_c4 = s54-sdc4
let dc_gain_db_c4 = gdc4
print boost_db_c4 stage1_boost_db_c4 dc_gain_db_c4
let g5 = db(v(o5p)-v(o5n))
let s5 = db(v(x5.midp)-v(x5.midn))
meas ac gdc5 find g5 at=1e6
meas ac g55 find g5 at=5e9
meas ac sdc5 find s5 at=1e6
meas ac s55 find s5 at=5e9
let boost_db_c5 = g55-gdc5
let stage1_boost_db_c5 = s55-sdc5
let dc_gain_db_c5 = gdc5
print boost_db_c5 stage1_boost_db_c5 dc_gain_db_c5
let g6 = db(v(o6p)-v(o6n))
let s6 = db(v(x6.midp)-v(x6.midn))
meas ac gdc6 find g6 at=1e6
meas ac g56 find g6 at=5e9
meas ac sdc6 find s6 at=1e6
meas ac s56 find s6 at=5e9
let boost_db_c6 = g56-gdc6
let stage1_boost_db_c6 = s56-sdc6
let dc_gain_db_c6 = gdc6
print boost_db_c6 stage1_boost_db_c6 dc_gain_db_c6
let g7 = db(v(o7p)-v(o7n))
let s7 = db(v(x7.midp)-v(x7.midn))
meas ac gdc7 find g7 at=1e6
meas ac g57 find g7 at=5e9
meas ac sdc7 find s7 at=1e6
meas ac s57 find s7 at=5e9
let boost_db_c7 = g57-gdc7
let stage1_boost_db_c7 = s57-sdc7
let dc_gain_db_c7 = gdc7
print boost_db_c7 stage1_boost_db_c7 dc_gain_db_c7
let boost_db = boost_db_c7
print boost_db
* this run's CPU for .ci/run's table of CPU-minutes per bench (a report figure)
shell sh $ROOT/benches/cpu.sh
.endc
.end
