// Fine-loop gears: acquisition steps for the register-set count of decisions, then tracking steps

`timescale 1ns / 1fs

module tb_gear;

`include "tb_common.svh"

    task automatic read_fine(output int code);
        logic [31:0] data;
        apb_read(ADDR_CODES, data);
        code = int'(data[15:0]);
    endtask

    initial begin
        int start_code, code, acquired, tracked;

        reset_logic();
        fcw_value = 24.515625;
        apb_write(ADDR_FCW, 32'(int'(24.515625 * 65536)));
        apb_write(ADDR_PRESET_BAND, 32'd39);
        apb_write(ADDR_PRESET_FINE, 32'(500 * 64));
        apb_read(ADDR_LOOP_GAIN, code);
        check(code == 32'h0000_4031, $sformatf("LOOP_GAIN resets to 0x%08x", code));

        // 1 LSB for 8 decisions, then 1/8 LSB; every decision late
        apb_write(ADDR_LOOP_GAIN, 32'h0000_0830);
        decision_mode = 2;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        wait (inj_en == 1'b1);
        read_fine(start_code);
        check(start_code == 500 * 64, $sformatf("preset fine code %0d", start_code));

        // let well over 8 decisions pass, then read the tracking slope
        wait_cycles(20);
        read_fine(acquired);
        wait_cycles(16);
        read_fine(tracked);
        check(acquired - start_code >= 8 * 64 && acquired - start_code < 8 * 64 + 20 * 8,
              $sformatf("acquisition moved the code by %0d/64 LSB", acquired - start_code));
        check(tracked - acquired > 12 * 8 && tracked - acquired < 24 * 8,
              $sformatf("tracking moved the code by %0d/64 LSB in 16 cycles and a read", tracked - acquired));

        // the same gears downwards, from a new preset start
        apb_write(ADDR_CONTROL, 32'd0);
        wait_cycles(4);
        decision_mode = 3;
        apb_write(ADDR_PRESET_FINE, 32'(500 * 64));
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        wait (inj_en == 1'b1);
        read_fine(start_code);
        wait_cycles(20);
        read_fine(acquired);
        check(start_code - acquired >= 8 * 64 && start_code - acquired < 8 * 64 + 20 * 8,
              $sformatf("acquisition moved the code down by %0d/64 LSB", start_code - acquired));
        finish_test("gear");
    end

endmodule
