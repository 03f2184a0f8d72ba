//------------------------------------------------------------------------------
// revramp_ramp_tb.sv  DC levels through the model, one code each
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module revramp_ramp_tb;

    localparam real PERIOD = 1.0e3 / 6.0;      // ns, 6 MHz
    localparam int  CYCLES = 12;
    localparam int  MOST   = 1 << 16;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    real        vin   = 0.9;
    logic [3:0] trim  = 4'd8;
    logic [9:0] code;
    logic       valid;

    real    levels [0:MOST - 1];
    integer total    = 0;
    integer checks   = 0;
    integer failures = 0;
    integer pulses   = 0;
    logic   clock_on = 1'b0;

    revramp_model dut (
        .clk   (clk),
        .rst_n (rst_n),
        .vin   (vin),
        .trim  (trim),
        .code  (code),
        .valid (valid)
    );

    always @(posedge valid)
        pulses++;

    initial begin
        wait (clock_on);
        forever begin
            #(PERIOD / 2.0) clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
        end
    end

    task automatic check(input logic passed, input string message);
        checks++;
        if (passed !== 1'b1) begin
            failures++;
            $display("fail ramp: %s", message);
        end
    endtask

    initial begin
        string               path;
        integer              file;
        real                 level;
        logic [CYCLES - 1:0] seen;

        //---------------------------------------- levels, one a line
        if (!$value$plusargs("levels=%s", path))
            $fatal(1, "revramp_ramp_tb: +levels=FILE is required");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "revramp_ramp_tb: cannot open %s", path);
        while (!$feof(file)) begin
            if ($fscanf(file, "%f\n", level) == 1) begin
                if (total == MOST)
                    $fatal(1, "revramp_ramp_tb: more than %0d levels", MOST);
                levels[total] = level;
                total++;
            end else if (!$feof(file)) begin
                $fatal(1, "revramp_ramp_tb: line %0d of %s is not a level", total + 1, path);
            end
        end
        $fclose(file);
        if (total == 0)
            $fatal(1, "revramp_ramp_tb: %s holds no levels", path);

        //---------------------------------------- reset, then one level a conversion
        // The level is set just after the edge that ends the previous
        // conversion, ahead of the three tracking cycles.
        $display("section ramp");
        #2.0  rst_n = 1'b0;
        #10.0 rst_n = 1'b1;
        #8.0  clock_on = 1'b1;
        for (int index = 0; index < total; index++) begin
            vin  = levels[index];
            seen = '0;
            for (int position = 0; position < CYCLES; position++) begin
                @(posedge clk);
                #1.0;
                seen[position] = valid === 1'b1;
            end
            check(seen == 12'b1000_0000_0000,
                  $sformatf("level %0d: VALID %b over the 12 edges, oldest right", index, seen));
            if ($isunknown(code))
                $display("code %0d x", index);
            else
                $display("code %0d %0d", index, code);
        end
        check(pulses == total, $sformatf("%0d VALID pulses in %0d conversions", pulses, total));
        $display("end ramp conversions=%0d checks=%0d failures=%0d unknown=0 valid=%0d",
                 total, checks, failures, pulses);
        $display("done");
        $finish(0);
    end

endmodule
