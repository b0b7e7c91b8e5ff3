// -----------------------------------------------------------------------------
// seq_reset_tb.sv    sequencer reset test with unknown inputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_reset_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real    HALF_NS     = 12.5;
    localparam real    SCRAMBLE_NS = 3.5;
    localparam real    SAMPLE_NS   = 1.0;
    localparam integer MAX_SAMPLES = 20000;
    localparam integer ACCESS_EDGES = 8;

    // clock modes
    localparam integer RUN     = 0;
    localparam integer STOP    = 1;
    localparam integer UNKNOWN = 2;

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    reg         clk;
    reg         rst_n;
    reg         cs;
    reg         we;
    reg  [3:0]  addr;
    reg  [15:0] data;
    wire [24:0] pins_out;

    seq sequencer (
        .pins_in  ({clk, rst_n, cs, we, addr, data}),
        .pins_out (pins_out)
    );

    // -------------------------------------------------------------------------
    // Clock and scrambled inputs
    // -------------------------------------------------------------------------

    integer clock_mode = UNKNOWN;

    always begin
        #(HALF_NS);
        case (clock_mode)
            RUN:     clk = clk === 1'b1 ? 1'b0 : 1'b1;
            STOP:    clk = 1'b0;
            default: clk = 1'bx;
        endcase
    end

    // While scrambling is set, the inputs other than CLK and RST_N swap
    // between all unknown and random values.
    integer seed       = 3;
    reg     scrambling = 1'b0;
    reg     unknown    = 1'b1;

    always begin
        #(SCRAMBLE_NS);
        if (scrambling) begin
            if (unknown)
                {cs, we, addr, data} = 22'bx;
            else
                {cs, we, addr, data} = $random(seed);
            unknown = !unknown;
        end
    end

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------
    // Every output bit is sampled each nanosecond and at each change, from the
    // assertion at time 0 to the end. Samples sit 1 ps off the stimulus grid.

    integer samples  = 0;
    integer unknowns = 0;
    integer failures = 0;
    integer resets   = 0;

    task automatic sample;
        begin
            samples = samples + 1;
            if ($isunknown(pins_out)) begin
                unknowns = unknowns + 1;
                $display("UNKNOWN %0.3f ns: %b", $realtime, pins_out);
            end else if (rst_n !== 1'b1 && pins_out !== 25'd0) begin
                failures = failures + 1;
                $display("FAIL %0.3f ns: outputs %b under reset, not idle", $realtime, pins_out);
            end
        end
    endtask

    initial begin
        #0.001;
        repeat (MAX_SAMPLES) begin
            sample;
            #(SAMPLE_NS);
        end
    end

    always @(pins_out)
        sample;

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    task automatic assert_reset;
        begin
            rst_n      = 1'b0;
            resets     = resets + 1;
            scrambling = 1'b1;
        end
    endtask

    // Released 4 ns after a clock tick, with the inputs known and CS low.
    task automatic release_reset;
        begin
            scrambling = 1'b0;
            {cs, we, addr, data} = 22'd0;
            #1.0;
            rst_n = 1'b1;
        end
    endtask

    task automatic wait_ticks(input integer ticks);
        repeat (ticks) @(posedge clk or negedge clk);
    endtask

    // Puts an access on the pins and returns 3 ns after its capture at h0.
    task automatic start_access(input write, input [3:0] address, input [15:0] word);
        begin
            cs   = 1'b1;
            we   = write;
            addr = address;
            data = word;
            @(posedge clk);
            #3.0;
            cs = 1'b0;
        end
    endtask

    task automatic finish_access;
        begin
            repeat (ACCESS_EDGES) @(posedge clk);
            #3.0;
        end
    endtask

    task automatic write_then_read(input [3:0] address, input [15:0] word);
        begin
            start_access(1'b1, address, word);
            finish_access;
            start_access(1'b0, address, ~word);
            finish_access;
        end
    endtask

    initial begin
        // power-up, reset from time 0 with CLK and every input unknown
        rst_n = 1'b0;
        resets = 1;
        clk = 1'bx;
        {cs, we, addr, data} = 22'bx;
        scrambling = 1'b1;
        #40.0;
        clock_mode = RUN;
        repeat (4) @(posedge clk);
        #3.0;
        release_reset;
        write_then_read(4'd5, 16'hA5C3);

        // in a write at h1, clock running
        start_access(1'b1, 4'd9, 16'h1234);
        wait_ticks(1);
        #4.0;
        assert_reset;
        repeat (3) @(posedge clk);
        #3.0;
        release_reset;
        write_then_read(4'd9, 16'h4321);

        // in a read at h3 with SAE high, clock unknown, then stopped low
        start_access(1'b0, 4'd9, 16'hFFFF);
        wait_ticks(3);
        #5.0;
        assert_reset;
        clock_mode = UNKNOWN;
        #(5 * HALF_NS);
        clock_mode = STOP;
        #(3 * HALF_NS);
        release_reset;
        clock_mode = RUN;
        @(posedge clk);
        #3.0;
        write_then_read(4'd0, 16'hFFFF);

        // on the rising edge that captures, with CS high
        cs   = 1'b1;
        we   = 1'b1;
        addr = 4'd15;
        data = 16'h8001;
        @(posedge clk);
        assert_reset;
        repeat (2) @(posedge clk);
        #3.0;
        release_reset;
        write_then_read(4'd15, 16'h7FFE);

        // on the falling edge h5 of a write
        start_access(1'b1, 4'd6, 16'h00FF);
        wait_ticks(5);
        assert_reset;
        @(posedge clk);
        #3.0;
        release_reset;
        write_then_read(4'd6, 16'hFF00);

        // idle with the clock stopped, so no edge falls inside
        clock_mode = STOP;
        #(4 * HALF_NS);
        assert_reset;
        #(6 * HALF_NS);
        release_reset;
        #(2 * HALF_NS);
        clock_mode = RUN;
        @(posedge clk);
        #3.0;
        write_then_read(4'd10, 16'h5555);

        // a 1 ns pulse at h6 of a read
        start_access(1'b0, 4'd10, 16'h0000);
        wait_ticks(6);
        #2.0;
        rst_n = 1'b0;
        resets = resets + 1;
        #1.0;
        rst_n = 1'b1;
        @(posedge clk);
        #3.0;
        write_then_read(4'd3, 16'hC3C3);

        // at h15 with CS held high for the next capture
        start_access(1'b1, 4'd12, 16'hBEEF);
        cs = 1'b1;
        wait_ticks(15);
        #6.0;
        assert_reset;
        repeat (2) @(posedge clk);
        #3.0;
        release_reset;
        write_then_read(4'd12, 16'h4110);

        repeat (8) @(posedge clk);
        #3.0;
        if (samples < 2000) begin
            failures = failures + 1;
            $display("FAIL %0.3f ns: only %0d samples", $realtime, samples);
        end
        $display("seq_reset_tb done: %0d samples, %0d unknown, %0d failed, %0d resets",
                 samples, unknowns, failures, resets);
        $finish(0);
    end

endmodule
