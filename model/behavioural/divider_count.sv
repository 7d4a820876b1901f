// Behavioural divider counter for model/behavioural/divider.sp: divides the
// ring tap by 16 + p, taking p at each reload, with div_out high for the first
// half of every output cycle.

module divider_count (
    input  logic [4:0] count_in,
    output logic [0:0] count_out
);

    logic       ring;
    logic [3:0] p;
    assign {ring, p} = count_in;

    logic [4:0] remaining;
    logic [4:0] half;

    initial begin
        remaining = 5'd0;
        half = 5'd8;
        count_out = 1'b0;
    end

    always_ff @(posedge ring) begin
        if (remaining == 5'd0) begin
            remaining <= 5'd15 + {1'b0, p};
            half <= (5'd16 + {1'b0, p}) >> 1;
            count_out <= 1'b1;
        end else begin
            remaining <= remaining - 5'd1;
            if (remaining == half)
                count_out <= 1'b0;
        end
    end

endmodule
