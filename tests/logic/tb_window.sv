// Lock window clamp, and the div_out count at 64, 100 and 190 MHz

`timescale 1ns / 1fs

module tb_window;

`include "tb_common.svh"

    task automatic expect_window(input logic [31:0] written, input int expected);
        logic [31:0] data;
        apb_write(ADDR_WINDOW, written);
        apb_read(ADDR_WINDOW, data);
        check(int'(data) == expected, $sformatf("window %0d reads %0d, expected %0d",
                                               written, data, expected));
    endtask

    // runs two windows at a fixed div_out period and checks the last count
    task automatic expect_count(input real period, input int window);
        logic [31:0] data;
        real expected;
        forced_div_period = period;
        apb_write(ADDR_CONTROL, 32'd0);
        wait_cycles(4);
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        wait_cycles(2 * window + 40);
        apb_read(ADDR_COUNT, data);
        expected = window * TREF / period;
        check(real'(data) >= expected - 1.0 && real'(data) <= expected + 1.0,
              $sformatf("count %0d at %0.1f MHz, expected %0.1f", data, 1.0e3 / period, expected));
    endtask

    // divider modulus watch
    bit modulus_check = 0;
    int bad_modulus = 0, late_changes = 0, modulus_sum = 0, modulus_cycles = 0;
    realtime last_rise = 0;

    always @(posedge div_out) last_rise = $realtime;

    always @(div_p)
        if (modulus_check && $realtime - last_rise > 0.5)
            late_changes++;

    // the first cycles still see the old channel through the synchroniser
    always @(posedge div_out) begin
        if (modulus_check) begin
            modulus_cycles++;
            if (modulus_cycles > 8) begin
                #0.1;
                if (div_p != 4'd7 && div_p != 4'd8) bad_modulus++;
                if (modulus_cycles <= 520) modulus_sum += 16 + div_p;
            end
        end else begin
            modulus_cycles = 0;
        end
    end

    initial begin
        logic [31:0] data;
        reset_logic();
        apb_read(ADDR_WINDOW, data);
        check(data == 32'd1024, "window resets to 1024");
        expect_window(10, 64);
        expect_window(0, 64);
        expect_window(63, 64);
        expect_window(64, 64);
        expect_window(65, 65);
        expect_window(1000, 1000);
        expect_window(32768, 32768);
        expect_window(40000, 32768);
        expect_window(32'h0001_0040, 32768);

        // a window written below the clamp runs 64 cycles
        expect_window(10, 64);
        expect_count(10.0, 64);

        apb_write(ADDR_WINDOW, 32'd1024);
        expect_count(1.0e3 / 64.0, 1024);
        expect_count(10.0, 1024);
        expect_count(1.0e3 / 190.0, 1024);

        // the divider modulus at 23.515625 is 23 or 24 and moves only just after div_out rises
        forced_div_period = 0.0;
        fcw_value = 23.515625;
        apb_write(ADDR_FCW, 32'(int'(23.515625 * 65536)));
        modulus_check = 1;
        repeat (530) @(posedge div_out);
        modulus_check = 0;
        check(bad_modulus == 0, $sformatf("%0d moduli outside 23..24", bad_modulus));
        check(late_changes == 0, $sformatf("%0d modulus changes away from a div_out rise", late_changes));
        check(modulus_sum >= 23.515625 * 512 - 1 && modulus_sum <= 23.515625 * 512 + 1,
              $sformatf("modulus sum %0d over 512 cycles", modulus_sum));
        finish_test("window");
    end

endmodule
