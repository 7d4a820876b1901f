// Divider modulus accumulator
//
// The divider takes its modulus from its own first-order accumulator of the FCW
// fraction, clocked by div_out, so p changes right after div_out rises and can
// never race the divider's reload. The modulus is N or N + 1 and div_p is the
// modulus minus 16.

module divider_modulus
    import jorim_registers_pkg::*;
(
    input  logic        div_out,
    input  logic        div_rst_n,
    input  logic [FCW_WIDTH-1:0] fcw,
    output logic [3:0]  div_p
);

    // The FCW is static between channel changes. A word caught mid-write gives
    // one wrong modulus, and a channel change restarts acquisition anyway.
    logic [FCW_WIDTH-1:0] fcw_meta;
    logic [FCW_WIDTH-1:0] fcw_sync;
    logic [FCW_FRACTION-1:0] phase;
    logic [FCW_FRACTION:0] sum;
    logic        carry;

    assign sum = {1'b0, phase} + {1'b0, fcw_sync[FCW_FRACTION-1:0]};

    always_ff @(posedge div_out or negedge div_rst_n) begin
        if (!div_rst_n) begin
            fcw_meta <= FCW_WIDTH'(24) << FCW_FRACTION;
            fcw_sync <= FCW_WIDTH'(24) << FCW_FRACTION;
            phase <= '0;
            carry <= 1'b0;
            div_p <= 4'd8;
        end else begin
            fcw_meta <= fcw;
            fcw_sync <= fcw_meta;
            phase <= sum[FCW_FRACTION-1:0];
            // the carry waits one cycle to keep the adder out of the p path,
            // which delays the modulus sequence but keeps its average
            carry <= sum[FCW_FRACTION];
            div_p <= 4'(fcw_sync[FCW_WIDTH-1:FCW_FRACTION] - 5'd16) + 4'(carry);
        end
    end

endmodule
