// Lock and loss-of-lock detection
//
// Once injection is on, every count window is checked against its length, since
// the divider already divides by the FCW on average. Lock is declared at the end
// of a window with the count within +-1 and the fine code held within +-16 LSB of
// its value when the window opened. In lock, a count error of 2 or more or a
// railed fine code is a loss of lock; before lock, a railed code or 8192 cycles
// without lock end the attempt.

module lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        active,
    input  logic        clear,
    input  logic        window_opened,
    input  logic        window_done,
    input  logic [15:0] window_count,
    input  logic [15:0] window_length,
    input  logic [9:0]  fine,
    input  logic        railed,
    input  logic        band_step,

    output logic        lock,
    output logic        loss,
    output logic        timeout
);

    // long enough for the fine loop to pull in 1000 codes at 1/8 LSB a cycle
    localparam logic [13:0] ATTEMPT_CYCLES = 14'd8191;
    // The locked code sits at a different level for each polarity s, because the TDC
    // samples each polarity at its own offset (7.4 LSB apart at slow). On a channel
    // where s holds for hundreds of cycles the code moves by that much inside a window,
    // so 4 LSB would never lock there. A loop still pulling in at 1/8 LSB a cycle moves
    // 16 LSB in 128 cycles, well inside a window.
    localparam logic [9:0] FINE_TOLERANCE = 10'd16;

    logic [9:0]  fine_reference;
    logic        settled;
    logic [13:0] attempt;
    logic signed [16:0] count_error;
    logic [9:0]  fine_deviation;

    assign count_error = $signed({1'b0, window_count}) - $signed({1'b0, window_length});
    assign fine_deviation = (fine > fine_reference) ? fine - fine_reference : fine_reference - fine;

    logic count_good, count_bad;
    assign count_good = (count_error >= -17'sd1) && (count_error <= 17'sd1);
    assign count_bad = !count_good;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock <= 1'b0;
            loss <= 1'b0;
            timeout <= 1'b0;
            fine_reference <= 10'd0;
            settled <= 1'b0;
            attempt <= 14'd0;
        end else begin
            loss <= 1'b0;
            timeout <= 1'b0;

            if (!active || clear) begin
                lock <= 1'b0;
                settled <= 1'b0;
                attempt <= 14'd0;
            end else begin
                // settling of the fine code inside the window
                if (window_opened || band_step) begin
                    fine_reference <= fine;
                    settled <= !band_step;
                end else if (fine_deviation > FINE_TOLERANCE) begin
                    settled <= 1'b0;
                end

                if (lock) begin
                    if (railed || (window_done && count_bad)) begin
                        lock <= 1'b0;
                        loss <= 1'b1;
                    end
                end else if (railed || attempt == ATTEMPT_CYCLES) begin
                    timeout <= 1'b1;
                    attempt <= 14'd0;
                end else begin
                    attempt <= attempt + 14'd1;
                    if (window_done && count_good && settled && fine_deviation <= FINE_TOLERANCE)
                        lock <= 1'b1;
                end
            end
        end
    end

endmodule
