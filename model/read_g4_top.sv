// =============================================================================
// read_g4_top.sv -- channel model through the read_g4 schedule
// =============================================================================

`timescale 1ns/1ps

module read_g4_top;

    `include "model_params.svh"

    // -------------------------------------------------------------------------
    // Schedule of benches/read_g4.sp, at the middle of each 0.5 ns edge
    // -------------------------------------------------------------------------
    localparam real TC       = 50.0;
    localparam real T0       = 25.5;
    localparam real EDGE     = 0.25;
    localparam real TREL     = T0 + 4.0 * TC + 0.7;
    localparam real H1       = T0 + 20.0 * TC;
    localparam real GAP      = 14.0 * TC;
    localparam real T_END    = 3300.0;

    // column differences of the lit reads, and the light's off level
    localparam real CLOW     = 0.06;
    localparam real CSETTLE  = 0.234;
    localparam real CFULL    = 0.24;
    localparam real DARK     = -0.1;

    // bench light: full current, proportional band
    localparam real I_LIGHT  = 300.0e-9;
    localparam real BAND     = 20.0e-3;

    // -------------------------------------------------------------------------
    // Clock, pins and light
    // -------------------------------------------------------------------------
    logic ph1 = 1'b0, ph2 = 1'b0;
    logic pd = 1'b0, row = 1'b0, g4 = 1'b0;
    logic clk;
    real  light = DARK;

    initial forever begin
        #0.75 ph1 = 1'b1;
        #22.5 ph1 = 1'b0;
        #2.5  ph2 = 1'b1;
        #22.5 ph2 = 1'b0;
        #1.75;
    end

    // the phase driver gates ph2 with raw pd
    assign clk = ph2 && pd === 1'b0;

    task automatic wait_until(input real t);
        #(t - $realtime);
    endtask

    initial begin
        wait_until(2.0 + EDGE);
        pd = 1'b1;
        wait_until(20.0 + EDGE);
        row = 1'b1;
        g4  = 1'b1;
        wait_until(TREL + EDGE);
        pd = 1'b0;
        for (int k = 0; k < 3; k++) begin
            wait_until(H1 + k * GAP + 10.0 + EDGE);
            row = 1'b0;
            wait_until(H1 + k * GAP + 60.0 + EDGE);
            row = 1'b1;
        end
        wait_until(H1 + 3 * GAP + 10.0 + EDGE);
        row = 1'b0;
    end

    // light for 80 ns after each of the first three holds
    initial begin
        for (int k = 0; k < 3; k++) begin
            wait_until(H1 + k * GAP + 60.0 + EDGE);
            light = k == 0 ? CLOW : (k == 1 ? CSETTLE : CFULL);
            wait_until(H1 + k * GAP + 140.0 + EDGE);
            light = DARK;
        end
    end

    // -------------------------------------------------------------------------
    // Sequencer and channel model
    // -------------------------------------------------------------------------
    logic s_pre, s_sel, s_ota, s_az, s_rst, s_col, s_ped, s_crclk, s_g4, valid;
    real  i_sig = 0.0;
    real  i_ref = 0.0;
    real  outp, outn, col_sig, col_ref, diode_sig, diode_ref;

    sequencer sequencer (
        .clk, .pd, .row, .g4,
        .s_pre, .s_sel, .s_ota, .s_az, .s_rst, .s_col, .s_ped, .s_crclk, .s_g4, .valid
    );

    channel_model channel (
        .pd, .s_pre, .s_sel, .s_ota, .s_az, .s_rst, .s_col, .s_ped, .s_crclk, .s_g4,
        .i_sig, .i_ref, .outp, .outn, .col_sig, .col_ref, .diode_sig, .diode_ref
    );

    // -------------------------------------------------------------------------
    // Bench light servo
    // -------------------------------------------------------------------------
    // The light stops on the difference of two replica columns, each an exact
    // function of its diode's swing. As the bench's replica diodes do, the
    // swing is the one that the diode's charge leaves once its column has
    // settled, without the column's lag coupled back through the follower.
    // The current is renewed every 20 ps, far inside the servo's time
    // constant of about 1.5 ns.
    function automatic real replica(input real swing);
        return REP_GAIN * swing + REP_CURV * swing * swing;
    endfunction

    initial forever begin
        real share;
        #0.02;
        share = (light - (replica(channel.pixel_ref.dv) - replica(channel.pixel_sig.dv))) / BAND;
        i_sig = I_LIGHT * (share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share));
    end

    // -------------------------------------------------------------------------
    // Waveform, as ngspice's wrdata writes it for scripts/read_post.tcl
    // -------------------------------------------------------------------------
    // Logic is written as 0 or 1. az is the phase model's auto-zero gate.
    function automatic real level(input logic value);
        return value === 1'b1 ? 1.0 : 0.0;
    endfunction

    initial begin
        string path;
        int    file;
        if (!$value$plusargs("out=%s", path))
            path = "model_read_g4.dat";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("ERROR: cannot write %s", path);
            $finish;
        end
        $fwrite(file, " time v(outp) v(outn) v(col_sig) v(col_ref) v(vcm) v(valid) v(row) v(pd)");
        $fwrite(file, " v(xchan.s_az) v(xchan.s_col) v(xchan.s_rst) v(xchan.s_g4) v(xchan.az)\n");
        while ($realtime <= T_END) begin
            $fwrite(file, " %.9e %.9e %.9e %.9e %.9e %.9e", $realtime * 1.0e-9, outp, outn,
                    col_sig, col_ref, VCM);
            $fwrite(file, " %.1f %.1f %.1f %.1f %.1f %.1f %.1f %.1f\n", level(valid), level(row),
                    level(pd), level(s_az), level(s_col), level(s_rst), level(s_g4),
                    level(channel.phase.az));
            #0.5;
        end
        $fclose(file);
        $finish;
    end

endmodule
