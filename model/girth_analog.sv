// GIRTH analog, real-number model

`timescale 1ns/1fs

`include "girth_analog_tt.svh"

module girth_analog #(
    parameter real TEMPERATURE_C = 27.0,

    // temperature at which the values below hold
    parameter real NOMINAL_C = `GIRTH_NOMINAL_C,

    // reference copy into pnp_ref
    parameter real IREF_NA  = `GIRTH_IREF_NA,
    parameter real IREF_TC1 = `GIRTH_IREF_TC1,
    parameter real IREF_TC2 = `GIRTH_IREF_TC2,
    parameter real IREF_TC3 = `GIRTH_IREF_TC3,

    // pnp_ref emitter-base voltage
    parameter real VEB_V         = `GIRTH_VEB_V,
    parameter real VEB_BANDGAP_V = `GIRTH_VEB_BANDGAP_V,
    parameter real VEB_ETA       = `GIRTH_VEB_ETA,

    // trim mirror
    parameter real K0       = `GIRTH_K0,
    parameter real UNIT_NA  = `GIRTH_UNIT_NA,
    parameter real UNIT_TC1 = `GIRTH_UNIT_TC1,
    parameter real UNIT_TC2 = `GIRTH_UNIT_TC2,
    parameter real UNIT_TC3 = `GIRTH_UNIT_TC3,

    // ramp node
    parameter real CRAMP_PF  = `GIRTH_CRAMP_PF,
    parameter real CRAMP_TC1 = `GIRTH_CRAMP_TC1,

    // comparator and toggle, from the ramp reaching V_EB to the osc edge
    parameter real COMPARATOR_NS             = `GIRTH_COMPARATOR_NS,
    parameter real COMPARATOR_TC1            = `GIRTH_COMPARATOR_TC1,
    parameter real COMPARATOR_TC2            = `GIRTH_COMPARATOR_TC2,
    parameter real COMPARATOR_TC3            = `GIRTH_COMPARATOR_TC3,
    parameter real COMPARATOR_SLOPE_V_PER_US = `GIRTH_COMPARATOR_SLOPE_V_PER_US,
    parameter real COMPARATOR_SLOPE_EXPONENT = `GIRTH_COMPARATOR_SLOPE_EXPONENT,

    // reset, from the osc edge to the ramp's restart from zero
    parameter real RESET_NS  = `GIRTH_RESET_NS,
    parameter real RESET_TC1 = `GIRTH_RESET_TC1,
    parameter real RESET_TC2 = `GIRTH_RESET_TC2,

    // enable to reference current within 1 % of final
    parameter real WAKE_US  = `GIRTH_WAKE_US,
    parameter real WAKE_TC1 = `GIRTH_WAKE_TC1
) (
    input  wire  vdda,
    input  wire  vssa,
    input  wire  en,
    input  wire  osc_en,
    input  wire  trim0,
    input  wire  trim1,
    input  wire  trim2,
    input  wire  trim3,
    input  wire  trim4,
    output logic osc
);

    localparam real ZERO_C      = 273.15;
    localparam real BOLTZMANN_Q = 8.617333262e-5;
    // an event closer than this is taken as due now
    localparam real DUE_NS      = 1.0e-6;

    // temperature laws
    localparam real KELVIN  = TEMPERATURE_C + ZERO_C;
    localparam real RATIO   = KELVIN / (NOMINAL_C + ZERO_C);
    localparam real DELTA   = TEMPERATURE_C - NOMINAL_C;
    localparam real THERMAL = BOLTZMANN_Q * KELVIN;

    localparam real I_REF = IREF_NA * (1.0 + DELTA * (IREF_TC1 + DELTA * (IREF_TC2 + DELTA * IREF_TC3)));
    localparam real V_EB  = VEB_BANDGAP_V - (VEB_BANDGAP_V - VEB_V) * RATIO
                            - VEB_ETA * THERMAL * $ln(RATIO) + THERMAL * $ln(I_REF / IREF_NA);
    localparam real I_U    = UNIT_NA * (1.0 + DELTA * (UNIT_TC1 + DELTA * (UNIT_TC2 + DELTA * UNIT_TC3)));
    localparam real C_RAMP = CRAMP_PF * (1.0 + CRAMP_TC1 * DELTA);
    localparam real T_C0   = COMPARATOR_NS * (1.0 + DELTA * (COMPARATOR_TC1 + DELTA * (COMPARATOR_TC2 + DELTA * COMPARATOR_TC3)));
    localparam real T_R    = RESET_NS * (1.0 + RESET_TC1 * DELTA + RESET_TC2 * DELTA * DELTA);
    localparam real T_WAKE = WAKE_US * 1.0e3 * (1.0 + WAKE_TC1 * DELTA);

    typedef enum {OFF, WAKE, HELD, CHARGE, TRIP, RESET} phase_t;

    phase_t phase = OFF;
    real    ramp_v = 0.0;
    real    slope = 0.0;
    real    updated_ns = 0.0;
    real    due_ns = 0.0;
    logic   unknown;
    logic   powered;
    int     word;

    function automatic real ramp_current(input int w);
        return (K0 + w) * I_U;
    endfunction

    // slope in V/ns, I in nA and C in pF
    function automatic real ramp_slope(input int w);
        return ramp_current(w) / C_RAMP * 1.0e-6;
    endfunction

    function automatic real comparator_delay(input real slope_v_per_ns);
        return T_C0 * (COMPARATOR_SLOPE_V_PER_US / (slope_v_per_ns * 1.0e3)) ** COMPARATOR_SLOPE_EXPONENT;
    endfunction

    initial begin
        if (!(I_REF > 0.0 && I_U > 0.0 && C_RAMP > 0.0 && V_EB > 0.0 && T_C0 >= 0.0 && T_R >= 0.0))
            $fatal(1, "girth_analog: parameters give I_ref %g nA, I_u %g nA, C_ramp %g pF, V_EB %g V, t_c %g ns, t_r %g ns",
                   I_REF, I_U, C_RAMP, V_EB, T_C0, T_R);
    end

    // sequence the ramp, comparator and toggle
    always begin : sequencer
        real now;
        now = $realtime;
        powered = (vdda === 1'b1) && (vssa === 1'b0);
        unknown = (^{osc_en, trim4, trim3, trim2, trim1, trim0}) === 1'bx;
        word = {trim4, trim3, trim2, trim1, trim0};

        // bring the ramp up to now at the slope it had
        if (phase == CHARGE)
            ramp_v = ramp_v + slope * (now - updated_ns);
        updated_ns = now;

        // power-down clears the toggle and holds the ramp discharged
        if (!powered || en !== 1'b1) begin
            phase = OFF;
            ramp_v = 0.0;
            osc = (powered && en === 1'b0) ? 1'b0 : 1'bx;
        end else begin
            if (phase == OFF) begin
                phase = WAKE;
                due_ns = now + T_WAKE;
            end
            if (phase == WAKE && now >= due_ns - DUE_NS)
                phase = HELD;

            // osc_en low holds the ramp in reset and drops a trip on its way
            if (unknown) begin
                if (phase != WAKE)
                    phase = HELD;
                ramp_v = 0.0;
                osc = 1'bx;
            end else if (osc_en === 1'b0) begin
                if (phase != WAKE)
                    phase = HELD;
                ramp_v = 0.0;
            end else begin
                if (phase == HELD) begin
                    phase = CHARGE;
                    ramp_v = 0.0;
                end
                if (phase == TRIP && now >= due_ns - DUE_NS) begin
                    osc = ~osc;
                    phase = RESET;
                    due_ns = due_ns + T_R;
                end
                if (phase == RESET && now >= due_ns - DUE_NS) begin
                    phase = CHARGE;
                    ramp_v = 0.0;
                end
                if (phase == CHARGE) begin
                    slope = ramp_slope(word);
                    due_ns = now + (V_EB - ramp_v) / slope;
                    if (ramp_v >= V_EB || due_ns - now < DUE_NS) begin
                        phase = TRIP;
                        due_ns = now + comparator_delay(slope);
                    end
                end
            end
        end

        // wait for the next event of the ramp or for an input to move
        if (phase == OFF || phase == HELD)
            @(vdda, vssa, en, osc_en, trim0, trim1, trim2, trim3, trim4);
        else
            fork
                #(due_ns - now);
                @(vdda, vssa, en, osc_en, trim0, trim1, trim2, trim3, trim4);
            join_any
        disable fork;
    end

endmodule
