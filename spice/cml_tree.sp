* cml_tree: CML retimers, dividers, the 1:8 demultiplexing tree and the pruned error path.
* Ports (doc/blocks.md): DP DN EP EN CKP CKN L0P L0N L1P L1N L2P L2N L3P L3N L4P L4N L5P L5N
*                        L6P L6N L7P L7N LEP LEN K1P K1N IB VCC VSS
* D (lim_amp out) and E (err_preamp out) at 10 Gb/s, CK (clk_buf out) at 10 GHz, all CML logic.
* FF_D / FF_E take D / E on the rising edge of CK (CBS, CK through its followers).
* Dividers: each div2 is clocked on the inverted edge of its input (CK pins swapped), so its
* output's edges fall mid-bit of the data that the next stage samples:
*   C5 = CK/2 toggles after CK falls, C2 = C5/2 after C5 falls, C1 = C2/2 after C2 falls.
* Tree (demux12: Q0 the earlier bit, Q1 the later, both change after its CK rises):
*   stage 1 (C5):  DR  -> A0 (Q0), A1 (Q1)
*   stage 2 (C2):  A0 -> B0, B2 ; A1 -> B1, B3
*   stage 3 (C1):  Bj -> Lj (Q0), Lj+4 (Q1)
* so line k carries bit k of each group of 8 in time order (bit 0 of k = stage-1 output, bit 1 =
* stage-2 output, bit 2 = stage-3 output); the group boundary follows the dividers' start phase,
* the order does not.
* Error path = line 0 pruned: at each stage only the Q0 half of a demux12 (falling-edge cml_dff +
* latch transparent while CK high), same sizes and clocks as L0's path, so LE is the error sample
* of L0's bit with L0's timing whatever the dividers' start phase.
* K1 = C1 through a big latch kept transparent while C2 is low (C1 only moves then): it drives 10
* level shifters; lines change just after K1 rises, so the CMOS side samples on K1's falling edge.
* Clock nets: each net (CKB = the tree's CK input from clk_buf; C5, C2, C1 from the dividers) has
* one cml_ckfol, whose outputs (CBS, C5S, C2S, C1S: one Vbe down) clock every latch of that net;
* no latch repeats the followers or their bias divider (the design review of the training
* round, T9). Each follower pair is sized for its net's load (clock-pair bases and the trunk).
* Sizes (latch tail it): the rate halves at each stage, so the currents fall.
.subckt cml_tree DP DN EP EN CKP CKN L0P L0N L1P L1N L2P L2N L3P L3N L4P L4N L5P L5N L6P L6N
+ L7P L7N LEP LEN K1P K1N IB VCC VSS
* clock followers, one pair a net (ief each side, sized so that the follower's falling edge, ief /
* C_net, stays within about 0.3 of the net's half period at typ and 0.4 at slow):
*   CBS drives 6 clock pairs (FF_D, FF_E at 1 mA, /2 at 0.8 mA) and its trunk, ~110 fF a side;
*   C5S 10 (0.5 / 0.4 mA), ~110 fF; C2S 16 (0.4 / 0.3 mA and K1's 2 mA pair), ~250 fF;
*   C1S 23 (0.2 mA), ~220 fF. Followers at the density of the latches' own followers before
*   (nf units: 0.3 mA a unit on CBS, 0.16 on C5S, 0.09 on C2S, 0.05 on C1S), so the clock pairs'
*   bases sit where they were and the tails keep their Vce (at slow_cold the tails' headroom is
*   VCC - 2 Vbe - 0.2 V less the dip where the clock sides cross).
XFB CKP CKN CBSP CBSN IB VCC VSS cml_ckfol ief=1.5m nt=3 nf=5
XF5 C5P C5N C5SP C5SN IB VCC VSS cml_ckfol ief=0.8m nt=2 nf=5
XF2 C2P C2N C2SP C2SN IB VCC VSS cml_ckfol ief=0.7m nt=1 nf=8
XF1 C1P C1N C1SP C1SN IB VCC VSS cml_ckfol ief=0.5m nt=1 nf=10
* retimers at 10 GHz: 1 mA tails (0.3 V on 300 ohm, tau ~ 300 ohm x 25 fF ~ 8 ps)
XFFD DP DN CBSP CBSN DRP DRN IB VCC VSS cml_dff it=1m nt=2
XFFE EP EN CBSP CBSN ERP ERN IB VCC VSS cml_dff it=1m nt=2
* dividers: each drives its own master and the next net's follower pair
XDV1 CBSN CBSP C5P C5N IB VCC VSS div2 it=0.8m nt=2
XDV2 C5SN C5SP C2P C2N IB VCC VSS div2 it=0.5m nt=1
XDV3 C2SN C2SP C1P C1N IB VCC VSS div2 it=0.4m nt=1
* stage 1 at 5 GHz: 10 Gb/s in, 5 Gb/s out
XS1 DRP DRN C5SP C5SN A0P A0N A1P A1N IB VCC VSS demux12 it=0.4m nt=1
* stage 2 at 2.5 GHz
XS2A A0P A0N C2SP C2SN B0P B0N B2P B2N IB VCC VSS demux12 it=0.3m nt=1
XS2B A1P A1N C2SP C2SN B1P B1N B3P B3N IB VCC VSS demux12 it=0.3m nt=1
* stage 3 at 1.25 GHz: the lines
XS3A B0P B0N C1SP C1SN L0P L0N L4P L4N IB VCC VSS demux12 it=0.2m nt=1
XS3B B1P B1N C1SP C1SN L1P L1N L5P L5N IB VCC VSS demux12 it=0.2m nt=1
XS3C B2P B2N C1SP C1SN L2P L2N L6P L6N IB VCC VSS demux12 it=0.2m nt=1
XS3D B3P B3N C1SP C1SN L3P L3N L7P L7N IB VCC VSS demux12 it=0.2m nt=1
* error path: line 0 pruned, stage by stage as L0's path
XP1F ERP ERN C5SN C5SP EA1P EA1N IB VCC VSS cml_dff it=0.4m nt=1
XP1L EA1P EA1N C5SP C5SN EA0P EA0N IB VCC VSS cml_latch it=0.4m nt=1
XP2F EA0P EA0N C2SN C2SP EB1P EB1N IB VCC VSS cml_dff it=0.3m nt=1
XP2L EB1P EB1N C2SP C2SN EB0P EB0N IB VCC VSS cml_latch it=0.3m nt=1
XP3F EB0P EB0N C1SN C1SP EC1P EC1N IB VCC VSS cml_dff it=0.2m nt=1
XP3L EC1P EC1N C1SP C1SN LEP LEN IB VCC VSS cml_latch it=0.2m nt=1
* K1 buffer: 2 mA into 150 ohm for ~250 fF a side (10 shifters x 20 fF + wire), tau ~ 36 ps, so
* K1 rises ~10-20 ps before the lines (stage-3 latches: 1.5k x ~30 fF) change; its data is C1 at
* CML logic level, its clock C2S (swapped)
XK1 C1P C1N C2SN C2SP K1P K1N IB VCC VSS cml_latch it=2m nt=4 np=2
* estimated wiring of the tree's nets: the clock inputs run locally to their follower pair (C1 also
* to K1's data pair); the shifted trunks run to every latch of the net (~1 fF a clock pin more)
CwCKP CKP VSS 5f ; EST-WIRE
CwCKN CKN VSS 5f ; EST-WIRE
CwC5P C5P VSS 5f ; EST-WIRE
CwC5N C5N VSS 5f ; EST-WIRE
CwC2P C2P VSS 5f ; EST-WIRE
CwC2N C2N VSS 5f ; EST-WIRE
CwC1P C1P VSS 10f ; EST-WIRE
CwC1N C1N VSS 10f ; EST-WIRE
CwCBSP CBSP VSS 16f ; EST-WIRE
CwCBSN CBSN VSS 16f ; EST-WIRE
CwC5SP C5SP VSS 20f ; EST-WIRE
CwC5SN C5SN VSS 20f ; EST-WIRE
CwC2SP C2SP VSS 30f ; EST-WIRE
CwC2SN C2SN VSS 30f ; EST-WIRE
CwC1SP C1SP VSS 50f ; EST-WIRE
CwC1SN C1SN VSS 50f ; EST-WIRE
CwK1P K1P VSS 40f ; EST-WIRE
CwK1N K1N VSS 40f ; EST-WIRE
CwDRP DRP VSS 5f ; EST-WIRE
CwDRN DRN VSS 5f ; EST-WIRE
CwERP ERP VSS 5f ; EST-WIRE
CwERN ERN VSS 5f ; EST-WIRE
.ends cml_tree
