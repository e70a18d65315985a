// frecon measurement controller

module frecon_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        start,
    input  logic        mode_req,
    input  logic        test_en,
    input  logic        scan_en,
    input  logic        scan_in,
    input  logic        q,
    input  logic [11:0] cap_taps,
    input  logic [1:0]  cap_s,
    input  logic [1:0]  cap_h,
    output logic        mode,
    output logic        window,
    output logic [15:0] periods_x12,
    output logic        done,
    output logic        err,
    output logic        tout,
    output logic        scan_out
);

    // Sorted tap order of each mode, index 0 first
    localparam logic [47:0] ORDER_M3 = {4'd5, 4'd10, 4'd3, 4'd8, 4'd1, 4'd6,
                                        4'd11, 4'd4, 4'd9, 4'd2, 4'd7, 4'd0};
    localparam logic [47:0] ORDER_M5 = {4'd5, 4'd10, 4'd3, 4'd8, 4'd1, 4'd6,
                                        4'd11, 4'd4, 4'd9, 4'd2, 4'd7, 4'd0};

    // Settling after the mode is applied, and window length, in clk cycles
    localparam int SETTLE_CYCLES = 2;
    localparam int WINDOW_CYCLES = 20;

    typedef enum logic [2:0] {
        IDLE, WAIT_EN, SETTLE, OPEN, CLOSE, FINISH
    } state_t;

    state_t      state;
    logic [4:0]  cycle;
    logic        mode_held;
    logic        test_held;

    logic [2:0]  en_sync;
    logic [2:0]  start_sync;
    logic [1:0]  mode_sync;
    logic [1:0]  test_sync;
    logic        en_ready;
    logic        start_rise;
    logic        disturbed;

    logic [7:0]  rise_count;
    logic [7:0]  fall_copy;
    logic [7:0]  rise_sample;
    logic [7:0]  fall_sample;

    logic [11:0] taps_a, taps_b;
    logic [1:0]  s_a, s_b, h_a, h_b;
    logic [7:0]  rise_a, rise_b, fall_a, fall_b;

    logic        valid_a, valid_b;
    logic [3:0]  fine_a, fine_b;
    logic [1:0]  state_a, state_b;
    logic [7:0]  coarse_a, coarse_b;
    logic [4:0]  phase_a, phase_b;
    logic [7:0]  delta_n;
    logic signed [17:0] total;
    logic [15:0] reading;

    // Scan chain of the raw words, scan_out first
    localparam int SCAN_BITS = 64;
    logic [SCAN_BITS-1:0] raw_words;
    logic [SCAN_BITS-1:0] shifted;

    assign raw_words = {taps_a, s_a, h_a, rise_a, fall_a, taps_b, s_b, h_b, rise_b, fall_b};
    assign shifted   = {raw_words[SCAN_BITS-2:0], scan_in};
    assign scan_out  = raw_words[SCAN_BITS-1];

    // Bring out q divided by 64 in test mode
    // Bit 5 of R toggles every 32 rising edges of q. Its gate comes from the
    // synchronized test_en, so tout starts and stops only at clk edges.
    assign tout = test_sync[1] & rise_count[5];

    // Majority of three on a ring of 12
    function automatic logic [11:0] smooth(input logic [11:0] word);
        for (int j = 0; j < 12; j++) begin
            logic left, right;
            left  = word[(j + 11) % 12];
            right = word[(j + 1) % 12];
            smooth[j] = (left & word[j]) | (word[j] & right) | (left & right);
        end
    endfunction

    // Put the captured taps in rising-edge order of the mode
    function automatic logic [11:0] sort_taps(input logic [11:0] taps, input logic m5);
        for (int j = 0; j < 12; j++)
            sort_taps[j] = m5 ? taps[ORDER_M5[4 * j +: 4]] : taps[ORDER_M3[4 * j +: 4]];
    endfunction

    // Find the front, the newest tap that has risen
    function automatic logic [4:0] fine_phase(input logic [11:0] sorted);
        logic [11:0] level;
        logic [3:0]  index;
        logic [3:0]  fronts;
        level  = smooth(sorted);
        index  = 4'd0;
        fronts = 4'd0;
        for (int j = 0; j < 12; j++) begin
            if (level[j] && !level[(j + 1) % 12]) begin
                index  = 4'(j);
                fronts = fronts + 4'd1;
            end
        end
        fine_phase = {fronts == 4'd1, index};
    endfunction

    // Number the Johnson states 11, 10, 00, 01 as 0 to 3
    function automatic logic [1:0] state_number(input logic [1:0] code);
        case (code)
            2'b11:   state_number = 2'd0;
            2'b10:   state_number = 2'd1;
            2'b00:   state_number = 2'd2;
            default: state_number = 2'd3;
        endcase
    endfunction

    // Pick the prescaler copy that is steady at fine phase r
    // s changes 55 to 224 ps after t6 rises (r = 6) and s_half 131 to 388 ps after t0
    // rises (r = 0) over the four corners, from the extracted core's freq bench. s is
    // read for r of 0 to 4, so it changes at least a twelfth after its last read slot,
    // and s_half for r of 5 to 11. Less the capture flop's whole setup and hold window,
    // s keeps 101.1, 141.3, 121.1 and 65.9 ps and s_half 109.2, 153.4, 131.9 and 76.6 ps
    // (tt, ss_hot, ss_cold, ff_cold).
    function automatic logic [1:0] prescaler_state(input logic [3:0] r, input logic [1:0] s,
                                                   input logic [1:0] h);
        prescaler_state = (r <= 4'd4) ? state_number(s) : state_number(h);
    endfunction

    // Pick the counter that is steady in state k
    // q is s1, so R steps as s enters state 0, at r 7.6 to 8.5 of state 3, and F
    // copies it at the same point of state 1. Reading R in states 1 and 2 and F in
    // states 3 and 0 keeps every read 7.6 + D twelfths before the next step and
    // 15.5 - D after the last, where D is the q path plus clock-to-output delay in
    // twelfths (about 10 at most, slow kit flops at 2.4 GHz). In state 0 R has
    // stepped and F has not yet copied it, so F is one behind.
    function automatic logic [7:0] coarse_count(input logic [1:0] k, input logic [7:0] rise,
                                                input logic [7:0] fall);
        case (k)
            2'd1, 2'd2: coarse_count = rise;
            2'd3:       coarse_count = fall;
            default:    coarse_count = fall + 8'd1;
        endcase
    endfunction

    // Free-running coarse counter and its copy on the falling edge of q
    always_ff @(posedge q or negedge rst_n) begin
        if (!rst_n) rise_count <= 8'd0;
        else        rise_count <= rise_count + 8'd1;
    end

    always_ff @(negedge q or negedge rst_n) begin
        if (!rst_n) fall_copy <= 8'd0;
        else        fall_copy <= rise_count;
    end

    // Sample both counters on the same clk edge as the capture rank
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rise_sample <= 8'd0;
            fall_sample <= 8'd0;
        end else begin
            rise_sample <= rise_count;
            fall_sample <= fall_copy;
        end
    end

    // Synchronize the asynchronous inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_sync    <= 3'd0;
            start_sync <= 3'd0;
            mode_sync  <= 2'd0;
            test_sync  <= 2'd0;
        end else begin
            en_sync    <= {en_sync[1:0], en};
            start_sync <= {start_sync[1:0], start};
            mode_sync  <= {mode_sync[0], mode_req};
            test_sync  <= {test_sync[0], test_en};
        end
    end

    // en seen high at two synchronized edges has been high for more than 20 ns
    assign en_ready   = en_sync[1] & en_sync[2];
    assign start_rise = start_sync[1] & ~start_sync[2];
    assign disturbed  = (mode_sync[1] != mode_held) || (test_sync[1] != test_held) ||
                        (state != WAIT_EN && !en_sync[1]);

    // Decode both edges of the window
    assign phase_a  = fine_phase(sort_taps(taps_a, mode_held));
    assign phase_b  = fine_phase(sort_taps(taps_b, mode_held));
    assign valid_a  = phase_a[4];
    assign valid_b  = phase_b[4];
    assign fine_a   = phase_a[3:0];
    assign fine_b   = phase_b[3:0];
    assign state_a  = prescaler_state(fine_a, s_a, h_a);
    assign state_b  = prescaler_state(fine_b, s_b, h_b);
    assign coarse_a = coarse_count(state_a, rise_a, fall_a);
    assign coarse_b = coarse_count(state_b, rise_b, fall_b);

    // Form 12 (4 dN + dk) + dr, with dN modulo 256
    assign delta_n  = coarse_b - coarse_a;
    assign total    = 18'sd48 * $signed({10'd0, delta_n})
                    + 18'sd12 * ($signed({16'd0, state_b}) - $signed({16'd0, state_a}))
                    + ($signed({14'd0, fine_b}) - $signed({14'd0, fine_a}));
    assign reading  = total[15:0];

    // Reading sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            cycle       <= 5'd0;
            mode_held   <= 1'b0;
            test_held   <= 1'b0;
            mode        <= 1'b0;
            window      <= 1'b0;
            periods_x12 <= 16'd0;
            done        <= 1'b0;
            err         <= 1'b0;
            taps_a      <= 12'd0;
            taps_b      <= 12'd0;
            s_a         <= 2'd0;
            s_b         <= 2'd0;
            h_a         <= 2'd0;
            h_b         <= 2'd0;
            rise_a      <= 8'd0;
            rise_b      <= 8'd0;
            fall_a      <= 8'd0;
            fall_b      <= 8'd0;
        end else begin
            mode <= (state == IDLE || test_sync[1]) ? mode_sync[1] : mode_held;

            // Shift the raw words between readings
            // scan_en and scan_in are taken as synchronous to clk, from the tester.
            if (state == IDLE && scan_en)
                {taps_a, s_a, h_a, rise_a, fall_a, taps_b, s_b, h_b, rise_b, fall_b} <= shifted;

            if (state != IDLE && disturbed) begin
                state  <= IDLE;
                window <= 1'b0;
                done   <= 1'b1;
                err    <= 1'b1;
            end else begin
                case (state)
                    IDLE: begin
                        if (start_rise) begin
                            mode_held   <= mode_sync[1];
                            test_held   <= test_sync[1];
                            mode        <= mode_sync[1];
                            periods_x12 <= 16'd0;
                            done        <= 1'b0;
                            err         <= 1'b0;
                            state       <= WAIT_EN;
                        end
                    end

                    WAIT_EN: begin
                        cycle <= 5'd0;
                        if (en_ready) state <= SETTLE;
                    end

                    SETTLE: begin
                        cycle <= cycle + 5'd1;
                        if (cycle == 5'(SETTLE_CYCLES - 1)) begin
                            window <= 1'b1;
                            cycle  <= 5'd0;
                            state  <= OPEN;
                        end
                    end

                    // Second rank takes the t_a words one cycle after t_a
                    OPEN: begin
                        cycle <= cycle + 5'd1;
                        if (cycle == 5'd0) begin
                            taps_a <= cap_taps;
                            s_a    <= cap_s;
                            h_a    <= cap_h;
                            rise_a <= rise_sample;
                            fall_a <= fall_sample;
                        end
                        if (cycle == 5'(WINDOW_CYCLES - 1)) begin
                            window <= 1'b0;
                            state  <= CLOSE;
                        end
                    end

                    CLOSE: begin
                        taps_b <= cap_taps;
                        s_b    <= cap_s;
                        h_b    <= cap_h;
                        rise_b <= rise_sample;
                        fall_b <= fall_sample;
                        state  <= FINISH;
                    end

                    FINISH: begin
                        periods_x12 <= (valid_a && valid_b) ? reading : 16'd0;
                        err         <= !(valid_a && valid_b);
                        done        <= 1'b1;
                        state       <= IDLE;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
