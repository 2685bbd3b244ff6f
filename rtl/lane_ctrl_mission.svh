// PLACEHOLDER until the link model's choice script writes this file with the chosen code and its run.
// The mission CTLE code (CTLE_CODE reset value at 10 Gb/s); 3'd3 is not a chosen value.
localparam logic [2:0] CTLE_MISSION = 3'd3;
