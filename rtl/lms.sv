// LMS calibration of the DTC gain g, fine-to-coarse ratio K and offset w
//
// Injection resets the ring phase every cycle, so the TDC only sees changes of
// the DTC delay. Each parameter therefore correlates e[k] with a differenced
// regressor of edge k: w with s[k] - s[k-1], g with r[k-1] - r[k] and K with
// the coarse tap change. A channel change rescales g by FCW_old/FCW_new with a
// serial divider, and any parameter that hits its limit flags a failure.

module lms
    import jorim_registers_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [G_WIDTH-1:0] load_g,
    input  logic [K_WIDTH-1:0] load_k,
    input  logic [W_WIDTH-1:0] load_w,
    input  logic        update,
    input  logic        early,
    input  logic signed [1:0]  delta_s,
    input  logic signed [15:0] delta_r,     // r[k-1] - r[k], 15 fractional bits
    input  logic signed [4:0]  delta_tap,
    input  logic [3:0]  mu_g,
    input  logic [3:0]  mu_k,
    input  logic [3:0]  mu_w,
    input  logic        rescale,
    input  logic [FCW_WIDTH-1:0] fcw_old,
    input  logic [FCW_WIDTH-1:0] fcw_new,

    output logic [G_WIDTH-1:0] g,
    output logic [K_WIDTH-1:0] k_ratio,
    output logic [W_WIDTH-1:0] w,
    output logic        busy,
    output logic        fail
);

    // integrators carry 20 fractional bits below the output formats
    localparam int FRACTION = 20;
    localparam logic signed [32:0] G_MIN = 33'sd64 <<< FRACTION;
    localparam logic signed [32:0] G_MAX = (33'sd2048 <<< FRACTION) - 33'sd1;
    localparam logic signed [32:0] K_MIN = 33'sd32 <<< FRACTION;
    localparam logic signed [32:0] K_MAX = 33'sd96 <<< FRACTION;
    localparam logic signed [32:0] W_MIN = -(33'sd127 <<< FRACTION);
    localparam logic signed [32:0] W_MAX = 33'sd127 <<< FRACTION;

    logic signed [32:0] g_acc;
    logic signed [32:0] k_acc;
    logic signed [32:0] w_acc;

    assign g = g_acc[FRACTION + G_WIDTH - G_FRACTION - 1 -: G_WIDTH];
    assign k_ratio = k_acc[FRACTION + K_WIDTH - K_FRACTION - 1 -: K_WIDTH];
    assign w = w_acc[FRACTION + W_WIDTH - W_FRACTION - 1 -: W_WIDTH];

    // updates
    logic signed [32:0] g_step, k_step, w_step;
    logic signed [32:0] g_next, k_next, w_next;

    logic update_step;

    // steps are registered a cycle ahead of the update
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            update_step <= 1'b0;
            g_step <= 33'sd0;
            k_step <= 33'sd0;
            w_step <= 33'sd0;
        end else begin
            update_step <= update && !load && !rescale;
            // an early edge with a rising regressor means g and w are too large,
            // and after a tap step up it means K is too small
            g_step <= early ? -((33'(delta_r) <<< (FRACTION - 15)) >>> mu_g)
                            : (33'(delta_r) <<< (FRACTION - 15)) >>> mu_g;
            w_step <= early ? -((33'(delta_s) <<< FRACTION) >>> mu_w)
                            : (33'(delta_s) <<< FRACTION) >>> mu_w;
            k_step <= early ? (33'(delta_tap) <<< FRACTION) >>> mu_k
                            : -((33'(delta_tap) <<< FRACTION) >>> mu_k);
        end
    end

    assign g_next = g_acc + g_step;
    assign w_next = w_acc + w_step;
    assign k_next = k_acc + k_step;

    // rescale
    // g_new = g_old * fcw_old / fcw_new by shift-and-add, least significant
    // multiplier bit first, then restoring division, one quotient bit a cycle.
    localparam int DIVIDEND = 54;
    logic [DIVIDEND-1:0] dividend;
    logic [DIVIDEND-1:0] quotient;
    logic [21:0] remainder;
    logic [5:0]  bit_count;
    logic [20:0] divisor;
    logic [20:0] multiplier;
    logic [32:0] multiplicand;
    logic        multiplying;
    logic [21:0] trial;

    assign trial = {remainder[20:0], dividend[DIVIDEND-1]};

    // upper 33 bits of the running product plus the multiplicand
    logic [33:0] partial_sum;
    assign partial_sum = {1'b0, dividend[DIVIDEND-1:21]} + (multiplier[0] ? {1'b0, multiplicand} : 34'd0);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            g_acc <= 33'sd600 <<< FRACTION;
            k_acc <= 33'sd64 <<< FRACTION;
            w_acc <= 33'sd0;
            fail <= 1'b0;
            busy <= 1'b0;
            multiplying <= 1'b0;
            dividend <= '0;
            quotient <= '0;
            remainder <= '0;
            bit_count <= 6'd0;
            divisor <= 21'd1;
            multiplier <= 21'd0;
            multiplicand <= 33'd0;
        end else if (load) begin
            g_acc <= $signed({{(33 - G_WIDTH){1'b0}}, load_g}) <<< (FRACTION - G_FRACTION);
            k_acc <= $signed({{(33 - K_WIDTH){1'b0}}, load_k}) <<< (FRACTION - K_FRACTION);
            w_acc <= $signed({{(33 - W_WIDTH){load_w[W_WIDTH-1]}}, load_w}) <<< (FRACTION - W_FRACTION);
            fail <= 1'b0;
            busy <= 1'b0;
            multiplying <= 1'b0;
        end else if (rescale && !busy) begin
            busy <= 1'b1;
            multiplying <= 1'b1;
            dividend <= '0;
            multiplicand <= $unsigned(g_acc);
            multiplier <= fcw_old;
            divisor <= fcw_new;
            bit_count <= 6'd21;
        end else if (busy && multiplying) begin
            dividend <= {partial_sum, dividend[20:1]};
            multiplier <= multiplier >> 1;
            if (bit_count == 6'd1) begin
                multiplying <= 1'b0;
                quotient <= '0;
                remainder <= '0;
                bit_count <= 6'(DIVIDEND);
            end else begin
                bit_count <= bit_count - 6'd1;
            end
        end else if (busy) begin
            if (bit_count != 0) begin
                dividend <= dividend << 1;
                if (trial >= {1'b0, divisor}) begin
                    remainder <= trial - {1'b0, divisor};
                    quotient <= {quotient[DIVIDEND-2:0], 1'b1};
                end else begin
                    remainder <= trial;
                    quotient <= {quotient[DIVIDEND-2:0], 1'b0};
                end
                bit_count <= bit_count - 6'd1;
            end else begin
                busy <= 1'b0;
                if (quotient > DIVIDEND'(G_MAX)) begin
                    g_acc <= G_MAX;
                    fail <= 1'b1;
                end else if (quotient < DIVIDEND'(G_MIN)) begin
                    g_acc <= G_MIN;
                    fail <= 1'b1;
                end else begin
                    g_acc <= $signed(quotient[32:0]);
                end
            end
        end else if (update_step) begin
            if (g_next > G_MAX) begin
                g_acc <= G_MAX;
                fail <= 1'b1;
            end else if (g_next < G_MIN) begin
                g_acc <= G_MIN;
                fail <= 1'b1;
            end else begin
                g_acc <= g_next;
            end

            if (k_next > K_MAX) begin
                k_acc <= K_MAX;
                fail <= 1'b1;
            end else if (k_next < K_MIN) begin
                k_acc <= K_MIN;
                fail <= 1'b1;
            end else begin
                k_acc <= k_next;
            end

            if (w_next > W_MAX) begin
                w_acc <= W_MAX;
                fail <= 1'b1;
            end else if (w_next < W_MIN) begin
                w_acc <= W_MIN;
                fail <= 1'b1;
            end else begin
                w_acc <= w_next;
            end
        end
    end

endmodule
