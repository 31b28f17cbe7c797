`timescale 1ps/1ps

module ctrl_reset;

    localparam int PERIOD_PS = 5000;

    // CAL_EN is a strap and is always driven. CC_PIN is left unknown while CAL_EN is high, since the
    // search then sets C_C, and HI and LO are unknown until RST_N is released, since the comparators
    // may hold anything before their first decision. After the release they decide at every clock,
    // and the test drives them low.
    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic CAL_EN = 1'b1;
    logic [5:0] CC_PIN = 6'bx;
    logic HI = 1'bx;
    logic LO = 1'bx;
    logic [6:0] T;
    logic [2:0] CODE;
    logic UP, DN, RST, CAL, CRST, HOLD, CAL_DONE;
    logic [5:0] CC, CC_TRIM;

    always #(PERIOD_PS / 2) CLK = !CLK;

    bb_ctrl dut (
        .CLK(CLK), .RST_N(RST_N), .HI(HI), .LO(LO), .CAL_EN(CAL_EN), .CC_PIN(CC_PIN), .T(T), .CODE(CODE),
        .UP(UP), .DN(DN), .CC(CC), .RST(RST), .CAL(CAL), .CRST(CRST), .HOLD(HOLD), .CAL_DONE(CAL_DONE),
        .CC_TRIM(CC_TRIM)
    );

    int unknown_outputs = 0;

    task automatic count(input string name, input logic [6:0] value, input int width, input string when);
        int unknown;
        unknown = 0;
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) unknown++;
        if (unknown > 0)
            $display("UNKNOWN %s: %0d bits of %s", when, unknown, name);
        unknown_outputs += unknown;
    endtask

    task automatic count_all(input string when);
        count("T", T, 7, when);
        count("CODE", 7'(CODE), 3, when);
        count("UP", 7'(UP), 1, when);
        count("DN", 7'(DN), 1, when);
        count("CC", 7'(CC), 6, when);
        count("RST", 7'(RST), 1, when);
        count("CAL", 7'(CAL), 1, when);
        count("CRST", 7'(CRST), 1, when);
        count("HOLD", 7'(HOLD), 1, when);
        count("CAL_DONE", 7'(CAL_DONE), 1, when);
        count("CC_TRIM", 7'(CC_TRIM), 6, when);
    endtask

    initial begin
        // held in reset from power-up, both modes
        repeat (5) @(posedge CLK);
        #1000;
        count_all("in reset with CAL_EN high");
        CAL_EN = 1'b0;
        CC_PIN = 6'd21;
        #1000;
        count_all("in reset with CAL_EN low");

        // released with CAL_EN low
        @(negedge CLK);
        HI = 1'b0;
        LO = 1'b0;
        RST_N = 1'b1;
        repeat (10) @(posedge CLK);
        #1000;
        count_all("tracking with CAL_EN low");

        // released with CAL_EN high, through the search
        @(negedge CLK);
        RST_N = 1'b0;
        CAL_EN = 1'b1;
        CC_PIN = 6'bx;
        HI = 1'bx;
        LO = 1'bx;
        repeat (5) @(posedge CLK);
        #1000;
        count_all("in reset again with CAL_EN high");
        @(negedge CLK);
        HI = 1'b0;
        LO = 1'b0;
        RST_N = 1'b1;
        repeat (20) @(posedge CLK);
        #1000;
        count_all("searching");
        repeat (200) @(posedge CLK);
        #1000;
        count_all("tracking after the search");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
