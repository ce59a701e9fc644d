// =============================================================================
// sequencer.sv -- row sequencer for the column readout channel
// =============================================================================

`timescale 1ns/1ps

module sequencer (
    input  logic clk,
    input  logic pd,
    input  logic row,
    input  logic g4,
    output logic s_pre,
    output logic s_sel,
    output logic s_ota,
    output logic s_az,
    output logic s_rst,
    output logic s_col,
    output logic s_ped,
    output logic s_crclk,
    output logic s_g4,
    output logic valid
);

    // -------------------------------------------------------------------------
    // States and lengths
    // -------------------------------------------------------------------------
    typedef enum logic [2:0] {
        PRE  = 3'd0,
        IDLE = 3'd1,
        SEL  = 3'd2,
        AZ   = 3'd3,
        RST  = 3'd4,
        AMP  = 3'd5,
        HOLD = 3'd6
    } state_t;

    localparam logic [5:0] PRE_LAST  = 6'd4;
    localparam logic [5:0] SEL_LAST  = 6'd1;
    localparam logic [5:0] AZ_LAST   = 6'd1;
    localparam logic [5:0] RST_LAST  = 6'd1;
    localparam logic [5:0] AMP_LAST  = 6'd5;
    localparam logic [5:0] HOLD_LAST = 6'd39;

    // The OTA is enabled for the last three PRE cycles, while the precharge
    // still holds its outputs, so its own bias settles before auto-zero.
    localparam logic [5:0] OTA_FIRST = 6'd2;

    // The pixel is held in reset from the release of pd through the first two
    // PRE cycles, while its column comes up from the power-down level and the
    // bias starts. The first read after a wake then integrates from a reset
    // release, as every later read does, whatever power-down interrupted.
    localparam logic [5:0] RST_PRE = 6'd2;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    // pd clears both stages at once, and the release ripples through them on
    // two rising edges of clk, so every state flop leaves reset on one edge.
    logic [1:0] sync;
    logic       run_n;

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign run_n = sync[1];

    // -------------------------------------------------------------------------
    // Next state
    // -------------------------------------------------------------------------
    state_t     state, state_next;
    logic [5:0] count, count_next;
    logic       armed, accept;

    always_comb begin
        accept = row && armed &&
                 ((state == PRE && count == PRE_LAST) || state == IDLE || state == HOLD);

        state_next = state;
        count_next = count + 6'd1;

        case (state)
            PRE:  if (count == PRE_LAST) begin
                      if (accept)
                          state_next = AZ;
                      else
                          state_next = IDLE;
                      count_next = '0;
                  end
            // A read from IDLE starts with SEL as a read from HOLD does, so
            // a request on the first IDLE cycle leaves the columns as long
            // to settle after the precharge closed the column switches.
            IDLE: begin
                      if (accept)
                          state_next = SEL;
                      count_next = '0;
                  end
            SEL:  if (count == SEL_LAST) begin
                      state_next = AZ;
                      count_next = '0;
                  end
            AZ:   if (count == AZ_LAST) begin
                      state_next = RST;
                      count_next = '0;
                  end
            RST:  if (count == RST_LAST) begin
                      state_next = AMP;
                      count_next = '0;
                  end
            AMP:  if (count == AMP_LAST) begin
                      state_next = HOLD;
                      count_next = '0;
                  end
            HOLD: if (accept) begin
                      state_next = SEL;
                      count_next = '0;
                  end else if (count == HOLD_LAST) begin
                      state_next = IDLE;
                      count_next = '0;
                  end
            default: begin
                      state_next = PRE;
                      count_next = '0;
                  end
        endcase
    end

    // The channel reads its one pixel row whenever it runs, and in sync too,
    // so select is a constant; the row driver gates it with raw pd.
    assign s_sel = 1'b1;

    // -------------------------------------------------------------------------
    // State, request and output registers
    // -------------------------------------------------------------------------
    // Outputs are decoded from the next state and registered with it, so each
    // one changes only on a rising edge of clk and never glitches.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            state   <= PRE;
            count   <= '0;
            armed   <= 1'b1;
            s_g4    <= 1'b0;
            s_pre   <= 1'b1;
            s_ota   <= 1'b0;
            s_az    <= 1'b0;
            s_rst   <= 1'b1;
            s_col   <= 1'b0;
            s_ped   <= 1'b0;
            s_crclk <= 1'b0;
            valid   <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;

            if (accept) begin
                armed <= 1'b0;
                s_g4  <= g4;
            end else if (!row) begin
                armed <= 1'b1;
            end

            // SEL precharges as IDLE does, so the OTA stays in its linear
            // range while Cs follows the column down to the signal level.
            s_pre   <= state_next == PRE || state_next == IDLE || state_next == SEL;
            s_ota   <= !(state_next == PRE && count_next < OTA_FIRST);
            // s_az marks the last AZ cycle alone. The phase driver holds the
            // auto-zero and column switches closed from the precharge and
            // opens them on that cycle's ph1 fall, so no switch acts on the
            // columns while they settle.
            s_az    <= state_next == AZ && count_next == AZ_LAST;
            s_rst   <= state_next == RST || state_next == AMP ||
                       (state_next == HOLD && count_next == '0) ||
                       (state_next == PRE && count_next < RST_PRE);
            s_col   <= state_next == AMP || state_next == SEL;
            s_ped   <= state_next == AMP || state_next == HOLD;
            s_crclk <= state_next == AZ || state_next == RST;
            valid   <= state_next == HOLD;
        end
    end

endmodule
