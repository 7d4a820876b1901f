// Reset bench: no output bit and no register bit of jorim_logic is x or z after reset

`timescale 1ns / 1ps

module logic_reset;

    import jorim_registers_pkg::*;

    localparam real TREF = 10.0;
    // div_out near 98 MHz, so its edges walk across the reference
    localparam real TDIV = 10.2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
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

    jorim_logic dut (
        .clk, .rst_n, .div_out, .tdc_q,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .band, .fine, .dtc_tap, .dtc_fine, .dtc_s, .dtc_trim, .inj_en, .div_p, .lock
    );

    // inputs
    always #(TREF / 2) clk = ~clk;
    always #(TDIV / 2) div_out = ~div_out;

    int unsigned seed = 32'd20261;
    always @(posedge clk) tdc_q <= #2.0 $urandom(seed) % 2;

    // unknown bits, sticky over every sample
    logic [31:0] prdata_x;
    logic        pready_x, dtc_s_x, dtc_trim_x, inj_en_x, lock_x;
    logic [5:0]  band_x;
    logic [9:0]  fine_x;
    logic [11:0] dtc_tap_x;
    logic [6:0]  dtc_fine_x;
    logic [3:0]  div_p_x;
    logic [31:0] register_x [REGISTER_COUNT];

    task automatic sample();
        for (int i = 0; i < 32; i++) if ($isunknown(prdata[i])) prdata_x[i] = 1'b1;
        for (int i = 0; i < 6; i++)  if ($isunknown(band[i])) band_x[i] = 1'b1;
        for (int i = 0; i < 10; i++) if ($isunknown(fine[i])) fine_x[i] = 1'b1;
        for (int i = 0; i < 12; i++) if ($isunknown(dtc_tap[i])) dtc_tap_x[i] = 1'b1;
        for (int i = 0; i < 7; i++)  if ($isunknown(dtc_fine[i])) dtc_fine_x[i] = 1'b1;
        for (int i = 0; i < 4; i++)  if ($isunknown(div_p[i])) div_p_x[i] = 1'b1;
        if ($isunknown(pready)) pready_x = 1'b1;
        if ($isunknown(dtc_s)) dtc_s_x = 1'b1;
        if ($isunknown(dtc_trim)) dtc_trim_x = 1'b1;
        if ($isunknown(inj_en)) inj_en_x = 1'b1;
        if ($isunknown(lock)) lock_x = 1'b1;
    endtask

    // APB read of one register, data taken in the access phase
    task automatic read_register(input int index);
        @(negedge clk);
        psel = 1'b1; pwrite = 1'b0; paddr = 8'(4 * index); penable = 1'b0;
        @(negedge clk);
        penable = 1'b1;
        #1.0;
        for (int i = 0; i < 32; i++)
            if ($isunknown(prdata[i])) register_x[index][i] = 1'b1;
        sample();
        @(negedge clk);
        psel = 1'b0; penable = 1'b0; paddr = 8'd0;
    endtask

    function automatic int ones(input logic [31:0] mask);
        ones = 0;
        for (int i = 0; i < 32; i++)
            if (mask[i] === 1'b1) ones++;
    endfunction

    task automatic report(input string name, input int width, input logic [31:0] mask,
                          inout int total);
        $display("reset %-17s %2d of %2d bits unknown", name, ones(mask), width);
        total += ones(mask);
    endtask

    initial begin
        int total;
        prdata_x = '0; pready_x = 1'b0; band_x = '0; fine_x = '0; dtc_tap_x = '0;
        dtc_fine_x = '0; dtc_s_x = 1'b0; dtc_trim_x = 1'b0; inj_en_x = 1'b0;
        lock_x = 1'b0; div_p_x = '0;
        for (int r = 0; r < REGISTER_COUNT; r++)
            register_x[r] = '0;

        // reset held over several edges of both clocks
        #1.0;
        repeat (8) begin
            @(negedge clk);
            #1.0;
            sample();
        end

        // after release, with the logic idle and then running
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 64; cycle++) begin
            @(posedge clk);
            #1.0;
            sample();
        end
        for (int r = 0; r < REGISTER_COUNT; r++)
            read_register(r);

        total = 0;
        report("port prdata", 32, prdata_x, total);
        report("port pready", 1, 32'(pready_x), total);
        report("port band", 6, 32'(band_x), total);
        report("port fine", 10, 32'(fine_x), total);
        report("port dtc_tap", 12, 32'(dtc_tap_x), total);
        report("port dtc_fine", 7, 32'(dtc_fine_x), total);
        report("port dtc_s", 1, 32'(dtc_s_x), total);
        report("port dtc_trim", 1, 32'(dtc_trim_x), total);
        report("port inj_en", 1, 32'(inj_en_x), total);
        report("port div_p", 4, 32'(div_p_x), total);
        report("port lock", 1, 32'(lock_x), total);
        for (int r = 0; r < REGISTER_COUNT; r++)
            report($sformatf("register 0x%02h", 8'(4 * r)), 32, register_x[r], total);

        $display("logic.reset_unknowns = %0d", total);
        if (total != 0)
            $fatal(1, "%0d unknown output bits after reset", total);
        $finish;
    end

endmodule
