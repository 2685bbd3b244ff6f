Second review of the plan: cases that held
==========================================

Cases from a second reading of the plan and the specification, each checked here with the
shortest run that shows it, where a part exists to run. The first review's findings (F1 to F11)
are in the review table, ``doc/design-review.md``.

1. Quiet-input check mistaken for a live input
----------------------------------------------
*Held for the plan; built in lane_ctrl* (offset calibration judges a live input by the spread of
ERR_CODE; logic bench cases offset_converge, with a quiet input and +20 mV of offset, and
live_at_cal). With a fixed error threshold of about 10 mV before trimming, a
part whose own offset at SUM exceeds the threshold hits on every sample, is flagged as a live
input, retries, and never trims, though the trim range covers it. About a fifth of parts at the
12 mV sigma that the plan allows. Rule for lane_ctrl's offset calibration (recorded in
``signoff/pending``): judge a live input by the spread of ERR_CODE between the all-hits and the
no-hits thresholds, not by hits at one threshold; a logic case with a quiet input and +20 mV of
offset must calibrate. (The rule's line in ``signoff/pending`` went when the logic was built.)

2. Tap training on a partner still in electrical idle
------------------------------------------------------
*Held for the plan; built in lane_ctrl* (state WAIT_SIGNAL; logic bench cases late_data and
sequencer). The sequencer went from OFFSET_CAL straight to TAP_TRAIN, so
LMS could train on noise and the loop could enter MISSION with meaningless codes. Rule for the
sequencer (recorded in ``signoff/pending``): a WAIT_SIGNAL state between OFFSET_CAL and TAP_TRAIN,
left only on a sustained live input seen by the error comparator, with a flagged time-out; a logic
case where data arrives late. (The rule's line in ``signoff/pending`` went when the logic was
built.)

3. A dead lane passes the PRBS7 rows
------------------------------------
*Held for the plan; fixed in the bench's checker.* A lane stuck at zero seeds the PRBS7 checker
with 0000000, which predicts zeros for ever. The C++ checker of the lane benches
(``model/src/prbs.cpp``) refuses an all-zero seed and drops lock on a run of zeros longer than the
pattern allows (6 for PRBS7, 30 for PRBS31); the measurement tests hold a dead lane (0 bits), a lane
stuck at one, and a burst of zeros. The fault ``dead_lane_accepted`` of ``signoff/lane.toml`` plants
the old checker in a copy and the tests must catch it. lane_ctrl's on-chip PRBS checkers refuse the
all-zero seed too (logic bench case dead_lane; the fault ``rtl_checker_accepts_zeros`` plants the
old rule in a copy of ``rtl/lane_prbs_chk.sv``, and the logic bench must then miss its cases).

4. The second CTLE stage's switches in idle
-------------------------------------------
*Held; still open and listed.* Shortest run: the CTLE with bias and term at the fast corner, IDLE
high, code 0 (every switch on), operating point. Stage 1's keep-alive current drops almost nothing
in its loads, so stage 2's inputs sit at 2.56 V and its emitters, the switches' sources and drains,
at 1.70 V, with the gates at 0 V: 1.70 V across a 1.2 V device (limit 1.32 V), and its source
junction forward-biased against the n-well on VDD. Stage 1's switches see 1.11 V. The fix (switch
gates to VDD in idle, n-wells returned to VDD through about 10 kΩ, gates released on wake once
stage 1's common mode has settled) needs an idle input at the CTLE and comes with idle closure;
until then the case stands in ``signoff/pending`` and the stress row ``lv_mos_voltage`` stays
pending.

5. No timing agreed between D/E and CLKW
----------------------------------------
*Held for the plan; fixed in the deserialiser, the flow part not built yet.* ``cmos_deser4`` loads
its output register on CKW's falling edge, so D and E change half a word-clock period before the
logic's rising edge. Measured by hand (back-end deck, 10 fF loads): Q changes 177 to 241 ps after
CKW falls at typ, 250 to 339 ps at slow and 128 to 172 ps at fast. Those figures become the flow's
input delays when the logic's OpenROAD flow is built (recorded in ``signoff/pending``).
