`timescale 1ps/1ps

// The channel from the controller's outputs to the comparators, as a module of its own so that
// the real-number model can take its place. V2 is in mV from VCM.
module ctrl_plant #(
    parameter int DECISION_PS = 600
) (
    input  logic       CLK,
    input  logic       RST,
    input  logic       CAL,
    input  logic       CRST,
    input  logic       HOLD,
    input  logic [6:0] T,
    input  logic [2:0] CODE,
    input  logic [5:0] CC,
    input  int         balance_ff,
    input  int         offset_mv,
    input  int         tone_mv,
    output logic       HI,
    output logic       LO
);

    localparam real STEP_MV = 72.0;
    localparam real THRESHOLD_GAIN = 1.15;
    localparam real DIRECT_GAIN = 0.3;
    localparam real UNIT_FF = 50.0;
    localparam real RESOLUTION_MV = 0.5;
    localparam real TONE_HZ = 5.0e6;
    localparam real TWO_PI = 6.283185307179586;

    // V2 for a residual of 1 fF and one DAC level: k_d of 8 mV over C_F of 130 fF, stage 2 at 12 dB
    localparam real READ_MV_PER_FF = 8.0 / 130.0 * 4.0;

    function automatic int ones(input logic [6:0] bits);
        ones = 0;
        for (int i = 0; i < 7; i++)
            if (bits[i] === 1'b1) ones++;
    endfunction

    logic reset_seen, calibrating, holding;
    int level, rest_level, code, unit_count;
    real v2, plate, upper, lower;
    logic decided_high, decided_low;

    initial begin
        HI = 1'b0;
        LO = 1'b0;
        reset_seen = 1'b1;
        calibrating = 1'b0;
        holding = 1'b0;
        level = 3;
        rest_level = 3;
        code = 3;
        unit_count = 0;
        plate = 0.0;
    end

    always begin
        @(posedge CLK);

        // V2 at the edge
        // While calibrating, the TIA integrates the residual's charge for each DAC level since the
        // last integrator reset, so C_C below the balance and a step up give a fall of V2.
        if (reset_seen)
            v2 = 0.0;
        else if (calibrating)
            v2 = READ_MV_PER_FF * (unit_count * UNIT_FF - balance_ff) * (level - rest_level);
        else
            v2 = offset_mv + tone_mv * $sin(TWO_PI * TONE_HZ * $realtime * 1.0e-12) - DIRECT_GAIN * (level - 3.5) * STEP_MV;

        // thresholds
        if (calibrating) begin
            if (!holding) plate = v2;
            upper = plate;
            lower = plate;
        end else begin
            upper = THRESHOLD_GAIN * (code - 3.5) * STEP_MV + STEP_MV / 2.0;
            lower = upper - STEP_MV;
        end

        decided_high = v2 > upper + RESOLUTION_MV;
        decided_low = v2 < lower - RESOLUTION_MV;
        #DECISION_PS;
        HI = decided_high;
        LO = decided_low;

        // The comparators precharge while CLK is low. The controller's outputs have all settled
        // by the falling edge, so the next decision takes them from there.
        @(negedge CLK);
        HI = 1'b0;
        LO = 1'b0;
        reset_seen = RST;
        calibrating = CAL;
        holding = HOLD;
        level = ones(T);
        code = CODE;
        unit_count = CC;
        if (RST || CRST) rest_level = level;
    end

endmodule
