// Real-number model of one taypix channel, CSA to hit bit, around the hit logic's RTL.
`timescale 1ns/1ps

module channel_model #(
    parameter integer SEED = 1,
    parameter real OFFSET_E = 0.0,   // this pixel's threshold offset
    parameter real LSB_SCALE = 1.0,  // this pixel's DAC step over the typical one
    parameter real FIRING_OFFSET_E = 0.0,  // this pixel's comparator, as charge beyond the equations' firing charge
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

    localparam real STEP_NS = 0.05;
    localparam real SPAN_NS = 400.0;
    localparam real RANGE_E = 20000.0;      // firing search
    localparam integer SEARCH_STEPS = 26;
    localparam integer TABLE_POINTS = 29;   // excess charge 0.5 e to 8192 e, half an octave apart
    localparam real TABLE_FIRST_E = 0.5;
    localparam real TABLE_RATIO = 1.4142135623730951;

    integer seed = SEED;
    logic comp_drive = 1'b0;
    logic high_at_rest;

    // A threshold below the baseline holds the comparator high, so no crossing gives an edge.
    assign high_at_rest = threshold_v(TRIM) < 0.0;
    assign COMP = (comp_drive | high_at_rest) & EN;

    hit_logic logic_core (.COMP(COMP), .CLK(CLK), .RST_N(RST_N), .EN(EN), .HIT(HIT));

    // THRESHOLD
    // Amplitude at the CSA output that the discriminator trips on in DC.
    function automatic real threshold_v(input logic [3:0] code);
        real leakage;
        leakage = (ILEAK_NA < 0.0) ? LEAK_REF_NA : ILEAK_NA;
        return THRESHOLD_MID_V + ($itor(code) - MID_CODE) * LSB_V * LSB_SCALE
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
    //   CSA:        after DEAD_NS, d pending/dt = -pending / TAU_RISE_NS moves the charge onto C_F
    //   fast loop:  d signal/dt = pending / TAU_RISE_NS - min(signal / TAU_DECAY_NS, SLEW_V_PER_NS)
    //   preamp:     d filtered/dt = (signal - level - filtered) / TAU_PREAMP_NS
    //   comparator: rises DELAY_NS after the filtered overdrive has integrated to AREA_V_NS
    //               (the integral restarts from zero while it is negative), falls DELAY_NS
    //               after the filtered overdrive turns negative
    function automatic real discharge(input real signal);
        return (signal / TAU_DECAY_NS > SLEW_V_PER_NS) ? SLEW_V_PER_NS : signal / TAU_DECAY_NS;
    endfunction

    // Time from arrival to the rising (falling = 0) or falling (falling = 1) edge of COMP, or -1.
    // Heun's method, with each edge interpolated within its step. Once the signal falls below
    // the level after its peak, with the filtered overdrive negative, no edge can follow.
    function automatic real comp_edge_ns(input real charge_e, input real level, input bit falling);
        real pending, signal, filtered, area, time_ns;
        real pending_next, signal_guess, filtered_guess, signal_next, filtered_next, area_next;
        real signal_slope, filtered_slope, keep;
        bit fired;
        keep = $exp(-STEP_NS / TAU_RISE_NS);
        pending = charge_e * GAIN_V_PER_E / peak_factor();
        signal = 0.0;
        filtered = -level;
        area = 0.0;
        fired = 0;
        for (time_ns = 0.0; time_ns < SPAN_NS; time_ns += STEP_NS) begin
            pending_next = pending * keep;
            signal_slope = pending / TAU_RISE_NS - discharge(signal);
            filtered_slope = (signal - level - filtered) / TAU_PREAMP_NS;
            signal_guess = signal + signal_slope * STEP_NS;
            filtered_guess = filtered + filtered_slope * STEP_NS;
            signal_next = signal + (signal_slope + pending_next / TAU_RISE_NS - discharge(signal_guess)) * STEP_NS / 2.0;
            filtered_next = filtered + (filtered_slope + (signal_guess - level - filtered_guess) / TAU_PREAMP_NS) * STEP_NS / 2.0;
            area_next = area + (filtered + filtered_next) * STEP_NS / 2.0;
            if (area_next < 0.0)
                area_next = 0.0;

            if (!fired && area_next >= AREA_V_NS) begin
                fired = 1;
                if (!falling)
                    return DEAD_NS + time_ns + STEP_NS * (AREA_V_NS - area) / (area_next - area) + DELAY_NS;
            end
            if (fired && filtered_next < 0.0)
                return DEAD_NS + time_ns + STEP_NS * filtered / (filtered - filtered_next) + DELAY_NS;
            if (!fired && signal_next < level && signal_next <= signal && filtered_next < 0.0)
                return -1.0;

            pending = pending_next;
            signal = signal_next;
            filtered = filtered_next;
            area = area_next;
        end
        return -1.0;
    endfunction

    // EDGE TABLE
    // Injections read their edges from a table of the equations over the charge above the firing
    // charge, rebuilt when the level changes, so that S-curves over many pixels stay fast.
    real table_level = 1.0e9;
    real firing_e;                       // least charge that fires; -1 when high at rest, above RANGE_E when none does
    real rise_table [0:TABLE_POINTS-1];
    real fall_table [0:TABLE_POINTS-1];

    function automatic void build_table(input real level);
        real low, high, middle;
        table_level = level;
        if (level < 0.0) begin
            firing_e = -1.0;
            return;
        end
        if (comp_edge_ns(RANGE_E, level, 1'b0) < 0.0) begin
            firing_e = 2.0 * RANGE_E;
            return;
        end
        low = 0.0;
        high = RANGE_E;
        repeat (SEARCH_STEPS) begin
            middle = (low + high) / 2.0;
            if (comp_edge_ns(middle, level, 1'b0) < 0.0)
                low = middle;
            else
                high = middle;
        end
        firing_e = high;
        for (int point = 0; point < TABLE_POINTS; point++) begin
            rise_table[point] = comp_edge_ns(firing_e + TABLE_FIRST_E * TABLE_RATIO ** point, level, 1'b0);
            fall_table[point] = comp_edge_ns(firing_e + TABLE_FIRST_E * TABLE_RATIO ** point, level, 1'b1);
        end
    endfunction

    // Level of the present code, with its table built; below zero when COMP is high at rest.
    function automatic real present_level();
        real level;
        level = threshold_v(TRIM);
        if (level >= 0.0 && level != table_level)
            build_table(level);
        return level;
    endfunction

    // Rising (falling = 0) or falling (falling = 1) edge after arrival at this pixel's level, or -1.
    // Between points the rising edge is linear in the logarithm of the excess charge, and the
    // falling edge, which the slew limit makes linear in charge, in the excess charge itself.
    function automatic real edge_ns(input real charge_e, input bit falling);
        real level, charge, excess, position, share;
        integer point;
        level = present_level();
        if (level < 0.0)
            return -1.0;
        charge = charge_e - FIRING_OFFSET_E;
        if (charge < firing_e)
            return -1.0;
        excess = (charge - firing_e > TABLE_FIRST_E) ? charge - firing_e : TABLE_FIRST_E;
        position = $ln(excess / TABLE_FIRST_E) / $ln(TABLE_RATIO);
        if (position >= TABLE_POINTS - 1)
            return comp_edge_ns(charge, level, falling);
        point = $rtoi(position);
        if (falling)
            return fall_table[point] + (excess / (TABLE_FIRST_E * TABLE_RATIO ** point) - 1.0) / (TABLE_RATIO - 1.0) * (fall_table[point + 1] - fall_table[point]);
        share = position - point;
        return rise_table[point] + share * (rise_table[point + 1] - rise_table[point]);
    endfunction

    // Least charge that fires at the present code without noise; -1 when COMP is high at rest.
    function automatic real firing_charge();
        return (present_level() < 0.0) ? -1.0 : firing_e + FIRING_OFFSET_E;
    endfunction

    function automatic real delay_ns(input real charge_e);
        return edge_ns(charge_e, 1'b0);
    endfunction

    // INJECTION
    // Each pulse is taken to start from a settled channel; pulses that overlap are not summed.
    task automatic inject(input real charge_e);
        real charge, rise_ns, fall_ns;
        charge = charge_e + ENC_E * $dist_normal(seed, 0, 1000000) / 1.0e6;
        if (EN !== 1'b1)
            return;
        rise_ns = edge_ns(charge, 1'b0);
        if (rise_ns < 0.0)
            return;
        fall_ns = edge_ns(charge, 1'b1);
        if (fall_ns < rise_ns)
            fall_ns = rise_ns + SPAN_NS;
        comp_drive <= #(rise_ns) 1'b1;
        comp_drive <= #(fall_ns) 1'b0;
    endtask

endmodule
