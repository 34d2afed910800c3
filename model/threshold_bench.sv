// Mid-code firing threshold of the channel model, and a short check of its hit path.
`timescale 1ns/1ps

module threshold_bench;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic [3:0] trim = 4'd8;
    logic comp, hit;
    integer failures = 0;
    real low, high, middle;

    channel_model dut (.CLK(clk), .RST_N(rst_n), .EN(en), .TRIM(trim), .COMP(comp), .HIT(hit));

    always #12.5 clk = ~clk;

    task automatic crossing(input real charge_e, input logic expected, input string name);
        @(posedge clk);
        #5 dut.inject(charge_e);
        @(posedge clk);
        #0.5;
        if (hit !== expected) begin
            failures += 1;
            $display("FAIL %s: HIT is %b", name, hit);
        end
    endtask

    initial begin
        // THRESHOLD
        low = 0.0;
        high = 20000.0;
        if (dut.delay_ns(high) < 0.0) begin
            $display("FAIL no firing below %0.0f e", high);
            $finish;
        end
        repeat (40) begin
            middle = (low + high) / 2.0;
            if (dut.delay_ns(middle) < 0.0)
                low = middle;
            else
                high = middle;
        end
        $display("model_threshold_e = %0.3f", (low + high) / 2.0);
        $display("model_delay_1500e_ns = %0.3f", dut.delay_ns(1500.0));
        $display("model_tot_8000e_ns = %0.3f", dut.comp_edge_ns(8000.0, 1'b1) - dut.delay_ns(8000.0));

        // HIT PATH
        #100 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        crossing(1500.0, 1'b1, "1500 e");
        crossing(8000.0, 1'b1, "8000 e");
        crossing(0.0, 1'b0, "0 e");
        crossing(1500.0, 1'b1, "1500 e again");
        crossing(0.0, 1'b0, "0 e again");
        en = 1'b0;
        crossing(8000.0, 1'b0, "8000 e disabled");
        $display("model_hit_failures = %0d", failures);
        $finish;
    end

endmodule
