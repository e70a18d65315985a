// Mesh tap and prescaler events
`timescale 1ps/1fs

module frecon_taps (
    input  logic        run,      // mesh running
    input  real         freq_hz,  // mesh frequency
    input  real         duty,     // fraction of a period that each tap is high
    input  real         d_s,      // s changes this long after t6 rises, seconds
    input  real         d_h,      // s_half changes this long after t6 falls, seconds
    output logic [11:0] taps,
    output logic [1:0]  s,
    output logic [1:0]  h,
    output logic        q);

    // Sorted tap order, the controller's ORDER_M3, index 0 first
    localparam logic [47:0] ORDER = {4'd5, 4'd10, 4'd3, 4'd8, 4'd1, 4'd6,
                                     4'd11, 4'd4, 4'd9, 4'd2, 4'd7, 4'd0};

    // Keep edge times off the exact event phase
    localparam real NUDGE = 1.0e-9;

    function automatic int position_of(input int node);
        position_of = 0;
        for (int j = 0; j < 12; j++)
            if (ORDER[4 * j +: 4] == 4'(node)) position_of = j;
    endfunction

    function automatic real fraction(input real x);
        fraction = x - $floor(x);
    endfunction

    // Set every tap from the phase, in periods since t0 rose
    function automatic logic [11:0] tap_levels(input real phase, input real high);
        for (int k = 0; k < 12; k++)
            tap_levels[k] = fraction(phase - position_of(k) / 12.0 + NUDGE) < high;
    endfunction

    // Find the next rising or falling tap edge after phase
    function automatic real next_edge(input real phase, input real high);
        real base, candidate;
        base = $floor(phase);
        next_edge = base + 2.0;
        for (int j = 0; j < 12; j++) begin
            for (int n = -1; n <= 1; n++) begin
                candidate = base + n + j / 12.0;
                if (candidate > phase + NUDGE && candidate < next_edge) next_edge = candidate;
                candidate = candidate + high;
                if (candidate > phase + NUDGE && candidate < next_edge) next_edge = candidate;
            end
        end
    endfunction

    function automatic real clamp_duty(input real value);
        clamp_duty = (value < 0.01) ? 0.01 : (value > 0.99) ? 0.99 : value;
    endfunction

    function automatic real delay_ps(input real seconds);
        delay_ps = (seconds > 0.0) ? seconds * 1.0e12 : 0.0;
    endfunction

    initial begin
        taps = 12'd0;
        s    = 2'b11;
        h    = 2'b11;
    end

    // Step the phase field from edge to edge
    // Each edge is timed from one anchor, so rounding to the time precision does not
    // build up. A change of run, freq_hz or duty ends the wait early and moves the
    // anchor, so the phase advances at the old frequency up to the change.
    always begin : mesh
        real phase, anchor_phase, anchor_time, target, wait_ps, high, rate;
        bit  interrupted;
        taps = 12'd0;
        wait (run === 1'b1);
        anchor_phase = 0.0;
        anchor_time  = $realtime;
        phase = 0.0;
        high  = clamp_duty(duty);
        rate  = freq_hz;
        taps  = tap_levels(phase, high);
        while (run === 1'b1) begin
            target = next_edge(phase, high);
            interrupted = 1'b0;
            if (rate > 0.0) begin
                wait_ps = anchor_time + (target - anchor_phase) / rate * 1.0e12 - $realtime;
                fork
                    #(wait_ps);
                    begin
                        @(run or freq_hz or duty);
                        interrupted = 1'b1;
                    end
                join_any
                disable fork;
            end else begin
                @(run or freq_hz or duty);
                interrupted = 1'b1;
            end
            if (interrupted) begin
                phase = anchor_phase + ($realtime - anchor_time) * 1.0e-12 * rate;
                anchor_phase = phase;
                anchor_time  = $realtime;
                rate = freq_hz;
            end else begin
                phase = target;
            end
            high = clamp_duty(duty);
            if (run === 1'b1) taps = tap_levels(phase, high);
        end
    end

    // Johnson divide-by-4 on t6, states 11, 10, 00, 01
    always @(posedge taps[6]) s <= #(delay_ps(d_s)) {s[0], ~s[1]};

    // Copy s on the falling edge of t6
    always @(negedge taps[6]) h <= #(delay_ps(d_h)) s;

    assign q = s[1];

endmodule
