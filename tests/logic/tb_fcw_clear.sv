// An FCW write drops lock at once, discards the window and restarts acquisition

`timescale 1ns / 1fs

module tb_fcw_clear;

`include "tb_common.svh"

    initial begin
        logic [31:0] data;
        real g_before, g_after, g_expected;
        int cycles;

        reset_logic();
        fcw_value = 24.515625;
        apb_write(ADDR_FCW, 32'(int'(24.515625 * 65536)));
        apb_write(ADDR_WINDOW, 32'd256);
        apb_write(ADDR_PRESET_BAND, 32'd39);
        apb_write(ADDR_PRESET_FINE, 32'(823 * 64));
        apb_write(ADDR_PRESET_G, 32'(700 * 256));
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);

        cycles = 0;
        while (!lock && cycles < 2000) begin
            @(posedge clk);
            cycles++;
        end
        check(lock == 1'b1, "preset start locks");
        $display("locked after %0d cycles", cycles);
        wait_cycles(100);
        check(lock == 1'b1, "lock holds");
        apb_read(ADDR_DTC_GAIN, data);
        g_before = real'(data[18:0]) / 256.0;

        // channel change
        fcw_value = 24.984375;
        apb_write(ADDR_FCW, 32'(int'(24.984375 * 65536)));
        @(posedge clk);
        #1.0;
        check(lock == 1'b0, "lock drops on the cycle after the write");
        check(dut.count_window.running == 1'b0, "count window discarded");
        check(inj_en == 1'b0 || dut.inject == 1'b0, "injection stops");
        apb_read(ADDR_STATUS, data);
        check(state_of(data) == 5, $sformatf("state %0d is rescale", state_of(data)));

        wait_cycles(80);
        apb_read(ADDR_STATUS, data);
        check(state_of(data) >= 1 && state_of(data) <= 3,
              $sformatf("state %0d is a search after the rescale", state_of(data)));
        apb_read(ADDR_DTC_GAIN, data);
        g_after = real'(data[18:0]) / 256.0;
        g_expected = g_before * 24.515625 / 24.984375;
        check(g_after > g_expected - 0.01 && g_after < g_expected + 0.01,
              $sformatf("g rescaled from %0.3f to %0.3f, expected %0.3f", g_before, g_after, g_expected));

        // acquisition on the new channel
        cycles = 0;
        while (!lock && cycles < 20000) begin
            @(posedge clk);
            cycles++;
        end
        check(lock == 1'b1, "new channel locks after the searches");
        $display("relocked after %0d cycles, band %0d fine %0d", cycles, band, fine);
        finish_test("fcw_clear");
    end

endmodule
