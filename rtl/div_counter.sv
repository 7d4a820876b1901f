// div_out edge counter
//
// A 100 MHz clock can't sample a div_out of 64 to 190 MHz, so the edges are
// counted by a Gray-coded counter clocked by div_out itself. The reference
// domain reads it through a two-flop synchroniser, where at most one bit is
// changing at a time, and converts it back to binary.

module div_counter (
    input  logic        div_out,
    input  logic        div_rst_n,
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] count
);

    // div_out domain
    logic [15:0] binary;
    logic [15:0] gray;

    always_ff @(posedge div_out or negedge div_rst_n) begin
        if (!div_rst_n) begin
            binary <= 16'd0;
            gray <= 16'd0;
        end else begin
            binary <= binary + 16'd1;
            gray <= (binary + 16'd1) ^ ((binary + 16'd1) >> 1);
        end
    end

    // reference domain
    logic [15:0] gray_meta;
    logic [15:0] gray_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= 16'd0;
            gray_sync <= 16'd0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    // registered decode keeps the XOR chain out of the window arithmetic
    logic [15:0] decoded;

    always_comb begin
        for (int i = 0; i < 16; i++)
            decoded[i] = ^(gray_sync >> i);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= 16'd0;
        else
            count <= decoded;
    end

endmodule
