// Timing model of the Notch-Thermo analog side (core, comparator, pulse flip-flop) for logic simulation.

`timescale 1ns/1ps
`default_nettype none

module notch_analog_bm #(
    parameter real CREF_PF         = 4.54,    // the ramp node: Cref, its wires, the comparator input
    parameter real STEP_MV         = 0.79,    // trim step, typical at 27 C
    parameter real T_D_NS          = 110.0,   // comparator delay at the ramp's slope
    parameter real T_DECIDE_NS     = 240.0,   // decision at 0.2 mV from a saturated output
    parameter real TAU_RESET_NS    = 9.0,     // Cref through Nsw
    parameter real T_CQ_NS         = 1.5,     // start to pulse
    parameter real T_RQ_NS         = 1.0,     // trip or run to pulse low
    parameter real T_BGOOD_NS      = 1000.0   // vdda good to bgood
) (
    input  wire logic       vdda_good,        // vdda above bgood's level
    input  var  real        temp_c,           // die temperature, C
    input  var  real        offset_mv,        // untrimmed input offset at code 16, in series with inp

    input  wire logic       cal,
    input  wire logic [4:0] trim,
    input  wire logic       run,
    input  wire logic       start,

    output logic            trip,
    output logic            pulse,
    output logic            bgood,

    // FAULT INJECTION (tie low outside a testbench)
    input  wire logic       fault_trip_high,  // trip stuck high
    input  wire logic       fault_trip_low,   // trip stuck low
    input  wire logic       fault_no_rise,    // start does not set the pulse
    input  wire logic       fault_bgood_low   // bgood held low
);

    // TEMPERATURE LAWS
    // Typical corner at 1.2 V, from the core bench at 0, 50 and 100 C, linear between the points.
    function automatic real table3(input real t, input real y0, input real y50, input real y100);
        if (t < 50.0) return y0 + (y50 - y0) * t / 50.0;
        return y50 + (y100 - y50) * (t - 50.0) / 50.0;
    endfunction

    function automatic real vref_mv(input real t);
        return table3(t, 400.87, 316.85, 228.31);
    endfunction

    function automatic real iref_na(input real t);
        return table3(t, 157.72, 162.27, 168.39);
    endfunction

    // ramp slope, mV/ns (nA/pF is mV/us)
    function automatic real slope_mv_ns(input real t);
        return iref_na(t) / CREF_PF * 1.0e-3;
    endfunction

    // COMPARATOR OFFSET
    // A half trim cell sits on the other source while cal is high, so the search lands half a step
    // low and the residual in conversion is within half a step.
    function automatic real vos_mv(input logic [4:0] code, input logic in_cal);
        return offset_mv - STEP_MV * (real'(code) - 16.0) - (in_cal ? 0.0 : STEP_MV / 2.0);
    endfunction

    // pulse width: Cref (Vref - Vos) / Iref + t_d
    function automatic real dt_ns(input real t, input logic [4:0] code);
        return (vref_mv(t) - vos_mv(code, 1'b0)) / slope_mv_ns(t) + T_D_NS;
    endfunction

    // BIAS GOOD
    logic        bias_up = 1'b0;
    int unsigned bias_gen = 0;
    int unsigned bias_hit = 0;

    always @(vdda_good) begin
        bias_gen = bias_gen + 1;
        if (vdda_good === 1'b1) bias_hit <= #(T_BGOOD_NS) bias_gen;
        else                    bias_up = 1'b0;
    end

    always @(bias_hit)
        if (bias_hit == bias_gen) bias_up = 1'b1;

    assign bgood = bias_up && !fault_bgood_low;

    // PULSE FLIP-FLOP
    // D = 1, clocked by start, reset while trip is high or run is low. Q is also ramp_en.
    logic q;
    wire  logic ff_reset = !run || trip;

    always @(posedge start or posedge ff_reset) begin
        if (ff_reset === 1'b1)
            q <= #(T_RQ_NS) 1'b0;
        else if (ff_reset === 1'b0) begin
            if (start === 1'b1 && fault_no_rise !== 1'b1) q <= #(T_CQ_NS) 1'b1;
        end else
            q <= 1'bx;
    end

    assign pulse = q;

    // RAMP
    // Charging at Iref/Cref while ramp_en is high, emptied through Nsw while it is low. The ramp
    // is re-anchored at every change, so a later crossing uses the conditions now in force.
    real  ramp_t0 = 0.0;      // time of the anchor, ns
    real  ramp_v0 = 0.0;      // ramp at the anchor, mV
    real  ramp_slope = 0.0;   // mV/ns while charging
    logic ramp_on = 1'b0;

    function automatic real ramp_mv(input real now);
        if (ramp_on) return ramp_v0 + ramp_slope * (now - ramp_t0);
        return ramp_v0 * $exp(-(now - ramp_t0) / TAU_RESET_NS);
    endfunction

    // COMPARATOR
    // above: inp + Vos against inn, before the comparator's delay
    logic        above = 1'b0;
    logic        cmp = 1'b0;
    int unsigned cross_gen = 0;
    int unsigned cross_hit = 0;

    always @(q or cal or trim or temp_c or offset_mv) begin : compare
        real now, vth;
        now        = $realtime;
        ramp_v0    = ramp_mv(now);
        ramp_t0    = now;
        ramp_slope = slope_mv_ns(temp_c);
        ramp_on    = (q === 1'b1);
        cross_gen  = cross_gen + 1;

        if (cal === 1'b1) begin
            above = vos_mv(trim, 1'b1) > 0.0;       // inp tied to inn
        end else begin
            vth   = vref_mv(temp_c) - vos_mv(trim, 1'b0);
            above = ramp_v0 > vth;
            if (ramp_on && !above)
                cross_hit <= #((vth - ramp_v0) / ramp_slope) cross_gen;
            else if (!ramp_on && above && vth > 0.0)
                cross_hit <= #(TAU_RESET_NS * $ln(ramp_v0 / vth)) cross_gen;
        end
    end

    always @(cross_hit)
        if (cross_hit == cross_gen) above = ramp_on;

    always @(above)
        cmp <= #(cal === 1'b1 ? T_DECIDE_NS : T_D_NS) above;

    always_comb begin
        if (vdda_good !== 1'b1)          trip = (vdda_good === 1'b0) ? 1'b0 : 1'bx;
        else if (fault_trip_high === 1'b1) trip = 1'b1;
        else if (fault_trip_low === 1'b1)  trip = 1'b0;
        else                               trip = cmp;
    end

endmodule

`default_nettype wire
