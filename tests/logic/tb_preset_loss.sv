// Preset start, loss of lock, and restarts through the searches

`timescale 1ns / 1fs

module tb_preset_loss;

`include "tb_common.svh"

    int highest_state = 0;
    bit watch = 0;

    always @(posedge clk)
        if (watch && int'(dut.state_code) > highest_state)
            highest_state = int'(dut.state_code);

    task automatic wait_state(input int wanted, input int limit, output bit seen);
        seen = 0;
        for (int i = 0; i < limit && !seen; i++) begin
            @(posedge clk);
            seen = int'(dut.state_code) == wanted;
        end
    endtask

    initial begin
        logic [31:0] data;
        int cycles;
        bit seen;

        // preset start goes straight to injection
        reset_logic();
        fcw_value = 24.515625;
        apb_write(ADDR_FCW, 32'(int'(24.515625 * 65536)));
        apb_write(ADDR_WINDOW, 32'd256);
        apb_write(ADDR_PRESET_BAND, 32'd39);
        apb_write(ADDR_PRESET_FINE, 32'(823 * 64));
        watch = 1;
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET | CONTROL_LMS_ENABLE);
        wait_lock(4000, cycles);
        watch = 0;
        check(lock == 1'b1, "preset start locks");
        check(highest_state == 4, $sformatf("no search before injection (highest state %0d)", highest_state));
        $display("preset start locked after %0d cycles", cycles);

        // a count error of 2 or more is a loss of lock; the searches then run
        // with a 1024-cycle window for a 0.1 % tolerance
        apb_write(ADDR_WINDOW, 32'd1024);
        div_scale = 1.01;
        wait_state(1, 3000, seen);
        check(seen, "loss of lock starts the band search despite the preset mode");
        check(lock == 1'b0, "lock cleared");
        div_scale = 1.0;
        wait_lock(40000, cycles);
        check(lock == 1'b1, "relocks after the searches");
        apb_read(ADDR_BAND_STEP, data);
        check(data[BAND_STEP_VALID_BIT] == 1'b1, "band-step correction measured");
        check(data[9:0] > 380 && data[9:0] < 580,
              $sformatf("band-step correction %0d, expected 480", data[9:0]));
        $display("relocked after %0d cycles at band %0d fine %0d, correction %0d",
                 cycles, band, fine, data[9:0]);

        // a preset start that cannot lock restarts with the searches
        reset_logic();
        apb_write(ADDR_FCW, 32'(int'(24.515625 * 65536)));
        apb_write(ADDR_WINDOW, 32'd256);
        apb_write(ADDR_PRESET_BAND, 32'd20);
        apb_write(ADDR_PRESET_FINE, 32'(512 * 64));
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        wait_cycles(20);
        apb_read(ADDR_STATUS, data);
        check(state_of(data) == 4, "second preset start injects");
        wait_state(1, 9000, seen);
        check(seen, "failed preset start runs the band search");
        wait_lock(40000, cycles);
        check(lock == 1'b1, "locks after the searches");

        // a run restart still searches until new presets are written
        apb_write(ADDR_CONTROL, 32'd0);
        apb_write(ADDR_CONTROL, CONTROL_RUN | CONTROL_START_PRESET);
        wait_cycles(20);
        apb_read(ADDR_STATUS, data);
        check(state_of(data) >= 1 && state_of(data) <= 3, "restart after failure searches");
        finish_test("preset_loss");
    end

endmodule
