// =============================================================================
// sequencer_tb.sv -- self-checking testbench for the row sequencer
// =============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    logic clk = 1'b0, pd, row = 1'b0, g4 = 1'b0;
    logic s_pre, s_sel, s_ota, s_az, s_rst, s_col, s_ped, s_crclk, s_g4, valid;

    int failures = 0;
    int unknown_outputs = 0;

    sequencer dut (.*);

    always #25 clk = !clk;

    // -------------------------------------------------------------------------
    // Reference model, one step per rising edge of clk
    // -------------------------------------------------------------------------
    typedef enum int {M_PRE, M_IDLE, M_SEL, M_AZ, M_RST, M_AMP, M_HOLD} mode_t;

    mode_t mode;
    int    cycles, released;
    bit    seen_low, gain, take;

    function automatic bit [9:0] expected();
        bit [9:0] out;
        case (mode)
            M_PRE:         out = {2'b11, cycles >= 2, 7'b000_0000};
            M_IDLE:        out = 10'b11_1000_0000;
            M_SEL:         out = 10'b11_1001_0000;
            M_AZ:          out = 10'b01_1100_0100;
            M_RST:         out = 10'b01_1010_0100;
            M_AMP:         out = 10'b01_1011_1000;
            M_HOLD:        out = {4'b0110, cycles == 0, 3'b010, 2'b00};
        endcase
        // s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk, then s_g4 valid
        out[1] = gain;
        out[0] = mode == M_HOLD;
        return out;
    endfunction

    always @(posedge clk or posedge pd) begin
        if (pd) begin
            released = 0;
            mode     = M_PRE;
            cycles   = 0;
            seen_low = 1'b1;
            gain     = 1'b0;
        end else if (released < 2) begin
            released++;
        end else begin
            take = row && seen_low &&
                   (mode == M_IDLE || mode == M_HOLD || (mode == M_PRE && cycles == 4));
            if (take) begin
                seen_low = 1'b0;
                gain     = g4;
            end else if (!row) begin
                seen_low = 1'b1;
            end
            cycles++;
            case (mode)
                M_PRE:  if (cycles == 5) begin mode = take ? M_AZ : M_IDLE; cycles = 0; end
                M_IDLE: begin if (take) mode = M_AZ; cycles = 0; end
                M_SEL:  if (cycles == 2) begin mode = M_AZ;  cycles = 0; end
                M_AZ:   if (cycles == 2) begin mode = M_RST; cycles = 0; end
                M_RST:  if (cycles == 2) begin mode = M_AMP; cycles = 0; end
                M_AMP:  if (cycles == 6) begin mode = M_HOLD; cycles = 0; end
                M_HOLD: if (take) begin mode = M_SEL; cycles = 0; end
                        else if (cycles == 40) begin mode = M_IDLE; cycles = 0; end
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    function automatic logic [9:0] outputs();
        return {s_pre, s_sel, s_ota, s_az, s_rst, s_col, s_ped, s_crclk, s_g4, valid};
    endfunction

    task automatic compare(string where);
        logic [9:0] now;
        now = outputs();
        if ((^now) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t (%s): %b", $time, where, now);
        end else if (now !== expected()) begin
            failures++;
            $display("mismatch at %0t (%s): got %b, expected %b", $time, where,
                     now, expected());
        end
    endtask

    // every output shortly after each edge, and just before the next one
    always @(posedge clk) begin
        #2  compare("after edge");
        #22 compare("mid cycle");
    end

    // Latency from a release just after an edge to valid, in edges
    task automatic wake_read(real offset, int edges_expected);
        int edges = 0;
        pd  = 1'b1;
        row = 1'b1;
        repeat (3) @(posedge clk);
        #1 compare("in power-down");
        @(posedge clk);
        #(offset) pd = 1'b0;
        while (!valid && edges < 40) begin
            @(posedge clk);
            edges++;
            #1;
        end
        if (edges != edges_expected) begin
            failures++;
            $display("release %0.1f ns from an edge: valid after %0d edges, expected %0d",
                     offset, edges, edges_expected);
        end
        row = 1'b0;
    endtask

    initial begin
        // asynchronous reset, clock running
        #0.5 pd = 1'b1;
        #0.5 compare("reset");

        // release 0.1 ns after an edge and 0.1 ns before one, row held across
        wake_read(0.1, 17);
        repeat (3) @(posedge clk);
        wake_read(49.9, 17);
        repeat (3) @(posedge clk);

        // row raised during PRE, gain latched at acceptance only
        pd = 1'b1;
        @(posedge clk);
        #10 pd = 1'b0;
        repeat (4) @(posedge clk);
        #10 begin row = 1'b1; g4 = 1'b1; end
        wait (s_az);
        #10 g4 = 1'b0;
        wait (valid);
        if (s_g4 !== 1'b1) begin
            failures++;
            $display("gain not latched at acceptance");
        end

        // row held high through HOLD: no second read, back to IDLE
        repeat (45) @(posedge clk);
        if (valid !== 1'b0 || s_pre !== 1'b1) begin
            failures++;
            $display("HOLD did not end in IDLE after 40 cycles");
        end

        // row low then high from IDLE
        #10 row = 1'b0;
        @(posedge clk);
        #10 row = 1'b1;
        wait (valid);
        #10 row = 1'b0;

        // new request during HOLD goes through SEL
        repeat (3) @(posedge clk);
        #10 begin row = 1'b1; g4 = 1'b1; end
        @(posedge clk);
        #2 if (!(s_pre && s_ota && s_col && !s_az && !valid)) begin
            failures++;
            $display("request in HOLD did not enter SEL");
        end
        wait (valid);
        #10 row = 1'b0;

        // power-down in the middle of a read
        repeat (2) @(posedge clk);
        #10 row = 1'b1;
        repeat (8) @(posedge clk);
        #5 pd = 1'b1;
        #1 compare("power-down mid read");
        repeat (3) @(posedge clk);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
