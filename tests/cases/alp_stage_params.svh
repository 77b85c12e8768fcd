// Hand-written test case of the alp_stage_model parameters, plausible values, not from block runs
localparam real VDD = 1.2;
localparam real T_CLK = 100e-9;

localparam real C1 = 2e-12;
localparam real C2 = 2e-12;
localparam real C3 = 0.375e-12;
localparam real CL = 1e-12;
localparam real CX = 1.6e-12;
localparam real CO = 0.15e-12;
localparam real CB = 0.03e-12;

localparam real R_SOURCE = 200.0;
localparam real VCM_IN = 0.6;

localparam real VOS = 0.2e-3;
localparam real TAU_P = 0.4e-9;
localparam real GM = 2.5e-3;

localparam real D_CLK_P1E_FALL = 0.55e-9;
localparam real D_CLK_P1_FALL = 1.05e-9;
localparam real D_CLK_P0_RISE = 1.3e-9;
localparam real P0_WIDTH = 1.66e-9;
localparam real D_CLK_P2_RISE = 3.2e-9;
localparam real D_CLK_P2E_RISE = 3.3e-9;
localparam real D_CLK_P2E_FALL = 0.55e-9;
localparam real D_CLK_P2_FALL = 1.05e-9;
localparam real D_CLK_P1_RISE = 1.6e-9;
localparam real D_CLK_P1E_RISE = 1.7e-9;

// 80 uA tail current by 0.1 V, clamp diodes above 0.15 V
localparam int OTA_POINTS = 39;
real OTA_VID [OTA_POINTS];
real OTA_ID [OTA_POINTS];
initial OTA_VID = '{
    -0.600, -0.500, -0.400, -0.300, -0.250, -0.200, -0.150, -0.125, -0.100, -0.080,
    -0.060, -0.050, -0.040, -0.030, -0.025, -0.020, -0.015, -0.010, -0.005, 0.000,
    0.005, 0.010, 0.015, 0.020, 0.025, 0.030, 0.040, 0.050, 0.060, 0.080,
    0.100, 0.125, 0.150, 0.200, 0.250, 0.300, 0.400, 0.500, 0.600};
initial OTA_ID = '{
    -600.00e-6, -436.69e-6, -295.33e-6, -180.07e-6, -134.47e-6, -99.26e-6, -79.99e-6, -79.94e-6,
    -79.69e-6, -78.93e-6, -76.32e-6, -73.27e-6, -67.86e-6, -58.73e-6, -52.27e-6, -44.37e-6,
    -34.98e-6, -24.22e-6, -12.40e-6, 0.00e-6, 12.40e-6, 24.22e-6, 34.98e-6, 44.37e-6,
    52.27e-6, 58.73e-6, 67.86e-6, 73.27e-6, 76.32e-6, 78.93e-6, 79.69e-6, 79.94e-6,
    79.99e-6, 99.26e-6, 134.47e-6, 180.07e-6, 295.33e-6, 436.69e-6, 600.00e-6};

localparam int GAIN_POINTS = 5;
real GAIN_VOD [GAIN_POINTS];
real GAIN_DB [GAIN_POINTS];
initial GAIN_VOD = '{-0.8, -0.4, 0.0, 0.4, 0.8};
initial GAIN_DB = '{60.0, 66.0, 68.0, 66.0, 60.0};

localparam int RON_POINTS = 5;
real RON_LEVEL [RON_POINTS];
real RON_S1 [RON_POINTS];
initial RON_LEVEL = '{0.2, 0.4, 0.6, 0.8, 1.0};
initial RON_S1 = '{900.0, 500.0, 400.0, 450.0, 700.0};
