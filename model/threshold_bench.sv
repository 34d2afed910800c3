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
    real charge, rise_error, fall_error;
    real worst_rise = 0.0;
    real worst_fall = 0.0;
    logic [3:0] side_codes [0:1] = '{4'd4, 4'd12};
    real excess_e [0:6] = '{0.7, 3.0, 11.0, 45.0, 180.0, 700.0, 3000.0};  // between table points
    localparam real IN_TIME_NS = 19.0;  // HIT flop setup before the edge that ends the crossing

    channel_model dut (.CLK(clk), .RST_N(rst_n), .EN(en), .TRIM(trim), .COMP(comp), .HIT(hit));

    always #12.5 clk = ~clk;

    function automatic logic in_time(input real charge_e);
        real delay;
        delay = dut.delay_ns(charge_e);
        return delay >= 0.0 && delay <= IN_TIME_NS;
    endfunction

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
        if (!in_time(high)) begin
            $display("FAIL no firing below %0.0f e", high);
            $finish;
        end
        repeat (40) begin
            middle = (low + high) / 2.0;
            if (!in_time(middle))
                low = middle;
            else
                high = middle;
        end
        $display("model_threshold_e = %0.3f", (low + high) / 2.0);
        $display("model_delay_1500e_ns = %0.3f", dut.delay_ns(1500.0));
        $display("model_tot_8000e_ns = %0.3f", dut.edge_ns(8000.0, 1'b1) - dut.delay_ns(8000.0));

        // EDGE TABLE AGAINST THE EQUATIONS
        foreach (excess_e[index]) begin
            charge = dut.firing_e + excess_e[index];
            rise_error = dut.delay_ns(charge) - dut.comp_edge_ns(charge, dut.threshold_v(trim), 1'b0);
            fall_error = dut.edge_ns(charge, 1'b1) - dut.comp_edge_ns(charge, dut.threshold_v(trim), 1'b1);
            if (rise_error < 0.0)
                rise_error = -rise_error;
            if (fall_error < 0.0)
                fall_error = -fall_error;
            if (rise_error > worst_rise)
                worst_rise = rise_error;
            if (fall_error > worst_fall)
                worst_fall = fall_error;
        end
        $display("model_table_rise_error_ps = %0.1f", worst_rise * 1e3);
        $display("model_table_fall_error_ps = %0.1f", worst_fall * 1e3);
        if (worst_rise > 0.05 || worst_fall > 0.2) begin
            failures += 1;
            $display("FAIL the edge table strays from the equations");
        end

        // FIRING AWAY FROM MID-CODE
        foreach (side_codes[index]) begin
            trim = side_codes[index];
            #1 $display("model_firing_code%0d_e = %0.3f", side_codes[index], dut.firing_charge());
        end
        trim = 4'd8;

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
