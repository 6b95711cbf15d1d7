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
    // 100 ns at 60 us. en is taken as asserted once the supply is up. The
    // ramps are written every nanosecond and the flat parts once.
    initial begin : stimulus
        integer step;

        vin   = 0.0;
        vref  = 0.0;
        iload = 0.0;
        en    = 1'b0;
        for (step = 1; step <= 10000; step = step + 1) begin
            #1;
            vin   = VDD * step / 10000.0;
            vref  = 0.9 * step / 10000.0;
            iload = 1e-6 * step / 10000.0;
        end
        en = 1'b1;
        #50000;
        for (step = 1; step <= 100; step = step + 1) begin
            #1;
            iload = 1e-6 + 99e-6 * step / 100.0;
        end
    end

    initial begin
        trace = $fopen("model.txt", "w");
        #54999.5;
        repeat (4500) begin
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
