// =============================================================================
// ldo_tb.sv  self-checking testbench of the ldo model
// =============================================================================

`timescale 1ns / 1ps

module ldo_tb;

    localparam real TAU_NS = 55.0;

    // Operating point of benches/model/dropout.sp on the extracted cells at
    // tt (model bench, signoff sim signoff/ldo.toml model --corner tt)
    localparam real DROPOUT_V = 1.14337;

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
    // en stays low, so the gate is held at vin and the pass device is off,
    // and the divider and its lead capacitor are taken out.
    // A current of 1.4 V / 550 Ohm into vout from 99.5 ns charges 100 pF
    // through the 550 Ohm pull-down: vout = 1.4 V (1 - exp(-t / 55 ns)).
    real rc_vin, rc_vref, rc_load, rc_out;
    logic rc_en;

    ldo #(
        .C_MILLER   (0.0),
        .C_OUT      (100e-12),
        .R_PULLDOWN (550.0),
        .R_DIVIDER  (1e15),
        .C_LEAD     (0.0)
    ) rc (
        .vin   (rc_vin),
        .vref  (rc_vref),
        .iload (rc_load),
        .en    (rc_en),
        .vout  (rc_out)
    );

    // ---------------------------------------------------------------------
    // Closed loop at two tolerances
    // ---------------------------------------------------------------------
    real vin, vref, iload, coarse_out, fine_out;
    logic en;

    ldo coarse (
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .en    (en),
        .vout  (coarse_out)
    );

    ldo #(.TOLERANCE(2e-6)) fine (
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .en    (en),
        .vout  (fine_out)
    );

    // ---------------------------------------------------------------------
    // Dropout, inputs with NaN, en unknown and a sourcing load
    // ---------------------------------------------------------------------
    real drop_vin, drop_load, drop_out;
    logic drop_en;
    real nan_vin, nan_load, nan_out;
    real source_load, source_out;
    real unknown_out;
    logic unknown_en;

    ldo dropout (
        .vin   (drop_vin),
        .vref  (vref),
        .iload (drop_load),
        .en    (drop_en),
        .vout  (drop_out)
    );

    ldo nan (
        .vin   (nan_vin),
        .vref  (vref),
        .iload (nan_load),
        .en    (en),
        .vout  (nan_out)
    );

    ldo source (
        .vin   (vin),
        .vref  (vref),
        .iload (source_load),
        .en    (en),
        .vout  (source_out)
    );

    ldo unknown (
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .en    (unknown_en),
        .vout  (unknown_out)
    );

    // ---------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------
    // Supply and reference ramp in 10 us and en rises at 12 us. The load
    // steps from 1 to 100 uA in 100 ns at 60 us and en falls at 100 us. The
    // dropout instance stays enabled, and its supply falls to 1.2 V over
    // 110-115 us with 50 uA. Ramps are written every nanosecond and steps
    // once.
    initial begin
        rc_vin  = 1.8;
        rc_vref = 0.9;
        rc_load = 0.0;
        rc_en   = 1'b0;
        #99.5 rc_load = -1.4 / 550.0;
    end

    real nan_value;

    initial begin : stimulus
        integer step;

        nan_value = 0.0;
        nan_value = nan_value / nan_value;
        en          = 1'b0;
        drop_en     = 1'b0;
        unknown_en  = 1'b0;
        iload       = 1e-6;
        drop_load   = 1e-6;
        nan_load    = 10e-6;
        source_load = 10e-6;
        for (step = 0; step <= 10000; step = step + 1) begin
            vin      = 1.8 * step / 10000.0;
            vref     = 0.9 * step / 10000.0;
            drop_vin = vin;
            nan_vin  = vin;
            #1;
        end

        #(12000.0 - $realtime);
        en         = 1'b1;
        drop_en    = 1'b1;
        unknown_en = 1'b1;
        #(50000.0 - $realtime) unknown_en = 1'bx;
        #(60000.0 - $realtime);
        for (step = 1; step <= 100; step = step + 1) begin
            #1 iload = 1e-6 + 99e-6 * step / 100.0;
        end
        #(70000.0 - $realtime) source_load = -100e-6;
        #(80000.0 - $realtime) nan_vin = nan_value;
        #(81000.0 - $realtime) nan_vin = 1.8;
        #(85000.0 - $realtime) nan_load = nan_value;
        #(86000.0 - $realtime) nan_load = 10e-6;
        #(100000.0 - $realtime) en = 1'b0;
        #(110000.0 - $realtime);
        for (step = 1; step <= 5000; step = step + 1) begin
            #1;
            drop_vin = 1.8 - 0.6 * step / 5000.0;
            if (step <= 100)
                drop_load = 1e-6 + 49e-6 * step / 100.0;
        end
    end

    // ---------------------------------------------------------------------
    // No unknown or NaN output
    // ---------------------------------------------------------------------
    integer bad_samples = 0;

    always #5 begin
        if (bad(rc_out) || bad(coarse_out) || bad(fine_out) || bad(drop_out) || bad(nan_out)
            || bad(source_out) || bad(unknown_out))
            bad_samples = bad_samples + 1;
    end

    // ---------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------
    real rc_samples[4] = '{55.0, 110.0, 165.0, 275.0};
    real answer, pre_step, settled, coarse_low, fine_low, coarse_dip, fine_dip, step_change;
    real drop_low, drop_high;
    integer quiet_steps;

    // A NaN on vin over 80-81 us and on iload over 85-86 us is held out
    real nan_before, nan_worst;

    initial begin
        #79900;
        nan_before = nan_out;
        nan_worst  = 0.0;
        repeat (1600) begin
            #5;
            if ($abs(nan_out - nan_before) > nan_worst)
                nan_worst = $abs(nan_out - nan_before);
        end
        check(nan_worst < 1e-3, $sformatf("NaN on vin and iload held out: within %.3f mV of %.4f V", 1e3 * nan_worst, nan_before));
    end

    initial begin
        // RC step, read against the time of the model's last update
        foreach (rc_samples[index]) begin
            #(99.5 + rc_samples[index] - $realtime);
            answer = 1.4 * (1.0 - $exp(-(rc.updated_at - 99.5) / TAU_NS));
            check(rc.updated_at > 100.0 && $abs(rc_out - answer) < 1e-3,
                  $sformatf("RC %0.1f ns after the step: %.5f V, expected %.5f V", rc.updated_at - 99.5, rc_out, answer));
        end

        // Pulled down while en is low
        #(11900.0 - $realtime);
        check(coarse_out < 0.01, $sformatf("pulled down before enable: %.4f V", coarse_out));

        // Start-up: in the window and within 1% of the level 5 us later
        #(55000.0 - $realtime);
        settled = coarse_out;
        check(unknown_out < 0.1, $sformatf("held off 5 us after en goes unknown: %.4f V", unknown_out));
        #(59900.0 - $realtime);
        pre_step = coarse_out;
        check($abs(pre_step - 1.4) < 0.042, $sformatf("output 47.9 us after enable: %.4f V", pre_step));
        check($abs(pre_step - settled) < 0.014, $sformatf("settled to 1%%: %.4f V at 55 us, %.4f V at 59.9 us", settled, pre_step));

        // Undershoot at both tolerances
        coarse_low = coarse_out;
        fine_low   = fine_out;
        repeat (10000) begin
            #1;
            if (coarse_out < coarse_low) coarse_low = coarse_out;
            if (fine_out < fine_low) fine_low = fine_out;
        end
        coarse_dip  = pre_step - coarse_low;
        fine_dip    = pre_step - fine_low;
        step_change = $abs(coarse_dip - fine_dip) / fine_dip;
        check(coarse_dip > 0.05 && coarse_dip < 0.4, $sformatf("undershoot at 20 uV a step: %.2f mV", 1e3 * coarse_dip));
        check(step_change < 0.01, $sformatf("undershoot at 2 uV a step: %.2f mV, %.3f%% apart", 1e3 * fine_dip, 100.0 * step_change));

        // The step grows while nothing moves: 30 us of steady load in
        // fewer than 1500 steps, 20 ns on average
        #(70000.0 - $realtime);
        quiet_steps = coarse.steps;
        #30000;
        quiet_steps = coarse.steps - quiet_steps;
        check(quiet_steps < 1500, $sformatf("steps over 30 us of steady load: %0d", quiet_steps));

        // A sourcing load of 100 uA from 70 us lifts vout onto the pass
        // device's body diode, above vin
        check(source_out > 1.9 && source_out < 2.7,
              $sformatf("sourcing load clamped by the body diode: %.4f V", source_out));

        // Pulled down again after en falls at 100 us
        #(105000.0 - $realtime);
        check(coarse_out < 0.1, $sformatf("pulled down 5 us after en falls: %.4f V", coarse_out));

        // Dropout: steady and within 10 mV of the transistors
        #(230000.0 - $realtime);
        drop_low   = drop_out;
        drop_high  = drop_out;
        repeat (2000) begin
            #5;
            if (drop_out < drop_low)  drop_low  = drop_out;
            if (drop_out > drop_high) drop_high = drop_out;
        end
        check(drop_high - drop_low < 1e-3, $sformatf("dropout steady: %.3f mV peak to peak over 10 us", 1e3 * (drop_high - drop_low)));
        check($abs(drop_out - DROPOUT_V) < 0.010,
              $sformatf("dropout at 1.2 V and 50 uA: %.4f V, transistors %.4f V", drop_out, DROPOUT_V));

        check(bad_samples == 0, $sformatf("no NaN or infinite output (%0d bad samples)", bad_samples));

        if (failures != 0)
            $fatal(1, "ldo_tb: %0d checks failed", failures);
        $display("ldo_tb: all checks passed");
        $finish;
    end

endmodule
