// Mesh taps and prescaler
`timescale 1ns / 1fs

module frecon_taps (
    input  logic        run,
    input  real         freq_hz,
    input  real         duty,
    input  real         d_s,
    input  real         d_h,
    output logic [11:0] taps,
    output logic [1:0]  s,
    output logic [1:0]  h,
    output logic        q);

  // Run each tap at its wound lag, 210 deg a stage
  for (genvar k = 0; k < 12; k++) begin : tap
    always begin
      taps[k] = 1'b0;
      wait (run);
      #(((210 * k) % 360) / 360.0 * 1.0e9 / freq_hz);
      while (run) begin
        taps[k] = 1'b1;
        #(duty * 1.0e9 / freq_hz);
        taps[k] = 1'b0;
        #((1.0 - duty) * 1.0e9 / freq_hz);
      end
    end
  end

  // Divide t6 by 4 in a Johnson ring
  initial s = 2'b00;
  always @(posedge taps[6]) s <= #(d_s * 1.0e9) {s[0], ~s[1]};

  // Copy s half a period later
  initial h = 2'b00;
  always @(posedge taps[0]) h <= #(d_h * 1.0e9) s;

  assign q = s[1];
endmodule
