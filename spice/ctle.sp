* ctle: two identical ctle_stage leaves in cascade (F5: each stage's output CM equals its input CM,
* VCM = VCC - 0.65 V, so one leaf serves both). Both stages take the same code B2..B0 and the same
* tail reference IB (the IBC line of bias). Stage 1 is loaded by stage 2's input; stage 2 drives
* gm_summer's input pair (~30 fF a side).
.subckt ctle INP INN OUTP OUTN B0 B1 B2 IB VCC VDD VSS
X1 INP INN MIDP MIDN B0 B1 B2 IB VCC VDD VSS ctle_stage   ; stage 1, from term
X2 MIDP MIDN OUTP OUTN B0 B1 B2 IB VCC VDD VSS ctle_stage ; stage 2, into gm_summer
.ends ctle
