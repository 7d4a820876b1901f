// Model signals and instance, with the APB tasks that every model top uses

// register field scales
localparam real FCW_SCALE = real'(1 << FCW_FRACTION);
localparam real FINE_SCALE = real'(1 << FINE_FRACTION);
localparam real G_SCALE = real'(1 << G_FRACTION);
localparam real K_SCALE = real'(1 << K_FRACTION);
localparam real W_SCALE = real'(1 << W_FRACTION);
localparam logic [31:0] W_MASK = (32'd1 << W_WIDTH) - 32'd1;

logic        rst_n = 1'b1;
logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
logic [7:0]  paddr = 8'd0;
logic [31:0] pwdata = 32'd0;
logic [31:0] prdata;
logic        pready;

real  temp_c = 27.0;
real  ref_shift_ps = 0.0;
real  ring_shift_ppm = 0.0;
real  trim_ps = 0.0;
real  div_override_mhz = 0.0;
real  polarity_error_ps = 0.0;
real  dtc_gain_error_pct = 0.0;
int   fine_bit = -1;
real  fine_bit_error_ps = 0.0;
logic record_edges = 1'b0;

logic        clk, div_out, tdc_q;
logic [5:0]  band;
logic [9:0]  fine;
logic [11:0] dtc_tap;
logic [6:0]  dtc_fine;
logic        dtc_s, dtc_trim, inj_en, lock;
logic [3:0]  div_p;
int          cycle, half_periods, half_periods_expected, slips, div_periods;
real         ref_edge_ps, inj_edge_ps, edge_error_ps;
logic        edge_injected;

jorim_model model (.*);

// APB, on the falling edge of clk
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
    #1;
    data = prdata;
    @(negedge clk);
    psel = 1'b0; penable = 1'b0;
endtask
