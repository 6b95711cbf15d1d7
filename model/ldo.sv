// =============================================================================
// ldo.sv  timed real-number model of novrail_ldo
// =============================================================================

`timescale 1ns / 1ps

// The defaults are the model bench's fit at tt, 1.8 V and 27 C. A chip
// simulation at another corner takes the values that the bench prints there.
module ldo #(
    // ---------------------------------------------------------------------
    // Integration and temperature
    // ---------------------------------------------------------------------
    parameter real STEP_NS      = 1.0,           // Heun step, holds the 55 ns pole at 104 uA
    parameter real TEMP         = 27.0,          // C

    // ---------------------------------------------------------------------
    // Pass device, EKV fit at the corner
    // ---------------------------------------------------------------------
    parameter real IS_PASS      = 0.000376,      // A
    parameter real VT_PASS      = 1.04,          // V, source-gate
    parameter real N_PASS       = 2.04,
    parameter real LAMBDA_PASS  = 0.242,         // 1/V, about VDS_FIT
    parameter real VDS_FIT      = 0.4,           // V
    parameter real V_TRIODE     = 0.05,          // V, assumed, sets dropout only

    // ---------------------------------------------------------------------
    // Replica and sense diode
    // ---------------------------------------------------------------------
    parameter real K_REPLICA    = 0.0943,
    parameter real V_REPLICA    = 0.06,          // V, replica drain knee
    parameter real IS_SENSE     = 3.63e-08,      // A
    parameter real VT_SENSE     = 0.435,         // V
    parameter real N_SENSE      = 1.62,

    // ---------------------------------------------------------------------
    // Kick of the OTA tail
    // ---------------------------------------------------------------------
    parameter real IS_KICK      = 1.16e-07,      // A, kick diode
    parameter real VT_KICK      = 0.448,         // V
    parameter real N_KICK       = 1.6,
    parameter real KICK_RATIO   = 4.0,           // kicked tail device over kick diode
    parameter real I_KICK       = 7.94e-09,      // A, kick diode at rest
    parameter real C_SENSE      = 4.4e-13,       // F
    parameter real C_COUPLE     = 9.08e-13,      // F
    parameter real C_KICK       = 2.98e-13,      // F
    parameter real V_CLAMP      = -0.0914,       // V, floor of the kick node

    // ---------------------------------------------------------------------
    // OTA
    // ---------------------------------------------------------------------
    parameter real I_TAIL       = 5.84e-07,      // A, tail at rest
    parameter real G_PAIR       = 9.44,          // 1/V, gm over tail current
    parameter real GAIN         = 89.1,          // V/V, gm ro
    parameter real V_OFFSET     = 0.0033,        // V, vfb - vref at V_GATE0
    parameter real V_GATE0      = 0.979,         // V
    parameter real I_BOOST      = 7.7e-07,       // A, slew boost at V_BOOST
    parameter real V_BOOST      = 0.635,         // V
    parameter real V_BOOST_FALL = 0.138,         // V per e-fold of the boost

    // ---------------------------------------------------------------------
    // Capacitors, divider and enable
    // ---------------------------------------------------------------------
    parameter real C_GATE       = 2.29e-13,      // F, gate to ground
    parameter real C_MILLER     = 8.56e-12,      // F, gate to vout
    parameter real C_OUT        = 100e-12,       // F, domain decoupling
    parameter real BETA         = 0.643,
    parameter real R_DIVIDER    = 3.5e+05,       // Ohm
    parameter real R_PULLDOWN   = 3.23e+03,      // Ohm
    parameter real T_START_NS   = 175.0          // ns, enable to biased OTA
) (
    input  real  vin,
    input  real  vref,
    input  real  iload,
    input  logic en,
    output real  vout
);

    localparam real STEP = STEP_NS * 1e-9;
    localparam real UT   = 8.617333e-5 * (TEMP + 273.15);

    // ---------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------
    real gate, out, sense, kick;
    real enabled_at;
    logic biased;

    initial begin
        gate       = 0.0;
        out        = 0.0;
        sense      = 0.0;
        kick       = 0.0;
        enabled_at = 0.0;
        biased     = 1'b0;
        vout       = 0.0;
    end

    // ---------------------------------------------------------------------
    // Device laws
    // ---------------------------------------------------------------------
    function automatic real softplus(input real x);
        softplus = (x > 30.0) ? x : $ln(1.0 + $exp(x));
    endfunction

    function automatic real ekv(input real v, input real is, input real vt, input real n);
        real f;
        f   = softplus((v - vt) / (2.0 * n * UT));
        ekv = is * f * f;
    endfunction

    function automatic real pass_saturated(input real vg);
        pass_saturated = ekv(vin - vg, IS_PASS, VT_PASS, N_PASS);
    endfunction

    function automatic real pass_current(input real vg, input real vo);
        real vds;
        vds = vin - vo;
        if (vds <= 0.0)
            pass_current = 0.0;
        else
            pass_current = pass_saturated(vg) * (1.0 + LAMBDA_PASS * (vds - VDS_FIT))
                           * ((vds < 20.0 * V_TRIODE) ? (1.0 - $exp(-vds / V_TRIODE)) : 1.0);
    endfunction

    function automatic real replica_current(input real vg, input real vs);
        real vds;
        vds = vin - vs;
        replica_current = (vds <= 0.0) ? 0.0
                        : K_REPLICA * pass_saturated(vg) * (1.0 - $exp(-vds / V_REPLICA));
    endfunction

    // A sink needs headroom, so the load fades out below V_TRIODE.
    function automatic real load_current(input real vo);
        if (iload <= 0.0 || vo >= V_TRIODE)
            load_current = iload;
        else if (vo <= 0.0)
            load_current = 0.0;
        else
            load_current = iload * vo / V_TRIODE;
    endfunction

    function automatic real tail_current(input real vk, input real vo);
        real rest, boost;
        rest  = I_TAIL - KICK_RATIO * I_KICK;
        boost = I_BOOST * $exp(-(vo - V_BOOST) / V_BOOST_FALL);
        if (boost > I_BOOST)
            boost = I_BOOST;
        tail_current = rest + KICK_RATIO * ekv(vk, IS_KICK, VT_KICK, N_KICK) + boost;
    endfunction

    function automatic real ota_current(input real vg, input real vo, input real vk);
        real vd;
        vd = BETA * vo - vref - V_OFFSET;
        ota_current = tail_current(vk, vo) * ($tanh(G_PAIR * vd) - G_PAIR * (vg - V_GATE0) / GAIN);
    endfunction

    // ---------------------------------------------------------------------
    // Node equations
    // ---------------------------------------------------------------------
    // Cc ties gate and vout, and the coupling capacitor ties sense and kick,
    // so each pair is solved as a 2 by 2 capacitance system.
    // With en low the gate is held, so vout sees Cc to ground.
    task automatic slopes(input real vg, input real vo, input real vs, input real vk,
                          input logic held,
                          output real dgate, output real dout, output real dsense, output real dkick);
        real ig, io, is_, ik, det;

        ig  = biased ? ota_current(vg, vo, vk) : 0.0;
        io  = pass_current(vg, vo) - load_current(vo) - vo / R_DIVIDER - (held ? vo / R_PULLDOWN : 0.0);
        det = (C_GATE + C_MILLER) * (C_MILLER + C_OUT) - C_MILLER * C_MILLER;
        if (held) begin
            dgate = 0.0;
            dout  = io / (C_MILLER + C_OUT);
        end else begin
            dgate = ((C_MILLER + C_OUT) * ig + C_MILLER * io) / det;
            dout  = (C_MILLER * ig + (C_GATE + C_MILLER) * io) / det;
        end

        is_ = replica_current(vg, vs) - ekv(vs, IS_SENSE, VT_SENSE, N_SENSE);
        ik  = I_KICK - ekv(vk, IS_KICK, VT_KICK, N_KICK);
        det = (C_SENSE + C_COUPLE) * (C_COUPLE + C_KICK) - C_COUPLE * C_COUPLE;
        dsense = ((C_COUPLE + C_KICK) * is_ + C_COUPLE * ik) / det;
        dkick  = (C_COUPLE * is_ + (C_SENSE + C_COUPLE) * ik) / det;
    endtask

    // ---------------------------------------------------------------------
    // Enable and start-up delay
    // ---------------------------------------------------------------------
    always @(posedge en)
        enabled_at = $realtime;

    // ---------------------------------------------------------------------
    // Heun step
    // ---------------------------------------------------------------------
    // Each update moves the state over the step that ends at it, with the
    // inputs as they are at the update. With en low the pull-up holds the gate
    // at vin and vout sees the gate's move through Cc. The OTA runs
    // T_START_NS after en rises.
    always #(STEP_NS) begin : step
        real g1, o1, s1, k1, g2, o2, s2, k2;
        logic held;

        held   = (en !== 1'b1);
        biased = !held && ($realtime - enabled_at >= T_START_NS);

        if (held) begin
            out  = out + C_MILLER / (C_MILLER + C_OUT) * (vin - gate);
            gate = vin;
        end

        slopes(gate, out, sense, kick, held, g1, o1, s1, k1);
        slopes(gate + STEP * g1, out + STEP * o1, sense + STEP * s1, kick + STEP * k1,
               held, g2, o2, s2, k2);
        gate  = gate + 0.5 * STEP * (g1 + g2);
        out   = out + 0.5 * STEP * (o1 + o2);
        sense = sense + 0.5 * STEP * (s1 + s2);
        kick  = kick + 0.5 * STEP * (k1 + k2);

        if (kick < V_CLAMP)
            kick = V_CLAMP;
        if (gate > vin)
            gate = vin;
        if (gate < 0.0)
            gate = 0.0;
        if (sense > vin)
            sense = vin;

        vout = out;
    end

endmodule

