// =============================================================================
// pixel_model.sv -- photodiode charge and source-follower column level
// =============================================================================

`timescale 1ns/1ps

module pixel_model (
    input  logic step,
    input  logic reset,
    input  real  i_photo,
    input  logic select,
    input  real  column,
    output real  diode,
    output real  level
);

    `include "model_params.svh"

    // -------------------------------------------------------------------------
    // Diode charge
    // -------------------------------------------------------------------------
    // The state is the charge taken from the diode since it stood at VD_RESET,
    // Q = -(CD_RESET dv + CD_SLOPE dv^2 / 2), which holds exactly for the
    // linear capacitance C = CD_RESET + CD_SLOPE dv.
    function automatic real charge_of(real dv);
        return -(CD_RESET * dv + 0.5 * CD_SLOPE * dv * dv);
    endfunction

    function automatic real swing_of(real charge);
        real root;
        root = CD_RESET * CD_RESET - 2.0 * CD_SLOPE * charge;
        if (root < 0.0)
            root = 0.0;
        return -2.0 * charge / (CD_RESET + $sqrt(root));
    endfunction

    function automatic real level_of(real dv);
        return COL_RESET + COL_GAIN * dv + COL_CURV * dv * dv;
    endfunction

    localparam real DV_AT_VRST = VRST - VD_RESET;
    localparam real CHARGE_AT_VRST = -(CD_RESET * DV_AT_VRST
                                       + 0.5 * CD_SLOPE * DV_AT_VRST * DV_AT_VRST);

    real charge  = CHARGE_AT_VRST;
    real current = 0.0;
    real since   = 0.0;
    logic held   = 1'b0;
    real dv      = DV_AT_VRST;
    real coupled = 0.0;

    // Light is integrated over the exact times at which it changes, not per
    // step, so a light window needs no alignment to the model's steps.
    always @(i_photo or posedge step) begin
        charge  = charge + current * ($realtime - since) * 1.0e-9;
        since   = $realtime;
        current = i_photo;

        // reset holds the diode at vrst, and its release leaves it at VD_RESET
        if (reset === 1'b1) begin
            charge = CHARGE_AT_VRST;
            held   = 1'b1;
        end else if (held) begin
            charge = 0.0;
            held   = 1'b0;
        end

        // a lit diode stops at ground, where it is forward biased
        dv = swing_of(charge);
        if (dv < -VD_RESET) begin
            dv     = -VD_RESET;
            charge = charge_of(dv);
        end

        // The follower's gate-source capacitance carries the column's lag
        // behind the diode back onto the diode, which the charge alone would
        // leave at dv once the column has settled. A deselected follower's
        // source is off the column, so the last offset is kept.
        if (reset === 1'b1)
            coupled = 0.0;
        else if (select)
            coupled = CGS_RATIO * (column - level_of(dv));

        // follower
        diode <= VD_RESET + dv + coupled;
        level <= level_of(dv + coupled);
    end

endmodule
