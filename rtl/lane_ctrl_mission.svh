// PLACEHOLDER until benches/choose_mission.py writes this file with the chosen codes and their run.
// The CTLE codes at reset: CTLE_MISSION (10 Gb/s register) and CTLE_HALF (5 Gb/s register);
// 3'd3 and 3'd1 are not chosen values.
localparam logic [2:0] CTLE_MISSION = 3'd3;
localparam logic [2:0] CTLE_HALF = 3'd1;
