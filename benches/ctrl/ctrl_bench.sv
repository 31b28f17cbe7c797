`timescale 1ps/1ps

module ctrl_bench;

    localparam int PERIOD_PS = 5000;
    localparam int UNIT_FF = 50;
    localparam int CAL_LIMIT_PS = 1_000_000;
    localparam int TRACK_LIMIT_CLOCKS = 4;
    localparam logic [6:0] RESET_LEVEL = 7'b0000111;

    // The kit's delay cells have no delay in their Verilog, so the bench makes the register clock
    // itself, delayed as the five cells delay it at slow_cold. bb_ctrl_logic is therefore the device
    // under test, and the reset test takes bb_ctrl whole.
    localparam int REGISTER_DELAY_PS = 2150;

    logic CLK = 1'b0;
    logic clk_register = 1'b0;
    logic RST_N = 1'b0;
    logic CAL_EN = 1'b1;
    logic [5:0] CC_PIN = 6'd0;
    logic HI, LO;
    logic [6:0] T;
    logic [2:0] CODE;
    logic UP, DN, RST, CAL, CRST, HOLD, CAL_DONE;
    logic [5:0] CC, CC_TRIM;

    int balance_ff = 1620;
    int offset_mv = 0;
    int tone_mv = 0;

    // directed comparator outputs in place of the plant's
    logic directed = 1'b0;
    logic directed_high = 1'b0;
    logic directed_low = 1'b0;
    logic plant_high, plant_low;
    assign HI = directed ? directed_high : plant_high;
    assign LO = directed ? directed_low : plant_low;

    always #(PERIOD_PS / 2) CLK = !CLK;
    initial begin
        #(REGISTER_DELAY_PS);
        forever #(PERIOD_PS / 2) clk_register = !clk_register;
    end

    bb_ctrl_logic dut (
        .CLK(CLK), .CLK_REGISTER(clk_register), .RST_N(RST_N), .HI(HI), .LO(LO), .CAL_EN(CAL_EN),
        .CC_PIN(CC_PIN), .T(T), .CODE(CODE), .UP(UP), .DN(DN), .CC(CC), .RST(RST), .CAL(CAL),
        .CRST(CRST), .HOLD(HOLD), .CAL_DONE(CAL_DONE), .CC_TRIM(CC_TRIM)
    );

    ctrl_plant plant (
        .CLK(CLK), .RST(RST), .CAL(CAL), .CRST(CRST), .HOLD(HOLD), .T(T), .CODE(CODE), .CC(CC),
        .balance_ff(balance_ff), .offset_mv(offset_mv), .tone_mv(tone_mv), .HI(plant_high), .LO(plant_low)
    );

    int failures = 0;
    int clocks_checked = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0d ns: %s", $time / 1000, what);
    endtask

    function automatic int ones(input logic [6:0] bits);
        ones = 0;
        for (int i = 0; i < 7; i++)
            if (bits[i] === 1'b1) ones++;
    endfunction

    function automatic logic [6:0] thermometer(input int level);
        thermometer = 7'((1 << level) - 1);
    endfunction

    // every clock
    // The decision is read 2 ns after CLK, before the register clock takes it, and the
    // outputs 3 ns after CLK, once it has.
    int level, level_before, lowest, highest, steps_up, steps_down;
    logic high_seen, low_seen;
    initial begin
        level_before = 3;
        lowest = 7;
        highest = 0;
        steps_up = 0;
        steps_down = 0;
    end

    always begin
        @(posedge CLK);
        #2000;
        high_seen = HI;
        low_seen = LO;
        #1000;
        check_clock();
    end

    task automatic check_clock();
        int expected;
        clocks_checked++;
        level = ones(T);

        if (T !== thermometer(level))
            fail($sformatf("T %b is not a thermometer code", T));
        if (CODE !== 3'(level))
            fail($sformatf("CODE %0d against T %b", CODE, T));

        if (RST === 1'b1) begin
            if (T !== RESET_LEVEL)
                fail($sformatf("T %b in reset, expected %b", T, RESET_LEVEL));
            if (UP !== 1'b0 || DN !== 1'b0)
                fail($sformatf("UP %b DN %b in reset", UP, DN));
        end else if (CAL === 1'b1) begin
            if (UP !== 1'b0 || DN !== 1'b0)
                fail($sformatf("UP %b DN %b while calibrating", UP, DN));
        end else begin
            expected = level_before;
            if (high_seen && !low_seen && level_before < 7) expected = level_before + 1;
            if (low_seen && !high_seen && level_before > 0) expected = level_before - 1;
            if (level != expected)
                fail($sformatf("state %0d after %0d with HI %b LO %b, expected %0d", level, level_before, high_seen, low_seen, expected));
            if (UP !== (level == level_before + 1))
                fail($sformatf("UP %b for a step from %0d to %0d", UP, level_before, level));
            if (DN !== (level == level_before - 1))
                fail($sformatf("DN %b for a step from %0d to %0d", DN, level_before, level));
            if (UP === 1'b1) steps_up++;
            if (DN === 1'b1) steps_down++;
            if (level < lowest) lowest = level;
            if (level > highest) highest = level;
        end

        if (CAL_EN && CC !== CC_TRIM)
            fail($sformatf("CC %0d against CC_TRIM %0d", CC, CC_TRIM));
        if (!CAL_EN && CC !== CC_PIN)
            fail($sformatf("CC %0d against CC_PIN %0d with CAL_EN low", CC, CC_PIN));
        if (!CAL_EN && (CAL !== 1'b0 || HOLD !== 1'b0))
            fail($sformatf("CAL %b HOLD %b with CAL_EN low", CAL, HOLD));

        level_before = level;
    endtask

    // times of RST_N's release, CAL_DONE and the first step
    longint released_at, done_at, first_step_at;
    always @(posedge CAL_DONE) if (done_at < 0) done_at = $time;
    always @(posedge UP or posedge DN) if (first_step_at < 0) first_step_at = $time;

    // Inputs change on the falling edge, away from the checks. RST_N is released 1 ns after a
    // rising edge, which leaves the synchroniser the longest wait.
    task automatic restart(input logic enable);
        @(negedge CLK);
        RST_N = 1'b0;
        CAL_EN = enable;
        repeat (4) @(posedge CLK);
        #1000;
        done_at = -1;
        first_step_at = -1;
        released_at = $time;
        RST_N = 1'b1;
    endtask

    // holds the plant's input and checks the state at an end after a run of HI or LO
    task automatic saturate(input int input_mv, input int end_level, input string mode);
        logic [6:0] end_code;
        end_code = thermometer(end_level);
        offset_mv = input_mv;
        tone_mv = 0;
        repeat (12) @(posedge CLK);
        repeat (10) begin
            @(posedge CLK);
            #2000;
            if (end_level == 7 && !(HI && !LO))
                fail($sformatf("%s: the plant gave HI %b LO %b, not a run of HI", mode, HI, LO));
            if (end_level == 0 && !(LO && !HI))
                fail($sformatf("%s: the plant gave HI %b LO %b, not a run of LO", mode, HI, LO));
            #1000;
            if (T !== end_code || CODE !== 3'(end_level))
                fail($sformatf("%s: T %b CODE %0d under the run, expected state %0d", mode, T, CODE, end_level));
            if (UP !== 1'b0 || DN !== 1'b0)
                fail($sformatf("%s: UP %b DN %b at state %0d", mode, UP, DN, end_level));
        end
    endtask

    task automatic trim(input int balance, input int expected);
        balance_ff = balance;
        offset_mv = 0;
        tone_mv = 0;
        restart(1'b1);
        #(CAL_LIMIT_PS + 200_000);

        if (done_at < 0)
            fail($sformatf("balance %0d fF: CAL_DONE did not rise", balance));
        else if (done_at - released_at > CAL_LIMIT_PS)
            fail($sformatf("balance %0d fF: CAL_DONE %0d ns after RST_N", balance, (done_at - released_at) / 1000));
        if (CC_TRIM !== 6'(expected) || CC !== 6'(expected))
            fail($sformatf("balance %0d fF: CC_TRIM %0d CC %0d, expected %0d", balance, CC_TRIM, CC, expected));
        if (CAL !== 1'b0 || RST !== 1'b0)
            fail($sformatf("balance %0d fF: CAL %b RST %b after the search", balance, CAL, RST));
        $display("balance %0d fF: trimmed to %0d, CAL_DONE %0d ns after RST_N", balance, CC_TRIM, (done_at - released_at) / 1000);

        // the loop after the search
        saturate(500, 7, $sformatf("tracking after the trim to %0d", expected));
        if (CC !== 6'(expected))
            fail($sformatf("balance %0d fF: CC moved to %0d while tracking", balance, CC));
    endtask

    // a CC_PIN change reaches CC at once in every phase
    task automatic set_pin(input logic [5:0] code);
        CC_PIN = code;
        #1;
        if (CC !== CC_PIN)
            fail($sformatf("CC %0d right after CC_PIN changed to %0d", CC, CC_PIN));
    endtask

    initial begin
        int cases [$];

        // trim cases, the balance as C_C units of 50 fF and a remainder
        cases = '{0, 1, 2, 7, 15, 16, 31, 32, 33, 40, 47, 48, 55, 62, 63};
        foreach (cases[i]) begin
            trim(cases[i] * UNIT_FF + 20, cases[i]);
            trim(cases[i] * UNIT_FF + 30, cases[i]);
        end
        trim(-20, 0);
        trim(63 * UNIT_FF + 45, 63);

        // pins with CAL_EN low
        offset_mv = 500;
        @(negedge CLK);
        CAL_EN = 1'b0;
        set_pin(6'd45);
        restart(1'b0);
        set_pin(6'd12);
        repeat (TRACK_LIMIT_CLOCKS) @(posedge CLK);
        #1000;
        if (first_step_at < 0)
            fail($sformatf("no step within %0d clocks of RST_N with CAL_EN low", TRACK_LIMIT_CLOCKS));
        if (done_at < 0)
            fail("CAL_DONE low with CAL_EN low");
        set_pin(6'd63);
        set_pin(6'd0);
        set_pin(6'd38);

        // ends of the state
        saturate(500, 7, "run of HI");
        saturate(-500, 0, "run of LO");
        saturate(500, 7, "run of HI from 0");

        // directed pairs, which hold the state
        offset_mv = 0;
        repeat (20) @(posedge CLK);
        directed = 1'b1;
        for (int pattern = 0; pattern < 32; pattern++) begin
            @(posedge CLK);
            #800;
            {directed_high, directed_low} = 2'((pattern * 7 + pattern / 4) % 4);
            @(negedge CLK);
            directed_high = 1'b0;
            directed_low = 1'b0;
        end
        directed = 1'b0;

        // a tone near full scale
        lowest = 7;
        highest = 0;
        steps_up = 0;
        steps_down = 0;
        offset_mv = 0;
        tone_mv = 330;
        repeat (400) @(posedge CLK);
        if (lowest > 1 || highest < 6)
            fail($sformatf("the tone took the state over %0d to %0d only", lowest, highest));
        if (steps_up < 20 || steps_down < 20)
            fail($sformatf("the tone gave %0d steps up and %0d down", steps_up, steps_down));

        // reset in the middle of tracking
        tone_mv = 0;
        RST_N = 1'b0;
        #1000;
        if (RST !== 1'b1 || T !== RESET_LEVEL || UP !== 1'b0 || DN !== 1'b0 || CAL_DONE !== 1'b0)
            fail($sformatf("RST %b T %b UP %b DN %b CAL_DONE %b 1 ns into a reset", RST, T, UP, DN, CAL_DONE));
        repeat (3) @(posedge CLK);

        if (clocks_checked < 5000)
            fail($sformatf("only %0d clocks checked", clocks_checked));
        $display("clocks checked: %0d", clocks_checked);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #100_000_000;
        $display("FAIL: the bench ran past 100 us");
        $fatal(1);
    end

endmodule
