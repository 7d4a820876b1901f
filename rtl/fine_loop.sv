// Fine-loop accumulator
//
// While injection is on, every TDC decision moves the 10.6-bit fine code by one
// step, down when the ring edge came early (e = 1) and up when it came late.
// The step is 2^-fast_shift LSB for the first acquire_decisions decisions
// after injection starts and 2^-slow_shift LSB after that. The searches and
// the band steps load or shift the same accumulator.

module fine_loop
    import jorim_registers_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        track,          // injection on
    input  logic        start,          // first cycle of injection
    input  logic        decision_valid,
    input  logic        early,          // e[k]
    input  logic [2:0]  fast_shift,
    input  logic [2:0]  slow_shift,
    input  logic [7:0]  acquire_decisions,
    input  logic        load,
    input  logic [FINE_WIDTH-1:0] load_value,
    input  logic        shift_enable,
    input  logic signed [10:0] shift_codes,

    output logic [FINE_WIDTH-1:0] fine_code,
    output logic        fast_phase,
    output logic        railed
);

    localparam logic [FINE_WIDTH-1:0] CODE_MAX = '1;

    logic [7:0] fast_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fast_count <= 8'd0;
        else if (start)
            fast_count <= acquire_decisions;
        else if (!track)
            fast_count <= 8'd0;
        else if (decision_valid && fast_count != 0)
            fast_count <= fast_count - 8'd1;
    end

    assign fast_phase = (fast_count != 0);

    // step and saturating update
    logic [FINE_WIDTH-1:0] step;
    logic signed [FINE_WIDTH+1:0] next_code;

    always_comb begin
        step = (FINE_WIDTH'(1) << FINE_FRACTION) >> (fast_phase ? fast_shift : slow_shift);
        next_code = $signed({2'b00, fine_code});
        if (load)
            next_code = $signed({2'b00, load_value});
        else if (shift_enable)
            next_code = next_code + $signed({shift_codes, {FINE_FRACTION{1'b0}}});
        else if (track && decision_valid)
            next_code = early ? next_code - $signed({2'b00, step})
                              : next_code + $signed({2'b00, step});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            fine_code <= FINE_WIDTH'(512) << FINE_FRACTION;
        else if (next_code < 0)
            fine_code <= '0;
        else if (next_code > $signed({2'b00, CODE_MAX}))
            fine_code <= CODE_MAX;
        else
            fine_code <= next_code[FINE_WIDTH-1:0];
    end

    assign railed = (fine_code[FINE_WIDTH-1:FINE_FRACTION] == 10'd0) || (fine_code[FINE_WIDTH-1:FINE_FRACTION] == 10'd1023);

endmodule
