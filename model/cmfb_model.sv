// =============================================================================
// cmfb_model.sv -- switched-capacitor CMFB, output common mode
// =============================================================================

`timescale 1ns/1ps

module cmfb_model (
    input  logic step,
    input  logic ready,
    input  logic pre,
    input  logic crs,
    input  logic pdsw,
    output real  cm
);

    `include "model_params.svh"

    // -------------------------------------------------------------------------
    // Sense capacitor charge
    // -------------------------------------------------------------------------
    // The OTA's CM loop holds cmfb at vbtail, so the output common mode sits
    // at vcm plus the error of the charge on Cc. The precharge sets Cc to
    // vcm - vbtail, which needs the bias running. Power-down discharges Cc,
    // which leaves the whole of vcm as error until the next precharge.
    real error = -VCM;
    logic sensing = 1'b0;

    always @(posedge step) begin
        if (pdsw)
            error = -VCM;
        else if (pre && ready)
            error = 0.0;

        // each sense shares Cc with a Cr refreshed to vcm - vbtail
        if (crs && !sensing)
            error = error * CC / (CC + CR);
        sensing = crs;

        if (pdsw)
            cm <= 0.0;
        else if (pre)
            cm <= VCM;
        else
            cm <= VCM + error;
    end

endmodule
