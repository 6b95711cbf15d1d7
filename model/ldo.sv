// =============================================================================
// ldo.sv  timed real-number model of novrail_ldo
// =============================================================================

`timescale 1ns / 1ps

// The defaults are the model bench's fit at tt, 1.8 V and 27 C. The fits at
// the four corners are in model/corners/CORNER.svh, for use as
// `ldo #(`include "tt.svh") u_ldo (...)`.
module ldo #(
    // ---------------------------------------------------------------------
    // Integration and temperature
    // ---------------------------------------------------------------------
    parameter real STEP_MIN_NS  = 0.05,             // ns
    parameter real STEP_MAX_NS  = 50.0,             // ns, quiet regulation
    parameter real TOLERANCE    = 20e-6,            // V, local error of a step
    parameter real TEMP         = 27.0,             // C

    // ---------------------------------------------------------------------
    // Pass device, EKV fit at the corner
    // ---------------------------------------------------------------------
    parameter real IS_PASS      = 0.0003758,        // A
    parameter real VT_PASS      = 1.043,            // V, source-gate
    parameter real N_PASS       = 2.038,
    parameter real LAMBDA_PASS  = 0.2424,           // 1/V, about VDS_FIT
    parameter real VDS_FIT      = 0.4,              // V
    parameter real N_DRAIN      = 1.485,            // triode, from the dropout sweep
    parameter real I_BODY       = 3.141e-14,        // A, drain to n-well diode
    parameter real N_BODY       = 1.215,

    // ---------------------------------------------------------------------
    // Replica and sense diode
    // ---------------------------------------------------------------------
    parameter real K_REPLICA    = 0.09428,
    parameter real V_REPLICA    = 0.06,             // V, replica drain knee
    parameter real IS_SENSE     = 3.559e-08,        // A
    parameter real VT_SENSE     = 0.4354,           // V
    parameter real N_SENSE      = 1.604,

    // ---------------------------------------------------------------------
    // Kick of the OTA tail
    // ---------------------------------------------------------------------
    parameter real IS_KICK      = 1.656e-08,        // A, kick diode
    parameter real VT_KICK      = 0.3729,           // V
    parameter real N_KICK       = 0.9,
    parameter real KICK_RATIO   = 4.0,              // kicked tail device over kick diode
    parameter real I_KICK       = 6.914e-09,        // A, kick diode at rest, pair balanced
    parameter real KICK_EXP     = 2.156,            // pull-up against mirror current, log-log
    parameter real C_SENSE      = 5.661e-13,        // F
    parameter real C_COUPLE     = 6.372e-13,        // F
    parameter real C_KICK       = 2.198e-13,        // F
    parameter real V_CLAMP      = -0.09047,         // V, floor of the kick node

    // ---------------------------------------------------------------------
    // OTA
    // ---------------------------------------------------------------------
    parameter real I_TAIL       = 5.672e-07,        // A, tail at rest
    parameter real G_PAIR       = 9.808,            // 1/V, gm over tail current
    parameter real GAIN         = 129.1,            // V/V, gm ro
    parameter real V_OFFSET     = 0.001418,         // V, vfb - vref at V_DRIVE0
    parameter real V_DRIVE0     = 0.8211,           // V, vin - gate at the fit
    parameter real V_MIRROR     = 1.003,            // V, mirror diode's vsg at balance
    parameter real N_MIRROR     = 2.487,
    parameter real C_MIRROR     = 1.967e-12,        // F, mirror node
    parameter real V_FLOOR      = 0.2919,           // V, gate where the OTA stops sinking, vfb at vref
    parameter real FLOOR_SLOPE  = 0.4637,           // floor against vfb
    parameter real V_FLOOR_KNEE = 0.05082,          // V
    parameter real I_BOOST      = 7.482e-07,        // A, slew boost at V_BOOST
    parameter real V_BOOST      = 0.6347,           // V
    parameter real V_BOOST_FALL = 0.1418,           // V per e-fold of the boost

    // ---------------------------------------------------------------------
    // Capacitors, divider and enable
    // ---------------------------------------------------------------------
    parameter real C_GATE       = 2.292e-13,        // F, gate to ground
    parameter real C_MILLER     = 8.237e-12,        // F, gate to vout
    parameter real C_OUT        = 100e-12,          // F, domain decoupling
    parameter real BETA         = 0.6430,
    parameter real R_DIVIDER    = 3.498e+05,        // Ohm
    parameter real C_LEAD       = 9.693e-12,        // F, vout to vfb
    parameter real C_FEEDBACK   = 1.712e-13,        // F, vfb to ground
    parameter real R_PULLDOWN   = 3121.0,           // Ohm
    parameter real T_START_NS   = 239.1             // ns, enable to biased OTA
) (
    input  real  vin,
    input  real  vref,
    input  real  iload,
    input  logic en,
    output real  vout
);

    localparam real UT       = 8.617333e-5 * (TEMP + 273.15);
    localparam real TICK_NS  = 1e-3;
    localparam real R_TOP    = R_DIVIDER * (1.0 - BETA);
    localparam real R_BOTTOM = R_DIVIDER * BETA;
    localparam real C_SERIES = C_LEAD * C_FEEDBACK / (C_LEAD + C_FEEDBACK);

    // ---------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------
    //   gate    pass gate          (C_GATE + C_MILLER) dgate - C_MILLER dout = i_ota
    //   out     vout               (C_OUT + C_MILLER) dout - C_MILLER dgate = i_out
    //   sense   isense             (C_SENSE + C_COUPLE) dsense - C_COUPLE dkick = i_sense
    //   kick    kick node          (C_KICK + C_COUPLE) dkick - C_COUPLE dsense = i_kick
    //   mirror  mirror diode node  C_MIRROR dmirror = i_diode - i_pair
    //   feedback vfb               (C_LEAD + C_FEEDBACK) dfeedback - C_LEAD dout = i_top - i_bottom
    // The out equation carries C_LEAD too, and feedback is eliminated from it.
    real gate, out, sense, kick, mirror, feedback;
    real enabled_at, updated_at, step_ns;
    logic biased;
    integer steps = 0;

    // Inputs as last seen with a number
    real supply, reference, load;

    initial begin
        gate       = 0.0;
        out        = 0.0;
        sense      = 0.0;
        kick       = 0.0;
        mirror     = 0.0;
        feedback   = 0.0;
        enabled_at = 0.0;
        updated_at = 0.0;
        step_ns    = STEP_MIN_NS;
        biased     = 1'b0;
        supply     = 0.0;
        reference  = 0.0;
        load       = 0.0;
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

    // Forward less reverse current, normalised to the saturated fit at VDS_FIT
    function automatic real pass_current(input real vg, input real vo);
        real vsg, vsd, forward, reverse, reverse_fit, channel, diode;
        vsg = supply - vg;
        vsd = supply - vo;
        forward     = softplus((vsg - VT_PASS) / (2.0 * N_PASS * UT));
        reverse     = softplus((vsg - VT_PASS - N_DRAIN * vsd) / (2.0 * N_PASS * UT));
        reverse_fit = softplus((vsg - VT_PASS - N_DRAIN * VDS_FIT) / (2.0 * N_PASS * UT));
        if (vsd <= 0.0)
            channel = 0.0;
        else
            channel = IS_PASS * (forward * forward - reverse * reverse)
                      * (1.0 + LAMBDA_PASS * (vsd - VDS_FIT))
                      / (1.0 - reverse_fit * reverse_fit / (forward * forward));
        diode = I_BODY * ($exp((-vsd < 40.0 * N_BODY * UT ? -vsd : 40.0 * N_BODY * UT) / (N_BODY * UT)) - 1.0);
        pass_current = channel - diode;
    endfunction

    function automatic real replica_current(input real vg, input real vs);
        real vds;
        vds = supply - vs;
        replica_current = (vds <= 0.0) ? 0.0
                        : K_REPLICA * ekv(supply - vg, IS_PASS, VT_PASS, N_PASS)
                          * (1.0 - $exp(-vds / V_REPLICA));
    endfunction

    // A sink needs headroom, so the load fades out below 50 mV.
    function automatic real load_current(input real vo);
        if (load <= 0.0 || vo >= 0.05)
            load_current = load;
        else if (vo <= 0.0)
            load_current = 0.0;
        else
            load_current = load * vo / 0.05;
    endfunction

    function automatic real tail_current(input real vk, input real vo);
        real boost;
        boost = I_BOOST * $exp(-(vo - V_BOOST) / V_BOOST_FALL);
        if (boost > I_BOOST)
            boost = I_BOOST;
        tail_current = I_TAIL - KICK_RATIO * I_KICK + KICK_RATIO * ekv(vk, IS_KICK, VT_KICK, N_KICK) + boost;
    endfunction

    // Mirror diode in weak inversion, carrying half the tail at V_MIRROR
    function automatic real mirror_current(input real vm);
        real x;
        x = (supply - vm - V_MIRROR) / (N_MIRROR * UT);
        mirror_current = 0.5 * I_TAIL * $exp(x < 10.0 ? x : 10.0);
    endfunction

    // The mirror's copy on the kick node and the clamp share the pull-up,
    // which follows a power of the mirror current about balance.
    function automatic real kick_pull(input real im);
        kick_pull = (im <= 0.0) ? 0.0 : I_KICK * $pow(im / (0.5 * I_TAIL), KICK_EXP);
    endfunction

    // The output device leaves saturation as the gate nears the tail node,
    // which follows vfb down.
    function automatic real floor_factor(input real vg, input real vf);
        real x;
        x = (V_FLOOR + FLOOR_SLOPE * (vf - reference) - vg) / V_FLOOR_KNEE;
        floor_factor = 1.0 - $exp(x < 5.0 ? x : 5.0);
    endfunction

    // ---------------------------------------------------------------------
    // Node equations
    // ---------------------------------------------------------------------
    task automatic slopes(input real vg, input real vo, input real vs, input real vk, input real vm,
                          input real vf, input logic held,
                          output real dgate, output real dout, output real dsense, output real dkick,
                          output real dmirror, output real dfeedback);
        real tail, share, diode, ig, io, is_, ik, det, itop, ifb, cout;

        tail  = tail_current(vk, vo);
        share = $tanh(G_PAIR * (vf - reference - V_OFFSET));
        diode = mirror_current(vm);
        if (biased) begin
            dmirror = (diode - 0.5 * tail * (1.0 + share)) / C_MIRROR;
            ig = diode - 0.5 * tail * (1.0 - share) * floor_factor(vg, vf)
                 + tail * G_PAIR / GAIN * ((supply - vg) - V_DRIVE0);
        end else begin
            dmirror = 0.0;
            ig = 0.0;
        end

        // vfb is eliminated: the lead capacitor adds its series value to
        // C_OUT and its share of the divider's current to io.
        itop = (vo - vf) / R_TOP;
        ifb  = itop - vf / R_BOTTOM;
        cout = C_OUT + C_SERIES;
        io   = pass_current(vg, vo) - load_current(vo) - itop - (held ? vo / R_PULLDOWN : 0.0)
               + C_LEAD / (C_LEAD + C_FEEDBACK) * ifb;
        det = (C_GATE + C_MILLER) * (C_MILLER + cout) - C_MILLER * C_MILLER;
        if (held) begin
            dgate = 0.0;
            dout  = io / (C_MILLER + cout);
        end else begin
            dgate = ((C_MILLER + cout) * ig + C_MILLER * io) / det;
            dout  = (C_MILLER * ig + (C_GATE + C_MILLER) * io) / det;
        end
        dfeedback = (ifb + C_LEAD * dout) / (C_LEAD + C_FEEDBACK);

        is_ = replica_current(vg, vs) - ekv(vs, IS_SENSE, VT_SENSE, N_SENSE);
        ik  = (biased ? kick_pull(diode) : 0.0) - ekv(vk, IS_KICK, VT_KICK, N_KICK);
        det = (C_SENSE + C_COUPLE) * (C_COUPLE + C_KICK) - C_COUPLE * C_COUPLE;
        dsense = ((C_COUPLE + C_KICK) * is_ + C_COUPLE * ik) / det;
        dkick  = (C_COUPLE * is_ + (C_SENSE + C_COUPLE) * ik) / det;
    endtask

    // ---------------------------------------------------------------------
    // Inputs
    // ---------------------------------------------------------------------
    // A NaN is kept out of the state: the last number seen stands in, and
    // the first NaN of each input is reported.
    logic nan_vin, nan_vref, nan_iload;
    initial {nan_vin, nan_vref, nan_iload} = 3'b000;

    task automatic sample_inputs;
        if (vin == vin) supply = vin;
        else if (!nan_vin) begin
            $error("ldo: vin is NaN at %0t ns, held at %g V", $realtime, supply);
            nan_vin = 1'b1;
        end
        if (vref == vref) reference = vref;
        else if (!nan_vref) begin
            $error("ldo: vref is NaN at %0t ns, held at %g V", $realtime, reference);
            nan_vref = 1'b1;
        end
        if (iload == iload) load = iload;
        else if (!nan_iload) begin
            $error("ldo: iload is NaN at %0t ns, held at %g A", $realtime, load);
            nan_iload = 1'b1;
        end
    endtask

    // ---------------------------------------------------------------------
    // Heun step with an Euler error estimate
    // ---------------------------------------------------------------------
    // One step of h seconds over the state, with the inputs held. The error
    // is the largest node's difference between Heun and Euler.
    task automatic heun(input real h, input logic held, output real error);
        real g1, o1, s1, k1, m1, f1, g2, o2, s2, k2, m2, f2;

        slopes(gate, out, sense, kick, mirror, feedback, held, g1, o1, s1, k1, m1, f1);
        slopes(gate + h * g1, out + h * o1, sense + h * s1, kick + h * k1, mirror + h * m1,
               feedback + h * f1, held, g2, o2, s2, k2, m2, f2);
        gate   = gate + 0.5 * h * (g1 + g2);
        out    = out + 0.5 * h * (o1 + o2);
        sense  = sense + 0.5 * h * (s1 + s2);
        kick   = kick + 0.5 * h * (k1 + k2);
        mirror = mirror + 0.5 * h * (m1 + m2);
        feedback = feedback + 0.5 * h * (f1 + f2);
        error  = 0.5 * h * $abs(g2 - g1);
        if (0.5 * h * $abs(o2 - o1) > error) error = 0.5 * h * $abs(o2 - o1);
        if (0.5 * h * $abs(s2 - s1) > error) error = 0.5 * h * $abs(s2 - s1);
        if (0.5 * h * $abs(k2 - k1) > error) error = 0.5 * h * $abs(k2 - k1);
        if (0.5 * h * $abs(m2 - m1) > error) error = 0.5 * h * $abs(m2 - m1);
        if (0.5 * h * $abs(f2 - f1) > error) error = 0.5 * h * $abs(f2 - f1);

        if (kick < V_CLAMP) kick = V_CLAMP;
        if (gate > supply)  gate = supply;
        if (gate < 0.0)     gate = 0.0;
        if (sense > supply) sense = supply;
        if (mirror > supply) mirror = supply;
        if (mirror < 0.0)   mirror = 0.0;
    endtask

    // Covers span_ns in steps no longer than step_ns. A step whose error
    // exceeds TOLERANCE is taken again in halves. The next step follows the
    // error and grows by at most 2. A step cut short by the end of the span
    // can only shrink it, and a span that the 1 ps time precision rounds down
    // still counts as a whole step, or the step would never grow.
    task automatic advance(input real span_ns, input logic held);
        real done, h, error, proposed, g0, o0, s0, k0, m0, f0;

        done = 0.0;
        while (span_ns - done > 1e-6) begin
            h = (step_ns < span_ns - done) ? step_ns : span_ns - done;
            g0 = gate; o0 = out; s0 = sense; k0 = kick; m0 = mirror; f0 = feedback;
            heun(h * 1e-9, held, error);
            while (error > TOLERANCE && h > STEP_MIN_NS) begin
                gate = g0; out = o0; sense = s0; kick = k0; mirror = m0; feedback = f0;
                h = 0.5 * h;
                heun(h * 1e-9, held, error);
            end
            steps = steps + 1;
            done = done + h;

            proposed = (error < 0.01 * TOLERANCE) ? 2.0 * h : 0.9 * h * $sqrt(TOLERANCE / error);
            if (proposed > 2.0 * h)
                proposed = 2.0 * h;
            if (h >= step_ns - TICK_NS || proposed < step_ns)
                step_ns = proposed;
            if (step_ns > STEP_MAX_NS) step_ns = STEP_MAX_NS;
            if (step_ns < STEP_MIN_NS) step_ns = STEP_MIN_NS;
        end
    endtask

    // ---------------------------------------------------------------------
    // Time loop
    // ---------------------------------------------------------------------
    // Each update moves the state over the span since the last one with the
    // inputs held as they were, then takes the inputs. A change of any input
    // ends the wait, so an edge is never stepped over. With en low the gate
    // is held at vin and vout sees the gate's move through Cc. The OTA runs
    // T_START_NS after en rises. A wait shorter than the 1 ps time precision
    // would be no wait at all, so the loop never waits less.
    logic held = 1'b1;
    logic unknown_en = 1'b0;

    always begin : update
        real wait_ns;

        wait_ns = step_ns;
        if (!held && !biased && enabled_at + T_START_NS - $realtime < wait_ns)
            wait_ns = enabled_at + T_START_NS - $realtime;
        if (wait_ns < TICK_NS)
            wait_ns = TICK_NS;
        fork
            #(wait_ns);
            @(vin or vref or iload or en);
        join_any
        disable fork;

        if ($realtime > updated_at)
            advance($realtime - updated_at, held);
        updated_at = $realtime;

        sample_inputs();
        if (en !== 1'b1 && en !== 1'b0) begin
            if (!unknown_en)
                $error("ldo: en is %b at %0t ns; the regulator is held off", en, $realtime);
            unknown_en = 1'b1;
        end else
            unknown_en = 1'b0;
        if (en === 1'b1 && held)
            enabled_at = $realtime;
        held   = (en !== 1'b1);
        biased = !held && ($realtime - enabled_at >= T_START_NS - TICK_NS);

        if (held) begin
            feedback = feedback + C_LEAD / (C_LEAD + C_FEEDBACK)
                       * C_MILLER / (C_MILLER + C_OUT + C_SERIES) * (supply - gate);
            out      = out + C_MILLER / (C_MILLER + C_OUT + C_SERIES) * (supply - gate);
            gate     = supply;
            mirror   = supply;
        end
        vout = out;
    end

endmodule
