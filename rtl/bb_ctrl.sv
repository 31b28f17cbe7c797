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

    // The decision is registered on CLK delayed by four kit delay cells, about 1.5 ns at
    // typical and 2.2 to 2.6 ns at slow_cold, after the slowest comparator decision with the
    // input logic and setup. The delay cells stay outside bb_ctrl_logic so that the long
    // runs can simulate that logic as events behind transistor-level delay cells.
    logic clk_first, clk_second, clk_third, clk_register;
    sg13g2_dlygate4sd3_1 delay_first (.A(CLK), .X(clk_first));
    sg13g2_dlygate4sd3_1 delay_second (.A(clk_first), .X(clk_second));
    sg13g2_dlygate4sd3_1 delay_third (.A(clk_second), .X(clk_third));
    sg13g2_dlygate4sd3_1 delay_fourth (.A(clk_third), .X(clk_register));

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
    localparam logic [5:0] START_CODE = 6'd32;

    // reset synchroniser
    logic [1:0] reset_sync;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end
    assign RST = !reset_sync[1];

    // tracking state as a thermometer
    // Each bit is written as its own and-or of HI and LO, so that the comparators reach every
    // flop through one complex gate. A shared up or down enable with a fanout of eight cost
    // 0.6 ns at typical, half of the time between CLK and the register clock.
    logic [6:0] lower, upper, next;
    assign lower = {T[5:0], 1'b1};
    assign upper = {1'b0, T[6:1]};

    always_comb begin
        for (int i = 0; i < 7; i++)
            next[i] = (lower[i] && HI && !LO) || (T[i] && (upper[i] || HI || !LO));
    end

    always_ff @(posedge CLK_REGISTER or posedge RST) begin
        if (RST) begin
            T <= RESET_LEVEL;
            UP <= 1'b0;
            DN <= 1'b0;
        end else begin
            T <= next;
            UP <= HI && !LO && !T[6];
            DN <= LO && !HI && T[0];
        end
    end

    // binary state for the capacitor DACs
    assign CODE[2] = T[3];
    assign CODE[1] = (T[1] && !T[3]) || T[5];
    assign CODE[0] = (T[0] && !T[1]) || (T[2] && !T[3]) || (T[4] && !T[5]) || T[6];

    // bridge code, taken from the pins until the trim search is built
    always_ff @(posedge CLK or posedge RST) begin
        if (RST) begin
            CAL_DONE <= 1'b0;
            CC_TRIM <= START_CODE;
        end else begin
            CAL_DONE <= !CAL_EN;
            CC_TRIM <= START_CODE;
        end
    end

    assign CC = CAL_EN ? CC_TRIM : CC_PIN;
    assign CAL = 1'b0;
    assign CRST = 1'b0;
    assign HOLD = 1'b0;

endmodule
