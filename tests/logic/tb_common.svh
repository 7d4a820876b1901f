// Shared testbench body: clocks, the logic, a behavioural ring and APB tasks

import jorim_registers_pkg::*;

localparam real TREF = 10.0;

logic        clk = 1'b0;
logic        rst_n = 1'b1;
logic        div_out = 1'b0;
logic        tdc_q = 1'b0;
logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [7:0]  paddr = 8'd0;
logic [31:0] pwdata = 32'd0;
logic [31:0] prdata;
logic        pready;
logic [5:0]  band;
logic [9:0]  fine;
logic [11:0] dtc_tap;
logic [6:0]  dtc_fine;
logic        dtc_s, dtc_trim, inj_en, lock;
logic [3:0]  div_p;

int failures = 0;
int checks = 0;

jorim_logic dut (
    .clk, .rst_n, .div_out, .tdc_q,
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .band, .fine, .dtc_tap, .dtc_fine, .dtc_s, .dtc_trim, .inj_en, .div_p, .lock
);

// clk is the inverted reference, so the reference rises on its falling edge
always #(TREF / 2) clk = ~clk;

// behavioural ring
// 1.5 GHz at band 0, 24 MHz a band, 50 kHz a fine LSB, so one band step is 480
// fine codes. Injection holds the average period at Tref/FCW inside the pull range.
real fcw_value = 24.0;
real pull_range = 0.015;
real div_scale = 1.0;        // stretches div_out to force a count error
real forced_div_period = 0.0;  // fixed div_out period when nonzero
int  decision_mode = 0;      // 0 ring, 1 alternate, 2 always late, 3 always early, -1 none
int  edge_number = 0;

function automatic real ring_frequency();
    return 1.5e9 + 24.0e6 * band + 50.0e3 * (real'(fine) - 512.0);
endfunction

function automatic bit ring_locked();
    real error;
    error = ring_frequency() / (fcw_value * 100.0e6) - 1.0;
    return inj_en && error < pull_range && error > -pull_range;
endfunction

initial begin
    forever begin
        real period;
        if (forced_div_period > 0.0)
            period = forced_div_period;
        else if (ring_locked())
            period = (16.0 + div_p) * TREF / fcw_value * div_scale;
        else
            period = (16.0 + div_p) * 1.0e9 / ring_frequency() * div_scale;
        div_out = 1'b1;
        #(period / 2.0);
        div_out = 1'b0;
        #(period / 2.0);
    end
end

// TDC, resolved 2 ns after the reference edge
always @(negedge clk) begin
    logic s_applied;
    logic early;
    s_applied = dtc_s;
    case (decision_mode)
        1: early = edge_number[0];
        2: early = 1'b0;
        3: early = 1'b1;
        default: early = ring_frequency() > fcw_value * 100.0e6;
    endcase
    edge_number = edge_number + 1;
    #2.0;
    // a negative mode leaves the TDC to the bench's own timing model
    if (decision_mode >= 0)
        tdc_q = s_applied ^ early;
end

// APB
task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
endtask

task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    @(negedge clk);
    psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(negedge clk);
    penable = 1'b1;
    #1.0;
    data = prdata;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0;
endtask

task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
        failures++;
        $display("FAIL: %s (t = %0t)", what, $time);
    end
endtask

task automatic reset_logic();
    rst_n = 1'b0;
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
endtask

task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
endtask

task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (!lock && cycles < limit) begin
        @(posedge clk);
        cycles++;
    end
endtask

function automatic int state_of(input logic [31:0] status);
    return int'(status[STATUS_STATE_LSB +: 3]);
endfunction

task automatic finish_test(input string name);
    if (failures == 0)
        $display("PASS %s: %0d checks", name, checks);
    else
        $display("FAIL %s: %0d of %0d checks failed", name, failures, checks);
    $finish;
endtask
