// Register map of jorim_logic, shared by the RTL, its testbench files, the model and the loop scripts

package jorim_registers_pkg;

    // byte addresses
    localparam logic [7:0] ADDR_CONTROL     = 8'h00;
    localparam logic [7:0] ADDR_FCW         = 8'h04;
    localparam logic [7:0] ADDR_PRESET_BAND = 8'h08;
    localparam logic [7:0] ADDR_PRESET_FINE = 8'h0C;
    localparam logic [7:0] ADDR_PRESET_G    = 8'h10;
    localparam logic [7:0] ADDR_PRESET_K    = 8'h14;
    localparam logic [7:0] ADDR_PRESET_W    = 8'h18;
    localparam logic [7:0] ADDR_PEDESTAL    = 8'h1C;
    localparam logic [7:0] ADDR_BAND_STEP   = 8'h20;
    localparam logic [7:0] ADDR_LOOP_GAIN   = 8'h24;
    localparam logic [7:0] ADDR_LMS_GAIN    = 8'h28;
    localparam logic [7:0] ADDR_WINDOW      = 8'h2C;
    localparam logic [7:0] ADDR_TRIM        = 8'h30;
    localparam logic [7:0] ADDR_STATUS      = 8'h34;
    localparam logic [7:0] ADDR_CODES       = 8'h38;
    localparam logic [7:0] ADDR_DTC_GAIN    = 8'h3C;
    localparam logic [7:0] ADDR_DTC_RATIO   = 8'h40;
    localparam logic [7:0] ADDR_DTC_OFFSET  = 8'h44;
    localparam logic [7:0] ADDR_COUNT       = 8'h48;
    localparam logic [7:0] ADDR_DTC_CODE    = 8'h4C;

    // CONTROL
    localparam int CONTROL_RUN_BIT = 0;
    localparam int CONTROL_START_PRESET_BIT = 1;
    localparam int CONTROL_LMS_ENABLE_BIT = 2;

    // BAND_STEP
    localparam int BAND_STEP_VALID_BIT = 16;

    // LOOP_GAIN
    localparam int LOOP_GAIN_ACQUIRE_SHIFT_LSB = 0;
    localparam int LOOP_GAIN_TRACK_SHIFT_LSB = 4;
    localparam int LOOP_GAIN_DECISIONS_LSB = 8;

    // STATUS
    localparam int STATUS_LOCK_BIT = 0;
    localparam int STATUS_CALIBRATION_FAIL_BIT = 1;
    localparam int STATUS_SEARCH_FAIL_BIT = 2;
    localparam int STATUS_STATE_LSB = 4;

    // CODES
    localparam int CODES_BAND_LSB = 16;

    // fixed-point fields, width and fraction bits
    localparam int FCW_WIDTH = 21;
    localparam int FCW_FRACTION = 16;
    localparam int FINE_WIDTH = 16;
    localparam int FINE_FRACTION = 6;
    localparam int G_WIDTH = 19;
    localparam int G_FRACTION = 8;
    localparam int K_WIDTH = 13;
    localparam int K_FRACTION = 6;
    localparam int W_WIDTH = 14;
    localparam int W_FRACTION = 6;

    // bench side, unused in the RTL
    // verilator lint_off UNUSEDPARAM
    localparam int REGISTER_COUNT = 20;
    localparam logic [31:0] CONTROL_RUN = 32'd1 << CONTROL_RUN_BIT;
    localparam logic [31:0] CONTROL_START_PRESET = 32'd1 << CONTROL_START_PRESET_BIT;
    localparam logic [31:0] CONTROL_LMS_ENABLE = 32'd1 << CONTROL_LMS_ENABLE_BIT;
    // verilator lint_on UNUSEDPARAM

endpackage
