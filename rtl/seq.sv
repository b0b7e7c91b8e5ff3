// -----------------------------------------------------------------------------
// seq.sv    access sequencer for the SRAM macro
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim maps its pins onto one input and one output vector, first pin on the
// most significant bit, so both buses are packed in the order of the netlist.
module seq (
    input  wire [23:0] pins_in,     // CLK RST_N CS WE A[3:0] D[15:0]
    output wire [24:0] pins_out     // A_Q[3:0] D_Q[15:0] PRE_B WLEN WWLEN WDEN SAE
);

    // ---------------------------------------------------------------------------
    // Pin map
    // ---------------------------------------------------------------------------

    wire        clk   = pins_in[23];
    wire        rst_n = pins_in[22];
    wire        cs    = pins_in[21];
    wire        we    = pins_in[20];
    wire [3:0]  addr  = pins_in[19:16];
    wire [15:0] data  = pins_in[15:0];

    reg  [3:0]  addr_q;
    reg  [15:0] data_q;
    wire [4:0]  phase_out;

    // Reset gates the outputs as well as clearing the flops, so they are idle
    // from the start of reset and not only from the first clock edge in it.
    assign pins_out = {addr_q, data_q, phase_out} & {25{rst_n}};

    // ---------------------------------------------------------------------------
    // Phase plan
    // ---------------------------------------------------------------------------
    // Half-ticks h0 to h15 of a 200 ns access, even ones on the rising edge.
    // The return is {PRE_B, WLEN, WWLEN, WDEN, SAE} for the half-tick that an
    // edge starts.
    // A read closes its word line at h3, the edge that raises SAE, and SAE
    // falls at h5. The amplifier samples the split at SAE, so a longer word
    // line only discharged the bitlines further, and Q is valid about 16 ns
    // after SAE at ss, 0 C.

    localparam [4:0] IDLE = 5'b00000;

    function automatic [4:0] plan(input [3:0] half_tick, input write);
        reg precharge_off, word_line, write_word_line, write_enable, sense;
        begin
            precharge_off   = half_tick <= 4'd6;
            word_line       = half_tick >= 4'd1 && half_tick <= (write ? 4'd4 : 4'd2);
            write_word_line = write && half_tick >= 4'd1 && half_tick <= 4'd4;
            write_enable    = write && half_tick >= 4'd1 && half_tick <= 4'd5;
            sense           = !write && half_tick >= 4'd3 && half_tick <= 4'd4;
            plan = {precharge_off, word_line, write_word_line, write_enable, sense};
        end
    endfunction

    // ---------------------------------------------------------------------------
    // Rising-edge state
    // ---------------------------------------------------------------------------
    // The access stays busy through h15, so that with CS held high the next
    // capture waits for h16 and precharge keeps its full 112.5 ns.

    reg        busy;
    reg [2:0]  rise_count;
    reg        write_q;
    reg [4:0]  rise_part;
    reg [4:0]  fall_part;

    wire       last_rise = rise_count == 3'd7;
    wire       start     = (!busy || last_rise) && cs;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy       <= 1'b0;
            rise_count <= 3'd0;
            write_q    <= 1'b0;
            addr_q     <= 4'd0;
            data_q     <= 16'd0;
            rise_part  <= IDLE;
        end else if (start) begin
            busy       <= 1'b1;
            rise_count <= 3'd0;
            write_q    <= we;
            addr_q     <= addr;
            data_q     <= data;
            rise_part  <= plan(4'd0, we) ^ fall_part;
        end else if (busy && !last_rise) begin
            rise_count <= rise_count + 3'd1;
            rise_part  <= plan({rise_count + 3'd1, 1'b0}, write_q) ^ fall_part;
        end else begin
            busy       <= 1'b0;
            rise_part  <= IDLE ^ fall_part;
        end
    end

    // ---------------------------------------------------------------------------
    // Falling-edge state
    // ---------------------------------------------------------------------------
    // Each output is the XOR of a rising-edge and a falling-edge flop. Only one
    // of the two changes at any edge, so the outputs cannot glitch.

    always @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fall_part <= IDLE;
        else if (busy)
            fall_part <= plan({rise_count, 1'b1}, write_q) ^ rise_part;
        else
            fall_part <= IDLE ^ rise_part;
    end

    assign phase_out = rise_part ^ fall_part;

endmodule
