// S-curves of a matrix of channel models, every pixel injected at once, charge by charge.
`timescale 1ns/1ps

module scurve_bench #(
    parameter integer PIXELS = 256
);

    localparam real PERIOD_NS = 25.0;
    localparam real ARRIVAL_NS = 5.0;    // after the CLK edge, as in the channel's benches
    localparam integer SPACING = 2;      // CLK periods from one injection to the next
    localparam integer CODES = 16;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic [3:0] trim [0:PIXELS-1];
    logic [PIXELS-1:0] hit;
    real charge_e;
    event strobe;

    always #(PERIOD_NS / 2) clk = ~clk;

    // SETTINGS
    real low_e, high_e, step_e, number;
    integer injections, first_code, last_code, points;
    string codes_path, out_path, firing_path;
    integer out, source, code, pixel, point, shot, status;
    integer hits [0:PIXELS-1];
    logic per_pixel;

    // PIXELS
    // One channel_model per pixel with its own offsets, DAC step and noise seed, each injected
    // on strobe, and a task firing_charges that lists them; scripts/scurves.py writes the file.
    `include "pixels.svh"

    task automatic setting(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("FAIL no +%s", name);
            $finish;
        end
    endtask

    // SCAN
    // Every pixel at its code in trim, each charge injected on the CLK edge plus ARRIVAL_NS;
    // a hit is HIT read 1 ns after the next edge.
    task automatic scan(input integer label);
        for (point = 0; point < points; point++) begin
            charge_e = low_e + point * step_e;
            for (pixel = 0; pixel < PIXELS; pixel++)
                hits[pixel] = 0;
            for (shot = 0; shot < injections; shot++) begin
                @(posedge clk);
                #(ARRIVAL_NS) ->strobe;
                @(posedge clk);
                #1.0;
                for (pixel = 0; pixel < PIXELS; pixel++)
                    hits[pixel] += (hit[pixel] === 1'b1);
                repeat (SPACING - 1) @(posedge clk);
            end
            for (pixel = 0; pixel < PIXELS; pixel++)
                $fdisplay(out, "%0d,%0d,%0.1f,%0d,%0d", pixel, (label < 0) ? trim[pixel] : label, charge_e, injections, hits[pixel]);
        end
    endtask

    initial begin
        setting("low", low_e);
        setting("high", high_e);
        setting("step", step_e);
        setting("injections", number);
        injections = $rtoi(number);
        if (!$value$plusargs("out=%s", out_path)) begin
            $display("FAIL no +out");
            $finish;
        end
        if (step_e <= 0.0 || high_e < low_e || injections < 1) begin
            $display("FAIL bad scan: %0.1f to %0.1f e in %0.1f e steps, %0d injections", low_e, high_e, step_e, injections);
            $finish;
        end
        points = $rtoi((high_e - low_e) / step_e + 0.5) + 1;
        per_pixel = $value$plusargs("codes=%s", codes_path);
        if (!per_pixel) begin
            setting("first_code", number);
            first_code = $rtoi(number);
            setting("last_code", number);
            last_code = $rtoi(number);
        end

        // CODES OF A TRIMMED MATRIX
        if (per_pixel) begin
            source = $fopen(codes_path, "r");
            if (source == 0) begin
                $display("FAIL cannot read %s", codes_path);
                $finish;
            end
            for (pixel = 0; pixel < PIXELS; pixel++) begin
                status = $fscanf(source, "%d\n", code);
                if (status != 1 || code < 0 || code >= CODES) begin
                    $display("FAIL %s: no code 0 to %0d for pixel %0d", codes_path, CODES - 1, pixel);
                    $finish;
                end
                trim[pixel] = code;
            end
            $fclose(source);
        end

        out = $fopen(out_path, "w");
        if (out == 0) begin
            $display("FAIL cannot write %s", out_path);
            $finish;
        end
        $fdisplay(out, "channel,code,charge_e,injections,hits");

        #100 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        if (per_pixel) begin
            scan(-1);
        end else begin
            for (code = first_code; code <= last_code; code++) begin
                for (pixel = 0; pixel < PIXELS; pixel++)
                    trim[pixel] = code;
                scan(code);
            end
        end
        $fclose(out);

        // FIRING CHARGES OF THE LAST CODES
        // The least charge that fires each pixel without noise, from its model's equations.
        if ($value$plusargs("firing=%s", firing_path)) begin
            out = $fopen(firing_path, "w");
            $fdisplay(out, "channel,code,firing_e");
            firing_charges();
            $fclose(out);
        end
        $display("scan done");
        $finish;
    end

endmodule
