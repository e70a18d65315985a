// Model runs for the model bench
`timescale 1ns / 1fs

module frecon_model_tb;
  logic        en = 1'b0;
  logic        mode = 1'b0;
  real         vdd = 0.0;
  real         temp_c = 27.0;
  real         vddm;
  real         freq_hz;
  logic [11:0] taps;
  logic [1:0]  s;
  logic [1:0]  h;
  logic        q;

  frecon_model dut (.en, .mode, .vdd, .temp_c, .vddm, .freq_hz, .taps, .s, .h, .q);

  // Check that every rising tap is the one seven sites after the last
  logic [11:0] previous = '0;
  integer      last_tap = -1;
  integer      order_faults = 0;
  logic        order_watch = 1'b0;
  always @(taps) begin
    for (int k = 0; k < 12; k++)
      if (taps[k] && !previous[k]) begin
        if (order_watch && last_tap >= 0 && k != (last_tap + 7) % 12) order_faults++;
        last_tap = k;
      end
    previous = taps;
  end

  // Measure one mode at one supply from the model's own edges
  task automatic measure(input logic m5, input real supply);
    realtime first;
    realtime last;
    real     tap_freq;
    real     q_freq;
    mode = m5;
    vdd = supply;
    en = 1'b1;
    #1;
    if (freq_hz <= 0.0) begin
      $display("model %s vdd %.6f vddm %.6f freq_hz 0 q_ratio 0 order none", m5 ? "m5" : "m3", supply, vddm);
      return;
    end
    repeat (8) @(posedge taps[0]);
    last_tap = -1;
    order_faults = 0;
    order_watch = 1'b1;
    first = $realtime;
    repeat (64) @(posedge taps[0]);
    last = $realtime;
    tap_freq = 64.0 / (last - first) * 1.0e9;
    @(posedge q) first = $realtime;
    repeat (16) @(posedge q);
    q_freq = 16.0 / ($realtime - first) * 1.0e9;
    order_watch = 1'b0;
    $display("model %s vdd %.6f vddm %.6f freq_hz %.9e q_ratio %.6f order %s", m5 ? "m5" : "m3", supply, vddm,
             tap_freq, tap_freq / q_freq, order_faults == 0 ? "ok" : "bad");
  endtask

  // Stop a run whose taps have stopped
  initial begin
    #1.0e6;
    $fatal(1, "the model's taps stopped");
  end

  real vdd_low;
  real vdd_mid;
  real vdd_high;
  initial begin
    if (!$value$plusargs("vdd_low=%f", vdd_low) || !$value$plusargs("vdd=%f", vdd_mid) ||
        !$value$plusargs("vdd_high=%f", vdd_high) || !$value$plusargs("temp=%f", temp_c))
      $fatal(1, "give +vdd_low, +vdd, +vdd_high and +temp");
    for (int m = 0; m < 2; m++) begin
      measure(m[0], vdd_low);
      measure(m[0], vdd_mid);
      measure(m[0], vdd_high);
      $write("lags %s", m ? "m5" : "m3");
      for (int k = 0; k < 12; k++) $write(" %.4f", dut.lag_deg(k));
      $write("\n");
    end
    $finish;
  end
endmodule
