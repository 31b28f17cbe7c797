`timescale 1ps / 1fs

module bb_model;

    localparam real PI = 3.14159265358979;
    localparam real SECOND = 1e12;

    // element
    real r_m, l_m, c_m;

    // bridge and DAC, VP settling to each DAC step and relaxing to VCM through its bias path
    real level_step, residual, dac_delay, dac_settle, vp_time;

    // TIA, VT - VCM = H(s) (VP - VCM) - Z(s) i_in, each a ratio of polynomials in s / (2 pi 10 MHz)
    localparam real SCALE = 2.0 * PI * 10e6;
    localparam int ORDER = 4;
    int follow_order, transimpedance_order;
    real follow_numerator[ORDER + 1], follow_denominator[ORDER];
    real transimpedance_numerator[ORDER + 1], transimpedance_denominator[ORDER];

    // stage 2
    real stage2_gain, stage2_frequency, stage2_q, stage2_offset, v2_low, v2_high;

    // quantizer, thresholds from VCM at states 0, 3 and 7
    real high_at[3], low_at[3];
    real decision_time, regeneration, register_delay, logic_setup;

    // noise densities
    real tia_noise, source_noise, stage2_noise;
    int noise_on = 0;
    int unsigned seed = 1;

    // stimulus
    real tone_frequency = 5e6, tone_amplitude = 0, tone_phase = 0, tone_start = 0;
    int cycles = 1024;
    real clock_period = 5e-9;
    string record_name = "state.txt";

    // state
    localparam int STATES = 2 * ORDER + 6;
    localparam int MOTIONAL = 0, FOLLOW = 2, TRANSIMPEDANCE = 2 + ORDER, STAGE2 = 2 + 2 * ORDER, VP = 4 + 2 * ORDER;
    localparam int DAC = 5 + 2 * ORDER;
    real state[STATES];
    real now = 0;
    real noise_current = 0, noise_voltage = 0;
    longint unsigned random_state;

    logic CLK = 0, CLK_REGISTER = 0, RST_N = 0, HI = 0, LO = 0;
    logic [6:0] T;
    logic [2:0] CODE;
    logic UP, DN, RST, CAL, CRST, HOLD, CAL_DONE;
    logic [5:0] CC, CC_TRIM;

    bb_ctrl_logic controller (
        .CLK, .CLK_REGISTER, .RST_N, .HI, .LO, .CAL_EN(1'b0), .CC_PIN(6'd0),
        .T, .CODE, .UP, .DN, .CC, .RST, .CAL, .CRST, .HOLD, .CAL_DONE, .CC_TRIM
    );

    function automatic real required(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("model: +%s is missing", name);
            $fatal(1);
        end
        return value;
    endfunction

    function automatic real optional(string name, real fallback);
        real value;
        return $value$plusargs({name, "=%f"}, value) ? value : fallback;
    endfunction

    // seeded white noise
    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 7;
        random_state ^= random_state << 17;
        return (real'(random_state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
    endfunction

    function automatic real source(real time_s);
        if (time_s < tone_start) return 0;
        return tone_amplitude * $sin(2.0 * PI * tone_frequency * (time_s - tone_start) + tone_phase * PI / 180.0);
    endfunction

    function automatic real clip(real value, real low, real high);
        return value < low ? low : value > high ? high : value;
    endfunction

    // a ratio of polynomials in companion form, with its states from index `first`
    function automatic void filter_rate(
        input int order, input real numerator[ORDER + 1], input real denominator[ORDER],
        input real value[STATES], input int first, input real drive, inout real rate[STATES], output real response
    );
        real direct, feedback;
        direct = order > 0 ? numerator[order] : 0;
        feedback = 0;
        response = direct * drive;
        for (int k = 0; k < order; k++) begin
            feedback += denominator[k] * value[first + k];
            response += (numerator[k] - direct * denominator[k]) * value[first + k];
            if (k < order - 1) rate[first + k] = SCALE * value[first + k + 1];
        end
        rate[first + order - 1] = SCALE * (drive - feedback);
    endfunction

    // node equations, all voltages from VCM
    function automatic void slopes(input real time_s, input real value[STATES], output real rate[STATES]);
        real input_current, follow, transimpedance, tia_output, stage2_omega;
        foreach (rate[i]) rate[i] = 0;
        rate[DAC] = -value[DAC] / vp_time;
        rate[VP] = (value[DAC] - value[VP]) / dac_settle;
        input_current = value[MOTIONAL] + noise_current - residual * rate[VP];
        rate[MOTIONAL] = (source(time_s) - value[VP] - r_m * value[MOTIONAL] - value[MOTIONAL + 1] / c_m) / l_m;
        rate[MOTIONAL + 1] = value[MOTIONAL];
        filter_rate(follow_order, follow_numerator, follow_denominator, value, FOLLOW, value[VP], rate, follow);
        filter_rate(transimpedance_order, transimpedance_numerator, transimpedance_denominator, value, TRANSIMPEDANCE,
                    input_current, rate, transimpedance);
        tia_output = follow - transimpedance + noise_voltage;
        stage2_omega = 2.0 * PI * stage2_frequency;
        rate[STAGE2] = value[STAGE2 + 1];
        rate[STAGE2 + 1] = stage2_omega * stage2_omega * (stage2_offset - stage2_gain * tia_output - value[STAGE2])
                           - stage2_omega / stage2_q * value[STAGE2 + 1];
    endfunction

    // fourth-order Runge-Kutta steps of at most 100 ps up to the given time
    task automatic advance_to(real target);
        real k1[STATES], k2[STATES], k3[STATES], k4[STATES], probe[STATES];
        real step;
        int count;
        if (target <= now) return;
        count = int'($ceil((target - now) / 100e-12));
        step = (target - now) / count;
        repeat (count) begin
            if (noise_on != 0) begin
                noise_current = $sqrt(tia_noise ** 2 + source_noise ** 2) * gaussian() / $sqrt(2.0 * step);
                noise_voltage = stage2_noise * gaussian() / $sqrt(2.0 * step);
            end
            slopes(now, state, k1);
            foreach (probe[i]) probe[i] = state[i] + 0.5 * step * k1[i];
            slopes(now + 0.5 * step, probe, k2);
            foreach (probe[i]) probe[i] = state[i] + 0.5 * step * k2[i];
            slopes(now + 0.5 * step, probe, k3);
            foreach (probe[i]) probe[i] = state[i] + step * k3[i];
            slopes(now + step, probe, k4);
            foreach (state[i]) state[i] += step / 6.0 * (k1[i] + 2.0 * k2[i] + 2.0 * k3[i] + k4[i]);

            // stage 2 stops at its output swing without winding up
            if (state[STAGE2] < v2_low || state[STAGE2] > v2_high) begin
                state[STAGE2] = clip(state[STAGE2], v2_low, v2_high);
                state[STAGE2 + 1] = 0;
            end
            now += step;
        end
    endtask

    function automatic real threshold(real at[3], int level);
        return level <= 3 ? at[0] + (at[1] - at[0]) * level / 3.0 : at[1] + (at[2] - at[1]) * (level - 3) / 4.0;
    endfunction

    // A decision that settles later than the register edge less the input logic and setup is not
    // registered, and the comparators reset before the next edge, so the step waits for the next decision.
    function automatic logic decided(real overdrive);
        real settle;
        if (overdrive <= 0) return 1'b0;
        settle = decision_time + regeneration * $ln(1e-3 / overdrive);
        return settle + logic_setup <= register_delay;
    endfunction

    function automatic int level_of(logic [6:0] code);
        int count = 0;
        for (int i = 0; i < 7; i++) count += code[i];
        return count;
    endfunction

    int dac_level = 3;

    task automatic drive_dac();
        state[DAC] += level_step * (level_of(T) - dac_level);
        dac_level = level_of(T);
    endtask

    int record, clock_count = 0, late_count = 0;
    bit ready = 0;
    real half_period, reset_release;

    initial begin
        r_m = required("r_m");
        l_m = required("l_m");
        c_m = required("c_m");
        level_step = required("level_step");
        residual = required("residual");
        dac_delay = required("dac_delay");
        dac_settle = required("dac_settle");
        vp_time = required("vp_time");
        follow_order = int'(required("follow_order"));
        transimpedance_order = int'(required("transimpedance_order"));
        if (follow_order < 1 || follow_order > ORDER || transimpedance_order < 1 || transimpedance_order > ORDER) begin
            $display("model: filter orders must lie within 1 to %0d", ORDER);
            $fatal(1);
        end
        for (int k = 0; k <= ORDER; k++) begin
            follow_numerator[k] = optional($sformatf("follow_numerator%0d", k), 0);
            transimpedance_numerator[k] = optional($sformatf("transimpedance_numerator%0d", k), 0);
        end
        for (int k = 0; k < ORDER; k++) begin
            follow_denominator[k] = optional($sformatf("follow_denominator%0d", k), 0);
            transimpedance_denominator[k] = optional($sformatf("transimpedance_denominator%0d", k), 0);
        end
        stage2_gain = required("stage2_gain");
        stage2_frequency = required("stage2_frequency");
        stage2_q = required("stage2_q");
        stage2_offset = optional("stage2_offset", 0);
        v2_low = required("v2_low");
        v2_high = required("v2_high");
        high_at[0] = required("high_0");
        high_at[1] = required("high_3");
        high_at[2] = required("high_7");
        low_at[0] = required("low_0");
        low_at[1] = required("low_3");
        low_at[2] = required("low_7");
        decision_time = required("decision_time");
        regeneration = required("regeneration");
        register_delay = required("register_delay");
        logic_setup = required("logic_setup");
        tia_noise = optional("tia_noise", 0);
        source_noise = optional("source_noise", 0);
        stage2_noise = optional("stage2_noise", 0);
        noise_on = int'(optional("noise", 0));
        seed = int'(optional("seed", 1));
        tone_frequency = optional("tone_frequency", tone_frequency);
        tone_amplitude = optional("tone_amplitude", 0);
        tone_phase = optional("tone_phase", 0);
        tone_start = optional("tone_start", 0);
        cycles = int'(optional("cycles", cycles));
        clock_period = optional("clock_period", clock_period);
        reset_release = optional("reset_release", 20e-9);
        void'($value$plusargs("record=%s", record_name));
        random_state = 64'h9E3779B97F4A7C15 ^ longint'(seed);
        half_period = clock_period / 2;
        foreach (state[i]) state[i] = 0;
        record = $fopen(record_name, "w");
        if (record == 0) begin
            $display("model: cannot write %s", record_name);
            $fatal(1);
        end
        ready = 1;
    end

    // clocks from the first rising edge at one period, the register clock a delayed copy of CLK
    initial begin
        wait (ready);
        #(clock_period * SECOND);
        forever begin
            CLK = 1;
            #(half_period * SECOND);
            CLK = 0;
            #(half_period * SECOND);
        end
    end

    initial begin
        wait (ready);
        #((clock_period + register_delay) * SECOND);
        forever begin
            advance_to($realtime / SECOND);
            CLK_REGISTER = 1;
            #(half_period * SECOND);
            CLK_REGISTER = 0;
            #(half_period * SECOND);
        end
    end

    initial begin
        wait (ready);
        #((clock_period + register_delay + dac_delay) * SECOND);
        forever begin
            advance_to($realtime / SECOND);
            drive_dac();
            #(clock_period * SECOND);
        end
    end

    initial begin
        wait (ready);
        #(reset_release * SECOND);
        RST_N = 1;
    end

    // the state as the transistor benches sample it, 4 ns after each rising edge
    initial begin
        wait (ready);
        #((clock_period + 4e-9) * SECOND);
        forever begin
            advance_to($realtime / SECOND);
            $fwrite(record, "%.6e %0d %0d %0d %.6e %.6e\n", now, level_of(T), int'(UP), int'(DN), state[STAGE2], state[VP]);
            clock_count++;
            if (clock_count == cycles) begin
                $fclose(record);
                $display("clocks = %0d", clock_count);
                $display("late_decisions = %0d", late_count);
                $finish;
            end
            #(clock_period * SECOND);
        end
    end

    // comparators fire on the rising edge and reset on the falling one
    always @(posedge CLK) begin
        int level;
        real v2, high_threshold, low_threshold;
        advance_to($realtime / SECOND);
        level = int'(CODE);
        v2 = state[STAGE2];
        high_threshold = threshold(high_at, level);
        low_threshold = threshold(low_at, level);
        HI = decided(v2 - high_threshold);
        LO = decided(low_threshold - v2);
        if ((v2 > high_threshold && !HI) || (v2 < low_threshold && !LO)) late_count++;
    end

    always @(negedge CLK) begin
        HI = 0;
        LO = 0;
    end

endmodule
