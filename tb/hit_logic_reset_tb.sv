`timescale 1ns/1ps
// Reset test of the hit logic: no output is unknown once RST_N has fallen.
module hit_logic_reset_tb;
    localparam real PERIOD_NS = 25.0;

    logic CLK = 1'b0;
    logic RST_N = 1'bx;
    logic EN = 1'b1;
    logic [3:0] TRIM = 4'd8;
    logic COMP, HIT;
    logic bare_comp = 1'b0;
    logic bare_hit;

    channel_model channel (.CLK(CLK), .RST_N(RST_N), .EN(EN), .TRIM(TRIM), .COMP(COMP), .HIT(HIT));

    // The logic alone, with a quiet comparator
    hit_logic bare (.COMP(bare_comp), .CLK(CLK), .RST_N(RST_N), .EN(EN), .HIT(bare_hit));

    always #(PERIOD_NS / 2) CLK = ~CLK;

    // UNKNOWN OUTPUTS
    logic checking = 1'b0;
    logic [2:0] unknown = '0;
    string names[3] = '{"COMP", "HIT", "HIT of the logic alone"};

    task automatic sample(input string when);
        logic [2:0] values;
        values = {bare_hit, HIT, COMP};
        for (int i = 0; i < 3; i++)
            if (values[i] === 1'bx || values[i] === 1'bz) begin
                if (!unknown[i])
                    $display("FAIL %s is %b %s", names[i], values[i], when);
                unknown[i] = 1'b1;
            end
    endtask

    always @(CLK) if (checking) begin
        #1;
        sample($sformatf("at %0t ps", $time));
    end

    // SEQUENCE
    initial begin
        // RST_N falls before the first CLK edge, so only the asynchronous reset can clear.
        #3 RST_N = 1'b0;
        checking = 1'b1;
        #1 sample("1 ns after RST_N fell, before any CLK edge");

        repeat (4) @(posedge CLK);
        @(negedge CLK) RST_N = 1'b1;

        // Charge and none in turn after release
        for (int crossing = 0; crossing < 8; crossing++) begin
            @(posedge CLK);
            #5 if (crossing % 2 == 0) fork channel.inject(1500.0); join_none
        end

        // EN low under reset, then charge
        @(negedge CLK) RST_N = 1'b0;
        #1 sample("1 ns after RST_N fell a second time");
        EN = 1'b0;
        repeat (2) @(posedge CLK);
        @(negedge CLK) RST_N = 1'b1;
        for (int crossing = 0; crossing < 4; crossing++) begin
            @(posedge CLK);
            #5 fork channel.inject(1500.0); join_none
        end
        @(posedge CLK);
        #1;

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end
endmodule
