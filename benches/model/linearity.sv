// =============================================================================
// linearity.sv -- channel model reads over a schedule of light levels
// =============================================================================

`timescale 1ns/1ps

module linearity;

    `include "model_params.svh"

    // -------------------------------------------------------------------------
    // Schedule
    // -------------------------------------------------------------------------
    // The pins follow the channel read decks: PD released 0.7 ns after the
    // ph2 edge t(4), a dark wake read held at t(20), then one read every 14
    // cycles, each requested 60 ns after the previous hold and lit for
    // PULSE from then on. Times are those of each pin's mid-edge.
    localparam real FIRST_EDGE = 25.5;
    localparam real PERIOD     = 50.0;
    localparam real PD_RISE    = 2.25;
    localparam real PD_FALL    = FIRST_EDGE + 4.0 * PERIOD + 0.95;
    localparam real ROW_RISE   = 20.25;
    localparam real FIRST_HOLD = FIRST_EDGE + 20.0 * PERIOD;
    localparam real READ_CYCLE = 14.0 * PERIOD;
    localparam real ROW_DROP   = 10.25;
    localparam real LIGHT_ON   = 60.25;
    localparam real PULSE      = 40.0;
    localparam real SAMPLE     = 40.0;
    localparam int  MAX_READS  = 1024;

    // full scale: 0.25 V of column difference at gain 4, 0.5 V at gain 1
    localparam real STEP_G4 = 0.25;
    localparam real STEP_G1 = 0.5;

    // -------------------------------------------------------------------------
    // Clock, pins and the channel
    // -------------------------------------------------------------------------
    logic ph2 = 1'b0, clk, pd = 1'b0, row = 1'b0, g4;
    logic s_pre, s_sel, s_ota, s_az, s_rst, s_col, s_ped, s_crclk, s_g4, valid;
    real  i_sig = 0.0, i_ref = 0.0;
    real  outp, outn, col_sig, col_ref, diode_sig, diode_ref;

    initial begin
        #(FIRST_EDGE);
        forever begin
            ph2 = 1'b1;
            #22.5 ph2 = 1'b0;
            #27.5;
        end
    end

    assign clk = ph2 && pd === 1'b0;

    sequencer dut (.*);

    channel_model model (.*);

    // -------------------------------------------------------------------------
    // Full-scale photocharge
    // -------------------------------------------------------------------------
    // The lit column falls below the dark one by COL_GAIN x + COL_CURV x^2
    // for a diode swing of -x from VD_RESET, and the charge taken from the
    // diode is CD_RESET x - CD_SLOPE x^2 / 2.
    function automatic real full_charge(real step);
        real swing;
        if (COL_CURV == 0.0)
            swing = step / COL_GAIN;
        else
            swing = (COL_GAIN - $sqrt(COL_GAIN * COL_GAIN - 4.0 * COL_CURV * step))
                    / (2.0 * COL_CURV);
        return CD_RESET * swing - 0.5 * CD_SLOPE * swing * swing;
    endfunction

    // -------------------------------------------------------------------------
    // Column difference of each read
    // -------------------------------------------------------------------------
    // Sampled where the auto-zero switches last open, and at the reset level
    // just before hold, as the transistor read scripts take it.
    real at_az, at_reset;

    always @(negedge model.az)
        at_az = col_sig - col_ref;

    always @(negedge s_col)
        if (s_rst === 1'b1)
            at_reset = col_sig - col_ref;

    // -------------------------------------------------------------------------
    // Samples
    // -------------------------------------------------------------------------
    // Each held sample is taken SAMPLE after the pixel reset release in HOLD.
    int  taken = 0;
    real charges[MAX_READS + 1];

    always @(negedge s_rst)
        if (valid === 1'b1) begin
            #(SAMPLE);
            $display("read %0d gain %0d charge_fc %.6f input_v %.7f sample_v %.7f",
                     taken, s_g4 ? 4 : 1, charges[taken] * 1.0e15,
                     at_reset - at_az, outp - outn);
            taken++;
        end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    string path;
    int    file, count, gain, fields;
    int    gains[MAX_READS + 1];
    real   fraction, full_g4, full_g1, hold;
    real   held_at = -1.0;

    always @(posedge valid)
        held_at = $realtime;

    initial begin
        if (!$value$plusargs("schedule=%s", path))
            $fatal(1, "no +schedule=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "schedule %s is missing", path);

        // one read a line: gain (4 or 1) and light as a fraction of full scale
        full_g4 = full_charge(STEP_G4);
        full_g1 = full_charge(STEP_G1);
        count   = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, " %d %f ", gain, fraction);
            if (fields == -1)
                break;
            if (fields != 2 || !(gain == 4 || gain == 1) || fraction < 0.0 || fraction > 1.5)
                $fatal(1, "schedule %s line %0d is not a gain and a fraction", path, count + 1);
            if (count == MAX_READS)
                $fatal(1, "schedule %s holds more than %0d reads", path, MAX_READS);
            count++;
            gains[count]   = gain;
            charges[count] = fraction * (gain == 4 ? full_g4 : full_g1);
        end
        $fclose(file);
        if (count == 0)
            $fatal(1, "schedule %s holds no reads", path);
        $display("full_scale_g4_fc = %.6f", full_g4 * 1.0e15);
        $display("full_scale_g1_fc = %.6f", full_g1 * 1.0e15);
        $display("pulse_ns = %.3f", PULSE);

        // the wake read is dark, at the first read's gain
        gains[0]   = gains[1];
        charges[0] = 0.0;
        g4         = gains[0] == 4;
        #(PD_RISE) pd = 1'b1;
        #(ROW_RISE - PD_RISE) row = 1'b1;
        #(PD_FALL - ROW_RISE) pd = 1'b0;

        for (int read = 0; read <= count; read++) begin
            hold = FIRST_HOLD + read * READ_CYCLE;
            #(hold + 1.0 - $realtime);
            if (valid !== 1'b1 || held_at < hold - 0.01)
                $fatal(1, "read %0d not held at %.2f ns", read, hold);
            if (held_at > hold + 0.01)
                $fatal(1, "read %0d held at %.2f ns, expected %.2f ns", read, held_at, hold);

            #(hold + ROW_DROP - $realtime) row = 1'b0;
            if (read == count) begin
                #(hold + PERIOD + SAMPLE + 10.0 - $realtime);
                if (taken != count + 1)
                    $fatal(1, "%0d samples taken, expected %0d", taken, count + 1);
                $display("reads = %0d", count);
                $finish(0);
            end
            g4 = gains[read + 1] == 4;

            #(hold + LIGHT_ON - $realtime) row = 1'b1;
            i_sig = charges[read + 1] / (PULSE * 1.0e-9);
            #(PULSE) i_sig = 0.0;
        end
    end

endmodule
