// Reset: no unknown output during or after reset, also with div_out stopped

`timescale 1ns / 1fs

module tb_reset;

`include "tb_common.svh"

    function automatic bit outputs_known();
        logic [75:0] all;
        all = {prdata, pready, band, fine, dtc_tap, dtc_fine, dtc_s, dtc_trim, inj_en, div_p, lock};
        return (^all) !== 1'bx;
    endfunction

    int unknown_cycles;

    initial begin
        // div_out held low until reset is released
        forced_div_period = 1.0e6;
        #1.0;
        rst_n = 1'b0;
        #3.0;
        check(outputs_known(), "outputs known while reset is asserted");
        check(div_p == 4'd8 && inj_en == 1'b0 && lock == 1'b0, "reset values");
        repeat (8) @(negedge clk);
        check(outputs_known(), "outputs known before the first div_out edge");
        rst_n = 1'b1;

        forced_div_period = 0.0;
        apb_write(ADDR_FCW, 32'(int'(24.515625 * 65536)));
        apb_write(ADDR_CONTROL, CONTROL_RUN);
        unknown_cycles = 0;
        for (int cycle = 0; cycle < 3000; cycle++) begin
            @(posedge clk);
            #1.0;
            if (!outputs_known())
                unknown_cycles++;
        end
        check(unknown_cycles == 0, $sformatf("%0d cycles with an unknown output", unknown_cycles));

        // reset in the middle of a search
        rst_n = 1'b0;
        #1.0;
        check(outputs_known() && inj_en == 1'b0 && band == 6'd32, "asynchronous reset mid-run");
        finish_test("reset");
    end

endmodule
