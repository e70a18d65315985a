// frecon model parameters at ff_cold, a test case

localparam real GAIN_M3 = 2e+09;
localparam real GAIN_M5 = 1.9e+09;
localparam real ALPHA = 2;
localparam real THRESHOLD = 0.2;
localparam real THRESHOLD_TEMP = -0.001;
localparam real MOBILITY_EXPONENT = 1;
localparam real FIT_TEMP = 27;
localparam real HEADER_SIEMENS = 0.2;
localparam real HEADER_ON = 0.3;
localparam real SWITCHED_FARADS = 0;
localparam real DUTY_M3 = 0.5;
localparam real DUTY_M5 = 0.5;
localparam real DELAY_S_M3 = 1e-10;
localparam real DELAY_S_M5 = 1e-10;
localparam real DELAY_H_M3 = 1.5e-10;
localparam real DELAY_H_M5 = 1.5e-10;
