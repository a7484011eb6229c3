// Slice switch-off cycles, counted in integration cycles k
localparam int FAST_K1 = 23;
localparam int FAST_K2 = 63;
localparam int FAST_K3 = 91;
localparam int SLOW_K1 = 106;
localparam int SLOW_K2 = 239;
localparam int SLOW_K3 = 358;
