// -----------------------------------------------------------------------------
// workload_tb.sv    sequencer activity under a timed list of inputs
// -----------------------------------------------------------------------------

`timescale 1ps / 1ps

module workload_tb;

    localparam integer HALF_PERIOD = 12500;
    localparam integer RESET_END   = 30000;

    reg         clk   = 1'b0;
    reg         rst_n = 1'b0;
    reg         cs    = 1'b0;
    reg         we    = 1'b0;
    reg  [3:0]  addr  = 4'd0;
    reg  [15:0] data  = 16'd0;
    wire [24:0] pins_out;

    seq dut (
        .pins_in  ({clk, rst_n, cs, we, addr, data}),
        .pins_out (pins_out)
    );

    // -------------------------------------------------------------------------
    // Clock and reset
    // -------------------------------------------------------------------------

    always begin
        clk = 1'b1;
        #HALF_PERIOD;
        clk = 1'b0;
        #HALF_PERIOD;
    end

    initial #RESET_END rst_n = 1'b1;

    // -------------------------------------------------------------------------
    // Input events
    // -------------------------------------------------------------------------
    // Each line holds a time in ps and the levels from then on of CS, WE, A
    // and D (hex).

    reg [1023:0] events_path;
    integer      events;
    integer      fields;
    integer      line_count = 0;
    longint      at;
    integer      cs_level, we_level, addr_level, data_level;

    initial begin
        if (!$value$plusargs("events=%s", events_path))
            $fatal(1, "no +events=FILE");
        events = $fopen(events_path, "r");
        if (events == 0)
            $fatal(1, "cannot open %0s", events_path);
        while (!$feof(events)) begin
            fields = $fscanf(events, "%d %d %d %h %h\n", at, cs_level, we_level, addr_level, data_level);
            if (fields != 5)
                $fatal(1, "line %0d of %0s: %0d fields", line_count + 1, events_path, fields);
            if (at < $time)
                $fatal(1, "line %0d of %0s: %0d ps is in the past", line_count + 1, events_path, at);
            #(at - $time);
            cs   = cs_level[0];
            we   = we_level[0];
            addr = addr_level[3:0];
            data = data_level[15:0];
            line_count = line_count + 1;
        end
        $fclose(events);
    end

    // -------------------------------------------------------------------------
    // Activity window
    // -------------------------------------------------------------------------
    // The phase pulses that rise in the window are counted for the caller to
    // check against the workload.

    reg [1023:0] vcd_path;
    longint      window_from, window_to;
    integer      depth;
    integer      word_line_pulses  = 0;
    integer      write_line_pulses = 0;
    integer      sense_pulses      = 0;
    reg          counting          = 1'b0;

    always @(posedge pins_out[3]) if (counting) word_line_pulses  = word_line_pulses + 1;
    always @(posedge pins_out[2]) if (counting) write_line_pulses = write_line_pulses + 1;
    always @(posedge pins_out[0]) if (counting) sense_pulses      = sense_pulses + 1;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd_path) || !$value$plusargs("from=%d", window_from)
            || !$value$plusargs("to=%d", window_to))
            $fatal(1, "needs +vcd=FILE +from=PS +to=PS");
        if (window_to <= window_from)
            $fatal(1, "empty window from %0d to %0d ps", window_from, window_to);
        // Depth 2 reaches the pins of a gate-level netlist's cells.
        if (!$value$plusargs("depth=%d", depth))
            depth = 1;
        #(window_from);
        $dumpfile(vcd_path);
        $dumpvars(depth, dut);
        counting = 1'b1;
        #(window_to - window_from);
        $display("events = %0d", line_count);
        $display("word_line_pulses = %0d", word_line_pulses);
        $display("write_line_pulses = %0d", write_line_pulses);
        $display("sense_pulses = %0d", sense_pulses);
        $finish;
    end

endmodule
