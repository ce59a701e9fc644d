// =============================================================================
// phase_model.sv -- switch phases from the sequencer state outputs
// =============================================================================

`timescale 1ns/1ps

module phase_model (
    input  logic step,
    input  logic pd,
    input  logic s_pre, s_ota, s_az, s_col, s_ped, s_crclk, s_g4,
    output logic pre, en, az, col, g1, ped, crs, pdsw
);

    // -------------------------------------------------------------------------
    // Bench clock
    // -------------------------------------------------------------------------
    // The state outputs change only on ph2 rising edges, so the last change
    // seen out of power-down fixes the clock's phase. ph1 is high from 25 to
    // 47.5 ns after each ph2 rising edge.
    localparam real PERIOD   = 50.0;
    localparam real PH1_RISE = 25.0;
    localparam real PH1_FALL = 47.5;

    real edge_time = 25.5;
    real position;
    logic ph1;
    logic hold_az = 1'b0;

    always @(s_pre, s_ota, s_az, s_col, s_ped, s_crclk, s_g4)
        if (pd === 1'b0)
            edge_time = $realtime;

    // -------------------------------------------------------------------------
    // Gates
    // -------------------------------------------------------------------------
    // The auto-zero switches are held closed from the precharge until ph1 of
    // the last AZ cycle (s_az), so they open once, on its fall. The column
    // switches follow them one step later (the late phase), so the
    // summing-node charge is frozen before they open.
    always @(posedge step) begin
        position = $realtime - edge_time;
        position = position - PERIOD * $floor(position / PERIOD);
        ph1      = position >= PH1_RISE && position < PH1_FALL && pd === 1'b0;

        if (pd !== 1'b0 || (s_az && ph1))
            hold_az = 1'b0;
        else if (s_pre)
            hold_az = 1'b1;

        pdsw <= pd !== 1'b0;
        pre  <= s_pre && pd === 1'b0;
        en   <= s_ota && pd === 1'b0;
        az   <= (s_az && ph1) || (s_pre && pd === 1'b0) || hold_az;
        col  <= az || s_col;
        g1   <= !s_g4;
        ped  <= s_ped;
        crs  <= s_crclk && ph1;
    end

endmodule
