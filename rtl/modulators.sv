// Range-reduction modulators and DTC code
//
// We count the FCW fraction in ring half-periods. Its MSB adds one half-period
// every cycle and a first-order delta-sigma on the bits below it adds y1[k], so
// a[k] = MSB + y1[k], and the modulo-2 accumulator s flips whenever a[k] is odd.
// The DTC code pedestal + g*(1 - r[k])/2 +/- w keeps
// Tref + D[k+1] - D[k] = (2N + a[k])*Tv/2 on every channel, and is split into a
// one-hot coarse tap and a 7-bit fine code with K fine steps per tap.

module modulators
    import jorim_registers_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [FCW_WIDTH-1:0] fcw,
    input  logic [G_WIDTH-1:0] g,          // DTC LSBs per output period
    input  logic [K_WIDTH-1:0] k_ratio,    // fine steps per coarse tap
    input  logic [W_WIDTH-1:0] w,          // polarity offset in DTC LSBs, signed
    input  logic [9:0]  pedestal,

    output logic [11:0] dtc_tap,
    output logic [6:0]  dtc_fine,
    output logic        dtc_s,
    output logic [3:0]  tap_index,
    output logic [14:0] residue,
    output logic [1:0]  half_periods
);

    localparam int TAPS = 12;

    // modulo-2 accumulator and delta-sigma, four edges ahead of the outputs
    logic [14:0] acc_r;
    logic [15:0] one_minus_r;
    logic        acc_s;
    logic [15:0] acc_sum;
    logic [1:0]  acc_a;

    assign acc_sum = {1'b0, acc_r} + {1'b0, fcw[14:0]};
    assign acc_a = {1'b0, fcw[15]} + {1'b0, acc_sum[15]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            acc_r <= 15'd0;
            one_minus_r <= 16'h8000;
            acc_s <= 1'b0;
        end else if (enable) begin
            acc_r <= acc_sum[14:0];
            one_minus_r <= 16'h8000 - {1'b0, acc_sum[14:0]};
            acc_s <= acc_s ^ acc_a[0];
        end
    end

    // delay before polarity offset
    // the product is kept as two registered partial products for timing
    logic [26:0] product_low;
    logic [26:0] product_high;
    logic [34:0] product;
    logic [14:0] residue_p;
    logic        s_p;
    logic [1:0]  a_p;


    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            product_low <= 27'd0;
            product_high <= 27'd0;
            residue_p <= 15'd0;
            s_p <= 1'b0;
            a_p <= 2'd0;
        end else if (enable) begin
            product_low <= g * one_minus_r[7:0];
            product_high <= g * one_minus_r[15:8];
            residue_p <= acc_r;
            s_p <= acc_s;
            a_p <= acc_a;
        end
    end

    // 6 fractional bits from here on; product has 23, and the halving takes one more
    logic signed [19:0] offset6;
    logic signed [19:0] delay6;
    logic [18:0] total_t;
    logic [14:0] residue_t;
    logic        s_t;
    logic [1:0]  a_t;

    assign product = {product_high, 8'd0} + {8'd0, product_low};
    assign offset6 = $signed({{6{w[13]}}, w});
    assign delay6 = $signed({3'b000, product[34:18]}) + $signed({4'b0000, pedestal, 6'd0})
                    + (s_p ? offset6 : -offset6);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            total_t <= 19'd0;
            residue_t <= 15'd0;
            s_t <= 1'b0;
            a_t <= 2'd0;
        end else if (enable) begin
            total_t <= delay6[19] ? 19'd0 : delay6[18:0];
            residue_t <= residue_p;
            s_t <= s_p;
            a_t <= a_p;
        end
    end

    // coarse and fine split
    // The tap is the number of thresholds (2i+3)*K/2 below the code, which keeps
    // the fine part between K/2 and 3K/2 away from the ends of the line. The
    // multiples of K are registered to keep the multiplications out of the code
    // path, so a change of K reaches the split a cycle later.
    logic [19:0] tap_step [TAPS];
    logic [19:0] threshold [TAPS-1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i < TAPS; i++)
                tap_step[i] <= 20'd0;
            for (int i = 0; i < TAPS - 1; i++)
                threshold[i] <= 20'd0;
        end else begin
            for (int i = 0; i < TAPS; i++)
                tap_step[i] <= 20'(i) * 20'(k_ratio);
            for (int i = 0; i < TAPS - 1; i++)
                threshold[i] <= (20'(2 * i + 3) * 20'(k_ratio)) >> 1;
        end
    end

    logic [3:0]  tap_select;
    logic [3:0]  tap_s;
    logic [18:0] total_s;
    logic [14:0] residue_s;
    logic        s_s;
    logic [1:0]  a_s;

    always_comb begin
        tap_select = 4'd0;
        for (int i = 0; i < TAPS - 1; i++)
            if ({1'b0, total_t} >= threshold[i])
                tap_select = tap_select + 4'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_s <= 4'd0;
            total_s <= 19'd0;
            residue_s <= 15'd0;
            s_s <= 1'b0;
            a_s <= 2'd0;
        end else if (enable) begin
            tap_s <= tap_select;
            total_s <= total_t;
            residue_s <= residue_t;
            s_s <= s_t;
            a_s <= a_t;
        end
    end

    logic signed [20:0] fine6;
    logic [13:0] fine_rounded;
    logic [6:0]  fine_next;

    always_comb begin
        fine6 = $signed({2'b00, total_s}) - $signed({1'b0, tap_step[tap_s]});
        fine_rounded = 14'((fine6 + 21'sd32) >>> 6);
        if (fine6 < -21'sd32)
            fine_next = 7'd0;
        else if (fine_rounded > 14'd127)
            fine_next = 7'd127;
        else
            fine_next = 7'(fine_rounded);
    end

    // outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dtc_tap <= 12'd1;
            dtc_fine <= 7'd0;
            dtc_s <= 1'b0;
            tap_index <= 4'd0;
            residue <= 15'd0;
            half_periods <= 2'd0;
        end else if (enable) begin
            dtc_tap <= 12'd1 << tap_s;
            dtc_fine <= fine_next;
            dtc_s <= s_s;
            tap_index <= tap_s;
            residue <= residue_s;
            half_periods <= a_s;
        end
    end

endmodule
