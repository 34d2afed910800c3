`timescale 1ns/1ps
// Self-checking bench of the hit logic inside the channel model.
module hit_logic_tb;
    localparam real PERIOD_NS = 25.0;
    localparam real EDGE_TOLERANCE_NS = 0.020;
    localparam real SETTLE_NS = 5000.0;  // RST_N release to the first counted crossing

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN = 1'b1;
    logic [3:0] TRIM = 4'd8;
    logic COMP, HIT;

    channel_model channel (.CLK(CLK), .RST_N(RST_N), .EN(EN), .TRIM(TRIM), .COMP(COMP), .HIT(HIT));

    always #(PERIOD_NS / 2) CLK = ~CLK;

    // COMP AT THE CLK EDGES
    real comp_rise_ns = -1.0;
    logic comp_at_edge;
    always @(posedge COMP) comp_rise_ns = $realtime;
    always @(posedge CLK) comp_at_edge <= COMP;

    // CASE HELPERS
    int failures = 0;
    int checks = 0;
    real base_ns;

    task automatic start_case(input string name);
        @(posedge CLK);
        base_ns = $realtime;
        $display("%0t ps  case %s", $time, name);
    endtask

    // Calls within a case come in time order. at_ns counts from the edge that starts the case.
    task automatic wait_until(input real at_ns);
        if (base_ns + at_ns < $realtime) begin
            failures++;
            $display("FAIL bench step at %.3f ns comes after %.3f ns", at_ns, $realtime - base_ns);
        end else begin
            #(base_ns + at_ns - $realtime);
        end
    endtask

    // The model's task runs in its own process in case it holds time until the pulse ends. It
    // reads a static copy of the charge, since Icarus can free the caller's frame first.
    real injected_e;

    task automatic inject_at(input real at_ns, input real charge_e);
        wait_until(at_ns);
        injected_e = charge_e;
        fork
            channel.inject(injected_e);
        join_none
    endtask

    // Places the comparator's rising edge offset_ns after CLK edge number index of the case.
    task automatic edge_at(input int index, input real offset_ns, input real charge_e);
        inject_at(index * PERIOD_NS + offset_ns - channel.delay_ns(charge_e), charge_e);
    endtask

    // HIT is read 1 ns after edge number index, which ends crossing number index.
    task automatic expect_hit(input int index, input logic expected, input string label);
        wait_until(index * PERIOD_NS + 1.0);
        checks++;
        if (HIT !== expected) begin
            failures++;
            $display("FAIL %s: HIT = %b after edge %0d, expected %b", label, HIT, index, expected);
        end
    endtask

    task automatic expect_comp_rise(input int index, input real offset_ns, input string label);
        real error_ns;
        checks++;
        error_ns = comp_rise_ns - (base_ns + index * PERIOD_NS + offset_ns);
        if (error_ns > EDGE_TOLERANCE_NS || error_ns < -EDGE_TOLERANCE_NS) begin
            failures++;
            $display("FAIL %s: COMP rose %.3f ns after edge %0d, meant %.3f ns", label,
                     comp_rise_ns - base_ns - index * PERIOD_NS, index, offset_ns);
        end
    endtask

    task automatic expect_comp_high_at_edge(input string label);
        checks++;
        if (comp_at_edge !== 1'b1) begin
            failures++;
            $display("FAIL %s: COMP was not high across the edge, so the case tests nothing", label);
        end
    endtask

    task automatic reset_with(input logic enable);
        @(negedge CLK);
        RST_N = 1'b0;
        #(PERIOD_NS);
        EN = enable;
        #(PERIOD_NS);
        RST_N = 1'b1;
        #(SETTLE_NS);
    endtask

    // CASES
    initial begin
        reset_with(1'b1);

        // Charge 5 ns after an edge is reported at the next edge.
        start_case("hit sequence 1500, 8000, 0, 1500, 0 e");
        inject_at(0 * PERIOD_NS + 5.0, 1500.0);
        expect_hit(1, 1'b1, "sequence crossing 1, 1500 e");
        inject_at(1 * PERIOD_NS + 5.0, 8000.0);
        expect_hit(2, 1'b1, "sequence crossing 2, 8000 e");
        expect_hit(3, 1'b0, "sequence crossing 3, 0 e");
        inject_at(3 * PERIOD_NS + 5.0, 1500.0);
        expect_hit(4, 1'b1, "sequence crossing 4, 1500 e");
        expect_hit(5, 1'b0, "sequence crossing 5, 0 e");

        // An edge 50 ps before CLK belongs to the crossing that CLK ends. Crossings 1 and 4
        // collect in different latches. The RTL has no delays, so both these cases and the
        // next land on their own side of CLK; the lost window shows only with cell delays.
        start_case("comparator edge 50 ps before CLK");
        edge_at(1, -0.050, 1500.0);
        expect_hit(1, 1'b1, "50 ps before edge 1");
        expect_comp_rise(1, -0.050, "50 ps before edge 1");
        expect_hit(2, 1'b0, "crossing after 50 ps before edge 1");
        expect_hit(3, 1'b0, "crossing 3 without charge");
        edge_at(4, -0.050, 1500.0);
        expect_hit(4, 1'b1, "50 ps before edge 4");
        expect_comp_rise(4, -0.050, "50 ps before edge 4");
        expect_hit(5, 1'b0, "crossing after 50 ps before edge 4");

        // An edge 200 ps after CLK belongs to the next crossing.
        start_case("comparator edge 200 ps after CLK");
        edge_at(1, 0.200, 1500.0);
        expect_hit(1, 1'b0, "crossing before 200 ps after edge 1");
        expect_hit(2, 1'b1, "200 ps after edge 1");
        expect_comp_rise(1, 0.200, "200 ps after edge 1");
        expect_hit(3, 1'b0, "crossing 3 without charge");
        edge_at(4, 0.200, 1500.0);
        expect_hit(4, 1'b0, "crossing before 200 ps after edge 4");
        expect_hit(5, 1'b1, "200 ps after edge 4");
        expect_comp_rise(4, 0.200, "200 ps after edge 4");
        expect_hit(6, 1'b0, "crossing after 200 ps after edge 4");

        // 8000 e keeps COMP high across the next edge, which sets nothing in the next crossing.
        // It is run twice so that each latch is the one left collecting.
        start_case("comparator held high across an edge");
        inject_at(0 * PERIOD_NS + 5.0, 8000.0);
        expect_hit(1, 1'b1, "8000 e held across edge 1");
        expect_comp_high_at_edge("8000 e held across edge 1");
        expect_hit(2, 1'b0, "crossing after COMP held across edge 1");
        expect_hit(3, 1'b0, "crossing 3 without charge");
        inject_at(3 * PERIOD_NS + 5.0, 8000.0);
        expect_hit(4, 1'b1, "8000 e held across edge 4");
        expect_comp_high_at_edge("8000 e held across edge 4");
        expect_hit(5, 1'b0, "crossing after COMP held across edge 4");
        expect_hit(6, 1'b0, "crossing 6 without charge");

        // EN low holds HIT low whatever the charge.
        reset_with(1'b0);
        start_case("EN low");
        inject_at(0 * PERIOD_NS + 5.0, 1500.0);
        expect_hit(1, 1'b0, "EN low, 1500 e");
        inject_at(1 * PERIOD_NS + 5.0, 8000.0);
        expect_hit(2, 1'b0, "EN low, 8000 e");
        expect_hit(3, 1'b0, "EN low, 0 e");
        inject_at(3 * PERIOD_NS + 5.0, 1500.0);
        expect_hit(4, 1'b0, "EN low, 1500 e again");

        // EN high again under reset, and a hit after it.
        reset_with(1'b1);
        start_case("EN high again");
        inject_at(0 * PERIOD_NS + 5.0, 1500.0);
        expect_hit(1, 1'b1, "EN high again, 1500 e");
        expect_hit(2, 1'b0, "EN high again, 0 e");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // A stuck bench must not pass.
    initial begin
        #(4 * SETTLE_NS + 100 * PERIOD_NS);
        $display("FAIL bench timed out");
        $display("failures = %0d", failures + 1);
        $finish;
    end
endmodule
