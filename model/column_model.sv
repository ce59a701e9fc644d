// =============================================================================
// column_model.sv -- column line, its load and the sampling capacitor
// =============================================================================

`timescale 1ns/1ps

module column_model #(
    parameter real CS = 500.0e-15
) (
    input  logic step,
    input  logic select,
    input  logic load,
    input  logic col,
    input  logic pdsw,
    input  real  level,
    output real  column,
    output real  bottom
);

    `include "model_params.svh"

    // The bench loads each column with 1 pF of wire. TAU_COL and SLEW_COL
    // hold with Cs on the column, so the bare column is faster by the ratio
    // of capacitances. The follower's current is square-law in the column's
    // lag behind its level, so from a lag of LAG_OFF it is off and the column
    // load alone pulls the column down.
    localparam real C_WIRE   = 1.0e-12;
    localparam real TAU_BARE = TAU_COL * C_WIRE / (C_WIRE + CS);
    localparam real LAG_OFF  = 2.0 * TAU_COL * SLEW_COL;

    real line  = 0.0;
    real plate = 0.0;
    real last  = 0.0;
    real dt, tau, lag, left;
    logic closed = 1'b0;

    always @(posedge step) begin
        dt   = ($realtime - last) * 1.0e-9;
        last = $realtime;

        // power-down discharge of the bottom plate
        if (pdsw)
            plate = 0.0;

        // Cs shares its charge with the wire as the switch closes
        if (col && !closed)
            plate = (C_WIRE * line + CS * plate) / (C_WIRE + CS);
        if (col)
            line = plate;
        closed = col;

        // The follower pulls the column up by itself, but only the biased
        // column load pulls it down. Below LAG_OFF the lag settles along
        // the square-law solution, above it the column falls at the slew.
        if (select && (load || line < level)) begin
            tau  = col ? TAU_COL : TAU_BARE;
            lag  = line - level;
            left = dt;
            if (lag > LAG_OFF) begin
                left = dt - (lag - LAG_OFF) * 2.0 * tau / LAG_OFF;
                lag  = left > 0.0 ? LAG_OFF : lag - LAG_OFF / (2.0 * tau) * dt;
            end
            if (left > 0.0)
                lag = 2.0 * LAG_OFF * lag / (lag + (2.0 * LAG_OFF - lag) * $exp(left / tau));
            line = level + lag;
        end
        if (col)
            plate = line;

        column <= line;
        bottom <= plate;
    end

endmodule
