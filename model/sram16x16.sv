// -----------------------------------------------------------------------------
// sram16x16.sv    real-number model of the SRAM macro
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every parameter is a figure of the block runs at one corner. The defaults
// are out of range on purpose, so that a figure left unset stops the run at
// time 0 instead of standing in for a measurement.
module sram16x16 #(
    // supply
    parameter real VDD_V                = -1.0,

    // control paths
    parameter real LINE_DELAY_NS        = -1.0,   // clock edge to the 1.8 V lines, through the sequencer
    parameter real WL_DELAY_NS          = -1.0,   // 1.8 V WLEN line to WL at the far cell
    parameter real SAE_DELAY_NS         = -1.0,   // 1.8 V SAE line to SAE at the amplifiers

    // bitline
    parameter real I_READ_NA            = -1.0,
    parameter real C_BL_FF              = -1.0,

    // sense amplifier
    parameter real SENSE_T0_NS          = -1.0,
    parameter real SENSE_TAU_NS         = -1.0,
    parameter real SENSE_SWING_MV       = -1.0,
    parameter real SPLIT_MIN_MV         = -1.0,

    // idle currents
    parameter real CELL_HOLD_NA         = -1.0,
    parameter real ROWDEC_IDLE_NA       = -1.0,
    parameter real CTRL_BUFFERS_IDLE_NA = -1.0,
    parameter real PRECHARGE_IDLE_NA    = -1.0,
    parameter real WRITE_DRIVER_IDLE_NA = -1.0,
    parameter real SENSE_AMP_IDLE_NA    = -1.0
) (
    input  wire [3:0]  A_Q,
    input  wire [15:0] D_Q,
    input  wire        PRE_B,
    input  wire        WLEN,
    input  wire        WWLEN,
    input  wire        WDEN,
    input  wire        SAE,
    output reg  [15:0] Q
);

    localparam integer WORDS   = 16;
    localparam integer CELLS   = 256;
    localparam integer COLUMNS = 16;

    reg  [15:0] memory [0:WORDS-1];
    real        hold_current_ua;

    // -------------------------------------------------------------------------
    // Parameter check
    // -------------------------------------------------------------------------

    task automatic require(input string name, input real value);
        if (!(value > 0.0))
            $fatal(1, "sram16x16: parameter %s is unset or not positive (%g)", name, value);
    endtask

    // An idle current can be nil (the precharge alone leaks nothing at zero
    // bias), but never negative.
    task automatic require_current(input string name, input real value);
        if (!(value >= 0.0))
            $fatal(1, "sram16x16: parameter %s is unset or negative (%g)", name, value);
    endtask

    initial begin
        require("VDD_V",                        VDD_V);
        require("LINE_DELAY_NS",                LINE_DELAY_NS);
        require("WL_DELAY_NS",                  WL_DELAY_NS);
        require("SAE_DELAY_NS",                 SAE_DELAY_NS);
        require("I_READ_NA",                    I_READ_NA);
        require("C_BL_FF",                      C_BL_FF);
        require("SENSE_T0_NS",                  SENSE_T0_NS);
        require("SENSE_TAU_NS",                 SENSE_TAU_NS);
        require("SENSE_SWING_MV",               SENSE_SWING_MV);
        require("SPLIT_MIN_MV",                 SPLIT_MIN_MV);
        require_current("CELL_HOLD_NA",         CELL_HOLD_NA);
        require_current("ROWDEC_IDLE_NA",       ROWDEC_IDLE_NA);
        require_current("CTRL_BUFFERS_IDLE_NA", CTRL_BUFFERS_IDLE_NA);
        require_current("PRECHARGE_IDLE_NA",    PRECHARGE_IDLE_NA);
        require_current("WRITE_DRIVER_IDLE_NA", WRITE_DRIVER_IDLE_NA);
        require_current("SENSE_AMP_IDLE_NA",    SENSE_AMP_IDLE_NA);
    end

    // -------------------------------------------------------------------------
    // Hold current
    // -------------------------------------------------------------------------

    initial
        hold_current_ua = (CELLS * CELL_HOLD_NA
                           + ROWDEC_IDLE_NA
                           + CTRL_BUFFERS_IDLE_NA
                           + COLUMNS * (PRECHARGE_IDLE_NA + WRITE_DRIVER_IDLE_NA + SENSE_AMP_IDLE_NA))
                          / 1000.0;

    // -------------------------------------------------------------------------
    // Write
    // -------------------------------------------------------------------------

    always @(WLEN or WWLEN or WDEN or A_Q or D_Q)
        if (WLEN && WWLEN && WDEN && !$isunknown(A_Q))
            memory[A_Q] = D_Q;

    // -------------------------------------------------------------------------
    // Read timing
    // -------------------------------------------------------------------------
    // The sequencer's pins switch at the clock edge here, so each phase reaches
    // its block LINE_DELAY_NS (the sequencer's flop and output cell) and the
    // block's own buffers after the pin.
    // The word line is taken to fall as late after WLEN as it rises, and PRE_B,
    // whose enable buffer is that of SAE, to release the bitlines as late as
    // SAE arrives. In the sequencer's plan SAE reaches the amplifiers before
    // the word line closes, so the split is sampled at SAE.

    real        precharge_off_ns;
    real        word_line_on_ns;
    real        word_line_off_ns;
    reg  [3:0]  read_address;

    initial begin
        precharge_off_ns = 0.0;
        word_line_on_ns  = 0.0;
        word_line_off_ns = 0.0;
    end

    always @(posedge PRE_B)
        precharge_off_ns = $realtime + LINE_DELAY_NS + SAE_DELAY_NS;

    always @(posedge WLEN) begin
        word_line_on_ns = $realtime + LINE_DELAY_NS + WL_DELAY_NS;
        read_address    = A_Q;
    end

    always @(negedge WLEN)
        word_line_off_ns = $realtime + LINE_DELAY_NS + WL_DELAY_NS;

    // -------------------------------------------------------------------------
    // Bitline and sense amplifier
    // -------------------------------------------------------------------------
    //   develop = min(word line off, SAE) - max(word line on, precharge off)
    //   split   = min(I_READ x develop / C_BL, VDD)
    //   sense   = SENSE_T0 + SENSE_TAU x ln(SENSE_SWING / split)

    function automatic real later(input real first, input real second);
        later = first > second ? first : second;
    endfunction

    function automatic real earlier(input real first, input real second);
        earlier = first < second ? first : second;
    endfunction

    function automatic real split_mv(input real develop_ns);
        split_mv = earlier(I_READ_NA * develop_ns / C_BL_FF, 1000.0 * VDD_V);   // nA x ns / fF = mV
    endfunction

    function automatic real sense_ns(input real split);
        sense_ns = SENSE_T0_NS + SENSE_TAU_NS * $ln(SENSE_SWING_MV / split);
    endfunction

    real sense_at_ns;
    real develop_from_ns;
    real develop_to_ns;
    real split;

    always @(posedge SAE) begin
        #(LINE_DELAY_NS + SAE_DELAY_NS);
        sense_at_ns = $realtime;

        develop_from_ns = later(word_line_on_ns, precharge_off_ns);
        develop_to_ns   = sense_at_ns;
        if (!WLEN && word_line_off_ns > word_line_on_ns)
            develop_to_ns = earlier(word_line_off_ns, sense_at_ns);
        split = develop_to_ns > develop_from_ns ? split_mv(develop_to_ns - develop_from_ns) : 0.0;

        // Below the resolvable split the latch may go either way.
        if (!PRE_B || $isunknown(read_address) || split < SPLIT_MIN_MV)
            Q <= #(sense_ns(SPLIT_MIN_MV)) 16'bx;
        else
            Q <= #(sense_ns(split)) memory[read_address];
    end

endmodule
