// =============================================================================
// sequencer_tb.sv -- self-checking testbench of the sequencer and channel model
// =============================================================================

`timescale 1ns/1ps

module sequencer_tb;

    `include "model_params.svh"

    // -------------------------------------------------------------------------
    // Clock, pins and the channel model
    // -------------------------------------------------------------------------
    // ph2 rises at 25.5 ns + n x 50 ns. The phase driver gates it with raw pd
    // into the sequencer clock, so a release while ph2 is high gives the
    // synchroniser an edge at the release itself.
    logic ph2 = 1'b0, clk, pd, row = 1'b0, g4 = 1'b0;
    logic s_pre, s_sel, s_ota, s_az, s_rst, s_col, s_ped, s_crclk, s_g4, valid;
    real  i_sig = 0.0, i_ref = 0.0;
    real  outp, outn, col_sig, col_ref, diode_sig, diode_ref;

    int failures = 0;
    int unknown_outputs = 0;
    int sample_checks = 0;
    int state_checks = 0;

    initial begin
        #25.5;
        forever begin
            ph2 = 1'b1;
            #22.5 ph2 = 1'b0;
            #27.5;
        end
    end

    assign clk = ph2 && pd === 1'b0;

    sequencer dut (.*);

    channel_model model (.*);

    // -------------------------------------------------------------------------
    // Output limits
    // -------------------------------------------------------------------------
    // The column's lag behind its diode when auto-zero ends keeps a settled
    // sample within 0.1 mV of the computed value at a TAU_COL of 22 ns and
    // 0.9 mV at 30 ns; past about 33 ns the read lit just before SEL misses.
    // Cr clocked in amplify leaves 6 to 8 mV on a 0.5 V sample as hold
    // starts, and a column switch missing in amplify leaves the pedestal alone.
    localparam real TOLERANCE = 2.0e-3;

    // A case whose event never comes fails at this time.
    localparam real TIME_LIMIT = 150000.0;

    // -------------------------------------------------------------------------
    // Reference model, one step per rising edge of clk
    // -------------------------------------------------------------------------
    typedef enum int {M_PRE, M_IDLE, M_SEL, M_AZ, M_RST, M_AMP, M_HOLD} mode_t;

    // State lengths in clk cycles
    localparam int SYNC_EDGES  = 2;
    localparam int PRE_CYCLES  = 5;
    localparam int PRE_OTA_OFF = 2;    // first PRE cycles with the OTA off
    localparam int PRE_RST     = 2;    // first PRE cycles with the pixel in reset
    localparam int SEL_CYCLES  = 2;
    localparam int AZ_CYCLES   = 2;
    localparam int RST_CYCLES  = 2;
    localparam int AMP_CYCLES  = 6;
    localparam int HOLD_CYCLES = 40;

    function automatic int cycles_in(mode_t state);
        case (state)
            M_PRE:   return PRE_CYCLES;
            M_SEL:   return SEL_CYCLES;
            M_AZ:    return AZ_CYCLES;
            M_RST:   return RST_CYCLES;
            M_AMP:   return AMP_CYCLES;
            M_HOLD:  return HOLD_CYCLES;
            default: return 0;
        endcase
    endfunction

    // State that follows one that has run its length
    function automatic mode_t next_mode(mode_t state);
        case (state)
            M_SEL:   return M_AZ;
            M_AZ:    return M_RST;
            M_RST:   return M_AMP;
            M_AMP:   return M_HOLD;
            default: return M_IDLE;
        endcase
    endfunction

    // First state of a read accepted in the given state
    function automatic mode_t read_entry(mode_t state);
        return state == M_PRE ? M_AZ : M_SEL;
    endfunction

    // Edges from the first one that sees a held request in the given state
    // and cycle to the one that raises valid
    function automatic int edges_to_valid(mode_t state, int cycle);
        int total;
        total = state == M_PRE ? PRE_CYCLES - cycle : 1;
        for (mode_t step = read_entry(state); step != M_HOLD; step = next_mode(step))
            total += cycles_in(step);
        return total;
    endfunction

    mode_t mode;
    int    cycles, released;
    bit    seen_low, gain, take, resetting;

    function automatic bit accepting();
        return mode == M_IDLE || mode == M_HOLD ||
               (mode == M_PRE && cycles == PRE_CYCLES - 1);
    endfunction

    function automatic bit [9:0] expected();
        bit [9:0] out;
        case (mode)
            M_PRE:         out = {2'b11, cycles >= PRE_OTA_OFF, 1'b0, cycles < PRE_RST, 5'b0_0000};
            M_IDLE:        out = 10'b11_1000_0000;
            M_SEL:         out = 10'b11_1001_0000;
            M_AZ:          out = {3'b011, cycles == AZ_CYCLES - 1, 6'b00_0100};
            M_RST:         out = 10'b01_1010_0100;
            M_AMP:         out = 10'b01_1011_1000;
            M_HOLD:        out = {4'b0110, cycles == 0, 3'b010, 2'b00};
        endcase
        // s_pre s_sel s_ota s_az s_rst s_col s_ped s_crclk, then s_g4 valid
        out[1] = gain;
        out[0] = mode == M_HOLD;
        return out;
    endfunction

    // -------------------------------------------------------------------------
    // Light and the samples it should give
    // -------------------------------------------------------------------------
    // Each diode's charge is counted from VD_RESET, where the pixel reset
    // release leaves it: Q = -(CD_RESET dv + CD_SLOPE dv^2 / 2). Both diodes
    // start at vrst, as in the transistor benches.
    localparam real DV_AT_VRST = VRST - VD_RESET;
    localparam real CHARGE_AT_VRST = -(CD_RESET * DV_AT_VRST
                                       + 0.5 * CD_SLOPE * DV_AT_VRST * DV_AT_VRST);

    real charge_sig = CHARGE_AT_VRST, charge_ref = CHARGE_AT_VRST;
    real sampled_sig, sampled_ref, sample_expected;

    function automatic real diode_swing(real charge);
        return -2.0 * charge / (CD_RESET + $sqrt(CD_RESET * CD_RESET - 2.0 * CD_SLOPE * charge));
    endfunction

    function automatic real column_level(real dv);
        return COL_RESET + COL_GAIN * dv + COL_CURV * dv * dv;
    endfunction

    // Both columns step from the level their diode had when auto-zero ended
    // to the reset level, with the diode held at vrst.
    function automatic real sample_value(bit gain4, real charge_at_az_sig, real charge_at_az_ref);
        real reset_level, step_sig, step_ref;
        real cf_sig, cf_ref, total_sig, total_ref, beta;
        reset_level = column_level(DV_AT_VRST);
        step_sig    = reset_level - column_level(diode_swing(charge_at_az_sig));
        step_ref    = reset_level - column_level(diode_swing(charge_at_az_ref));
        cf_sig      = gain4 ? CF_P : CF_P + CG_P;
        cf_ref      = gain4 ? CF_N : CF_N + CG_N;
        total_sig   = CS_P + cf_sig + CPED_P + CX_P;
        total_ref   = CS_N + cf_ref + CPED_N + CX_N;
        beta        = 0.5 * (cf_sig / total_sig + cf_ref / total_ref);
        return (CS_P * step_sig / total_sig - CS_N * step_ref / total_ref
                - VCM * (CPED_P / total_sig + CPED_N / total_ref)) / (beta + 1.0 / A0);
    endfunction

    task automatic light(real signal, real reference, real duration);
        i_sig = signal;
        i_ref = reference;
        #(duration);
        i_sig = 0.0;
        i_ref = 0.0;
        charge_sig += signal * duration * 1.0e-9;
        charge_ref += reference * duration * 1.0e-9;
    endtask

    // -------------------------------------------------------------------------
    // Reference step
    // -------------------------------------------------------------------------
    // The row driver releases the pixel reset when s_rst falls or pd rises.
    function automatic bit pixel_reset();
        return mode == M_RST || mode == M_AMP || (mode == M_HOLD && cycles == 0) ||
               (mode == M_PRE && cycles < PRE_RST);
    endfunction

    always @(posedge clk or posedge pd) begin
        resetting = pixel_reset() && released == SYNC_EDGES;
        if (pd) begin
            released = 0;
            mode     = M_PRE;
            cycles   = 0;
            seen_low = 1'b1;
            gain     = 1'b0;
        end else if (released < SYNC_EDGES) begin
            released++;
        end else begin
            take = row && seen_low && accepting();
            if (take) begin
                seen_low = 1'b0;
                gain     = g4;
            end else if (!row) begin
                seen_low = 1'b1;
            end
            cycles++;
            if (take) begin
                mode   = read_entry(mode);
                cycles = 0;
            end else if (mode == M_IDLE) begin
                cycles = 0;
            end else if (cycles == cycles_in(mode)) begin
                if (mode == M_AZ) begin
                    sampled_sig = charge_sig;
                    sampled_ref = charge_ref;
                end
                if (mode == M_AMP)
                    sample_expected = sample_value(gain, sampled_sig, sampled_ref);
                mode   = next_mode(mode);
                cycles = 0;
            end
        end
        if (resetting && !(pixel_reset() && released == SYNC_EDGES)) begin
            charge_sig = 0.0;
            charge_ref = 0.0;
        end
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    function automatic logic [9:0] outputs();
        return {s_pre, s_sel, s_ota, s_az, s_rst, s_col, s_ped, s_crclk, s_g4, valid};
    endfunction

    function automatic bit outside(real value, real wanted);
        return value != value || value > wanted + TOLERANCE || value < wanted - TOLERANCE;
    endfunction

    task automatic compare(string where);
        logic [9:0] now;
        now = outputs();
        if ((^now) === 1'bx) begin
            unknown_outputs++;
            $display("unknown output at %0t (%s): %b", $time, where, now);
        end else if (now !== expected()) begin
            failures++;
            $display("mismatch at %0t (%s): got %b, expected %b", $time, where,
                     now, expected());
        end
    endtask

    // Outputs discharged in power-down, precharged to vcm outside a read, and
    // at the auto-zero level through RST
    task automatic check_state();
        state_checks++;
        if (pd === 1'b1) begin
            if (outside(outp, 0.0) || outside(outn, 0.0)) begin
                failures++;
                $display("outputs %.4f, %.4f V in power-down at %0t", outp, outn, $time);
            end
        end else if (mode == M_PRE || mode == M_IDLE || mode == M_SEL) begin
            if (outside(outp, VCM) || outside(outn, VCM)) begin
                failures++;
                $display("outputs %.4f, %.4f V in precharge at %0t", outp, outn, $time);
            end
        end else if (mode == M_RST) begin
            if (outside(outp - outn, 0.0)) begin
                failures++;
                $display("output %.4f V in RST at %0t, not at the auto-zero level",
                         outp - outn, $time);
            end
        end
    endtask

    // every output shortly after each edge, and just before the next one
    always @(posedge clk) begin
        #2  compare("after edge");
        #22 compare("mid cycle");
        check_state();
    end

    always @(posedge pd) begin
        #2 check_state();
    end

    // Every sample while valid, against the value from the row schedule. Only
    // the first miss of a read is printed.
    real held_expected;
    bit  read_failed;

    always @(posedge valid) begin
        held_expected = sample_expected;
        read_failed   = 1'b0;
        #2;
        while (valid === 1'b1) begin
            sample_checks++;
            if (outside(outp - outn, held_expected) || outside(0.5 * (outp + outn), VCM)) begin
                failures++;
                if (!read_failed)
                    $display("sample %.5f V at %0t, expected %.5f V (common mode %.5f V)",
                             outp - outn, $time, held_expected, 0.5 * (outp + outn));
                read_failed = 1'b1;
            end
            #10;
        end
    end

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    task automatic edges(int count);
        repeat (count) @(posedge ph2);
    endtask

    // PD release at an offset from a ph2 rising edge, row held, lit in
    // power-down; valid must rise after the given number of ph2 edges.
    task automatic wake_read(real offset, int edges_expected, real signal);
        int seen = 0;
        pd  = 1'b1;
        row = 1'b1;
        g4  = 1'b1;
        edges(3);
        #1 compare("in power-down");
        light(signal, 0.0, 40.0);
        @(posedge ph2);
        #(offset) pd = 1'b0;
        while (valid !== 1'b1 && seen < 40) begin
            @(posedge ph2);
            seen++;
            #1;
        end
        if (seen != edges_expected) begin
            failures++;
            $display("release %0.1f ns from an edge: valid after %0d edges, expected %0d",
                     offset, seen, edges_expected);
        end
        row = 1'b0;
    endtask

    // From HOLD: the pixel reset is released on the next edge, the diode is
    // lit at once, so its column settles before auto-zero ends 200 ns later,
    // and the next read is requested for the edge after.
    task automatic next_read(bit gain4, real signal, real reference);
        #10 row = 1'b0;
        @(posedge ph2);
        #2 light(signal, reference, 20.0);
        g4  = gain4;
        row = 1'b1;
        wait (valid === 1'b0);
        wait (valid === 1'b1);
    endtask

    // Raises row for the next edge and holds it until valid rises, as the
    // host does, counting the edges from that one to the one that raises
    // valid. A lost request is dropped and made again, so later cases run.
    task automatic held_request(bit gain4, int edges_expected, string where);
        int seen = 0;
        bit low  = valid !== 1'b1;
        row = 1'b1;
        g4  = gain4;
        while (!(low && valid === 1'b1) && seen < edges_expected + HOLD_CYCLES) begin
            @(posedge ph2);
            seen++;
            #1 if (valid !== 1'b1) low = 1'b1;
        end
        if (!(low && valid === 1'b1)) begin
            failures++;
            $display("request %s lost: no valid in %0d edges", where, seen);
            #10 row = 1'b0;
            edges(2);
            #10 row = 1'b1;
            wait (valid === 1'b1);
        end else if (seen != edges_expected) begin
            failures++;
            $display("request %s: valid after %0d edges, expected %0d", where, seen,
                     edges_expected);
        end
    endtask

    string case_name = "reset";

    task automatic report();
        $display("sample checks: %0d, state checks: %0d", sample_checks, state_checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
    endtask

    initial begin
        #(TIME_LIMIT);
        failures++;
        $display("timed out in the case: %s", case_name);
        report();
        $finish;
    end

    initial begin
        // asynchronous reset, clock running
        #0.5 pd = 1'b1;
        #0.5 compare("reset");

        // wake: release 0.1 ns after an edge, while ph2 is high, so the
        // release gives the first edge itself, and 0.1 ns before one
        case_name = "wake";
        wake_read(0.1, SYNC_EDGES - 1 + edges_to_valid(M_PRE, 0), 120.0e-9);
        edges(3);
        wake_read(49.9, SYNC_EDGES + edges_to_valid(M_PRE, 0), 60.0e-9);
        edges(3);

        // row raised during PRE, gain latched at acceptance only
        case_name = "gain latched at acceptance";
        pd = 1'b1;
        @(posedge ph2);
        #10 pd = 1'b0;
        edges(4);
        #10 begin row = 1'b1; g4 = 1'b1; end
        wait (s_az);
        #10 g4 = 1'b0;
        wait (valid);
        if (s_g4 !== 1'b1) begin
            failures++;
            $display("gain not latched at acceptance");
        end

        // row held high through HOLD: no second read, back to IDLE at the
        // hold limit
        case_name = "hold limit";
        edges(HOLD_CYCLES + 5);
        if (valid !== 1'b0 || s_pre !== 1'b1) begin
            failures++;
            $display("HOLD did not end in IDLE after %0d cycles", HOLD_CYCLES);
        end

        // row low then high from IDLE, lit well before auto-zero
        case_name = "read from IDLE";
        #10 row = 1'b0;
        light(80.0e-9, 0.0, 40.0);
        edges(3);
        #10 row = 1'b1;
        wait (valid);

        // reads back to back, each through SEL: gain 4, gain 1, the dark
        // reference lit (a negative sample), and dark
        case_name = "reads back to back";
        next_read(1'b1, 220.0e-9, 0.0);
        next_read(1'b0, 300.0e-9, 0.0);
        next_read(1'b1, 0.0, 30.0e-9);
        next_read(1'b1, 0.0, 0.0);

        // a request in HOLD enters SEL
        case_name = "request in HOLD";
        #10 row = 1'b0;
        edges(3);
        #10 begin row = 1'b1; g4 = 1'b1; end
        @(posedge ph2);
        #2 if (!(s_pre && s_ota && s_col && !s_az && !valid)) begin
            failures++;
            $display("request in HOLD did not enter SEL");
        end
        wait (valid);

        // g4 changed during a read: the sample keeps the gain of acceptance
        case_name = "g4 changed during a read";
        #10 row = 1'b0;
        edges(HOLD_CYCLES + 5);
        light(100.0e-9, 0.0, 40.0);
        edges(3);
        #10 begin row = 1'b1; g4 = 1'b0; end
        wait (s_col && s_rst);
        #10 g4 = 1'b1;
        wait (valid);
        if (s_g4 !== 1'b0) begin
            failures++;
            $display("gain changed during a read");
        end

        // row dropped before valid: the read ends normally, then IDLE
        case_name = "row dropped before valid";
        #10 row = 1'b0;
        edges(HOLD_CYCLES + 5);
        light(60.0e-9, 0.0, 40.0);
        edges(3);
        #10 row = 1'b1;
        wait (s_az);
        #10 row = 1'b0;
        wait (valid);
        edges(HOLD_CYCLES + 5);
        if (valid !== 1'b0 || s_pre !== 1'b1) begin
            failures++;
            $display("read with row dropped early did not end in IDLE");
        end

        // power-down in the middle of a read, then a wake read with row held
        case_name = "power-down mid read";
        #10 row = 1'b1;
        wait (s_col && s_rst);
        edges(2);
        #5 pd = 1'b1;
        #1 compare("power-down mid read");
        edges(3);
        light(90.0e-9, 0.0, 40.0);
        @(posedge ph2);
        #30 pd = 1'b0;
        wait (valid);
        #10 row = 1'b0;
        edges(3);

        // A request on every HOLD cycle up to the hold limit, then on the
        // first IDLE cycle after it. row must be low on the edge before the
        // request, so for cycle 0 it is dropped in AMP.
        case_name = "request on each hold cycle";
        edges(HOLD_CYCLES + 5);
        #10 row = 1'b1;
        wait (s_az === 1'b1);
        wait (s_ped === 1'b1);
        #10 row = 1'b0;
        wait (valid === 1'b1);
        for (int cycle = 0; cycle <= HOLD_CYCLES; cycle++) begin
            if (cycle > 0) begin
                #10 row = 1'b0;
                edges(cycle);
            end
            #10 held_request(cycle[0],
                             edges_to_valid(cycle < HOLD_CYCLES ? M_HOLD : M_IDLE, cycle),
                             $sformatf("on hold cycle %0d", cycle));
        end

        // A request from each PRE cycle on, and from the first IDLE cycle
        // after PRE
        case_name = "request on each PRE cycle";
        for (int cycle = 0; cycle <= PRE_CYCLES; cycle++) begin
            #10 row = 1'b0;
            pd = 1'b1;
            @(posedge ph2);
            #30 pd = 1'b0;
            edges(SYNC_EDGES + cycle);
            #10 held_request(!cycle[0],
                             edges_to_valid(cycle < PRE_CYCLES ? M_PRE : M_IDLE, cycle),
                             $sformatf("on PRE cycle %0d", cycle));
        end
        #10 row = 1'b0;
        edges(3);

        report();
        $finish;
    end

endmodule
