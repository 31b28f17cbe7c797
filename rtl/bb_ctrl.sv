module bb_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       HI,
    input  logic       LO,
    input  logic       CAL_EN,
    input  logic [5:0] CC_PIN,
    output logic [6:0] T,
    output logic [2:0] CODE,
    output logic       UP,
    output logic       DN,
    output logic [5:0] CC,
    output logic       RST,
    output logic       CAL,
    output logic       CRST,
    output logic       HOLD,
    output logic       CAL_DONE,
    output logic [5:0] CC_TRIM
);

    // The decision is registered on CLK delayed by five kit delay cells, 2.1 to 2.2 ns at
    // slow_cold, after the slowest comparator decision with the input logic and setup. The
    // delay cells stay outside bb_ctrl_logic so that the long runs can simulate that logic as
    // events behind transistor-level delay cells.
    logic clk_first, clk_second, clk_third, clk_fourth, clk_register;
    sg13g2_dlygate4sd3_1 delay_first (.A(CLK), .X(clk_first));
    sg13g2_dlygate4sd3_1 delay_second (.A(clk_first), .X(clk_second));
    sg13g2_dlygate4sd3_1 delay_third (.A(clk_second), .X(clk_third));
    sg13g2_dlygate4sd3_1 delay_fourth (.A(clk_third), .X(clk_fourth));
    sg13g2_dlygate4sd2_1 delay_fifth (.A(clk_fourth), .X(clk_register));

    bb_ctrl_logic logic_core (
        .CLK, .CLK_REGISTER(clk_register), .RST_N, .HI, .LO, .CAL_EN, .CC_PIN,
        .T, .CODE, .UP, .DN, .CC, .RST, .CAL, .CRST, .HOLD, .CAL_DONE, .CC_TRIM
    );

endmodule

