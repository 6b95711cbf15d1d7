// =============================================================================
// line_load_tb.sv  model through the line and load plateaus
// =============================================================================

`timescale 1ns / 1ps

module line_load_tb;

    real  vin, vref, iload, vout;
    logic en;
    integer trace;

    ldo #(
`include "fit.svh"
    ) dut (
        .vin   (vin),
        .vref  (vref),
        .iload (iload),
        .en    (en),
        .vout  (vout)
    );

    // ---------------------------------------------------------------------
    // Stimulus of line_load.sp
    // ---------------------------------------------------------------------
    function automatic real ramp(input real t, input real t0, input real t1, input real v0, input real v1);
        if (t <= t0)
            ramp = v0;
        else if (t >= t1)
            ramp = v1;
        else
            ramp = v0 + (v1 - v0) * (t - t0) / (t1 - t0);
    endfunction

    // en follows the supply, so it is taken as asserted from 10 us on. Each
    // input is written once a nanosecond, so the model wakes only on a change.
    always begin
        if ($realtime < 80000.0)
            vin = ramp($realtime, 0.0, 10000.0, 0.0, 1.7);
        else if ($realtime < 150000.0)
            vin = ramp($realtime, 80000.0, 90000.0, 1.7, 1.9);
        else
            vin = ramp($realtime, 150000.0, 155000.0, 1.9, 1.2);
        vref = ramp($realtime, 0.0, 10000.0, 0.0, 0.9);
        if ($realtime < 110000.0)
            iload = ramp($realtime, 60000.0, 60100.0, 0.0, 100e-6);
        else if ($realtime < 150000.0)
            iload = ramp($realtime, 110000.0, 110100.0, 100e-6, 0.0);
        else
            iload = ramp($realtime, 150000.0, 150100.0, 0.0, 50e-6);
        en = ($realtime >= 10000.0);
        #1;
    end

    initial begin
        trace = $fopen("line_load_model.txt", "w");
        repeat (4000) begin
            #100;
            if (vout != vout)
                $fatal(1, "line_load_tb: vout is NaN at %0t", $realtime);
            $fwrite(trace, "%e %e\n", $realtime * 1e-9, vout);
        end
        $fclose(trace);
        $display("line_load_tb: done");
        $finish;
    end

endmodule
