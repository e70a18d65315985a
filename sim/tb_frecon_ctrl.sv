// frecon controller testbench
`timescale 1ps/1fs

module tb_frecon_ctrl;

    localparam real CLK_HALF = 5000.0;
    localparam real CLK_PERIOD = 2.0 * CLK_HALF;
    localparam real EPS = 0.01;
    localparam int STEPS = 24;
    localparam int TIMEOUT_CYCLES = 200;
    localparam real H_EXTRA = 0.8;

    // Controller ports
    logic        clk;
    logic        rst_n;
    logic        en;
    logic        start;
    logic        mode_req;
    logic        test_en;
    logic        scan_en;
    logic        scan_in;
    logic        q_line;
    logic [11:0] cap_taps;
    logic [1:0]  cap_s;
    logic [1:0]  cap_h;
    logic        mode;
    logic        window;
    logic [15:0] periods_x12;
    logic        done;
    logic        err;
    logic        tout;
    logic        scan_out;

    // Mesh and prescaler model
    logic [11:0] taps;
    logic [1:0]  s;
    logic [1:0]  h;
    logic        mesh_on;
    real         period;
    real         duty;
    real         origin;
    real         s_delay;
    real         h_delay;
    real         q_delay;
    real         t_cq;
    real         stretch;
    int          bubble;

    // Bench state
    int          passed;
    int          failed;
    int          unknown_outputs;
    int          latency;
    int          seed;
    real         t_open;
    real         t_close;
    real         t_start;

    frecon_ctrl dut (
        .clk(clk), .rst_n(rst_n), .en(en), .start(start), .mode_req(mode_req),
        .test_en(test_en), .scan_en(scan_en), .scan_in(scan_in), .q(q_line),
        .cap_taps(cap_taps), .cap_s(cap_s), .cap_h(cap_h), .mode(mode), .window(window),
        .periods_x12(periods_x12), .done(done), .err(err), .tout(tout), .scan_out(scan_out)
    );

    // Make clk, stretching one low phase on request
    initial begin
        clk = 1'b0;
        stretch = 0.0;
        forever begin
            #(CLK_HALF) clk = 1'b1;
            #(CLK_HALF) clk = 1'b0;
            if (stretch > 0.0) begin
                #(stretch);
                stretch = 0.0;
            end
        end
    end

    // Sorted position of node k is 7k mod 12, and node of position j is 7j mod 12
    function automatic int position_of(input int node);
        return (7 * node) % 12;
    endfunction

    function automatic int node_at(input int position);
        return (7 * (((position % 12) + 12) % 12)) % 12;
    endfunction

    // Mesh phase in periods at time t
    function automatic real mesh_phase(input real t);
        return (t - origin) / period;
    endfunction

    function automatic real wrap(input real x, input real modulus);
        return x - modulus * $floor(x / modulus);
    endfunction

    // Drive each tap from the phase field, so retiming needs no restart
    for (genvar g = 0; g < 12; g++) begin : tap_model
        always begin : edge_loop
            real u;
            real remaining;
            if (!mesh_on) begin
                taps[g] = 1'b0;
                @(posedge mesh_on);
            end else begin
                u = wrap(12.0 * mesh_phase($realtime + EPS) - position_of(g), 12.0);
                taps[g] = (u < 12.0 * duty);
                remaining = taps[g] ? 12.0 * duty - u : 12.0 - u;
                #(remaining * period / 12.0 + EPS);
            end
        end
    end

    // Johnson prescaler on t6, copy on its falling edge
    // On transistors the copy's path is an inverter longer, so it lags by 0.7 to 1.0
    // twelfth more than s.
    always @(posedge taps[6]) s <= #(s_delay) {s[0], ~s[1]};
    always @(negedge taps[6]) h <= #(h_delay) s;

    // q is s1, late by the clock path and counter delay under test
    always @(s[1]) q_line <= #(q_delay) s[1];

    // Capture rank with the kit's clock-to-output delay and optional bubbles
    always @(posedge clk) begin : capture_rank
        logic [11:0] word;
        real x;
        int front;
        word = taps;
        if (bubble != 0 && mesh_on) begin
            x = wrap(12.0 * mesh_phase($realtime), 12.0);
            front = $rtoi($floor(x));
            if (x - front > 0.05 && x - front < 0.95) begin
                case (bubble)
                    1: word[node_at(front - 1)] = 1'b0;
                    2: word[node_at(front + 2)] = 1'b1;
                    default: word[node_at(front)] = 1'b0;
                endcase
            end
        end
        cap_taps <= #(t_cq) word;
        cap_s    <= #(t_cq) s;
        cap_h    <= #(t_cq) h;
    end

    // Record the window edges, which are the t_a and t_b clk edges
    always @(posedge window) t_open = $realtime;
    always @(negedge window) t_close = $realtime;

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s", what);
        end
    endtask

    task automatic cycles(input int n);
        repeat (n) @(posedge clk);
    endtask

    // Wait for done, bounded by a count of cycles
    task automatic wait_done(output bit seen);
        seen = 1'b0;
        for (int i = 0; i < TIMEOUT_CYCLES && !seen; i++) begin
            @(posedge clk);
            #1;
            seen = done;
        end
    endtask

    // Pulse start just after a clk edge
    task automatic pulse_start();
        @(posedge clk);
        t_start = $realtime;
        #1 start = 1'b1;
        cycles(3);
        #1 start = 1'b0;
    endtask

    // Stop the mesh, set its model, reset the controller and restart
    task automatic restart(input real freq_ghz, input real duty_cycle, input real s_position,
                           input real cq_ps, input real q_ps, input logic [1:0] start_code);
        en = 1'b0;
        mesh_on = 1'b0;
        bubble = 0;
        #(5000.0);
        period  = 1000.0 / freq_ghz;
        duty    = duty_cycle;
        s_delay = (s_position - 6.0) * period / 12.0;
        h_delay = (s_position - 6.0 + H_EXTRA) * period / 12.0;
        q_delay = q_ps;
        t_cq    = cq_ps;
        s = start_code;
        h = start_code;
        q_line = start_code[1];
        rst_n = 1'b0;
        #(20000.0);
        rst_n = 1'b1;
        origin = $realtime + 1234.5;
        en = 1'b1;
        mesh_on = 1'b1;
        cycles(10);
    endtask

    // Run one reading whose t_a lands at mesh phase target (periods, modulo 4)
    task automatic reading(input real target, input real bound, output real error,
                           output bit ok);
        real edge_time;
        real base;
        bit seen;
        @(posedge clk);
        edge_time = $realtime;
        base = edge_time + CLK_PERIOD * (1 + latency);
        stretch = period * wrap(target - mesh_phase(base), 4.0);
        pulse_start();
        wait_done(seen);
        error = 1.0e9;
        ok = 1'b0;
        if (seen && !err && !$isunknown(periods_x12)) begin
            error = real'(periods_x12) - 12.0 * (t_close - t_open) / period;
            ok = (error < bound) && (error > -bound)
                 && (t_close - t_open > 199999.0) && (t_close - t_open < 200001.0);
        end
        cycles(2);
    endtask

    // Sweep the window across one q period for one model setting and start state
    task automatic sweep(input real freq_ghz, input real duty_cycle, input real s_position,
                         input real cq_ps, input real q_ps, input logic m5,
                         input logic [1:0] start_code, input int bubble_kind, input real bound);
        real error, worst, jitter;
        bit ok;
        int fails;
        mode_req = m5;
        restart(freq_ghz, duty_cycle, s_position, cq_ps, q_ps, start_code);
        bubble = bubble_kind;
        worst = 0.0;
        fails = 0;
        for (int i = 0; i < STEPS; i++) begin
            jitter = $dist_uniform(seed, 0, 999) / 1000.0;
            reading(4.0 * (i + jitter) / STEPS, bound, error, ok);
            check(ok && mode == m5, $sformatf(
                "reading f=%.4f GHz duty=%.2f s at %.1f q delay %.0f ps start %b step %0d: %0d, error %.3f",
                freq_ghz, duty_cycle, s_position, q_ps, start_code, i, periods_x12, error));
            if (!ok) fails++;
            if (ok && (error > worst || -error > worst)) worst = error < 0.0 ? -error : error;
        end
        bubble = 0;
        $display("sweep f=%.4f GHz m%0d duty=%.2f s at %.1f tcq %.0f ps q delay %.0f ps start %b bubble %0d: worst |error| %.3f twelfths, %0d failed",
                 freq_ghz, m5 ? 5 : 3, duty_cycle, s_position, cq_ps, q_ps, start_code,
                 bubble_kind, worst, fails);
    endtask

    // Count output bits that are not 0 or 1
    function automatic int unknown_bits();
        logic [22:0] outputs;
        outputs = {mode, window, periods_x12, done, err, tout, scan_out};
        unknown_bits = 0;
        for (int i = 0; i < 23; i++)
            if ($isunknown(outputs[i])) unknown_bits++;
    endfunction

    // Disturb a reading at a given point and expect done with err
    task automatic disturbed(input int which, input bit in_window, input string what);
        bit seen;
        pulse_start();
        if (in_window) begin
            for (int i = 0; i < TIMEOUT_CYCLES && !window; i++) @(posedge clk);
            #(100000.0);
        end else begin
            cycles(2);
        end
        case (which)
            0: en = 1'b0;
            1: test_en = 1'b1;
            default: mode_req = !mode_req;
        endcase
        wait_done(seen);
        check(seen && err && !window, what);
        $display("disturb %s: done %b err %b", what, done, err);
        cycles(5);
        en = 1'b1;
        test_en = 1'b0;
        cycles(5);
    endtask

    initial begin
        real error;
        bit ok;
        bit seen;
        int unknown;

        passed = 0;
        failed = 0;
        seed = 20240611;
        bubble = 0;
        mesh_on = 1'b0;
        period = 1000.0;
        duty = 0.5;
        origin = 0.0;
        s_delay = 100.0;
        h_delay = 150.0;
        q_delay = 0.0;
        t_cq = 190.0;
        s = 2'b00;
        h = 2'b00;
        q_line = 1'b0;
        latency = 0;

        // Reset with unknown inputs
        $display("reset test");
        rst_n = 1'b0;
        en = 1'bx;
        start = 1'bx;
        mode_req = 1'bx;
        test_en = 1'bx;
        scan_en = 1'bx;
        scan_in = 1'bx;
        #(1000.0);
        unknown = unknown_bits();
        cycles(3);
        unknown += unknown_bits();
        en = 1'b0;
        start = 1'b0;
        mode_req = 1'b0;
        test_en = 1'b0;
        scan_en = 1'b0;
        scan_in = 1'b0;
        cycles(2);
        rst_n = 1'b1;
        cycles(5);
        unknown += unknown_bits();
        unknown_outputs = unknown;
        check(unknown == 0, "outputs known after reset");
        $display("reset test: %0d unknown output bits", unknown);

        // Measure the latency from the start edge to t_a
        restart(1.1, 0.5, 8.0, 190.0, 0.0, 2'b00);
        pulse_start();
        wait_done(seen);
        latency = $rtoi((t_open - t_start) / CLK_PERIOD + 0.5);
        check(seen && !err, "first reading completes");
        $display("latency from start edge to t_a: %0d cycles, first reading %0d", latency,
                 periods_x12);

        // Sweep the window edges
        // With ideal taps both edges are floored to a twelfth at the same offset, so
        // the reading lies strictly within one twelfth of the true count.
        // Windows of a whole number of q periods hide a wrong counter choice, which
        // then cancels between t_a and t_b, so most frequencies avoid them.
        for (int code = 0; code < 4; code++) begin
            logic [1:0] start_code;
            start_code = (code == 0) ? 2'b00 : (code == 1) ? 2'b01 : (code == 2) ? 2'b11 : 2'b10;
            sweep(0.6055, 0.50, 8.0, 190.0,   0.0, 1'b0, start_code, 0, 1.0);
            sweep(0.6055, 0.47, 8.8, 290.0, 500.0, 1'b0, start_code, 0, 1.0);
            sweep(1.1,    0.50, 8.0, 190.0, 300.0, 1'b0, start_code, 0, 1.0);
            sweep(1.1130, 0.53, 7.3, 190.0,   0.0, 1'b1, start_code, 0, 1.0);
            sweep(1.2096, 0.51, 8.5, 190.0, 250.0, 1'b0, start_code, 0, 1.0);
            sweep(2.3958, 0.53, 7.3, 105.0, 200.0, 1'b0, start_code, 0, 1.0);
            sweep(2.3958, 0.47, 8.8, 105.0,   0.0, 1'b1, start_code, 0, 1.0);
            sweep(2.3958, 0.50, 8.0, 290.0, 400.0, 1'b0, start_code, 0, 1.0);
            sweep(0.8137, 0.49, 7.6, 190.0, 150.0, 1'b1, start_code, 0, 1.0);
        end

        // Bubbles next to the front
        // A bubble inside the front may move that edge back by one twelfth, so the
        // bound for it is two.
        sweep(1.1, 0.50, 8.0, 190.0, 0.0, 1'b0, 2'b01, 1, 1.0);
        sweep(1.1, 0.50, 8.0, 190.0, 0.0, 1'b0, 2'b01, 2, 1.0);
        sweep(1.1, 0.50, 8.0, 190.0, 0.0, 1'b0, 2'b01, 3, 2.0);

        // Disturb readings
        restart(1.1, 0.5, 8.0, 190.0, 0.0, 2'b00);
        mode_req = 1'b0;
        disturbed(0, 1'b1, "en low in the window");
        cycles(20);
        disturbed(1, 1'b1, "test_en high in the window");
        disturbed(2, 1'b1, "mode_req change in the window");
        mode_req = 1'b0;
        cycles(5);
        disturbed(2, 1'b0, "mode_req change before the window");
        mode_req = 1'b0;
        cycles(5);

        // Recover after err
        reading(1.3, 1.0, error, ok);
        check(ok, "reading after err");
        $display("reading after err: %0d, error %.3f", periods_x12, error);

        // Start with en low, raise it later
        en = 1'b0;
        mesh_on = 1'b0;
        cycles(5);
        pulse_start();
        cycles(5);
        check(!window && !done, "reading waits for en");
        en = 1'b1;
        mesh_on = 1'b1;
        wait_done(seen);
        error = real'(periods_x12) - 12.0 * (t_close - t_open) / period;
        check(seen && !err && error < 1.0 && error > -1.0, "reading after late en");
        $display("reading after late en: %0d, error %.3f", periods_x12, error);

        // Mode follows mode_req when idle
        mode_req = 1'b1;
        cycles(4);
        check(mode == 1'b1, "mode follows mode_req when idle");
        mode_req = 1'b0;
        cycles(4);
        check(mode == 1'b0, "mode returns with mode_req");

        // Reset in the middle of a window
        pulse_start();
        for (int i = 0; i < TIMEOUT_CYCLES && !window; i++) @(posedge clk);
        cycles(5);
        rst_n = 1'b0;
        #(1000.0);
        check(unknown_bits() == 0 && !window && !done && !err && periods_x12 == 0,
              "reset in the window");
        rst_n = 1'b1;
        cycles(5);

        $display("unknown outputs after reset: %0d", unknown_outputs);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
