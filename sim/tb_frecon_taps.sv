// Tap model testbench
`timescale 1ps/1fs

module tb_frecon_taps;

    logic        run;
    real         freq_hz, duty, d_s, d_h;
    logic [11:0] taps;
    logic [1:0]  s, h;
    logic        q;

    int  failed;
    real rise_time [12];
    real fall_time [12];
    real t6_rise, t6_fall, s_change, h_change;
    logic [1:0] s_seen, h_seen, s_at_fall;
    int  s_steps, bad_steps, h_bad;
    real q_rise_last, q_period;

    frecon_taps model (.run(run), .freq_hz(freq_hz), .duty(duty), .d_s(d_s), .d_h(d_h),
                       .taps(taps), .s(s), .h(h), .q(q));

    // Node at sorted position j is 7j mod 12
    function automatic int node_at(input int j);
        node_at = (7 * j) % 12;
    endfunction

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failed++;
            $display("FAIL %s", what);
        end else begin
            $display("pass %s", what);
        end
    endtask

    // Record the edges of every tap
    for (genvar g = 0; g < 12; g++) begin : edges
        always @(posedge taps[g]) rise_time[g] = $realtime;
        always @(negedge taps[g]) fall_time[g] = $realtime;
    end

    // Follow the prescaler
    always @(posedge taps[6]) t6_rise = $realtime;
    always @(negedge taps[6]) begin
        t6_fall = $realtime;
        s_at_fall = s;
    end
    always @(s) if ($realtime > 0) begin
        s_change = $realtime;
        s_steps++;
        if (s !== {s_seen[0], ~s_seen[1]}) bad_steps++;
        s_seen = s;
    end
    always @(h) if ($realtime > 0) begin
        h_change = $realtime;
        if (h !== s_at_fall) h_bad++;
    end
    always @(posedge q) begin
        q_period = $realtime - q_rise_last;
        q_rise_last = $realtime;
    end

    // Measure one setting and check every figure against it
    task automatic measure(input real f, input real high, input real ds, input real dh);
        real period, step, got_period, got_duty, got_ds, got_dh, worst_step;
        int  steps_before;
        freq_hz = f;
        duty = high;
        d_s = ds;
        d_h = dh;
        period = 1.0e12 / f;
        #(20.0 * period);
        @(posedge taps[0]);
        got_period = $realtime;
        @(posedge taps[0]);
        got_period = $realtime - got_period;
        @(negedge taps[0]);
        got_duty = ($realtime - rise_time[0]) / got_period;
        #(1.2 * period);
        worst_step = 0.0;
        for (int j = 1; j < 12; j++) begin
            step = rise_time[node_at(j)] - rise_time[node_at(j - 1)];
            if (step < 0.0) step += period;
            step = step / period * 12.0 - 1.0;
            if (step < 0.0) step = -step;
            if (step > worst_step) worst_step = step;
        end
        @(posedge taps[6]);
        #(0.99 * period);
        got_ds = s_change - t6_rise;
        got_dh = h_change - t6_fall;
        if (got_dh < 0.0) got_dh += period;
        $display("f %.4f GHz duty %.3f: period %.3f ps, duty %.4f, worst step error %.5f twelfths, s after %.2f ps, s_half after %.2f ps, q period %.2f ps",
                 f * 1e-9, high, got_period, got_duty, worst_step, got_ds, got_dh, q_period);
        check(got_period > period - 0.01 && got_period < period + 0.01, "period");
        check(got_duty > high - 1e-4 && got_duty < high + 1e-4, "duty");
        check(worst_step < 1e-4, "sorted order, 30 deg apart");
        check(got_ds > ds * 1e12 - 0.01 && got_ds < ds * 1e12 + 0.01, "s delay after t6 rises");
        check(got_dh > dh * 1e12 - 0.01 && got_dh < dh * 1e12 + 0.01, "s_half delay after t6 falls");
        check(q_period > 4.0 * period - 0.01 && q_period < 4.0 * period + 0.01, "q is f/4");
    endtask

    initial begin
        failed = 0;
        s_steps = 0;
        bad_steps = 0;
        h_bad = 0;
        s_seen = 2'b11;
        q_rise_last = 0.0;
        run = 1'b0;
        freq_hz = 1.0e9;
        duty = 0.5;
        d_s = 100e-12;
        d_h = 150e-12;
        #1000;
        check(taps === 12'd0, "taps low while stopped");
        run = 1'b1;
        measure(1.0e9, 0.50, 100e-12, 150e-12);
        measure(2.4e9, 0.53, 120e-12, 60e-12);
        measure(0.6e9, 0.47, 151e-12, 197e-12);
        check(bad_steps == 0 && s_steps > 20, $sformatf("Johnson sequence over %0d steps", s_steps));
        check(h_bad == 0, "s_half copies s at the falling edge of t6");
        run = 1'b0;
        #1;
        check(taps === 12'd0, "taps low after stop");
        $display("%0d failed", failed);
        $finish;
    end

endmodule
