// =============================================================================
// channel_model.sv -- real-number model of the column readout channel
// =============================================================================

`timescale 1ns/1ps

module channel_model (
    input  logic pd,
    input  logic s_pre, s_sel, s_ota, s_az, s_rst,
    input  logic s_col, s_ped, s_crclk, s_g4,
    input  real  i_sig,
    input  real  i_ref,
    output real  outp, outn,
    output real  col_sig, col_ref,
    output real  diode_sig, diode_ref
);

    `include "model_params.svh"

    // -------------------------------------------------------------------------
    // Time step
    // -------------------------------------------------------------------------
    // Every block updates on the rising edge of step, from what the others
    // held after the previous one.
    logic step = 1'b0;

    always #0.25 step = !step;

    // -------------------------------------------------------------------------
    // Drivers and bias
    // -------------------------------------------------------------------------
    logic pre, en, az, col, g1, ped, crs, pdsw, ready;
    logic select, reset;

    phase_model phase (
        .step, .pd, .s_pre, .s_ota, .s_az, .s_col, .s_ped, .s_crclk, .s_g4,
        .pre, .en, .az, .col, .g1, .ped, .crs, .pdsw
    );

    bias_model bias (.step, .pd, .ready);

    // row driver, gated by raw pd
    assign select = s_sel && pd === 1'b0;
    assign reset  = s_rst && pd === 1'b0;

    // -------------------------------------------------------------------------
    // Pixel and dark reference columns
    // -------------------------------------------------------------------------
    real level_sig, level_ref, bottom_sig, bottom_ref;

    pixel_model pixel_sig (
        .step, .reset, .i_photo(i_sig), .select, .column(col_sig),
        .diode(diode_sig), .level(level_sig)
    );

    pixel_model pixel_ref (
        .step, .reset, .i_photo(i_ref), .select, .column(col_ref),
        .diode(diode_ref), .level(level_ref)
    );

    column_model #(.CS(CS_P)) column_sig (
        .step, .select, .load(ready), .col, .pdsw, .level(level_sig),
        .column(col_sig), .bottom(bottom_sig)
    );

    column_model #(.CS(CS_N)) column_ref (
        .step, .select, .load(ready), .col, .pdsw, .level(level_ref),
        .column(col_ref), .bottom(bottom_ref)
    );

    // -------------------------------------------------------------------------
    // PGA and CMFB
    // -------------------------------------------------------------------------
    real cm, diff;

    cmfb_model cmfb (.step, .ready, .pre, .crs, .pdsw, .cm);

    pga_model pga (
        .step, .ready, .en, .pre, .az, .g1, .ped, .crs, .pdsw,
        .bottom_sig, .bottom_ref, .cm, .diff
    );

    // outputs discharged in power-down
    always @(posedge step) begin
        outp <= pdsw ? 0.0 : cm + 0.5 * diff;
        outn <= pdsw ? 0.0 : cm - 0.5 * diff;
    end

endmodule
