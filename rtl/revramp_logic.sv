//------------------------------------------------------------------------------
// revramp_logic.sv  sequencer, cycle count and redundancy correction
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module revramp_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dh,
    input  logic       dl,
    input  logic       early,
    input  logic       ready,
    output logic       run,
    output logic       insw,
    output logic       crst,
    output logic       xsel_a,
    output logic       xsel_b,
    output logic       sum_a,
    output logic       sum_b,
    output logic       smp_a,
    output logic       smp_b,
    output logic [3:0] dac_a,
    output logic [3:0] dac_b,
    output logic       os_a,
    output logic       os_b,
    output logic [9:0] code,
    output logic       valid
);

    // dac_a and dac_b are one-hot {tov, dp, dz, dn}
    localparam logic [3:0] LAST_CYCLE  = 4'd11;
    localparam logic [3:0] FIRST_TRACK = 4'd10;

    typedef struct packed {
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
    } controls_t;

    logic [3:0]         cycle;
    logic [3:0]         next_cycle;
    logic signed [1:0]  decision;
    logic [9:0]         plus;
    logic [9:0]         minus;
    logic [9:0]         next_plus;
    logic [9:0]         next_minus;
    logic [10:0]        offset_sum;
    logic               residue_cycle;
    logic               timed_out;
    controls_t          controls;

    // one-hot DAC level of the transferring set
    function automatic logic [3:0] dac_level(input logic signed [1:0] d);
        case (d)
            2'sd1:   dac_level = 4'b0100;
            -2'sd1:  dac_level = 4'b0001;
            default: dac_level = 4'b0010;
        endcase
    endfunction

    // switch states of one cycle
    function automatic controls_t decode(input logic [3:0] c, input logic signed [1:0] d);
        logic a_active;
        logic b_active;
        a_active = c[0] && c >= 4'd1 && c <= 4'd9;
        b_active = !c[0] && c >= 4'd2 && c <= 4'd8;
        decode.run    = c >= 4'd1 && c <= 4'd9;
        decode.insw   = c == 4'd10 || c == 4'd11 || c == 4'd0;
        decode.crst   = decode.insw;
        decode.xsel_a = a_active;
        decode.xsel_b = b_active;
        decode.sum_a  = !a_active;
        decode.sum_b  = !b_active;
        decode.smp_a  = b_active;
        decode.smp_b  = a_active;
        decode.dac_a  = a_active ? dac_level(d) : 4'b1000;
        decode.dac_b  = b_active ? dac_level(d) : 4'b1000;
        decode.os_a   = a_active;
        decode.os_b   = b_active;
    endfunction

    // decision of the cycle that just ended
    // READY rises once the fine decision has strobed the sub-ADC and both of its
    // latches have resolved. Until then DH and DL read high, which decodes as
    // +1. Without READY the cycle has timed out, and EARLY (Q1 sampled 24 to
    // 40 ns into the low half) tells the two ends apart. A coarse decision that
    // early with no fine one lies below the range, while a coarse decision that
    // comes later or never lies above it.
    assign residue_cycle = cycle >= 4'd1 && cycle <= 4'd9;
    assign timed_out     = residue_cycle && !ready;

    always_comb begin
        if (timed_out)
            decision = early ? -2'sd1 : 2'sd1;
        else if (dh)
            decision = 2'sd1;
        else if (!dl)
            decision = -2'sd1;
        else
            decision = 2'sd0;
    end

    // D = plus - minus, the decisions of +1 and -1 shifted in MSB first
    assign next_cycle = cycle == LAST_CYCLE ? 4'd0 : cycle + 4'd1;
    assign next_plus  = {plus[8:0], decision == 2'sd1};
    assign next_minus = {minus[8:0], decision == -2'sd1};

    // CODE = floor((D + 1024) / 2); D lies within +-1023, so no clamp is needed
    assign offset_sum = {1'b0, next_plus} + {1'b0, ~next_minus} + 11'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle    <= FIRST_TRACK;
            plus     <= '0;
            minus    <= '0;
            code     <= '0;
            valid    <= 1'b0;
            controls <= decode(FIRST_TRACK, 2'sd0);
        end else begin
            cycle    <= next_cycle;
            controls <= decode(next_cycle, decision);
            valid    <= cycle == 4'd9;
            if (cycle <= 4'd9) begin
                plus  <= next_plus;
                minus <= next_minus;
            end
            if (cycle == 4'd9)
                code <= offset_sum[10:1];
        end
    end

    assign run    = controls.run;
    assign insw   = controls.insw;
    assign crst   = controls.crst;
    assign xsel_a = controls.xsel_a;
    assign xsel_b = controls.xsel_b;
    assign sum_a  = controls.sum_a;
    assign sum_b  = controls.sum_b;
    assign smp_a  = controls.smp_a;
    assign smp_b  = controls.smp_b;
    assign dac_a  = controls.dac_a;
    assign dac_b  = controls.dac_b;
    assign os_a   = controls.os_a;
    assign os_b   = controls.os_b;

endmodule
