// -----------------------------------------------------------------------------
// seq_tb.sv    sequencer bench around the macro model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module seq_tb;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real    PERIOD_NS       = 25.0;
    localparam integer HIGH_MIN_PS     = 11250;     // 45 % duty
    localparam integer HIGH_SPAN_PS    = 2500;      // up to 55 %
    localparam real    DRIVE_NS        = 5.0;       // after a rising edge
    localparam real    NOISE_NS        = 3.0;       // after a falling edge
    localparam real    SETTLE_NS       = 1.0;
    localparam real    READ_ACCESS_NS  = 60.0;
    localparam integer WAIT_EDGES      = 24;
    localparam integer RANDOM_ACCESSES = 300;

    // access styles while the previous access runs
    localparam integer QUIET = 0;    // CS low
    localparam integer HELD  = 1;    // CS high, this access on the pins
    localparam integer NOISY = 2;    // CS high, other values on the pins
    localparam integer LOOSE = 3;    // every input random

    // Phase plan, {PRE_B, WLEN, WWLEN, WDEN, SAE} from h0 to h6, idle from h7
    localparam [34:0] READ_PLAN  = {5'b10000, 5'b11000, 5'b11000, 5'b10001, 5'b10001, 5'b10000, 5'b10000};
    localparam [34:0] WRITE_PLAN = {5'b10000, 5'b11110, 5'b11110, 5'b11110, 5'b11110, 5'b10010, 5'b10000};

    function automatic [4:0] planned(input write, input integer half);
        if (half > 6)
            planned = 5'b00000;
        else
            planned = (write ? WRITE_PLAN : READ_PLAN) >> (5 * (6 - half));
    endfunction

    // -------------------------------------------------------------------------
    // Sequencer and model
    // -------------------------------------------------------------------------

    reg         clk   = 1'b0;
    reg         rst_n = 1'b0;
    reg         cs    = 1'b0;
    reg         we    = 1'b0;
    reg  [3:0]  addr  = 4'd0;
    reg  [15:0] data  = 16'd0;

    wire [24:0] pins_out;
    wire [3:0]  a_q   = pins_out[24:21];
    wire [15:0] d_q   = pins_out[20:5];
    wire [4:0]  phase = pins_out[4:0];
    wire [15:0] q;

    seq sequencer (
        .pins_in  ({clk, rst_n, cs, we, addr, data}),
        .pins_out (pins_out)
    );

    // The figures are the budgets of the architecture (section 5), for the read
    // at slow process, 0 C and 0.55 V and for the hold current, and never the
    // results of a simulation. The model adds its line delay to the word-line
    // and SAE paths, which the budget counts whole from the clock edge, so
    // 1 ns of each goes to the line and the read sees 6 ns and 2 ns. The
    // amplifier's budget is one delay, 12 ns at the 80 mV split, so the swing
    // is set to that split. Its slope has no budget, and 1 ns only brings Q
    // forward for larger splits. The decoder and column hold budgets are
    // divided evenly over the parts that the model names, and this bench does
    // not judge the hold current.
    sram16x16 #(
        .VDD_V                (0.55),
        .LINE_DELAY_NS        (1.0),
        .WL_DELAY_NS          (5.0),      // h1 to WL at 90 %, 6 ns with the line
        .SAE_DELAY_NS         (1.0),      // h3 to SAE, 2 ns with the line
        .I_READ_NA            (180.0),    // read-current floor
        .C_BL_FF              (40.0),
        .SENSE_T0_NS          (12.0),     // SAE to Q valid
        .SENSE_TAU_NS         (1.0),
        .SENSE_SWING_MV       (80.0),
        .SPLIT_MIN_MV         (80.0),     // split at SAE
        .CELL_HOLD_NA         (7.8),      // 2.00 uA for 256 cells
        .ROWDEC_IDLE_NA       (200.0),    // 0.40 uA for the decoder and buffers
        .CTRL_BUFFERS_IDLE_NA (200.0),
        .PRECHARGE_IDLE_NA    (6.25),     // 0.30 uA for 16 columns
        .WRITE_DRIVER_IDLE_NA (6.25),
        .SENSE_AMP_IDLE_NA    (6.25)
    ) macro (
        .A_Q   (a_q),
        .D_Q   (d_q),
        .PRE_B (phase[4]),
        .WLEN  (phase[3]),
        .WWLEN (phase[2]),
        .WDEN  (phase[1]),
        .SAE   (phase[0]),
        .Q     (q)
    );

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------
    // The high time is drawn again in every period, so the falling edges
    // wander between 45 and 55 % while the rising edges stay on 25 ns.

    integer clock_seed = 97;
    reg     clock_on   = 1'b1;
    real    high_ns;

    always begin
        if (clock_on) begin
            high_ns = (HIGH_MIN_PS + {$random(clock_seed)} % (HIGH_SPAN_PS + 1)) / 1000.0;
            clk = 1'b1;
            #(high_ns);
            clk = 1'b0;
            #(PERIOD_NS - high_ns);
        end else
            #(PERIOD_NS);
    end

    // -------------------------------------------------------------------------
    // Counts
    // -------------------------------------------------------------------------

    integer checks        = 0;
    integer failures      = 0;
    integer reads_checked = 0;
    integer reads_skipped = 0;
    integer captures      = 0;
    integer resets        = 0;

    task automatic check(input ok, input string what);
        begin
            checks = checks + 1;
            if (!ok) begin
                failures = failures + 1;
                $display("FAIL %0.3f ns: %s", $realtime, what);
            end
        end
    endtask

    // -------------------------------------------------------------------------
    // Reference sequencer and scoreboard
    // -------------------------------------------------------------------------

    reg         ref_busy  = 1'b0;
    integer     ref_half  = 0;
    reg         ref_write = 1'b0;
    reg  [3:0]  ref_addr  = 4'd0;
    reg  [15:0] ref_data  = 16'd0;

    reg  [15:0] stored [0:15];
    reg         known  [0:15];

    real        edge_ns  = 0.0;
    real        reset_ns = 0.0;
    integer     changes [0:24];
    reg  [24:0] last_out = 25'd0;
    integer     index;

    event       ref_moved;

    initial
        for (index = 0; index < 16; index = index + 1) begin
            stored[index] = 16'd0;
            known[index]  = 1'b0;
        end

    task automatic new_half_tick;
        integer bit_index;
        for (bit_index = 0; bit_index < 25; bit_index = bit_index + 1)
            changes[bit_index] = 0;
    endtask

    // Each edge moves the reference, then the outputs are compared with it.
    always @(posedge clk or negedge clk) begin : phase_check
        reg [4:0] expected;

        edge_ns = $realtime;
        new_half_tick;

        if (rst_n === 1'b1) begin
            if (clk) begin
                if ((!ref_busy || ref_half == 15) && cs) begin
                    ref_busy  = 1'b1;
                    ref_half  = 0;
                    ref_write = we;
                    ref_addr  = addr;
                    ref_data  = data;
                    captures  = captures + 1;
                    if (we) begin
                        stored[addr] = data;
                        known[addr]  = 1'b1;
                    end else
                        fork
                            judge_read(addr, resets);
                        join_none
                end else if (ref_busy && ref_half == 15)
                    ref_busy = 1'b0;
                else if (ref_busy)
                    ref_half = ref_half + 1;
            end else if (ref_busy && ref_half < 15)
                ref_half = ref_half + 1;
        end
        -> ref_moved;

        #(SETTLE_NS);
        expected = (rst_n === 1'b1 && ref_busy) ? planned(ref_write, ref_half) : 5'b00000;
        check(phase[4] === expected[4], $sformatf("PRE_B %b at h%0d, planned %b", phase[4], ref_half, expected[4]));
        check(phase[3] === expected[3], $sformatf("WLEN %b at h%0d, planned %b", phase[3], ref_half, expected[3]));
        check(phase[2] === expected[2], $sformatf("WWLEN %b at h%0d, planned %b", phase[2], ref_half, expected[2]));
        check(phase[1] === expected[1], $sformatf("WDEN %b at h%0d, planned %b", phase[1], ref_half, expected[1]));
        check(phase[0] === expected[0], $sformatf("SAE %b at h%0d, planned %b", phase[0], ref_half, expected[0]));
        check(a_q === ref_addr, $sformatf("A_Q %h, captured %h", a_q, ref_addr));
        check(d_q === ref_data, $sformatf("D_Q %h, captured %h", d_q, ref_data));
    end

    // Reset clears the reference at once and the outputs must follow within
    // the next picosecond. A write cut after h1 leaves its word unknown.
    always @(negedge rst_n) begin
        resets = resets + 1;
        if (ref_busy && ref_write && ref_half >= 1)
            known[ref_addr] = 1'b0;
        ref_busy = 1'b0;
        ref_half = 0;
        ref_addr = 4'd0;
        ref_data = 16'd0;
        #0.001;
        check(pins_out === 25'd0, $sformatf("outputs %b after reset, not idle", pins_out));
    end

    // Q is judged at the read-access limit after the capture.
    task automatic judge_read(input [3:0] address, input integer resets_before);
        begin
            #(READ_ACCESS_NS);
            if (resets != resets_before || !known[address])
                reads_skipped = reads_skipped + 1;
            else begin
                reads_checked = reads_checked + 1;
                check(q === stored[address],
                      $sformatf("read of word %0d gave %h, written %h", address, q, stored[address]));
            end
        end
    endtask

    // Each output bit may change only at a clock edge or at reset, and at
    // most once in a half-tick, so a glitch at an edge counts as a failure.
    always @(pins_out) begin : change_check
        integer bit_index;
        for (bit_index = 0; bit_index < 25; bit_index = bit_index + 1)
            if (pins_out[bit_index] !== last_out[bit_index]) begin
                changes[bit_index] = changes[bit_index] + 1;
                check($realtime == edge_ns || $realtime == reset_ns,
                      $sformatf("output bit %0d changed between edges", bit_index));
                check(changes[bit_index] <= 1,
                      $sformatf("output bit %0d changed %0d times in one half-tick", bit_index, changes[bit_index]));
            end
        last_out = pins_out;
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    integer seed;

    task automatic scramble(input hold_cs);
        begin
            cs   = hold_cs ? 1'b1 : $random(seed);
            we   = $random(seed);
            addr = $random(seed);
            data = $random(seed);
        end
    endtask

    task automatic next_rise;
        begin
            @(posedge clk);
            #(DRIVE_NS);
        end
    endtask

    // Entered and left at DRIVE_NS after a rising edge. The access is put on
    // the pins for the first edge that can capture it after gap such edges
    // with CS low.
    task automatic access(input write, input [3:0] address, input [15:0] word,
                          input integer gap, input integer style);
        integer count;
        begin
            count = 0;
            while (ref_busy && ref_half != 14 && count < WAIT_EDGES) begin
                case (style)
                    QUIET: cs = 1'b0;
                    HELD:  begin cs = 1'b1; we = write; addr = address; data = word; end
                    NOISY: scramble(1'b1);
                    default: scramble(1'b0);
                endcase
                if (style == NOISY || style == LOOSE) begin
                    @(negedge clk);
                    #(NOISE_NS);
                    scramble(style == NOISY);
                end
                next_rise;
                count = count + 1;
            end
            check(count < WAIT_EDGES, "sequencer never became ready for the next capture");

            repeat (gap) begin
                if (style != QUIET)
                    scramble(1'b0);
                cs = 1'b0;
                next_rise;
            end

            cs   = 1'b1;
            we   = write;
            addr = address;
            data = word;
            next_rise;
            if (style == QUIET)
                cs = 1'b0;
        end
    endtask

    task automatic idle(input integer edges);
        begin
            cs = 1'b0;
            repeat (edges) next_rise;
        end
    endtask

    // Reset lands offset_ns after the edge that starts half-tick half of a
    // new access and is held over hold_edges rising edges with the inputs
    // scrambled, or for 1 ns with none. It is released between edges. The
    // change check reads reset_ns, so it is set ahead of the assertion.
    task automatic reset_during(input write, input [3:0] address, input [15:0] word,
                                input integer half, input real offset_ns, input integer hold_edges);
        integer count;
        real    delay_ns;
        begin
            access(write, address, word, 0, QUIET);
            count = 0;
            while (ref_half != half && count < 2 * WAIT_EDGES) begin
                @(ref_moved);
                count = count + 1;
            end
            delay_ns = edge_ns + offset_ns - $realtime;
            if (delay_ns > 0.0)
                #(delay_ns);

            reset_ns = $realtime;
            new_half_tick;
            rst_n = 1'b0;
            scramble(1'b0);
            if (hold_edges == 0)
                #1.0;
            else begin
                repeat (hold_edges) begin
                    @(posedge clk);
                    #(DRIVE_NS);
                    scramble(1'b0);
                end
                #3.0;
            end
            cs    = 1'b0;
            rst_n = 1'b1;
            next_rise;
        end
    endtask

    function automatic [15:0] pattern(input [3:0] address);
        pattern = {address, ~address, address ^ 4'hA, address ^ 4'h3};
    endfunction

    integer number;
    integer gap;
    integer style;
    reg     write;

    initial begin
        seed = 1;
        new_half_tick;

        // reset from time 0, released between edges
        cs = 1'b0;
        #(2 * PERIOD_NS + DRIVE_NS + 3.0);
        rst_n = 1'b1;
        next_rise;

        // every word written, then read, back to back with CS held high
        for (number = 0; number < 16; number = number + 1)
            access(1'b1, number, pattern(number), 0, HELD);
        for (number = 0; number < 16; number = number + 1)
            access(1'b0, number, 16'hFFFF, 0, HELD);
        idle(20);

        // WE changing every access, complementary words, descending addresses
        for (number = 15; number >= 0; number = number - 1) begin
            access(1'b1, number, ~pattern(number), 0, HELD);
            access(1'b0, number ^ 4'd5, 16'h0000, 0, HELD);
        end

        // gaps of one to eight edges with CS low
        for (number = 0; number < 16; number = number + 1)
            access(number % 2 == 0, number, 16'h1234 * number, 1 + number % 8, QUIET);

        // other inputs toggling while an access runs
        for (number = 0; number < 16; number = number + 1)
            access(number % 3 == 0, 15 - number, 16'hC3A5 ^ number, 0, number % 2 ? NOISY : LOOSE);

        // clock stopped while idle
        idle(12);
        clock_on = 1'b0;
        #(20 * PERIOD_NS);
        clock_on = 1'b1;
        next_rise;
        access(1'b0, 4'd3, 16'h0000, 0, QUIET);
        access(1'b1, 4'd3, 16'hBEEF, 0, HELD);
        access(1'b0, 4'd3, 16'h0000, 0, HELD);

        // reset in a write, in a read, in precharge and with no edge inside
        reset_during(1'b1, 4'd9,  16'hA5A5, 1, 4.0, 2);
        access(1'b0, 4'd9,  16'h0000, 0, QUIET);
        access(1'b1, 4'd9,  16'h5AA5, 0, HELD);
        access(1'b0, 4'd9,  16'h0000, 0, HELD);
        reset_during(1'b0, 4'd2,  16'h0000, 3, 6.0, 1);
        access(1'b0, 4'd2,  16'h0000, 0, HELD);
        reset_during(1'b1, 4'd12, 16'h0F0F, 10, 2.0, 3);
        access(1'b1, 4'd12, 16'hF00F, 0, QUIET);
        access(1'b0, 4'd12, 16'h0000, 0, HELD);
        reset_during(1'b0, 4'd7,  16'h0000, 5, 3.0, 0);
        access(1'b0, 4'd7,  16'h0000, 0, LOOSE);

        // seeded random accesses
        seed = 20;
        for (number = 0; number < RANDOM_ACCESSES; number = number + 1) begin
            write = $random(seed);
            gap   = {$random(seed)} % 4 == 0 ? {$random(seed)} % 12 : 0;
            style = {$random(seed)} % 4;
            if ({$random(seed)} % 40 == 0)
                reset_during(write, $random(seed), $random(seed), {$random(seed)} % 16,
                             2.0 + ({$random(seed)} % 7), {$random(seed)} % 3);
            else
                access(write, $random(seed), $random(seed), gap, style);
        end

        // every word read once more
        for (number = 0; number < 16; number = number + 1)
            access(1'b0, number, 16'h0000, 0, HELD);
        idle(20);

        check(captures > 0 && reads_checked > 0, "no access or no read was checked");
        $display("seq_tb done: %0d checks, %0d failed, %0d captures, %0d reads checked, %0d reads not checked, %0d resets",
                 checks, failures, captures, reads_checked, reads_skipped, resets);
        $finish(0);
    end

endmodule
