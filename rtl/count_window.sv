// Count window over the synchronised div_out count
//
// While enabled, windows of `length` reference cycles run back to back and
// each reports the number of div_out edges it saw. A restart discards the
// window in progress and waits a few cycles, so that a code change has reached
// the ring and the synchroniser before the next window opens.

module count_window (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        restart,
    input  logic [15:0] length,
    input  logic [15:0] count_now,
    output logic        opened,
    output logic        done,
    output logic [15:0] count
);

    localparam logic [3:0] SETTLE = 4'd6;

    logic        running;
    logic [3:0]  settle;
    logic [15:0] elapsed;
    logic [15:0] count_start;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running <= 1'b0;
            settle <= 4'd0;
            elapsed <= 16'd0;
            count_start <= 16'd0;
            opened <= 1'b0;
            done <= 1'b0;
            count <= 16'd0;
        end else begin
            opened <= 1'b0;
            done <= 1'b0;

            if (!enable || restart) begin
                running <= 1'b0;
                settle <= SETTLE;
                elapsed <= 16'd0;
            end else if (!running) begin
                if (settle != 0) begin
                    settle <= settle - 4'd1;
                end else begin
                    running <= 1'b1;
                    opened <= 1'b1;
                    count_start <= count_now;
                    elapsed <= 16'd1;
                end
            end else if (elapsed == length) begin
                // next window opens where this one closes
                done <= 1'b1;
                opened <= 1'b1;
                count <= count_now - count_start;
                count_start <= count_now;
                elapsed <= 16'd1;
            end else begin
                elapsed <= elapsed + 16'd1;
            end
        end
    end

endmodule
