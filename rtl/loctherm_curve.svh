// placeholder until scripts/curve.tcl runs
localparam logic signed [31:0] CURVE_K0 = -32'sd196608;
localparam logic signed [31:0] CURVE_K1 = 32'sd675840;
localparam logic signed [31:0] CURVE_K2 = 32'sd0;
