// frecon model parameters at tt, written by benches/model.py

localparam real GAIN_M3 = 1.72359224e+09;
localparam real GAIN_M5 = 1.72079278e+09;
localparam real ALPHA = 1.74414679;
localparam real THRESHOLD = 0.423688095;
localparam real THRESHOLD_TEMP = -0.000687188719;
localparam real MOBILITY_EXPONENT = 1.02969644;
localparam real FIT_TEMP = 27;
localparam real HEADER_SIEMENS = 0.188774637;
localparam real HEADER_ON = 0.161912159;
localparam real SWITCHED_FARADS = 1.00967574e-12;
localparam real DUTY_M3 = 0.51571009;
localparam real DUTY_M5 = 0.515632207;
localparam real DELAY_S_M3 = 1.07043836e-10;
localparam real DELAY_S_M5 = 1.10818838e-10;
localparam real DELAY_H_M3 = 1.65504225e-10;
localparam real DELAY_H_M5 = 1.55808912e-10;

function automatic real lag_m3_deg(input integer tap);
  case (tap)
    0: return 0.000000;
    1: return 210.034066;
    2: return 60.111521;
    3: return 269.938131;
    4: return 119.972965;
    5: return 330.043448;
    6: return 180.112851;
    7: return 29.948832;
    8: return 239.866954;
    9: return 89.846676;
    10: return 299.921694;
    11: return 150.263456;
    default: return 0.0;
  endcase
endfunction

function automatic real lag_m5_deg(input integer tap);
  case (tap)
    0: return 0.000000;
    1: return 210.009140;
    2: return 60.020656;
    3: return 269.777153;
    4: return 120.333467;
    5: return 330.172643;
    6: return 180.163442;
    7: return 29.917175;
    8: return 239.770037;
    9: return 89.752677;
    10: return 299.780611;
    11: return 150.190816;
    default: return 0.0;
  endcase
endfunction
