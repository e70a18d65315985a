// frecon model parameters at tt, written by benches/model.py

localparam real GAIN_M3 = 1.54495041e+09;
localparam real GAIN_M5 = 1.54251331e+09;
localparam real ALPHA = 1.74653034;
localparam real THRESHOLD = 0.423688095;
localparam real THRESHOLD_TEMP = -0.000687188719;
localparam real MOBILITY_EXPONENT = 1.02969644;
localparam real FIT_TEMP = 27;
localparam real HEADER_SIEMENS = 0.188774637;
localparam real HEADER_ON = 0.161912159;
localparam real SWITCHED_FARADS = 1.15336316e-12;
localparam real DUTY_M3 = 0.546140498;
localparam real DUTY_M5 = 0.546033221;
localparam real DELAY_S_M3 = 1.72360202e-10;
localparam real DELAY_S_M5 = 1.72358953e-10;
localparam real DELAY_H_M3 = 2.09410248e-10;
localparam real DELAY_H_M5 = 2.13146559e-10;

function automatic real lag_m3_deg(input integer tap);
  case (tap)
    0: return 0.000000;
    1: return 210.053022;
    2: return 60.251478;
    3: return 269.936742;
    4: return 120.105821;
    5: return 330.242898;
    6: return 180.197004;
    7: return 29.999317;
    8: return 239.917849;
    9: return 89.838666;
    10: return 299.923861;
    11: return 150.393980;
    default: return 0.0;
  endcase
endfunction

function automatic real lag_m5_deg(input integer tap);
  case (tap)
    0: return 0.000000;
    1: return 210.011631;
    2: return 60.155748;
    3: return 269.772802;
    4: return 120.441226;
    5: return 330.368724;
    6: return 180.200400;
    7: return 29.947702;
    8: return 239.813914;
    9: return 89.745014;
    10: return 299.800974;
    11: return 150.327674;
    default: return 0.0;
  endcase
endfunction
