//------------------------------------------------------------------------------
// revramp_model.sv  real-number model of the revramp macro
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module revramp_model (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vin,
    input  logic [3:0] trim,
    output logic [9:0] code,
    output logic       valid
);

    localparam real VCM = 0.9;

    // switch controls of the sequencer
    logic       run;
    logic       insw;
    logic       crst;
    logic       xsel_a;
    logic       xsel_b;
    logic       sum_a;
    logic       sum_b;
    logic       smp_a;
    logic       smp_b;
    logic [3:0] dac_a;
    logic [3:0] dac_b;
    logic       os_a;
    logic       os_b;

    // sub-ADC outputs and the stage's decision flags
    logic dh    = 1'b0;
    logic dl    = 1'b0;
    logic early = 1'b1;
    logic ready = 1'b1;

    revramp_logic sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .dh     (dh),
        .dl     (dl),
        .early  (early),
        .ready  (ready),
        .run    (run),
        .insw   (insw),
        .crst   (crst),
        .xsel_a (xsel_a),
        .xsel_b (xsel_b),
        .sum_a  (sum_a),
        .sum_b  (sum_b),
        .smp_a  (smp_a),
        .smp_b  (smp_b),
        .dac_a  (dac_a),
        .dac_b  (dac_b),
        .os_a   (os_a),
        .os_b   (os_b),
        .code   (code),
        .valid  (valid)
    );

    //---------------------------------------- parameters
    // Written by revramp.model from block simulations of the stage at one
    // corner, one "name value" pair a line, in volts unless named otherwise.
    string  names  [0:127];
    real    values [0:127];
    integer count = 0;

    function automatic real parameter_value(input string key);
        for (int index = 0; index < count; index++)
            if (names[index] == key)
                return values[index];
        $fatal(1, "revramp_model: parameter %s is missing", key);
    endfunction

    real    track_offset;               // set A's sample of VIN against VIN
    real    gain        [0:1];          // 1 + C1/C2, per set
    real    dac_level   [0:1][0:2];     // effective DAC levels for d = -1, 0, +1
    real    offset      [0:1];          // residue offset at the fit's trim code
    real    bow         [0:1];          // 1/V, residue bow about VCM
    real    shift       [0:15];         // residue offset at each trim code against the fit's
    real    threshold_high;
    real    threshold_low;
    real    reach;                      // VO above which the coarse ramp never ends
    real    noise_sample;               // rms, once a conversion, at the input
    real    noise_cycle;                // rms, every residue cycle, at VO
    real    noise_flicker;              // rms, once a conversion, added in every cycle
    integer seed;

    initial begin
        string  path;
        string  name;
        real    value;
        integer file;

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "revramp_model: +params=FILE is required");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "revramp_model: cannot open %s", path);
        while (!$feof(file)) begin
            if ($fscanf(file, "%s %f\n", name, value) == 2) begin
                names[count]  = name;
                values[count] = value;
                count++;
            end
        end
        $fclose(file);

        track_offset    = parameter_value("track_offset");
        gain[0]         = parameter_value("gain_a");
        gain[1]         = parameter_value("gain_b");
        dac_level[0][0] = parameter_value("dac_low_a");
        dac_level[0][1] = parameter_value("dac_mid_a");
        dac_level[0][2] = parameter_value("dac_high_a");
        dac_level[1][0] = parameter_value("dac_low_b");
        dac_level[1][1] = parameter_value("dac_mid_b");
        dac_level[1][2] = parameter_value("dac_high_b");
        offset[0]       = parameter_value("offset_a");
        offset[1]       = parameter_value("offset_b");
        bow[0]          = parameter_value("bow_a");
        bow[1]          = parameter_value("bow_b");
        for (int code_value = 0; code_value < 16; code_value++)
            shift[code_value] = parameter_value($sformatf("shift_%0d", code_value));
        threshold_high  = parameter_value("threshold_high");
        threshold_low   = parameter_value("threshold_low");
        reach           = parameter_value("reach");
        noise_sample    = parameter_value("noise_sample");
        noise_cycle     = parameter_value("noise_cycle");
        noise_flicker   = parameter_value("noise_flicker");
        seed            = integer'(parameter_value("seed"));
    end

    //---------------------------------------- equations
    // d of a one-hot {tov, dp, dz, dn} as an index 0, 1, 2 for -1, 0, +1
    function automatic int level_index(input logic [3:0] dac);
        case (dac)
            4'b0001: return 0;
            4'b0010: return 1;
            4'b0100: return 2;
            default: return -1;
        endcase
    endfunction

    // residue of one transfer, VO = VCM + g (s - VCM) - (g - 1) (vdac - VCM) + offset, bowed
    function automatic real residue(input int set, input real held, input int level);
        real linear;
        linear = VCM + gain[set] * (held - VCM) - (gain[set] - 1.0) * (dac_level[set][level] - VCM)
                 + offset[set] + shift[trim];
        return linear + bow[set] * (linear - VCM) * (linear - VCM);
    endfunction

    function automatic real gaussian(input real rms);
        return rms * $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    //---------------------------------------- stage
    real held  [0:1];                   // charge of each set, as the VO it sampled
    real vo;
    real flicker;

    initial begin
        held[0] = VCM;
        held[1] = VCM;
        vo      = VCM;
        flicker = 0.0;
    end

    // The low half ends in a held sample and a sub-ADC decision that the
    // sequencer reads at the next rising edge.
    always @(negedge clk) begin
        int active;
        int level;

        if (insw) begin
            held[0] = vin + track_offset + gaussian(noise_sample);
            flicker = gaussian(noise_flicker);
            vo      = held[0];
            early  <= 1'b1;
            ready  <= 1'b1;
        end else if (run) begin
            active = xsel_a ? 0 : 1;
            level  = level_index(active == 0 ? dac_a : dac_b);
            if (level < 0 || xsel_a == xsel_b)
                $fatal(1, "revramp_model: set selection %b%b with DAC %b at %t", xsel_a, xsel_b,
                       active == 0 ? dac_a : dac_b, $time);
            vo = residue(active, held[active], level) + gaussian(noise_cycle) + flicker;

            // time-out: no coarse decision above the reach, no fine decision below
            // VSS; a residue below VCM has its coarse decision early
            ready <= vo >= 0.0 && vo <= reach;
            early <= vo < VCM;
            if (vo > reach)
                vo = reach;
            if (vo < 0.0)
                vo = 0.0;
            held[1 - active] = vo;
        end
        dh <= vo > threshold_high;
        dl <= vo > threshold_low;
    end

endmodule
