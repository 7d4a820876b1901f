// Co-simulation wrapper for the loop deck: jorim_logic, a preset loader and one
// port vector each way for d_cosim. After reset the loader writes the entries
// of preset.hex in the run folder through APB, up to the control word that
// starts the loop. A wait entry holds the writes after it until that many
// reference cycles have passed since injection came on. The band is not in the output vector, which d_cosim
// limits to 32 bits, so the deck holds it at its preset and a line on standard
// output records the logic's band every cycle for the loop script to check.

module jorim_cosim (
    input  logic [3:0]  cosim_in,
    output logic [31:0] cosim_out
);

    logic clk, rst_n, div_out, tdc_q;
    assign {tdc_q, div_out, rst_n, clk} = cosim_in;

    // APB master
    logic        psel, penable, pwrite;
    logic [7:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready;

    logic [5:0]  band;
    logic [9:0]  fine;
    logic [11:0] dtc_tap;
    logic [6:0]  dtc_fine;
    logic        dtc_s, dtc_trim, inj_en, lock;
    logic [3:0]  div_p;

    jorim_logic logic_core (
        .clk, .rst_n, .div_out, .tdc_q,
        .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .band, .fine, .dtc_tap, .dtc_fine, .dtc_s, .dtc_trim, .inj_en, .div_p, .lock
    );

    // preset entries: wait and valid flags, address, data (cycles for a wait)
    localparam int ENTRIES = 64;
    localparam int VALID = 40;
    localparam int WAIT = 41;
    logic [43:0] preset [ENTRIES];
    logic [6:0]  entry;
    logic [3:0]  settle;
    logic        loading;

    initial begin
        for (int i = 0; i < ENTRIES; i++)
            preset[i] = 44'd0;
        $readmemh("preset.hex", preset);
    end

    // reference cycles since injection came on
    logic [31:0] injected;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            injected <= 32'd0;
        else if (inj_en && injected != 32'hFFFF_FFFF)
            injected <= injected + 32'd1;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            psel <= 1'b0;
            penable <= 1'b0;
            pwrite <= 1'b0;
            paddr <= 8'd0;
            pwdata <= 32'd0;
            entry <= 7'd0;
            settle <= 4'd0;
            loading <= 1'b1;
        end else if (settle != 4'd4) begin
            // wait out the logic's reset synchroniser
            settle <= settle + 4'd1;
        end else if (loading) begin
            if (!psel) begin
                if (entry == 7'(ENTRIES) || preset[entry[5:0]][VALID] == 1'b0) begin
                    loading <= 1'b0;
                end else if (preset[entry[5:0]][WAIT]) begin
                    if (injected >= preset[entry[5:0]][31:0])
                        entry <= entry + 7'd1;
                end else begin
                    psel <= 1'b1;
                    pwrite <= 1'b1;
                    paddr <= preset[entry[5:0]][39:32];
                    pwdata <= preset[entry[5:0]][31:0];
                end
            end else if (!penable) begin
                penable <= 1'b1;
            end else if (pready) begin
                psel <= 1'b0;
                penable <= 1'b0;
                pwrite <= 1'b0;
                entry <= entry + 7'd1;
            end
        end
    end

    // one-hot tap to binary for the vector; 15 flags a code that is not one-hot
    logic [3:0] tap_code;

    always_comb begin
        tap_code = 4'd15;
        if ($onehot(dtc_tap)) begin
            for (int i = 0; i < 12; i++)
                if (dtc_tap[i])
                    tap_code = 4'(i);
        end
    end

    assign cosim_out = {lock, logic_core.early, logic_core.half_periods, dtc_trim, div_p,
                        inj_en, dtc_s, tap_code, dtc_fine, fine};

    // cycle log for the loop script, on standard output into the ngspice log
    // because the d_cosim shim drops the Verilator context that $fopen needs
    int cycle = 0;

    always_ff @(posedge clk) begin
        cycle <= cycle + 1;
        $display("cosim %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 cycle, rst_n, inj_en, band, logic_core.fine_code, tap_code, dtc_fine, dtc_s,
                 logic_core.half_periods, logic_core.early, logic_core.decision, lock,
                 logic_core.g, logic_core.k_ratio, $signed(logic_core.w));
    end

endmodule
