// =============================================================================
// step_tb.sv  model through the step bench's load step
// =============================================================================

`timescale 1ns / 1ps

module step_tb;

    parameter real VDD = 1.8;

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
    // Stimulus of benches/step.sp
    // ---------------------------------------------------------------------
    // Supply and reference ramp in 10 us, the load goes from 1 to 100 uA in
    // 100 ns at 60 us. en is taken as asserted once the supply is up. Inputs
    // change half a step ahead of the model's updates.
    always begin
        #0.5;
        vin   = ($realtime < 10000.0) ? VDD * $realtime / 10000.0 : VDD;
        vref  = ($realtime < 10000.0) ? 0.9 * $realtime / 10000.0 : 0.9;
        if ($realtime < 10000.0)
            iload = 1e-6 * $realtime / 10000.0;
        else if ($realtime < 60000.0)
            iload = 1e-6;
        else if ($realtime < 60100.0)
            iload = 1e-6 + 99e-6 * ($realtime - 60000.0) / 100.0;
        else
            iload = 100e-6;
        en = ($realtime >= 10000.0);
        #0.5;
    end

    initial begin
        vin   = 0.0;
        vref  = 0.0;
        iload = 0.0;
        en    = 1'b0;
        trace = $fopen("model.txt", "w");
        #54999.5;
        repeat (2000) begin
            #10;
            if (vout != vout)
                $fatal(1, "step_tb: vout is NaN at %0t", $realtime);
            $fwrite(trace, "%e %e\n", $realtime * 1e-9, vout);
        end
        $fclose(trace);
        $display("step_tb: done");
        $finish;
    end

endmodule
