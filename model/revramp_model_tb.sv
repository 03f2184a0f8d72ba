//------------------------------------------------------------------------------
// revramp_model_tb.sv  conversions of a list of inputs on the model
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module revramp_model_tb;

    localparam real PERIOD = 1.0e3 / 6.0;      // ns, 6 MHz
    localparam int  MOST   = 1 << 16;

    logic       clk   = 1'b1;
    logic       rst_n = 1'b1;
    real        vin   = 0.9;
    logic [3:0] trim  = 4'd8;
    logic [9:0] code;
    logic       valid;

    real    levels [0:MOST - 1];
    integer codes  [0:MOST - 1];
    integer total = 0;
    integer taken = 0;
    integer loaded = 0;
    integer out;

    revramp_model dut (
        .clk   (clk),
        .rst_n (rst_n),
        .vin   (vin),
        .trim  (trim),
        .code  (code),
        .valid (valid)
    );

    //---------------------------------------- inputs
    // One "level trim" pair a line, one line a conversion; the input of a
    // conversion is set by its index, so no sine depends on the time grid.
    initial begin
        string  path;
        integer file;
        real    level;
        integer code_value;

        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "revramp_model_tb: +inputs=FILE is required");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "revramp_model_tb: cannot open %s", path);
        while (!$feof(file)) begin
            if ($fscanf(file, "%f %d\n", level, code_value) == 2) begin
                if (total == MOST)
                    $fatal(1, "revramp_model_tb: more than %0d conversions", MOST);
                levels[total] = level;
                codes[total]  = code_value;
                total++;
            end else if (!$feof(file)) begin
                $fatal(1, "revramp_model_tb: line %0d of %s is not a level and a trim code", total + 1, path);
            end
        end
        $fclose(file);
        if (total == 0)
            $fatal(1, "revramp_model_tb: %s holds no conversions", path);
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "revramp_model_tb: +codes=FILE is required");
        out = $fopen(path, "w");
        $fdisplay(out, "revramp model codes 1");
        $fdisplay(out, "index code");

        vin  = levels[0];
        trim = codes[0][3:0];
    end

    //---------------------------------------- clock and reset
    initial begin
        #2.0  rst_n = 1'b0;
        #10.0 rst_n = 1'b1;
        #8.0;
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // the next conversion's input and trim code once this one's code is out
    always @(posedge valid) begin
        loaded++;
        if (loaded < total) begin
            vin  = levels[loaded];
            trim = codes[loaded][3:0];
        end
    end

    //---------------------------------------- codes
    always @(negedge clk) begin
        if (valid) begin
            $fdisplay(out, "%0d %0d", taken, code);
            taken++;
            if (taken == total) begin
                $fclose(out);
                $finish;
            end
        end
    end

endmodule
