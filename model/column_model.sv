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

    // The bench loads each column with 1 pF of wire. TAU_COL holds with Cs on
    // the column, so the bare column is faster by the ratio of capacitances.
    localparam real C_WIRE   = 1.0e-12;
    localparam real TAU_BARE = TAU_COL * C_WIRE / (C_WIRE + CS);

    real line  = 0.0;
    real plate = 0.0;
    real last  = 0.0;
    real dt;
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
        // column load pulls it down.
        if (select && (load || line < level))
            line = level + (line - level) * $exp(-dt / (col ? TAU_COL : TAU_BARE));
        if (col)
            plate = line;

        column <= line;
        bottom <= plate;
    end

endmodule
