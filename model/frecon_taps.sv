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

    // Keep edge times off the exact event phase, in twelfths
    localparam real NUDGE = 1.0e-6;

    int node_of [12];

    initial
        for (int j = 0; j < 12; j++) node_of[j] = ORDER[4 * j +: 4];

    function automatic real fraction(input real x);
        fraction = x - $floor(x);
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
        real    phase, anchor_phase, anchor_time, wait_ps, high, rate;
        real    rise_at, fall_at, target;
        longint rise_index, fall_index;
        bit     interrupted;
        taps = 12'd0;
        wait (run === 1'b1);
        anchor_phase = 0.0;
        anchor_time  = $realtime;
        phase        = 0.0;
        rate         = freq_hz;
        interrupted  = 1'b1;
        while (run === 1'b1) begin

            // Set every tap after a change, else only the taps of this edge
            high = clamp_duty(duty);
            if (interrupted) begin
                for (int j = 0; j < 12; j++)
                    taps[node_of[j]] = fraction(phase - j / 12.0 + NUDGE / 12.0) < high;
            end else begin
                if (rise_at <= target + 1.0e-12) taps[node_of[rise_index % 12]] = 1'b1;
                if (fall_at <= target + 1.0e-12) taps[node_of[(fall_index % 12 + 12) % 12]] = 1'b0;
            end

            // Find the next rising and falling edges, in twelfths
            rise_index = longint'($floor(12.0 * phase + NUDGE)) + 1;
            fall_index = longint'($floor(12.0 * (phase - high) + NUDGE)) + 1;
            rise_at = rise_index / 12.0;
            fall_at = fall_index / 12.0 + high;
            target  = (rise_at < fall_at) ? rise_at : fall_at;

            // Wait for it at the present frequency
            interrupted = 1'b0;
            wait_ps = (rate > 0.0) ? anchor_time + (target - anchor_phase) / rate * 1.0e12 - $realtime
                                   : 1.0e12;
            begin : pause
                if (wait_ps > 0.0) #(wait_ps);
            end
            if (interrupted) begin
                phase = anchor_phase + ($realtime - anchor_time) * 1.0e-12 * rate;
                anchor_phase = phase;
                anchor_time  = $realtime;
                rate = freq_hz;
            end else if (rate > 0.0) begin
                phase = target;
            end else begin
                interrupted = 1'b1;
            end
        end
    end

    // End the pause early on a change of the inputs
    always @(run or freq_hz or duty) begin
        mesh.interrupted = 1'b1;
        disable mesh.pause;
    end

    // Johnson divide-by-4 on t6, states 11, 10, 00, 01
    always @(posedge taps[6]) s <= #(delay_ps(d_s)) {s[0], ~s[1]};

    // Copy s on the falling edge of t6
    always @(negedge taps[6]) h <= #(delay_ps(d_h)) s;

    assign q = s[1];

endmodule
