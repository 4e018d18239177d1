// Flat 10 dB, Rapp's law with 0.8 V and smoothness 2, 1 dB of 1 + S11
localparam real GAIN_10G_DB = 10;
localparam real LOW_CORNER_GHZ = 1e-6;
localparam real FEED_POLE_GHZ = 1;
localparam real FEED_ZERO_GHZ = 1;
localparam real LOSS_POLE_GHZ = 1;
localparam real LOSS_ZERO_GHZ = 1;
localparam real CE_ZERO_GHZ = 1e6;
localparam real CELL_POLE_GHZ = 1e6;
localparam real LINE_PAIR_GHZ = 1e6;
localparam real LINE_PAIR_Q = 1;
localparam real OUTPUT_SAT_V = 0.8;
localparam real SAT_SMOOTHNESS = 2;
localparam real MATCH_5G_DB = 1;
