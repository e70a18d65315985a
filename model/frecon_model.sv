// Header and mesh, real-number model
`timescale 1ns / 1fs

`ifndef FRECON_PARAMS
`define FRECON_PARAMS "frecon_params_tt.svh"
`endif

module frecon_model (
    input  logic        en,
    input  logic        mode,
    input  real         vdd,
    input  real         temp_c,
    output real         vddm,
    output real         freq_hz,
    output logic [11:0] taps,
    output logic [1:0]  s,
    output logic [1:0]  h,
    output logic        q);

  `include `FRECON_PARAMS

  real  duty;
  real  d_s;
  real  d_h;
  logic run;

  // Mesh frequency, alpha-power law with threshold and mobility following temperature
  function automatic real mesh_freq(input logic m5, input real supply, input real celsius);
    real threshold_now;
    real mobility;
    threshold_now = THRESHOLD + THRESHOLD_TEMP * (celsius - FIT_TEMP);
    if (supply <= threshold_now) return 0.0;
    mobility = $pow((celsius + 273.15) / (FIT_TEMP + 273.15), -MOBILITY_EXPONENT);
    return (m5 ? GAIN_M5 : GAIN_M3) * mobility * $pow(supply - threshold_now, ALPHA) / supply;
  endfunction

  // Phase lag of a tap behind t0 in degrees
  function automatic real lag_deg(input integer tap);
    return mode ? lag_m5_deg(tap) : lag_m3_deg(tap);
  endfunction

  // Settle VDDM against the header drop, VDDM = VDD - R C VDDM f
  always @(en, mode, vdd, temp_c) begin
    real header_ohms;
    real low;
    real high;
    real middle;
    header_ohms = vdd > HEADER_ON ? 1.0 / (HEADER_SIEMENS * (vdd - HEADER_ON)) : 0.0;
    low = 0.0;
    high = vdd;
    repeat (80) begin
      middle = (low + high) / 2.0;
      if (middle + header_ohms * SWITCHED_FARADS * middle * mesh_freq(mode, middle, temp_c) > vdd) high = middle;
      else low = middle;
    end
    // Leave the mesh off while the header can't turn on
    vddm = en && vdd > HEADER_ON ? low : 0.0;
    freq_hz = vddm > 0.0 ? mesh_freq(mode, low, temp_c) : 0.0;
    duty = mode ? DUTY_M5 : DUTY_M3;
    d_s = mode ? DELAY_S_M5 : DELAY_S_M3;
    d_h = mode ? DELAY_H_M5 : DELAY_H_M3;
    run = freq_hz > 0.0;
  end

  frecon_taps mesh_taps (
      .run    (run),
      .freq_hz(freq_hz),
      .duty   (duty),
      .d_s    (d_s),
      .d_h    (d_h),
      .taps   (taps),
      .s      (s),
      .h      (h),
      .q      (q));
endmodule
