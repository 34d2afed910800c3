// Hit bit of the last crossing, from two comparator-clocked latches in ping-pong.
module hit_logic (
    input  logic COMP,
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic HIT
);

    logic phase;
    logic latch0, latch1;
    logic enabled;
    logic sampled;
    logic clear0_n, clear1_n;

    assign enabled = RST_N & EN;

    // PHASE
    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N)
            phase <= 1'b0;
        else
            phase <= ~phase;

    // LATCHES
    // The latch that is not collecting is held in reset, so the one sampled at a CLK
    // edge is clear for the whole next crossing. The phase steers only the resets,
    // never a clock, so a comparator held high across an edge sets nothing.
    // D is tied high: a D that followed the phase ran through the open master of
    // both flip-flops at every CLK edge.
    assign clear0_n = enabled & ~phase;
    assign clear1_n = enabled & phase;

    always_ff @(posedge COMP or negedge clear0_n)
        if (!clear0_n)
            latch0 <= 1'b0;
        else
            latch0 <= 1'b1;

    always_ff @(posedge COMP or negedge clear1_n)
        if (!clear1_n)
            latch1 <= 1'b0;
        else
            latch1 <= 1'b1;

    // SAMPLE
    assign sampled = phase ? latch1 : latch0;

    always_ff @(posedge CLK or negedge enabled)
        if (!enabled)
            HIT <= 1'b0;
        else
            HIT <= sampled;

endmodule
