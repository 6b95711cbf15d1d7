// =============================================================================
// ldo_tb.sv  self-checking testbench of the ldo model
// =============================================================================

`timescale 1ns / 1ps

module ldo_tb;

    localparam real TAU_NS = 55.0;

    integer failures = 0;

    task automatic check(input logic ok, input string what);
        if (ok) begin
            $display("ldo_tb: pass  %s", what);
        end else begin
            $display("ldo_tb: FAIL  %s", what);
            failures = failures + 1;
        end
    endtask

    function automatic logic bad(input real v);
        bad = (v != v) || (v > 100.0) || (v < -100.0);
    endfunction

    // ---------------------------------------------------------------------
    // Known answer with no loop
    // ---------------------------------------------------------------------
    // en stays low, so the gate is held at vin and the pass device is off.
    // A current of 1.4 V / 550 Ohm into vout charges 100 pF through the
    // 550 Ohm pull-down: vout = 1.4 V (1 - exp(-t / 55 ns)).
    real rc_vin, rc_vref, rc_load, rc_out;
    logic rc_en;

    ldo #(
        .C_MILLER   (0.0),
        .C_OUT      (100e-12),
        .R_PULLDOWN (550.0),
        .R_DIVIDER  (1e15)
    ) rc (
        .vin   (rc_vin),
        .vref  (rc_vref),
        .iload (rc_load),
        .en    (rc_en),
        .vout  (rc_out)
    );

    // ---------------------------------------------------------------------
    // Closed loop at two time steps
    // ---------------------------------------------------------------------
    real vin, vref, iload, coarse_out, fine_out;
    logic en;

    ldo #(.STEP_NS(1.0)) coarse (
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .en    (en),
        .vout  (coarse_out)
    );

    ldo #(.STEP_NS(0.5)) fine (
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .en    (en),
        .vout  (fine_out)
    );

    // ---------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------
    // Supply and reference ramp in 10 us, en rises at 12 us and falls at
    // 100 us, and the load steps from 1 to 100 uA in 100 ns at 60 us. Inputs
    // change half a step ahead of the model's updates.
    initial begin
        rc_vin  = 1.8;
        rc_vref = 0.9;
        rc_load = 0.0;
        rc_en   = 1'b0;
        #99.5 rc_load = -1.4 / 550.0;
    end

    initial begin
        vin   = 0.0;
        vref  = 0.0;
        iload = 1e-6;
        en    = 1'b0;
        forever begin
            #0.25;
            vin  = ($realtime < 10000.0) ? 1.8 * $realtime / 10000.0 : 1.8;
            vref = ($realtime < 10000.0) ? 0.9 * $realtime / 10000.0 : 0.9;
            en   = ($realtime >= 12000.0) && ($realtime < 100000.0);
            if ($realtime < 60000.0)
                iload = 1e-6;
            else if ($realtime < 60100.0)
                iload = 1e-6 + 99e-6 * ($realtime - 60000.0) / 100.0;
            else
                iload = 100e-6;
        end
    end

    // ---------------------------------------------------------------------
    // No unknown or NaN output
    // ---------------------------------------------------------------------
    integer bad_samples = 0;

    always #1 begin
        if (bad(rc_out) || bad(coarse_out) || bad(fine_out))
            bad_samples = bad_samples + 1;
    end

    // ---------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------
    real rc_samples[4] = '{28.0, 55.0, 110.0, 275.0};
    real answer, pre_step, settled, coarse_low, fine_low, coarse_dip, fine_dip, step_change;

    initial begin
        // RC step, read half a step after the model's updates. The model holds
        // each input over the step that ends at its update, so the load
        // applied at 99.5 ns acts from 99 ns.
        foreach (rc_samples[index]) begin
            #(99.0 + rc_samples[index] + 0.5 - $realtime);
            answer = 1.4 * (1.0 - $exp(-rc_samples[index] / TAU_NS));
            check($abs(rc_out - answer) < 1e-3,
                  $sformatf("RC %0.0f ns after the step: %.5f V, expected %.5f V", rc_samples[index], rc_out, answer));
        end

        // Pulled down while en is low
        #(11900.0 - $realtime);
        check(coarse_out < 0.01, $sformatf("pulled down before enable: %.4f V", coarse_out));

        // Start-up: in the window and within 1% of the level 5 us later
        #(55000.0 - $realtime);
        settled = coarse_out;
        #(59900.0 - $realtime);
        pre_step = coarse_out;
        check($abs(pre_step - 1.4) < 0.042, $sformatf("output 47.9 us after enable: %.4f V", pre_step));
        check($abs(pre_step - settled) < 0.014, $sformatf("settled to 1%%: %.4f V at 55 us, %.4f V at 59.9 us", settled, pre_step));

        // Undershoot at both steps
        coarse_low = coarse_out;
        fine_low   = fine_out;
        repeat (10000) begin
            #1;
            if (coarse_out < coarse_low) coarse_low = coarse_out;
            if (fine_out < fine_low) fine_low = fine_out;
        end
        coarse_dip = pre_step - coarse_low;
        fine_dip   = pre_step - fine_low;
        step_change     = $abs(coarse_dip - fine_dip) / fine_dip;
        check(coarse_dip > 0.05 && coarse_dip < 0.4, $sformatf("undershoot at 1 ns: %.2f mV", 1e3 * coarse_dip));
        check(step_change < 0.01, $sformatf("undershoot at 0.5 ns: %.2f mV, %.3f%% from 1 ns", 1e3 * fine_dip, 100.0 * step_change));

        // Pulled down again after en falls at 100 us
        #(105000.0 - $realtime);
        check(coarse_out < 0.1, $sformatf("pulled down 5 us after en falls: %.4f V", coarse_out));

        check(bad_samples == 0, $sformatf("no NaN or infinite output (%0d bad samples)", bad_samples));

        if (failures != 0)
            $fatal(1, "ldo_tb: %0d checks failed", failures);
        $display("ldo_tb: all checks passed");
        $finish;
    end

endmodule
