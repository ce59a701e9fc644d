// =============================================================================
// bias_model.sv -- bias start after power-down release
// =============================================================================

`timescale 1ns/1ps

module bias_model (
    input  logic step,
    input  logic pd,
    output logic ready
);

    `include "model_params.svh"

    real release_time = 0.0;

    always @(negedge pd)
        release_time = $realtime;

    // every bias branch within 1% of its final current
    always @(posedge step)
        ready <= pd === 1'b0 && ($realtime - release_time) * 1.0e-9 >= T_BIAS_START;

endmodule