module bb_ctrl_logic (
    input  logic       CLK,
    input  logic       CLK_REGISTER,
    input  logic       RST_N,
    input  logic       HI,
    input  logic       LO,
    input  logic       CAL_EN,
    input  logic [5:0] CC_PIN,
    output logic [6:0] T,
    output logic [2:0] CODE,
    output logic       UP,
    output logic       DN,
    output logic [5:0] CC,
    output logic       RST,
    output logic       CAL,
    output logic       CRST,
    output logic       HOLD,
    output logic       CAL_DONE,
    output logic [5:0] CC_TRIM
);

    localparam logic [6:0] RESET_LEVEL = 7'b0000111;

    // trim search, in clocks of CLK counted from each trial's start
    // Every C_C unit is connected under the clamp while RST_N is low, and only then is the
    // first trial code selected, with the clamp still on, so that no unit joins VP uncharged.
    localparam int SELECT_CLOCKS = 4;
    localparam int SETTLE_CLOCKS = 2;
    // stage 2 is to take its reset from CRST, and needs ten clocks to bring V2 to VCM
    localparam int RESET_END = 10;
    localparam int RESTART_CLOCKS = 2;
    // The DAC rests at the reset level, so that VP does not step when the clamp lets go.
    localparam logic [6:0] REST_LEVEL = RESET_LEVEL;
    localparam logic [6:0] PULSE_LEVEL = 7'b0111111;

    // The pulse comes ten clocks after the integrator reset opens, so that the TIA has settled
    // from the reset switch's charge. The read is four clocks after the pulse edge, where the
    // motional charge reads near 20 fF. Trials 30 clocks apart put each read where the
    // previous pulse's ring crosses zero.
    localparam int TRIAL_CLOCKS = 30;
    localparam int HOLD_AT = 20;
    localparam int PULSE_AT = 20;
    localparam int PULSE_CLOCKS = 4;
    localparam int READ_AT = 24;
    localparam int RELEASE_AT = 25;

    // codes taken off the search's result for a systematic error of the reads
    localparam logic [5:0] CODE_OFFSET = 6'd0;

    // reset synchroniser
    logic [1:0] reset_sync;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    logic reset;
    assign reset = !reset_sync[1];

    typedef enum logic [2:0] {PRECHARGE, SELECT, SETTLE, TRIAL, RESTART, TRACK} phase_t;
    phase_t phase;
    logic [4:0] clock_count;
    logic [2:0] bit_index;
    logic [5:0] trial_code;
    logic [6:0] search_level;
    logic clamp, integrator_reset, hold_request, below, tracking;
    logic [5:0] last_code;
    assign last_code = {trial_code[5:1], below};

    always_ff @(posedge CLK or posedge reset) begin
        if (reset) begin
            phase <= PRECHARGE;
            clock_count <= '0;
            bit_index <= 3'd5;
            trial_code <= 6'd63;
            search_level <= REST_LEVEL;
            clamp <= 1'b1;
            integrator_reset <= 1'b1;
            hold_request <= 1'b0;
            tracking <= 1'b0;
            CAL_DONE <= 1'b0;
        end else begin
            clock_count <= clock_count + 1'b1;
            case (phase)
                PRECHARGE: begin
                    if (!CAL_EN) begin
                        phase <= TRACK;
                        tracking <= 1'b1;
                        clamp <= 1'b0;
                        integrator_reset <= 1'b0;
                        CAL_DONE <= 1'b1;
                    end else begin
                        phase <= SELECT;
                        trial_code <= 6'd32;
                        clock_count <= '0;
                    end
                end
                SELECT: if (clock_count == SELECT_CLOCKS - 1) begin
                    phase <= SETTLE;
                    clamp <= 1'b0;
                    clock_count <= '0;
                end
                SETTLE: if (clock_count == SETTLE_CLOCKS - 1) begin
                    phase <= TRIAL;
                    clock_count <= '0;
                end
                TRIAL: begin
                    integrator_reset <= clock_count < RESET_END;
                    hold_request <= clock_count >= HOLD_AT && clock_count < RELEASE_AT;
                    search_level <= (clock_count >= PULSE_AT && clock_count < PULSE_AT + PULSE_CLOCKS) ? PULSE_LEVEL : REST_LEVEL;

                    if (clock_count == READ_AT + 1 && bit_index == 3'd0) begin
                        phase <= RESTART;
                        clock_count <= '0;
                        clamp <= 1'b1;
                        integrator_reset <= 1'b1;
                        hold_request <= 1'b0;
                        search_level <= REST_LEVEL;
                        CAL_DONE <= 1'b1;
                        trial_code <= last_code > CODE_OFFSET ? last_code - CODE_OFFSET : 6'd0;
                    end else begin
                        // A fall of V2 below its stored resting value means that C_C lies below
                        // the balance, so the bit is kept and the trim stays on the heavy-ELEM side.
                        if (clock_count == READ_AT + 1)
                            trial_code[bit_index] <= below;
                        if (clock_count == TRIAL_CLOCKS - 1) begin
                            clock_count <= '0;
                            integrator_reset <= 1'b1;
                            bit_index <= bit_index - 1'b1;
                            trial_code[bit_index - 1'b1] <= 1'b1;
                        end
                    end
                end
                RESTART: if (clock_count == RESTART_CLOCKS - 1) begin
                    phase <= TRACK;
                    tracking <= 1'b1;
                    clamp <= 1'b0;
                    integrator_reset <= 1'b0;
                end
                default: clock_count <= clock_count;
            endcase
        end
    end

    assign RST = reset || clamp;
    // CAL reaches the register flops through the step selects within the same clock, so it
    // comes from a flop that follows phase == TRACK rather than from a decode of phase.
    assign CAL = CAL_EN && !tracking;
    // CRST is high under the clamp in either mode, so that stage 2 can take its reset from it
    assign CRST = RST || (CAL && integrator_reset);
    assign HOLD = hold_request;
    assign CC_TRIM = trial_code;
    assign CC = CAL_EN ? trial_code : CC_PIN;

    // tracking state as a thermometer
    // The state and CAL settle soon after CLK, so each bit's value after a step up, after a step
    // down and when held is formed from them alone, and HI and LO only choose among the three
    // through two levels of o21ai (bb_ctrl_step). These gates and the state flops are kit cells,
    // because synthesis of the same function put five levels between LO and the flops.
    logic [6:0] lower, upper, raised, lowered, held;
    assign lower = {T[5:0], 1'b1};
    assign upper = {1'b0, T[6:1]};
    assign raised = CAL ? search_level : lower | T;
    assign lowered = CAL ? search_level : T & upper;
    assign held = CAL ? search_level : T;

    // comparator receivers
    // An inv_4 each keeps the load on a comparator latch near 12 fF and drives fourteen select inputs.
    logic high_n, low_n;
    sg13g2_inv_4 receive_high (.A(HI), .Y(high_n));
    sg13g2_inv_4 receive_low (.A(LO), .Y(low_n));

    // state flops
    // A bit that resets to 1 is stored inverted and read from Q_N, because the kit flop resets
    // to 0, so no inverter sits before D or after Q.
    logic [6:0] step_next, unused_output;
    for (genvar i = 0; i < 7; i++) begin : track
        bb_ctrl_step #(.INVERTED(RESET_LEVEL[i])) step (
            .HIGH_N(high_n), .LOW_N(low_n), .RAISED(raised[i]), .LOWERED(lowered[i]), .HELD(held[i]),
            .NEXT(step_next[i])
        );
        if (RESET_LEVEL[i]) begin : inverted
            sg13g2_dfrbp_1 register (.CLK(CLK_REGISTER), .RESET_B(!RST), .D(step_next[i]), .Q(unused_output[i]), .Q_N(T[i]));
        end else begin : direct
            sg13g2_dfrbp_1 register (.CLK(CLK_REGISTER), .RESET_B(!RST), .D(step_next[i]), .Q(T[i]), .Q_N(unused_output[i]));
        end
    end

    // step outputs and the calibration read
    logic up_allowed_n, down_allowed_n, up_next, down_next, below_next;
    sg13g2_nand2_1 allow_up (.A(low_n), .B(!CAL && !T[6]), .Y(up_allowed_n));
    sg13g2_nor2_1 select_up (.A(high_n), .B(up_allowed_n), .Y(up_next));
    sg13g2_nand2_1 allow_down (.A(high_n), .B(!CAL && T[0]), .Y(down_allowed_n));
    sg13g2_nor2_1 select_down (.A(low_n), .B(down_allowed_n), .Y(down_next));
    // below is held outside calibration and follows a lone LO in it, which as a step down of its
    // complement fits bb_ctrl_step
    bb_ctrl_step #(.INVERTED(1)) step_below (
        .HIGH_N(high_n), .LOW_N(low_n), .RAISED(CAL || !below), .LOWERED(!CAL && !below), .HELD(CAL || !below),
        .NEXT(below_next)
    );

    always_ff @(posedge CLK_REGISTER or posedge RST) begin
        if (RST) begin
            UP <= 1'b0;
            DN <= 1'b0;
            below <= 1'b0;
        end else begin
            UP <= up_next;
            DN <= down_next;
            below <= below_next;
        end
    end

    // binary state for the capacitor DACs
    assign CODE[2] = T[3];
    assign CODE[1] = (T[1] && !T[3]) || T[5];
    assign CODE[0] = (T[0] && !T[1]) || (T[2] && !T[3]) || (T[4] && !T[5]) || T[6];

endmodule

// One state bit's next value from the inverted comparator outputs. RAISED follows a lone HI,
// LOWERED a lone LO and HELD neither or both. The three must obey LOWERED <= HELD <= RAISED,
// which lets each polarity be two levels of o21ai, and NEXT is the complement when INVERTED is set.
module bb_ctrl_step #(
    parameter bit INVERTED = 1'b0
) (
    input  logic HIGH_N,
    input  logic LOW_N,
    input  logic RAISED,
    input  logic LOWERED,
    input  logic HELD,
    output logic NEXT
);

    logic first, second;
    if (INVERTED) begin : inverted
        // the next value with LO high and with LO low, each chosen by HI
        sg13g2_o21ai_1 when_low (.A1(HIGH_N), .A2(!HELD), .B1(!LOWERED), .Y(first));
        sg13g2_o21ai_1 when_not_low (.A1(HIGH_N), .A2(!RAISED), .B1(!HELD), .Y(second));
        sg13g2_o21ai_1 select (.A1(LOW_N), .A2(first), .B1(second), .Y(NEXT));
    end else begin : direct
        // the complement with HI high and with HI low, each chosen by LO
        sg13g2_o21ai_1 when_high (.A1(LOW_N), .A2(HELD), .B1(RAISED), .Y(first));
        sg13g2_o21ai_1 when_not_high (.A1(LOW_N), .A2(LOWERED), .B1(HELD), .Y(second));
        sg13g2_o21ai_1 select (.A1(HIGH_N), .A2(first), .B1(second), .Y(NEXT));
    end

endmodule
