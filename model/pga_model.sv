// =============================================================================
// pga_model.sv -- switched-capacitor PGA and OTA, differential output
// =============================================================================

`timescale 1ns/1ps

module pga_model (
    input  logic step,
    input  logic ready,
    input  logic en,
    input  logic pre,
    input  logic az,
    input  logic g1,
    input  logic ped,
    input  logic crs,
    input  logic pdsw,
    input  real  bottom_sig,
    input  real  bottom_ref,
    input  real  cm,
    output real  diff
);

    `include "model_params.svh"

    // -------------------------------------------------------------------------
    // Summing-node charge
    // -------------------------------------------------------------------------
    // The signal half's summing node sp carries
    //   q_sig = Ctot sp - Cs bottom - Cfb outn - Cped pedestal plate,
    // with Ctot = Cs + Cfb + Cped + Cx, and the reference half's sn the same
    // against outp. Auto-zero ties sp to outn and sn to outp; once it opens,
    // the charges are frozen. With the CMFB holding the common mode and the
    // OTA setting outp - outn = A0 (sp - sn), the output settles at
    //   diff = (u_sig - u_ref) / (beta + 1/A0),
    //   u    = (q + Cs bottom + Cfb cm + Cped pedestal plate) / Ctot,
    // beta the mean feedback factor Cfb/Ctot of the halves.
    real q_sig = 0.0, q_ref = 0.0;
    real sum_sig = 0.0, sum_ref = 0.0;
    real cfb_sig, cfb_ref, total_sig, total_ref, beta;
    real plate_sig, plate_ref, outp, outn;
    real target, loop, tau, next, limit;
    real out  = 0.0;
    real last = 0.0;
    real dt;
    logic sensing   = 1'b0;
    logic connected = 1'b0;

    always @(posedge step) begin
        dt   = ($realtime - last) * 1.0e-9;
        last = $realtime;

        // feedback network of this gain setting
        cfb_sig   = CF_P + (g1 ? CG_P : 0.0);
        cfb_ref   = CF_N + (g1 ? CG_N : 0.0);
        total_sig = CS_P + cfb_sig + CPED_P + CX_P;
        total_ref = CS_N + cfb_ref + CPED_N + CX_N;
        beta      = 0.5 * (cfb_sig / total_sig + cfb_ref / total_ref);

        // pedestal plates: vcm before the step, then the signal half to ground
        plate_sig = ped ? 0.0 : VCM;
        plate_ref = ped ? VCM : 0.0;

        outp = cm + 0.5 * out;
        outn = cm - 0.5 * out;

        // The gain-1 section leaves the summing node with its charge and is
        // parked shorted on its output; it joins again with none.
        if (connected && !g1 && !az) begin
            q_sig = q_sig - CG_P * (sum_sig - outn);
            q_ref = q_ref - CG_N * (sum_ref - outp);
        end
        connected = g1;

        if (pdsw) begin
            q_sig  = 0.0;
            q_ref  = 0.0;
            target = 0.0;
            loop   = 1.0;
        end else if (az) begin
            q_sig  = (total_sig - cfb_sig) * outn - CS_P * bottom_sig - CPED_P * plate_sig;
            q_ref  = (total_ref - cfb_ref) * outp - CS_N * bottom_ref - CPED_N * plate_ref;
            target = 0.0;
            loop   = 1.0;
        end else begin
            target = ((q_sig + CS_P * bottom_sig + cfb_sig * cm + CPED_P * plate_sig) / total_sig
                    - (q_ref + CS_N * bottom_ref + cfb_ref * cm + CPED_N * plate_ref) / total_ref)
                   / (beta + 1.0 / A0);
            loop   = beta;
        end

        // Cr senses the outputs from its refresh level at vcm, so a clocked
        // Cr takes a share of the differential output each period.
        if (crs && !sensing)
            out = out * C_LOAD / (C_LOAD + CR);
        sensing = crs;

        // OTA: slewing at I_SLEW into each output, then the loop time
        // constant. C_LOAD already holds the feedback network's series share.
        if (pdsw || pre) begin
            out = 0.0;
        end else if (en && ready) begin
            tau   = C_LOAD / (GM * loop);
            next  = target + (out - target) * $exp(-dt / tau);
            limit = 2.0 * I_SLEW / C_LOAD * dt;
            if (next > out + limit)
                next = out + limit;
            else if (next < out - limit)
                next = out - limit;
            out = next;
        end

        // summing nodes, for the gain-1 section's charge
        outp    = cm + 0.5 * out;
        outn    = cm - 0.5 * out;
        sum_sig = (q_sig + CS_P * bottom_sig + cfb_sig * outn + CPED_P * plate_sig) / total_sig;
        sum_ref = (q_ref + CS_N * bottom_ref + cfb_ref * outp + CPED_N * plate_ref) / total_ref;

        diff <= out;
    end

endmodule
