// Real-number model of one taypix channel, CSA to hit bit, around the hit logic's RTL.
`timescale 1ns/1ps

module channel_model #(
    parameter integer SEED = 1,
    parameter real OFFSET_E = 0.0,   // this pixel's threshold offset
    parameter real ENC_E = 0.0,
    parameter real ILEAK_NA = -1.0   // below zero: the leakage of the parameter run
) (
    input  logic       CLK, RST_N, EN,
    input  logic [3:0] TRIM,
    output logic       COMP,
    output logic       HIT
);

    // GAIN_V_PER_E, TAU_RISE_NS, TAU_DECAY_NS, DEAD_NS, SLEW_V_PER_NS, THRESHOLD_MID_V, LSB_V, MID_CODE,
    // LEAK_REF_NA, LEAK_SHIFT_V_PER_NA, TAU_PREAMP_NS, AREA_V_NS, DELAY_NS
    `include "params.svh"

    localparam real STEP_NS = 0.005;
    localparam real SPAN_NS = 400.0;

    integer seed = SEED;
    logic comp_drive = 1'b0;

    assign COMP = comp_drive & EN;

    hit_logic logic_core (.COMP(COMP), .CLK(CLK), .RST_N(RST_N), .EN(EN), .HIT(HIT));

    // THRESHOLD
    // Amplitude at the CSA output that the discriminator trips on in DC.
    function automatic real threshold_v();
        real leakage;
        leakage = (ILEAK_NA < 0.0) ? LEAK_REF_NA : ILEAK_NA;
        return THRESHOLD_MID_V + ($itor(TRIM) - MID_CODE) * LSB_V
               + LEAK_SHIFT_V_PER_NA * (leakage - LEAK_REF_NA) + OFFSET_E * GAIN_V_PER_E;
    endfunction

    // PULSE SHAPE
    // The small-signal pulse is a double exponential; the charge is scaled so its peak is the gain.
    function automatic real peak_factor();
        real peak_time;
        peak_time = TAU_RISE_NS * TAU_DECAY_NS / (TAU_DECAY_NS - TAU_RISE_NS) * $ln(TAU_DECAY_NS / TAU_RISE_NS);
        return TAU_DECAY_NS / (TAU_DECAY_NS - TAU_RISE_NS)
               * ($exp(-peak_time / TAU_DECAY_NS) - $exp(-peak_time / TAU_RISE_NS));
    endfunction

    // CHANNEL EQUATIONS
    // Time from arrival to the rising (falling = 0) or falling (falling = 1) edge of COMP, or -1.
    //   CSA:        after DEAD_NS, pending charge moves onto C_F with TAU_RISE_NS
    //   fast loop:  dv/dt = -min(v / TAU_DECAY_NS, SLEW_V_PER_NS)
    //   preamp:     first-order pole on the overdrive v - threshold
    //   comparator: fires once the filtered overdrive has integrated to AREA_V_NS, then DELAY_NS
    function automatic real comp_edge_ns(input real charge_e, input bit falling);
        real pending, signal, filtered, area, time_ns, moved, decay, rise_ns;
        real rise_share, pole_share, level;
        bit fired;
        level = threshold_v();
        pending = charge_e * GAIN_V_PER_E / peak_factor();
        rise_share = 1.0 - $exp(-STEP_NS / TAU_RISE_NS);
        pole_share = 1.0 - $exp(-STEP_NS / TAU_PREAMP_NS);
        signal = 0.0;
        filtered = -level;
        area = 0.0;
        fired = 0;
        rise_ns = -1.0;
        for (time_ns = 0.0; time_ns < SPAN_NS; time_ns += STEP_NS) begin
            moved = pending * rise_share;
            pending -= moved;
            decay = signal / TAU_DECAY_NS;
            if (decay > SLEW_V_PER_NS)
                decay = SLEW_V_PER_NS;
            signal += moved - decay * STEP_NS;

            filtered += (signal - level - filtered) * pole_share;
            area += filtered * STEP_NS;
            if (area < 0.0)
                area = 0.0;

            if (!fired && area >= AREA_V_NS) begin
                fired = 1;
                rise_ns = DEAD_NS + time_ns + STEP_NS + DELAY_NS;
                if (!falling)
                    return rise_ns;
            end
            if (fired && filtered < 0.0)
                return DEAD_NS + time_ns + STEP_NS + DELAY_NS;
        end
        return -1.0;
    endfunction

    function automatic real delay_ns(input real charge_e);
        return comp_edge_ns(charge_e, 1'b0);
    endfunction

    // INJECTION
    // Each pulse is taken to start from a settled channel; pulses that overlap are not summed.
    task automatic inject(input real charge_e);
        real charge, rise_ns, fall_ns;
        charge = charge_e + ENC_E * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (EN !== 1'b1)
            return;
        rise_ns = comp_edge_ns(charge, 1'b0);
        if (rise_ns < 0.0)
            return;
        fall_ns = comp_edge_ns(charge, 1'b1);
        if (fall_ns < rise_ns)
            fall_ns = rise_ns + SPAN_NS;
        comp_drive <= #(rise_ns) 1'b1;
        comp_drive <= #(fall_ns) 1'b0;
    endtask

endmodule
