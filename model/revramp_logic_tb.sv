//------------------------------------------------------------------------------
// revramp_logic_tb.sv  self-checking bench of the sequencer
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module revramp_logic_tb;

    localparam real PERIOD    = 1.0e3 / 6.0;    // ns, 6 MHz
    localparam real HALF      = PERIOD / 2.0;
    localparam real CLEAR     = 2.5;            // ns after the rising edge
    localparam real SAMPLE    = 22.0;           // ns into the low half
    localparam real LATCH     = 1.0;            // ns, fine decision to DH and DL
    localparam real FLAG      = 3.0;            // ns, fine decision to READY
    localparam real NEVER     = 1.0e6;
    localparam int  DECISIONS = 10;
    localparam int  CYCLES    = 12;
    localparam int  PATTERNS  = 59049;          // 3 ** DECISIONS
    localparam int  CASES     = 14;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       dh;
    logic       dl;
    logic       early;
    logic       ready;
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
    logic [9:0] code;
    logic       valid;

    revramp_logic dut (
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

    //---------------------------------------- bookkeeping
    string  section;
    integer conversions;
    integer checks;
    integer failures;
    integer unknown;
    integer pulses;
    integer seed = 20261;

    always @(posedge valid)
        pulses++;

    task automatic open_section(input string name);
        section     = name;
        conversions = 0;
        checks      = 0;
        failures    = 0;
        unknown     = 0;
        pulses      = 0;
        $display("section %s", name);
    endtask

    task automatic check(input logic passed, input string message);
        checks++;
        if (passed !== 1'b1) begin
            failures++;
            $display("fail %s: %s", section, message);
        end
    endtask

    task automatic close_section();
        check(pulses == conversions, $sformatf("%0d VALID pulses in %0d conversions", pulses, conversions));
        $display("end %s conversions=%0d checks=%0d failures=%0d unknown=%0d valid=%0d",
                 section, conversions, checks, failures, unknown, pulses);
    endtask

    function automatic int below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    //---------------------------------------- clock
    logic clock_on = 1'b0;

    initial begin
        wait (clock_on);
        forever begin
            #(HALF) clk = 1'b1;
            #(HALF) clk = 1'b0;
        end
    end

    //---------------------------------------- analog side
    // The plan of the cycle in progress is copied at the falling edge, so the
    // next cycle's plan can be loaded while this cycle's late events are due.
    logic analog_on = 1'b0;
    real  plan_coarse;
    real  plan_fine;
    real  plan_ready;
    logic plan_high;
    logic plan_low;
    real  now_coarse;
    real  now_fine;
    real  now_ready;
    logic now_high;
    logic now_low;

    always @(posedge clk)
        if (analog_on) begin
            #(CLEAR);
            // precharged latches read high on both outputs
            if (analog_on) begin
                dh    = 1'b1;
                dl    = 1'b1;
                ready = 1'b0;
            end
        end

    // Events up to 2 ns past the rising edge are driven and then cleared, so a
    // late READY is seen to arrive and still count as missing.
    always @(negedge clk)
        if (analog_on) begin
            now_coarse = plan_coarse;
            now_fine   = plan_fine;
            now_ready  = plan_ready;
            now_high   = plan_high;
            now_low    = plan_low;
            fork
                begin
                    #(SAMPLE);
                    if (analog_on)
                        early = now_coarse <= SAMPLE;
                end
                if (now_fine + LATCH < HALF + 2.0) begin
                    #(now_fine + LATCH);
                    if (analog_on) begin
                        dh = now_high;
                        dl = now_low;
                    end
                end
                if (now_ready < HALF + 2.0) begin
                    #(now_ready);
                    if (analog_on)
                        ready = 1'b1;
                end
            join
        end

    //---------------------------------------- conversion plans
    // Position j of a conversion ends cycle (j + 10) mod 12, so positions 2 to
    // 11 end cycles 0 to 9 and carry decisions 0 to 9.
    real  coarse_at [0:CYCLES - 1];
    real  fine_at   [0:CYCLES - 1];
    real  ready_at  [0:CYCLES - 1];
    logic high_at   [0:CYCLES - 1];
    logic low_at    [0:CYCLES - 1];
    int   decisions [0:DECISIONS - 1];

    // CODE = floor((D + 1024) / 2) with D = sum of d_k 2^(9-k); D + 1024 lies in 1 to 2047
    function automatic int reference();
        int total;
        total = 0;
        for (int k = 0; k < DECISIONS; k++)
            total += decisions[k] * (1 << (DECISIONS - 1 - k));
        return (total + (1 << DECISIONS)) / 2;
    endfunction

    function automatic string pattern_text();
        string text;
        text = "";
        for (int k = 0; k < DECISIONS; k++)
            text = {text, decisions[k] > 0 ? "+" : decisions[k] < 0 ? "-" : "0"};
        return text;
    endfunction

    // a decision read through DH and DL, with READY in time
    task automatic plan_decision(input int position, input int d, input real fine);
        coarse_at[position] = 2.0 + below(60);
        fine_at[position]   = fine;
        ready_at[position]  = fine + FLAG;
        high_at[position]   = d > 0;
        low_at[position]    = d >= 0;
    endtask

    // tracking cycles 10 and 11 get arbitrary inputs, which the sequencer must ignore
    task automatic plan_tracking();
        for (int position = 0; position < 2; position++) begin
            coarse_at[position] = below(2) ? 5.0 : NEVER;
            fine_at[position]   = 10.0 + below(60);
            ready_at[position]  = below(2) ? fine_at[position] + FLAG : NEVER;
            high_at[position]   = below(2);
            low_at[position]    = below(2);
        end
    endtask

    // every decision through DH and DL, fine decisions spread over 10 to 66 ns
    task automatic plan_conversion();
        plan_tracking();
        for (int k = 0; k < DECISIONS; k++)
            plan_decision(k + 2, decisions[k], 10.0 + below(57));
    endtask

    task automatic random_decisions();
        for (int k = 0; k < DECISIONS; k++)
            decisions[k] = below(3) - 1;
    endtask

    //---------------------------------------- one conversion
    // Runs the plan for the given number of positions from cycle 10. A full
    // conversion must show VALID after its last edge and at no other edge,
    // with the reference code; a cut one must show no VALID.
    task automatic convert(input int positions, input string label);
        logic [CYCLES - 1:0] seen;
        seen = '0;
        for (int position = 0; position < positions; position++) begin
            plan_coarse = coarse_at[position];
            plan_fine   = fine_at[position];
            plan_ready  = ready_at[position];
            plan_high   = high_at[position];
            plan_low    = low_at[position];
            @(posedge clk);
            #1;
            seen[position] = valid === 1'b1;
        end
        // messages are formatted only for a failed check, to keep the run short
        if (positions == CYCLES) begin
            conversions++;
            if (seen === 12'b1000_0000_0000)
                checks++;
            else
                check(1'b0, $sformatf("%s %s: VALID %b over the 12 edges, oldest right",
                                      label, pattern_text(), seen));
            if (code === 10'(reference()))
                checks++;
            else
                check(1'b0, $sformatf("%s %s: CODE %0d, reference %0d", label, pattern_text(), code, reference()));
        end else if (seen === '0) begin
            checks++;
        end else begin
            check(1'b0, $sformatf("%s %s: VALID %b in a conversion cut after %0d edges",
                                  label, pattern_text(), seen, positions));
        end
    endtask

    //---------------------------------------- reset helpers
    // every output bit that is x or z, by port
    task automatic count_unknown(input string point);
        logic [29:0] outputs;
        string       names [0:14];
        int          widths [0:14];
        int          found;
        int          start;

        outputs = {run, insw, crst, xsel_a, xsel_b, sum_a, sum_b, smp_a, smp_b, dac_a, dac_b, os_a, os_b, code, valid};
        names   = '{"run", "insw", "crst", "xsel_a", "xsel_b", "sum_a", "sum_b", "smp_a", "smp_b",
                    "dac_a", "dac_b", "os_a", "os_b", "code", "valid"};
        widths  = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 4, 4, 1, 1, 10, 1};
        start   = 30;
        for (int port = 0; port < 15; port++) begin
            found = 0;
            start -= widths[port];
            for (int bit_index = 0; bit_index < widths[port]; bit_index++)
                if (outputs[start + bit_index] !== 1'b0 && outputs[start + bit_index] !== 1'b1)
                    found++;
            if (found > 0)
                $display("unknown %s: %s has %0d of %0d bits x or z %s", section, names[port], found,
                         widths[port], point);
            unknown += found;
        end
    endtask

    task automatic inputs_unknown();
        analog_on = 1'b0;
        dh        = 1'bx;
        dl        = 1'bx;
        early     = 1'bx;
        ready     = 1'bx;
    endtask

    //---------------------------------------- time-out and timing cases
    // coarse, fine and READY times in ns into the low half, with the latches'
    // levels and the decision the sequencer must read
    task automatic timing_case(input int index, output real coarse, output real fine, output real flag,
                               output logic high, output logic low, output int expected, output string name);
        flag = -1.0;
        case (index)
            0:  begin coarse = 8.0;   fine = 30.0;  high = 0; low = 1; expected = 0;  name = "early coarse, fine in time"; end
            1:  begin coarse = 40.0;  fine = 66.0;  high = 0; low = 0; expected = -1; name = "late coarse, fine in time, DL low"; end
            2:  begin coarse = 5.0;   fine = 66.6;  high = 1; low = 1; expected = 1;  name = "fine at the end of a normal cycle"; end
            3:  begin coarse = 60.0;  fine = 84.0;  high = 0; low = 1; expected = 1;  name = "late coarse, fine and READY after the edge"; end
            4:  begin coarse = 45.0;  fine = 79.5;  high = 1; low = 1; expected = 1;  name = "late coarse, READY just before the edge, DH high"; end
            5:  begin coarse = 45.0;  fine = 79.5;  high = 0; low = 1; expected = 0;  name = "late coarse, READY just before the edge, DH low"; end
            6:  begin coarse = 45.0;  fine = 79.5;  high = 0; low = 0; expected = -1; name = "late coarse, READY just before the edge, DL low"; end
            7:  begin coarse = 30.0;  fine = 81.0;  high = 0; low = 0; expected = 1;  name = "late coarse, READY just after the edge"; end
            8:  begin coarse = NEVER; fine = NEVER; high = 0; low = 0; expected = 1;  name = "no coarse decision"; end
            9:  begin coarse = 3.0;   fine = NEVER; high = 0; low = 0; expected = -1; name = "immediate coarse, no fine decision"; end
            10: begin coarse = 3.0;   fine = 81.0;  high = 0; low = 1; expected = -1; name = "immediate coarse, READY just after the edge"; end
            11: begin coarse = 21.0;  fine = NEVER; high = 0; low = 0; expected = -1; name = "coarse just before the early sample"; end
            12: begin coarse = 23.0;  fine = NEVER; high = 0; low = 0; expected = 1;  name = "coarse just after the early sample"; end
            13: begin coarse = 3.0;   fine = 20.0;  high = 1; low = 1; expected = 1;  name = "early coarse, READY after the early sample, DH high"; end
            default: $fatal(1, "revramp_logic_tb: no timing case %0d", index);
        endcase
        if (flag < 0.0)
            flag = fine + FLAG;
    endtask

    // a time-out in the coarse phase (+1) or the fine phase (-1); the latches
    // are left at the levels that read the opposite end
    task automatic plan_timeout(input int k, input int d);
        decisions[k]       = d;
        coarse_at[k + 2]   = d > 0 ? NEVER : 4.0;
        fine_at[k + 2]     = d > 0 ? NEVER : 40.0;
        ready_at[k + 2]    = NEVER;
        high_at[k + 2]     = d < 0;
        low_at[k + 2]      = d < 0;
    endtask

    // Labels are picked with if, because Icarus pads the shorter string of a ?:
    // to the longer one's width.
    function automatic string phase_name(input int side);
        if (side)
            return "coarse";
        return "fine";
    endfunction

    function automatic string end_name(input int side);
        if (side)
            return "top";
        return "bottom";
    endfunction

    //---------------------------------------- bench
    initial begin
        int   base [0:DECISIONS - 1];
        real  coarse;
        real  fine;
        real  flag;
        logic high;
        logic low;
        int   expected;
        string name;
        int   positions [0:8];
        real  offsets   [0:8];
        real  holds     [0:8];

        //---------------------------------------- reset at power-up
        open_section("reset");
        rst_n = 1'bx;
        inputs_unknown();
        #5.0 rst_n = 1'b0;
        #1.0;
        count_unknown("after the asynchronous reset");
        check(valid === 1'b0, "VALID not low under reset before any clock edge");
        clock_on = 1'b1;
        repeat (3) @(posedge clk);
        #5.0;
        count_unknown("after three clock edges under reset");
        check(valid === 1'b0 && insw === 1'b1 && run === 1'b0, "not tracking under reset after three edges");
        @(posedge clk);
        #20.0;
        rst_n     = 1'b1;
        analog_on = 1'b1;
        close_section();

        //---------------------------------------- every pattern of decisions
        open_section("patterns");
        for (int pattern = 0; pattern < PATTERNS; pattern++) begin
            int rest;
            rest = pattern;
            for (int k = DECISIONS - 1; k >= 0; k--) begin
                decisions[k] = rest % 3 - 1;
                rest /= 3;
            end
            plan_conversion();
            convert(CYCLES, "pattern");
        end
        close_section();

        //---------------------------------------- time-outs
        open_section("timeouts");
        for (int variant = 0; variant < 5; variant++) begin
            for (int k = 0; k < DECISIONS; k++)
                base[k] = variant == 0 ? 0 : variant == 1 ? (k % 2 ? 1 : -1) : below(3) - 1;
            for (int k = 1; k < DECISIONS; k++)
                for (int side = 0; side < 2; side++) begin
                    for (int index = 0; index < DECISIONS; index++)
                        decisions[index] = base[index];
                    plan_conversion();
                    plan_timeout(k, side ? 1 : -1);
                    convert(CYCLES, $sformatf("%s time-out in cycle %0d of", phase_name(side), k));
                end
        end

        // inputs beyond the range: time-outs from cycle k to the last
        for (int k = 1; k < DECISIONS; k++)
            for (int side = 0; side < 2; side++) begin
                for (int index = 0; index < DECISIONS; index++)
                    decisions[index] = side ? 1 : -1;
                plan_conversion();
                for (int index = k; index < DECISIONS; index++)
                    plan_timeout(index, side ? 1 : -1);
                convert(CYCLES, $sformatf("time-outs from cycle %0d,", k));
                check(code === (side ? 10'd1023 : 10'd0),
                      $sformatf("time-outs from cycle %0d: CODE %0d at the %s end", k, code, end_name(side)));
            end

        // two time-outs of opposite phases in one conversion
        for (int k = 1; k < DECISIONS - 2; k++) begin
            random_decisions();
            plan_conversion();
            plan_timeout(k, 1);
            plan_timeout(k + 2, -1);
            convert(CYCLES, $sformatf("time-outs in cycles %0d and %0d of", k, k + 2));
        end
        close_section();

        //---------------------------------------- sub-ADC timing
        open_section("timing");
        for (int index = 0; index < CASES; index++)
            for (int k = 1; k < DECISIONS; k++) begin
                timing_case(index, coarse, fine, flag, high, low, expected, name);
                random_decisions();
                decisions[k] = expected;
                plan_conversion();
                coarse_at[k + 2] = coarse;
                fine_at[k + 2]   = fine;
                ready_at[k + 2]  = flag;
                high_at[k + 2]   = high;
                low_at[k + 2]    = low;
                convert(CYCLES, $sformatf("%s, cycle %0d, in", name, k));
            end
        close_section();

        //---------------------------------------- reset within a conversion
        // edges run before the reset (so the cycle it lands in is (p + 10) mod
        // 12), its time after the last of them, and how long it is held
        positions = '{0, 1, 2, 3, 3, 7, 11, 11, 5};
        offsets   = '{30.0, 120.0, 40.0, 100.0, 10.0, 60.0, 90.0, 150.0, 83.0};
        holds     = '{20.0, 20.0, 400.0, 15.0, 350.0, 30.0, 500.0, 10.0, 250.0};
        open_section("midreset");
        for (int index = 0; index < 9; index++) begin
            int cycle_number;
            cycle_number = (positions[index] + 10) % CYCLES;
            random_decisions();
            plan_conversion();
            convert(CYCLES, "conversion ahead of a reset,");
            random_decisions();
            plan_conversion();
            convert(positions[index], $sformatf("reset in cycle %0d,", cycle_number));
            #(offsets[index]);
            rst_n = 1'b0;
            inputs_unknown();
            #1.0;
            count_unknown($sformatf("after a reset in cycle %0d", cycle_number));
            check(valid === 1'b0 && insw === 1'b1 && run === 1'b0,
                  $sformatf("reset in cycle %0d: not tracking with VALID low at once", cycle_number));
            #(holds[index] - 1.0);
            count_unknown($sformatf("at the end of a reset in cycle %0d", cycle_number));
            rst_n     = 1'b1;
            analog_on = 1'b1;
            random_decisions();
            plan_conversion();
            convert(CYCLES, $sformatf("first conversion after a reset in cycle %0d,", cycle_number));
        end
        close_section();

        $display("done");
        $finish(0);
    end

endmodule
