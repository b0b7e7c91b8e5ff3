// -----------------------------------------------------------------------------
// model_tb.sv    sequencer and macro model on the column pattern
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The clock and reset cross half the rail where the analog benches' sources do
// (rising edges at 0.5 ns + k x 25 ns), so read access is counted from the
// same edge. Two words are written and read back twice, so every bit of Q
// switches both ways.
module model_tb #(
    parameter real VDD_V                = -1.0,
    parameter real LINE_DELAY_NS        = -1.0,
    parameter real WL_DELAY_NS          = -1.0,
    parameter real SAE_DELAY_NS         = -1.0,
    parameter real I_READ_NA            = -1.0,
    parameter real C_BL_FF              = -1.0,
    parameter real SENSE_T0_NS          = -1.0,
    parameter real SENSE_TAU_NS         = -1.0,
    parameter real SENSE_SWING_MV       = -1.0,
    parameter real SPLIT_MIN_MV         = -1.0,
    parameter real CELL_HOLD_NA         = -1.0,
    parameter real ROWDEC_IDLE_NA       = -1.0,
    parameter real CTRL_BUFFERS_IDLE_NA = -1.0,
    parameter real PRECHARGE_IDLE_NA    = -1.0,
    parameter real WRITE_DRIVER_IDLE_NA = -1.0,
    parameter real SENSE_AMP_IDLE_NA    = -1.0
) ();

    localparam real FIRST_CAPTURE_NS = 150.5;
    localparam real ACCESS_NS        = 200.0;
    localparam real SETUP_NS         = 90.0;
    localparam real SELECT_NS        = 10.0;

    reg         clk   = 1'b0;
    reg         rst_n = 1'b0;
    reg         cs    = 1'b0;
    reg         we    = 1'b0;
    reg  [3:0]  address = 4'd0;
    reg  [15:0] data    = 16'd0;
    wire [24:0] pins_out;
    wire [15:0] q;

    reg  [15:0] written [0:15];

    // -------------------------------------------------------------------------
    // Sequencer and macro
    // -------------------------------------------------------------------------

    seq sequencer (
        .pins_in  ({clk, rst_n, cs, we, address, data}),
        .pins_out (pins_out)
    );

    sram16x16 #(
        .VDD_V                (VDD_V),
        .LINE_DELAY_NS        (LINE_DELAY_NS),
        .WL_DELAY_NS          (WL_DELAY_NS),
        .SAE_DELAY_NS         (SAE_DELAY_NS),
        .I_READ_NA            (I_READ_NA),
        .C_BL_FF              (C_BL_FF),
        .SENSE_T0_NS          (SENSE_T0_NS),
        .SENSE_TAU_NS         (SENSE_TAU_NS),
        .SENSE_SWING_MV       (SENSE_SWING_MV),
        .SPLIT_MIN_MV         (SPLIT_MIN_MV),
        .CELL_HOLD_NA         (CELL_HOLD_NA),
        .ROWDEC_IDLE_NA       (ROWDEC_IDLE_NA),
        .CTRL_BUFFERS_IDLE_NA (CTRL_BUFFERS_IDLE_NA),
        .PRECHARGE_IDLE_NA    (PRECHARGE_IDLE_NA),
        .WRITE_DRIVER_IDLE_NA (WRITE_DRIVER_IDLE_NA),
        .SENSE_AMP_IDLE_NA    (SENSE_AMP_IDLE_NA)
    ) macro (
        .A_Q   (pins_out[24:21]),
        .D_Q   (pins_out[20:5]),
        .PRE_B (pins_out[4]),
        .WLEN  (pins_out[3]),
        .WWLEN (pins_out[2]),
        .WDEN  (pins_out[1]),
        .SAE   (pins_out[0]),
        .Q     (q)
    );

    // -------------------------------------------------------------------------
    // Clock and reset
    // -------------------------------------------------------------------------

    initial begin
        #0.5;
        forever begin
            clk = 1'b1;
            #12.5;
            clk = 1'b0;
            #12.5;
        end
    end

    initial #30.5 rst_n = 1'b1;

    // -------------------------------------------------------------------------
    // Accesses
    // -------------------------------------------------------------------------
    // Inputs change 90 ns ahead of their capture edge. CS rises 10 ns ahead of
    // the first one and stays high, so the accesses follow each other every
    // 200 ns.

    task automatic access(input integer number, input write, input [3:0] word_address, input [15:0] word);
        real capture;
        begin
            capture = FIRST_CAPTURE_NS + number * ACCESS_NS;
            #(capture - SETUP_NS - $realtime);
            we      = write;
            address = word_address;
            data    = write ? word : 16'd0;
            if (number == 0) begin
                #(SETUP_NS - SELECT_NS);
                cs = 1'b1;
            end
            #(capture - $realtime);
            if (write)
                written[word_address] = word;
            else
                $display("capture %0.3f address %0d expect %04h", $realtime, word_address, written[word_address]);
        end
    endtask

    initial begin
        access(0, 1'b1, 4'd1, 16'h5555);
        access(1, 1'b1, 4'd2, 16'hAAAA);
        access(2, 1'b0, 4'd1, 16'h0000);
        access(3, 1'b0, 4'd2, 16'h0000);
        access(4, 1'b0, 4'd1, 16'h0000);
        access(5, 1'b0, 4'd2, 16'h0000);
        #(ACCESS_NS - SETUP_NS);
        cs = 1'b0;
        #(2 * ACCESS_NS);
        $finish;
    end

    // -------------------------------------------------------------------------
    // Report
    // -------------------------------------------------------------------------

    always @(q)
        $display("q %0.3f %04h", $realtime, q);

    always @(posedge pins_out[0])
        #(LINE_DELAY_NS + SAE_DELAY_NS + 0.001)
            $display("split %0.3f %0.3f", $realtime, macro.split);

    initial
        #1 $display("hold_current_ua = %0.6f", macro.hold_current_ua);

endmodule
