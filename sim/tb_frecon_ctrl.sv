// frecon controller testbench
`timescale 1ps/1fs

module tb_frecon_ctrl;

    localparam real CLK_HALF = 5000.0;
    localparam real CLK_PERIOD = 2.0 * CLK_HALF;
    localparam int  STEPS = 24;
    localparam int  TIMEOUT_CYCLES = 200;
    localparam int  SCAN_BITS = 64;
    localparam real WINDOW_PS = 200000.0;
    localparam real T11 = 5.0 / 12.0;

    // Kit flip-flop figures at the smallest slews of the Liberty of each corner
    // (sg13g2_dfrbpq_1): clock to output, and setup plus hold as one window.
    localparam real CQ_TT = 190.0, WINDOW_TT = 78.0;
    localparam real CQ_SS = 290.0, WINDOW_SS = 142.0;
    localparam real CQ_FF = 105.0, WINDOW_FF = 54.0;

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

    // Mesh model
    logic        run;
    real         freq_hz;
    real         duty;
    real         d_s;
    real         d_h;
    logic [11:0] taps;
    logic [1:0]  s;
    logic [1:0]  h;
    logic        q;

    // Capture rank and q path settings
    real         origin;
    real         period;
    real         q_delay;
    real         t_cq;
    real         hazard;
    int          bubble;
    bit          garble;

    // Bench state
    int          passed;
    int          failed;
    int          misses;
    int          unknown_outputs;
    int          latency;
    int          seed;
    real         stretch;
    real         t_open;
    real         t_close;
    real         t_start;
    real         s_change [2];
    real         h_change [2];

    // Reference counters and the words taken at both window edges
    logic [7:0]  rise_reference;
    logic [7:0]  fall_reference;
    logic [31:0] word_a;
    logic [31:0] word_b;

    frecon_taps mesh (
        .run(run), .freq_hz(freq_hz), .duty(duty), .d_s(d_s), .d_h(d_h),
        .taps(taps), .s(s), .h(h), .q(q)
    );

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

    // Node at sorted position j is 7j mod 12
    function automatic int node_at(input int position);
        return (7 * (((position % 12) + 12) % 12)) % 12;
    endfunction

    function automatic real wrap(input real x, input real modulus);
        return x - modulus * $floor(x / modulus);
    endfunction

    // Mesh phase in periods since t0 first rose
    function automatic real mesh_phase(input real t);
        return (t - origin) / period;
    endfunction

    // Delay q by the clock path and the counter's own delay
    always @(q) q_line <= #(q_delay) q;

    // Count q as the controller's R and F should
    always @(posedge q_line or negedge rst_n)
        if (!rst_n) rise_reference <= 8'd0;
        else        rise_reference <= rise_reference + 8'd1;

    always @(negedge q_line or negedge rst_n)
        if (!rst_n) fall_reference <= 8'd0;
        else        fall_reference <= rise_reference;

    // Time every change of the prescaler outputs
    always @(s[0]) s_change[0] = $realtime;
    always @(s[1]) s_change[1] = $realtime;
    always @(h[0]) h_change[0] = $realtime;
    always @(h[1]) h_change[1] = $realtime;

    // Capture rank
    // Every tap is taken as it stands at the clk edge. A prescaler bit that changes
    // less than the kit flop's setup and hold window from the edge, on either side,
    // resolves at random, since its flop may sample anywhere in that window.
    always @(posedge clk) begin : capture_rank
        real         edge_time;
        real         x;
        int          front;
        logic [11:0] word;
        logic [1:0]  s_word;
        logic [1:0]  h_word;
        logic [7:0]  rise_word;
        logic [7:0]  fall_word;
        edge_time = $realtime;
        word      = taps;
        s_word    = s;
        h_word    = h;
        rise_word = rise_reference;
        fall_word = fall_reference;

        // Put a bubble next to the front on request
        if (bubble != 0 && run) begin
            x = wrap(12.0 * mesh_phase(edge_time), 12.0);
            front = $rtoi($floor(x));
            if (x - front > 0.05 && x - front < 0.95) begin
                case (bubble)
                    1: word[node_at(front - 1)] = 1'b0;
                    2: word[node_at(front + 2)] = 1'b1;
                    default: word[node_at(front)] = 1'b0;
                endcase
            end
        end
        if (garble) word = 12'b1010_1010_1010;

        // Resolve the prescaler bits after the window has passed
        #(hazard);
        for (int i = 0; i < 2; i++) begin
            if (s_change[i] >= edge_time - hazard) s_word[i] = $random(seed) & 1;
            if (h_change[i] >= edge_time - hazard) h_word[i] = $random(seed) & 1;
        end
        #(t_cq - hazard);
        cap_taps = word;
        cap_s    = s_word;
        cap_h    = h_word;

        // Keep the words of both window edges for the scan check
        if (edge_time == t_open)  word_a = {word, s_word, h_word, rise_word, fall_word};
        if (edge_time == t_close) word_b = {word, s_word, h_word, rise_word, fall_word};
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

    // Stop the mesh, set the model, reset the controller and restart
    task automatic restart(input real freq_ghz, input real high, input real s_ps, input real h_ps,
                           input real cq_ps, input real window_ps, input real q_ps,
                           input logic [1:0] start_code);
        en = 1'b0;
        run = 1'b0;
        bubble = 0;
        garble = 1'b0;
        #(5000.0);
        freq_hz = freq_ghz * 1.0e9;
        period  = 1000.0 / freq_ghz;
        duty    = high;
        d_s     = s_ps * 1.0e-12;
        d_h     = h_ps * 1.0e-12;
        q_delay = q_ps;
        t_cq    = cq_ps;
        hazard  = window_ps;
        mesh.s  = start_code;
        mesh.h  = start_code;
        rst_n = 1'b0;
        #(20000.0);
        rst_n = 1'b1;
        #(1234.5);
        origin = $realtime;
        run = 1'b1;
        en = 1'b1;
        cycles(10);
    endtask

    // Run one reading whose t_a lands at mesh phase target (periods, modulo 4)
    task automatic reading(input real target, output real error, output bit ok);
        real edge_time;
        real base;
        bit  seen;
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
            ok = (error < 1.0) && (error > -1.0)
                 && (t_close - t_open > WINDOW_PS - 1.0) && (t_close - t_open < WINDOW_PS + 1.0);
        end
        cycles(2);
    endtask

    // Sweep the window across one q period for one setting and start state
    task automatic sweep(input real freq_ghz, input real high, input real s_ps, input real h_ps,
                         input real cq_ps, input real window_ps, input real q_ps, input logic m5,
                         input logic [1:0] start_code, input int bubble_kind);
        real error, worst, jitter;
        bit  ok;
        int  fails;
        mode_req = m5;
        restart(freq_ghz, high, s_ps, h_ps, cq_ps, window_ps, q_ps, start_code);
        bubble = bubble_kind;
        worst = 0.0;
        fails = 0;
        for (int i = 0; i < STEPS; i++) begin
            jitter = $dist_uniform(seed, 0, 999) / 1000.0;
            reading(4.0 * (i + jitter) / STEPS, error, ok);
            check(ok && mode == m5, $sformatf(
                "reading f=%.4f GHz m%0d duty=%.2f d_s %.0f ps d_h %.0f ps start %b step %0d: %0d, error %.3f",
                freq_ghz, m5 ? 5 : 3, high, s_ps, h_ps, start_code, i, periods_x12, error));
            if (!ok) fails++;
            if (ok && (error > worst || -error > worst)) worst = error < 0.0 ? -error : error;
        end
        bubble = 0;
        $display("sweep f=%.4f GHz m%0d duty=%.2f d_s %.0f ps d_h %.0f ps tcq %.0f ps window %.0f ps q delay %.0f ps start %b bubble %0d: worst |error| %.3f twelfths, %0d failed",
                 freq_ghz, m5 ? 5 : 3, high, s_ps, h_ps, cq_ps, window_ps, q_ps, start_code,
                 bubble_kind, worst, fails);
    endtask

    // Step t_a across one tap edge in 0.5 ps steps, in every prescaler state
    // reference is the edge's phase in periods, 5/12 for t11, which rises as r = 5
    // begins, and 1.0 for t0. Around t11 s must change a window after t11, so
    // 12 f d_s + 1 > 12 f window in twelfths, and s_half a window before it, so
    // 12 f d_h + 12 (duty - 0.5) + 12 f window < 5. Around t0 the margins are those
    // of s before t0 and s_half after t0. Inside the region every reading must hold.
    // Outside it the case is an expected miss, and a case that then does not miss is
    // a failure, since the edge would be misplaced.
    task automatic region(input string name, input real freq_ghz, input real high,
                          input real s_ps, input real h_ps, input real cq_ps,
                          input real window_ps, input real reference);
        real error, worst, half, slot, h_at, first, second, margin;
        bit  ok;
        bit  steady;
        int  fails;
        half  = 500.0 / freq_ghz;
        slot  = half / 6.0;
        h_at  = h_ps + (high - 0.5) * 2.0 * half;
        first  = (reference < 0.75) ? s_ps + slot - window_ps : half - s_ps - window_ps;
        second = (reference < 0.75) ? 5.0 * slot - h_at - window_ps : h_at - window_ps;
        margin = (first < second) ? first : second;
        steady = margin > 0.0;
        mode_req = 1'b0;
        restart(freq_ghz, high, s_ps, h_ps, cq_ps, window_ps, 0.0, 2'b00);
        worst = 0.0;
        fails = 0;
        for (int i = 0; i < 49; i++) begin
            reading(i % 4 + reference + (0.5 * i - 12.0) / period, error, ok);
            if (!ok) fails++;
            if (error > worst || -error > worst) worst = error < 0.0 ? -error : error;
            if (steady)
                check(ok, $sformatf("region %s f=%.4f GHz duty=%.4f d_s %.1f ps d_h %.1f ps t_a %+.1f ps: %0d, error %.3f",
                                    name, freq_ghz, high, s_ps, h_ps, 0.5 * i - 12.0, periods_x12, error));
        end
        if (steady) begin
            $display("region %s, inside: f=%.4f GHz duty=%.4f d_s %.1f ps d_h %.1f ps window %.0f ps, margins %.1f and %.1f ps: %0d of 49 failed, worst |error| %.3f twelfths",
                     name, freq_ghz, high, s_ps, h_ps, window_ps, first, second, fails, worst);
        end else begin
            check(fails > 0, $sformatf("region %s, outside: no reading missed", name));
            if (fails > 0) misses++;
            $display("expected miss: region %s, outside: f=%.4f GHz duty=%.4f d_s %.1f ps d_h %.1f ps window %.0f ps, margins %.1f and %.1f ps: %0d of 49 readings off, worst |error| %.3f twelfths",
                     name, freq_ghz, high, s_ps, h_ps, window_ps, first, second, fails, worst);
        end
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
            1: test_en = !test_en;
            default: mode_req = !mode_req;
        endcase
        wait_done(seen);
        check(seen && err && !window && periods_x12 == 16'd0, what);
        $display("disturb %s: done %b err %b periods_x12 %0d", what, done, err, periods_x12);
        cycles(5);
        en = 1'b1;
        cycles(5);
    endtask

    // Time two rising edges of tout and compare with 256 mesh periods
    task automatic tout_check(input real freq_ghz);
        real first, second, ratio;
        bit  seen;
        restart(freq_ghz, 0.5, 100.0, 150.0, CQ_TT, WINDOW_TT, 200.0, 2'b00);
        test_en = 1'b0;
        seen = 1'b0;
        fork
            begin
                @(posedge tout);
                seen = 1'b1;
            end
            #(600.0 * period);
        join_any
        disable fork;
        check(!seen && tout === 1'b0, $sformatf("tout low out of test mode at %.4f GHz", freq_ghz));
        test_en = 1'b1;
        cycles(3);

        // Skip the first edge, which may come from the gate
        @(posedge tout);
        @(posedge tout);
        first = $realtime;
        @(posedge tout);
        second = $realtime;
        ratio = (second - first) / period;
        check(ratio > 255.99 && ratio < 256.01,
              $sformatf("tout period at %.4f GHz: %.3f mesh periods", freq_ghz, ratio));
        $display("tout at %.4f GHz: one period of tout is %.3f mesh periods", freq_ghz, ratio);
        test_en = 1'b0;
        cycles(3);
    endtask

    // Shift the chain out twice its length and compare it with the taken words
    task automatic scan_check(input string what);
        logic [SCAN_BITS-1:0] expected;
        logic [SCAN_BITS-1:0] pattern;
        logic [SCAN_BITS-1:0] first_pass;
        logic [SCAN_BITS-1:0] second_pass;
        logic [15:0]          held;
        expected = {word_a, word_b};
        pattern  = {$random(seed), $random(seed)};
        held     = periods_x12;
        @(posedge clk);
        #1 scan_en = 1'b1;
        for (int i = 0; i < 2 * SCAN_BITS; i++) begin
            if (i < SCAN_BITS) first_pass[SCAN_BITS - 1 - i] = scan_out;
            else               second_pass[2 * SCAN_BITS - 1 - i] = scan_out;
            scan_in = pattern[SCAN_BITS - 1 - (i % SCAN_BITS)];
            @(posedge clk);
            #1;
        end
        scan_en = 1'b0;
        scan_in = 1'b0;
        check(first_pass === expected,
              $sformatf("scan %s: read %h, taken %h", what, first_pass, expected));
        check(second_pass === pattern,
              $sformatf("scan %s: scan_in came out as %h, shifted in %h", what, second_pass, pattern));
        check(periods_x12 === held, $sformatf("scan %s: periods_x12 kept", what));
        $display("scan %s: %h", what, first_pass);
    endtask

    initial begin
        real  error;
        bit   ok;
        bit   seen;
        int   unknown;
        logic [1:0] codes [4];

        passed = 0;
        failed = 0;
        misses = 0;
        seed = 20240611;
        bubble = 0;
        garble = 1'b0;
        run = 1'b0;
        freq_hz = 1.0e9;
        period = 1000.0;
        duty = 0.5;
        d_s = 100e-12;
        d_h = 150e-12;
        origin = 0.0;
        q_delay = 0.0;
        t_cq = CQ_TT;
        hazard = WINDOW_TT;
        q_line = 1'b0;
        latency = 0;
        t_open = -1.0;
        t_close = -1.0;
        s_change = '{-1.0e9, -1.0e9};
        h_change = '{-1.0e9, -1.0e9};
        codes = '{2'b00, 2'b01, 2'b11, 2'b10};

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
        restart(1.1, 0.5, 100.0, 150.0, CQ_TT, WINDOW_TT, 0.0, 2'b00);
        pulse_start();
        wait_done(seen);
        latency = $rtoi((t_open - t_start) / CLK_PERIOD + 0.5);
        check(seen && !err, "first reading completes");
        $display("latency from start edge to t_a: %0d cycles, first reading %0d", latency,
                 periods_x12);

        // Sweep the window edges
        // With exact taps both edges are floored to a twelfth at the same offset, so
        // the reading lies strictly within one twelfth of the true count. Windows of a
        // whole number of q periods hide a wrong counter choice, which then cancels
        // between t_a and t_b, so most frequencies avoid them.
        $display("sweeps: 0.6 to 2.4 GHz, both modes, 47 to 53%% duty, four start states");
        for (int code = 0; code < 4; code++) begin
            sweep(0.6055, 0.50, 190.0, 240.0, CQ_SS, WINDOW_SS,   0.0, 1'b0, codes[code], 0);
            sweep(0.6055, 0.47, 240.0, 300.0, CQ_SS, WINDOW_SS, 500.0, 1'b1, codes[code], 0);
            sweep(0.6, 0.53, 170.0, 200.0, CQ_SS, WINDOW_SS, 300.0, 1'b0, codes[code], 0);
            sweep(0.8137, 0.49, 160.0, 210.0, CQ_SS, WINDOW_SS, 150.0, 1'b1, codes[code], 0);
            sweep(1.1,    0.50, 120.0, 170.0, CQ_TT, WINDOW_TT, 300.0, 1'b0, codes[code], 0);
            sweep(1.1130, 0.53, 100.0, 140.0, CQ_TT, WINDOW_TT,   0.0, 1'b1, codes[code], 0);
            sweep(1.2096, 0.51, 151.0, 197.0, CQ_TT, WINDOW_TT, 250.0, 1'b0, codes[code], 0);
            sweep(1.7311, 0.47, 120.0, 150.0, CQ_TT, WINDOW_TT, 200.0, 1'b1, codes[code], 0);
            sweep(2.3958, 0.53, 75.0, 90.0, CQ_FF, WINDOW_FF, 200.0, 1'b0, codes[code], 0);
            sweep(2.3958, 0.47, 100.0, 110.0, CQ_FF, WINDOW_FF,   0.0, 1'b1, codes[code], 0);
            sweep(2.4,    0.50, 90.0, 100.0, CQ_FF, WINDOW_FF, 400.0, 1'b0, codes[code], 0);
        end

        // Bubbles next to the front
        sweep(1.1, 0.50, 120.0, 170.0, CQ_TT, WINDOW_TT, 0.0, 1'b0, 2'b01, 1);
        sweep(1.1, 0.50, 120.0, 170.0, CQ_TT, WINDOW_TT, 0.0, 1'b0, 2'b01, 2);

        // Prescaler delays at the edges of the region where s and s_half are steady
        // At 2.3958 GHz (417.4 ps, a twelfth of 34.8 ps) with the fast corner's 54 ps
        // window: s must change more than 19.2 ps after t6 rises and 54 ps before t0
        // rises, and s_half more than 54 ps after t0 rises and 54 ps before t11 rises.
        $display("region of the prescaler delays at 2.3958 GHz, window 54 ps");
        region("s after t11",       2.3958, 0.50,  24.2, 100.0, CQ_FF, WINDOW_FF, T11);
        region("s after t11",       2.3958, 0.50,  14.2, 100.0, CQ_FF, WINDOW_FF, T11);
        region("s before t0",       2.3958, 0.50, 149.7, 100.0, CQ_FF, WINDOW_FF, 1.0);
        region("s before t0",       2.3958, 0.50, 159.7, 100.0, CQ_FF, WINDOW_FF, 1.0);
        region("s_half after t0",   2.3958, 0.47, 100.0,  71.5, CQ_FF, WINDOW_FF, 1.0);
        region("s_half after t0",   2.3958, 0.47, 100.0,  61.5, CQ_FF, WINDOW_FF, 1.0);
        region("s_half before t11", 2.3958, 0.53, 100.0, 102.4, CQ_FF, WINDOW_FF, T11);
        region("s_half before t11", 2.3958, 0.53, 100.0, 112.4, CQ_FF, WINDOW_FF, T11);
        region("s_half at 190 ps and 55% duty", 2.3958, 0.55, 100.0, 190.0, CQ_FF, WINDOW_FF, T11);

        // Prescaler delays of each corner from the freq bench, extracted core
        // The early case takes the earliest change of s and of s_half (s_after_ps and
        // h_after_ps), the late case the latest (from s_before_ps and h_before_ps),
        // over both modes, at the m3 frequency and mean duty. ss_cold has no Liberty of
        // its own, so it takes the slow corner's window.
        $display("region at the prescaler delays of each corner");
        region("tt early",      0.85916, 0.54697,  82.10, 132.51, CQ_TT, WINDOW_TT, T11);
        region("tt early",      0.85916, 0.54697,  82.10, 132.51, CQ_TT, WINDOW_TT, 1.0);
        region("tt late",       0.85916, 0.54697, 135.85, 191.48, CQ_TT, WINDOW_TT, T11);
        region("tt late",       0.85916, 0.54697, 135.85, 191.48, CQ_TT, WINDOW_TT, 1.0);
        region("ss_hot early",  0.54211, 0.54837, 129.56, 206.22, CQ_SS, WINDOW_SS, T11);
        region("ss_hot early",  0.54211, 0.54837, 129.56, 206.22, CQ_SS, WINDOW_SS, 1.0);
        region("ss_hot late",   0.54211, 0.54837, 214.00, 298.94, CQ_SS, WINDOW_SS, T11);
        region("ss_hot late",   0.54211, 0.54837, 214.00, 298.94, CQ_SS, WINDOW_SS, 1.0);
        region("ss_cold early", 0.64317, 0.54619, 133.55, 208.95, CQ_SS, WINDOW_SS, T11);
        region("ss_cold early", 0.64317, 0.54619, 133.55, 208.95, CQ_SS, WINDOW_SS, 1.0);
        region("ss_cold late",  0.64317, 0.54619, 223.98, 302.15, CQ_SS, WINDOW_SS, T11);
        region("ss_cold late",  0.64317, 0.54619, 223.98, 302.15, CQ_SS, WINDOW_SS, 1.0);
        region("ff_cold early", 1.27695, 0.55345,  54.63,  88.74, CQ_FF, WINDOW_FF, T11);
        region("ff_cold early", 1.27695, 0.55345,  54.63,  88.74, CQ_FF, WINDOW_FF, 1.0);
        region("ff_cold late",  1.27695, 0.55345,  89.97, 128.32, CQ_FF, WINDOW_FF, T11);
        region("ff_cold late",  1.27695, 0.55345,  89.97, 128.32, CQ_FF, WINDOW_FF, 1.0);

        // Sweep the whole q period at each corner's delays
        // The region cases step t_a only near t11 and t0, so these sweeps take it
        // across the whole q period in both modes.
        $display("sweeps at the prescaler delays of each corner");
        sweep(0.85916, 0.54697,  82.10, 132.51, CQ_TT, WINDOW_TT, 0.0, 1'b0, 2'b00, 0);
        sweep(0.85916, 0.54697, 135.85, 191.48, CQ_TT, WINDOW_TT, 0.0, 1'b1, 2'b10, 0);
        sweep(0.54211, 0.54837, 129.56, 206.22, CQ_SS, WINDOW_SS, 0.0, 1'b0, 2'b11, 0);
        sweep(0.54211, 0.54837, 214.00, 298.94, CQ_SS, WINDOW_SS, 0.0, 1'b1, 2'b01, 0);
        sweep(0.64317, 0.54619, 133.55, 208.95, CQ_SS, WINDOW_SS, 0.0, 1'b0, 2'b10, 0);
        sweep(0.64317, 0.54619, 223.98, 302.15, CQ_SS, WINDOW_SS, 0.0, 1'b1, 2'b00, 0);
        sweep(1.27695, 0.55345,  54.63,  88.74, CQ_FF, WINDOW_FF, 0.0, 1'b0, 2'b01, 0);
        sweep(1.27695, 0.55345,  89.97, 128.32, CQ_FF, WINDOW_FF, 0.0, 1'b1, 2'b11, 0);

        // Disturb readings
        $display("err cases");
        restart(1.1, 0.5, 120.0, 170.0, CQ_TT, WINDOW_TT, 0.0, 2'b00);
        mode_req = 1'b0;
        disturbed(0, 1'b1, "en low in the window");
        cycles(20);
        disturbed(1, 1'b1, "test_en high in the window");
        test_en = 1'b0;
        cycles(5);
        disturbed(2, 1'b1, "mode_req change in the window");
        mode_req = 1'b0;
        cycles(5);
        disturbed(2, 1'b0, "mode_req change before the window");
        mode_req = 1'b0;
        cycles(5);
        test_en = 1'b1;
        cycles(5);
        disturbed(1, 1'b1, "test_en low in a reading of test mode");
        test_en = 1'b0;
        cycles(5);

        // Undecodable capture at both edges
        garble = 1'b1;
        pulse_start();
        wait_done(seen);
        check(seen && err && periods_x12 == 16'd0, "undecodable capture gives err");
        $display("undecodable capture: done %b err %b periods_x12 %0d", done, err, periods_x12);
        garble = 1'b0;
        cycles(5);

        // Recover after err
        reading(1.3, error, ok);
        check(ok, "reading after err");
        $display("reading after err: %0d, error %.3f", periods_x12, error);

        // Start with en low, raise it later
        en = 1'b0;
        run = 1'b0;
        cycles(5);
        pulse_start();
        cycles(5);
        check(!window && !done, "reading waits for en");
        origin = $realtime;
        run = 1'b1;
        en = 1'b1;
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

        // Test mode
        $display("test mode");
        tout_check(0.6055);
        tout_check(2.3958);
        restart(1.2096, 0.5, 120.0, 170.0, CQ_TT, WINDOW_TT, 250.0, 2'b10);
        test_en = 1'b1;
        mode_req = 1'b1;
        cycles(4);
        check(mode == 1'b1, "mode follows mode_req in test mode");
        reading(2.7, error, ok);
        check(ok && mode == 1'b1, $sformatf("reading in test mode, m5: %0d, error %.3f", periods_x12, error));
        $display("reading in test mode: %0d, error %.3f", periods_x12, error);
        scan_check("after a reading in test mode");
        pulse_start();
        for (int i = 0; i < TIMEOUT_CYCLES && !window; i++) @(posedge clk);
        cycles(5);
        mode_req = 1'b0;
        cycles(4);
        check(mode == 1'b0, "mode follows mode_req in a reading of test mode");
        wait_done(seen);
        check(seen && err, "mode_req change in a reading of test mode gives err");
        test_en = 1'b0;
        cycles(5);

        // Scan after normal readings at both ends of the range
        restart(2.3958, 0.53, 75.0, 90.0, CQ_FF, WINDOW_FF, 200.0, 2'b01);
        for (int i = 0; i < 4; i++) begin
            reading(0.9 * i + 0.3, error, ok);
            check(ok, $sformatf("reading before scan %0d", i));
            scan_check($sformatf("at 2.3958 GHz, reading %0d", i));
        end
        restart(0.6055, 0.47, 240.0, 300.0, CQ_SS, WINDOW_SS, 500.0, 2'b11);
        reading(2.2, error, ok);
        check(ok, "reading before scan at 0.6055 GHz");
        scan_check("at 0.6055 GHz");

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
        $display("expected misses: %0d", misses);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
