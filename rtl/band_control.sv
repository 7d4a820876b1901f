// Band controller
//
// At start-up it finds the band by a binary search over the 64 bands at mid fine
// code, then the fine code by a binary search, each probe being one count
// window, and accepts it with the count within 0.1 % of the window. It then repeats the
// fine search one band up (or down at the top band) and keeps the fine-code
// difference as the band-step correction. In lock it steps the band when the
// fine code comes within 1/8 of a rail, and only once that correction is valid.

module band_control
    import jorim_registers_pkg::*;
(
    input  logic        clk,
    input  logic        rst_n,
    input  logic        search,         // start the searches
    input  logic        abort,
    input  logic        track,          // injection on
    input  logic        load_preset,
    input  logic [5:0]  preset_band,
    input  logic        window_done,
    input  logic [15:0] window_count,
    input  logic [15:0] window_length,
    input  logic [FINE_WIDTH-1:0] fine_code,
    input  logic [9:0]  correction,
    input  logic        correction_valid,

    output logic [5:0]  band,
    output logic        fine_load,
    output logic [FINE_WIDTH-1:0] fine_value,
    output logic        fine_shift,
    output logic signed [10:0] fine_shift_codes,
    output logic        window_restart,
    output logic        band_step,
    output logic        done,
    output logic        success,
    output logic        measured_write,
    output logic [9:0]  measured_correction,
    output logic        measured_valid,
    output logic [1:0]  phase
);

    localparam logic [9:0] MID_FINE = 10'd512;
    localparam logic [9:0] LOW_EDGE = 10'd128;
    localparam logic [9:0] HIGH_EDGE = 10'd895;
    localparam logic [1:0] ATTEMPTS = 2'd3;

    typedef enum logic [2:0] {
        IDLE,
        BAND_PROBE,
        FINE_PROBE,
        FINE_CHECK,
        FINISH
    } state_t;

    state_t      state;
    logic        waiting;
    logic [1:0]  holdoff;
    logic [3:0]  bit_index;
    logic [5:0]  band_result;
    logic [9:0]  fine_result;
    logic [9:0]  trial_fine;
    logic        neighbour;      // second fine search, one band away
    logic [5:0]  home_band;
    logic [9:0]  home_fine;
    logic [1:0]  attempts;
    logic [4:0]  step_holdoff;
    logic        step_pending;
    logic [5:0]  step_band;

    // tolerance is 1/1024 of the window, at least one count
    logic [15:0] tolerance;
    logic [15:0] error_size;
    logic        slow;
    logic        in_tolerance;

    assign tolerance = (window_length >> 10) == 0 ? 16'd1 : window_length >> 10;
    assign slow = window_count < window_length;
    assign error_size = slow ? window_length - window_count : window_count - window_length;
    assign in_tolerance = error_size <= tolerance;

    logic [5:0] trial_band;
    assign trial_band = band_result | (6'd1 << bit_index);
    assign trial_fine = fine_result | (10'd1 << bit_index);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            waiting <= 1'b0;
            holdoff <= 2'd0;
            bit_index <= 4'd0;
            band_result <= 6'd0;
            fine_result <= 10'd0;
            neighbour <= 1'b0;
            home_band <= 6'd0;
            home_fine <= MID_FINE;
            attempts <= 2'd0;
            step_holdoff <= 5'd0;
            step_pending <= 1'b0;
            step_band <= 6'd32;
            band <= 6'd32;
            fine_load <= 1'b0;
            fine_value <= '0;
            fine_shift <= 1'b0;
            fine_shift_codes <= 11'sd0;
            window_restart <= 1'b0;
            band_step <= 1'b0;
            done <= 1'b0;
            success <= 1'b0;
            measured_write <= 1'b0;
            measured_correction <= 10'd0;
            measured_valid <= 1'b0;
        end else begin
            fine_load <= 1'b0;
            fine_shift <= 1'b0;
            window_restart <= 1'b0;
            band_step <= 1'b0;
            done <= 1'b0;
            measured_write <= 1'b0;

            if (holdoff != 0)
                holdoff <= holdoff - 2'd1;
            if (step_holdoff != 0)
                step_holdoff <= step_holdoff - 5'd1;

            // The fine loop takes its shift a clock after the step is decided, so the
            // band waits for it. A band step a period ahead of the fine code would run
            // the ring a whole band fast or slow for that period.
            step_pending <= 1'b0;
            if (step_pending && !abort)
                band <= step_band;

            if (load_preset)
                band <= preset_band;

            if (abort) begin
                state <= IDLE;
                waiting <= 1'b0;
            end else begin
                case (state)
                    IDLE: begin
                        if (search) begin
                            state <= BAND_PROBE;
                            band_result <= 6'd0;
                            bit_index <= 4'd5;
                            neighbour <= 1'b0;
                            attempts <= 2'd0;
                            waiting <= 1'b0;
                        end else if (track && correction_valid && step_holdoff == 0) begin
                            // band steps in lock
                            if (fine_code[FINE_WIDTH-1:FINE_FRACTION] < LOW_EDGE && band != 6'd0) begin
                                step_band <= band - 6'd1;
                                step_pending <= 1'b1;
                                fine_shift <= 1'b1;
                                fine_shift_codes <= $signed({1'b0, correction});
                                band_step <= 1'b1;
                                step_holdoff <= 5'd31;
                            end else if (fine_code[FINE_WIDTH-1:FINE_FRACTION] > HIGH_EDGE && band != 6'd63) begin
                                step_band <= band + 6'd1;
                                step_pending <= 1'b1;
                                fine_shift <= 1'b1;
                                fine_shift_codes <= -$signed({1'b0, correction});
                                band_step <= 1'b1;
                                step_holdoff <= 5'd31;
                            end
                        end
                    end

                    BAND_PROBE: begin
                        if (!waiting) begin
                            band <= trial_band;
                            fine_load <= 1'b1;
                            fine_value <= {MID_FINE, {FINE_FRACTION{1'b0}}};
                            window_restart <= 1'b1;
                            waiting <= 1'b1;
                            holdoff <= 2'd3;
                        end else if (holdoff == 0 && window_done) begin
                            waiting <= 1'b0;
                            if (slow)
                                band_result <= trial_band;
                            if (bit_index == 0) begin
                                band <= slow ? trial_band : band_result;
                                state <= FINE_PROBE;
                                fine_result <= 10'd0;
                                bit_index <= 4'd9;
                            end else begin
                                bit_index <= bit_index - 4'd1;
                            end
                        end
                    end

                    FINE_PROBE: begin
                        if (!waiting) begin
                            fine_load <= 1'b1;
                            fine_value <= {trial_fine, {FINE_FRACTION{1'b0}}};
                            window_restart <= 1'b1;
                            waiting <= 1'b1;
                            holdoff <= 2'd3;
                        end else if (holdoff == 0 && window_done) begin
                            waiting <= 1'b0;
                            if (slow)
                                fine_result <= trial_fine;
                            if (bit_index == 0)
                                state <= FINE_CHECK;
                            else
                                bit_index <= bit_index - 4'd1;
                        end
                    end

                    // The search runs every bit, so that the two fine codes of the
                    // step measurement sit at the same count crossing, and the
                    // result is then checked against the tolerance.
                    FINE_CHECK: begin
                        if (!waiting) begin
                            fine_load <= 1'b1;
                            fine_value <= {fine_result, {FINE_FRACTION{1'b0}}};
                            window_restart <= 1'b1;
                            waiting <= 1'b1;
                            holdoff <= 2'd3;
                        end else if (holdoff == 0 && window_done) begin
                            waiting <= 1'b0;
                            if (in_tolerance) begin
                                state <= FINISH;
                            end else if (neighbour) begin
                                // no correction from this search
                                measured_write <= 1'b1;
                                measured_valid <= 1'b0;
                                band <= home_band;
                                fine_load <= 1'b1;
                                fine_value <= {home_fine, {FINE_FRACTION{1'b0}}};
                                done <= 1'b1;
                                success <= 1'b1;
                                state <= IDLE;
                            end else if (attempts == ATTEMPTS - 2'd1) begin
                                done <= 1'b1;
                                success <= 1'b0;
                                state <= IDLE;
                            end else begin
                                attempts <= attempts + 2'd1;
                                band_result <= 6'd0;
                                bit_index <= 4'd5;
                                state <= BAND_PROBE;
                            end
                        end
                    end

                    FINISH: begin
                        if (!neighbour) begin
                            // home band found, now measure one band step
                            home_band <= band;
                            home_fine <= fine_result;
                            band <= (band == 6'd63) ? band - 6'd1 : band + 6'd1;
                            neighbour <= 1'b1;
                            fine_result <= 10'd0;
                            bit_index <= 4'd9;
                            state <= FINE_PROBE;
                        end else begin
                            measured_write <= 1'b1;
                            if (band > home_band) begin
                                measured_correction <= home_fine - fine_result;
                                measured_valid <= home_fine > fine_result;
                            end else begin
                                measured_correction <= fine_result - home_fine;
                                measured_valid <= fine_result > home_fine;
                            end
                            band <= home_band;
                            fine_load <= 1'b1;
                            fine_value <= {home_fine, {FINE_FRACTION{1'b0}}};
                            done <= 1'b1;
                            success <= 1'b1;
                            state <= IDLE;
                        end
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    always_comb begin
        case (state)
            BAND_PROBE: phase = 2'd1;
            FINE_PROBE, FINE_CHECK, FINISH: phase = neighbour ? 2'd3 : 2'd2;
            default: phase = 2'd0;
        endcase
    end

endmodule
