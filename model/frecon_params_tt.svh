// frecon model parameters at tt, written by benches/model.py

localparam real GAIN_M3 = 1.61496254e+09;
localparam real GAIN_M5 = 1.61175764e+09;
localparam real ALPHA = 1.74284262;
localparam real THRESHOLD = 0.423688095;
localparam real THRESHOLD_TEMP = -0.000687188719;
localparam real MOBILITY_EXPONENT = 1.02969644;
localparam real FIT_TEMP = 27;
localparam real HEADER_SIEMENS = 0.188774637;
localparam real HEADER_ON = 0.161912159;
localparam real SWITCHED_FARADS = 1.10227193e-12;
localparam real DUTY_M3 = 0.547582369;
localparam real DUTY_M5 = 0.54745769;
localparam real DELAY_S_M3 = 1.0401462e-10;
localparam real DELAY_S_M5 = 1.11940938e-10;
localparam real DELAY_H_M3 = 1.66780761e-10;
localparam real DELAY_H_M5 = 1.65725888e-10;

function automatic real lag_m3_deg(input integer tap);
  case (tap)
    0: return 0.000000;
    1: return 210.090032;
    2: return 60.189569;
    3: return 270.047500;
    4: return 119.991234;
    5: return 330.085831;
    6: return 180.186533;
    7: return 30.057481;
    8: return 239.923674;
    9: return 89.942221;
    10: return 300.021375;
    11: return 150.320542;
    default: return 0.0;
  endcase
endfunction

function automatic real lag_m5_deg(input integer tap);
  case (tap)
    0: return 0.000000;
    1: return 210.036898;
    2: return 60.066490;
    3: return 269.833578;
    4: return 120.402840;
    5: return 330.240937;
    6: return 180.154325;
    7: return 29.995957;
    8: return 239.785738;
    9: return 89.841080;
    10: return 299.873069;
    11: return 150.273387;
    default: return 0.0;
  endcase
endfunction
