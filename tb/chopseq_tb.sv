`timescale 1ns/1ps

module chopseq_tb;

    localparam real CLOCK_PERIOD = 31.25;
    localparam int ADC_WIDTH = 16;
    localparam int SUM_WIDTH = ADC_WIDTH + 10;
    localparam int OFFSET_COUNT = 3;
    localparam int WAIT_FLOOR = 640;
    localparam int ADC_TIMEOUT = 256;
    localparam real LSB = 1.8 / 2.0 ** ADC_WIDTH;
    localparam longint CODE_MAX = 2 ** (ADC_WIDTH - 1) - 1;
    localparam longint CODE_MIN = -(2 ** (ADC_WIDTH - 1));

    // after the 640-cycle floor the first sample keeps up to 0.14 code of a 0.9 V wake-up and a
    // sample after a toggle up to 0.03 code of a 1.8 V step, so each pair's (D0 - D1)/2 is held
    // to 0.5 code plus this margin
    localparam real MARGIN = 0.1;

    // cycles watched after done or error, longer than the configuration check, to catch a
    // late PD fall or adc_start
    localparam int TAIL = 700;

    // dut, front end and adc
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [7:0] cfg_period = 8'd32;
    logic [7:0] cfg_wait = 8'd20;
    logic [7:0] cfg_wake = 8'd20;
    logic [8:0] cfg_pairs = 9'd1;
    logic mute = 1'b0;
    real vin = 0.0;
    real vout;

    logic adc_valid;
    logic [ADC_WIDTH-1:0] adc_data;
    logic pd;
    logic chop;
    logic adc_start;
    logic [SUM_WIDTH-1:0] result;
    logic [SUM_WIDTH-1:0] offset;
    logic done;
    logic error;

    always #(CLOCK_PERIOD / 2.0) clk = !clk;

    chopseq #(
        .ADC_WIDTH(ADC_WIDTH),
        .OFFSET_COUNT(OFFSET_COUNT),
        .WAIT_FLOOR(WAIT_FLOOR),
        .ADC_TIMEOUT(ADC_TIMEOUT)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .cfg_period(cfg_period),
        .cfg_wait(cfg_wait),
        .cfg_wake(cfg_wake),
        .cfg_pairs(cfg_pairs),
        .adc_valid(adc_valid),
        .adc_data(adc_data),
        .pd(pd),
        .chop(chop),
        .adc_start(adc_start),
        .result(result),
        .offset(offset),
        .done(done),
        .error(error)
    );

    frontend_model front_end (
        .pd(pd),
        .chop(chop),
        .vin(vin),
        .vout(vout)
    );

    adc_model #(.ADC_WIDTH(ADC_WIDTH)) adc (
        .clk(clk),
        .adc_start(adc_start),
        .vin(vout),
        .mute(mute),
        .adc_valid(adc_valid),
        .adc_data(adc_data)
    );

    // records of one measurement, times in ns
    real request_time;
    real start_times[$];
    logic polarities[$];
    real accept_times[$];
    longint codes[$];
    real chop_edges[$];
    real pd_falls[$];
    real pd_rises[$];
    int done_count;
    int error_count;
    real done_time;
    real error_time;
    int strobe_faults;
    logic adc_start_last = 1'b0;

    // run-wide records
    logic released = 1'b0;
    int unknown_count = 0;
    real unknown_time;
    int pd_low_count = 0;
    real pd_low_time;

    // case tally
    int cases = 0;
    int failures = 0;
    string failed_names = "";

    // findings of the cases that cover every measurement
    string sums_reason = "";
    string phase_reason = "";
    string order_reason = "";
    string waits_reason = "";
    string end_reason = "";
    string flags_reason = "";

    task automatic report(input string name, input string reason);
        cases++;
        if (reason == "") begin
            $display("case %s pass", name);
        end else begin
            failures++;
            failed_names = {failed_names, " ", name};
            $display("case %s fail: %s", name, reason);
        end
    endtask

    task automatic note(inout string reason, input string finding);
        if (reason == "") reason = finding;
    endtask

    function automatic longint signed_sum(input logic [SUM_WIDTH-1:0] value);
        return longint'($signed(value));
    endfunction

    function automatic logic apart(input real value, input real expected, input real limit);
        return value - expected > limit || expected - value > limit;
    endfunction

    function automatic logic at_reset_values();
        return {pd, chop, adc_start, done, error} === 5'b10000 && result === '0 && offset === '0;
    endfunction

    function automatic string outputs();
        return $sformatf("pd %b chop %b adc_start %b done %b error %b result %h offset %h",
                         pd, chop, adc_start, done, error, result, offset);
    endfunction

    // monitors
    always @(negedge pd) if (released) pd_falls.push_back($realtime);
    always @(posedge pd) if (released) pd_rises.push_back($realtime);
    always @(chop) if (released) chop_edges.push_back($realtime);
    always @(posedge adc_start) start_times.push_back($realtime);

    always @(posedge done) begin
        done_count++;
        done_time = $realtime;
    end

    always @(posedge error) begin
        error_count++;
        error_time = $realtime;
    end

    // what the adc and the sequencer see at each rising edge
    always @(posedge clk) begin
        if (adc_start) begin
            polarities.push_back(chop);
            if (adc_start_last) strobe_faults++;
        end
        adc_start_last = adc_start;
        if (adc_valid) begin
            accept_times.push_back($realtime);
            codes.push_back(longint'($signed(adc_data)));
        end
        if (released && rst_n && (done || error) && !pd) begin
            if (pd_low_count == 0) pd_low_time = $realtime;
            pd_low_count++;
        end
    end

    // one $isunknown for each output, because Icarus 13.0 took the concatenation of all seven
    // for unknown partway through a run with every bit known
    always @(clk) begin
        if (released && ($isunknown(pd) || $isunknown(chop) || $isunknown(adc_start)
                         || $isunknown(result) || $isunknown(offset) || $isunknown(done)
                         || $isunknown(error))) begin
            if (unknown_count == 0) unknown_time = $realtime;
            unknown_count++;
        end
    end

    task automatic clear_records();
        start_times.delete();
        polarities.delete();
        accept_times.delete();
        codes.delete();
        chop_edges.delete();
        pd_falls.delete();
        pd_rises.delete();
        done_count = 0;
        error_count = 0;
        strobe_faults = 0;
    endtask

    // the flags of the last measurement must hold while idle
    task automatic idle(input int cycles);
        logic last_done;
        logic last_error;

        last_done = done;
        last_error = error;
        repeat (cycles) begin
            @(posedge clk);
            if (done != last_done || error != last_error) begin
                note(flags_reason, $sformatf("done or error changed at %0.3f ns while idle",
                                             $realtime));
            end
        end
    endtask

    task automatic begin_measurement(input int period, input int wait_count, input int wake,
                                     input int pairs, input real input_voltage);
        cfg_period = 8'(period);
        cfg_wait = 8'(wait_count);
        cfg_wake = 8'(wake);
        cfg_pairs = 9'(pairs);
        vin = input_voltage;
        clear_records();

        @(negedge clk) start = 1'b1;
        @(posedge clk) request_time = $realtime;
        @(negedge clk) start = 1'b0;
    endtask

    // one measurement, then a tail with the monitors on
    task automatic run(input int period, input int wait_count, input int wake, input int pairs,
                       input real input_voltage);
        int limit;
        int cycle;

        idle(TAIL);
        begin_measurement(period, wait_count, wake, pairs, input_voltage);
        limit = 3000 + pairs * 2000;
        for (cycle = 0; cycle < limit; cycle++) begin
            @(posedge clk);
            if (done || error) break;
        end
        repeat (TAIL) @(posedge clk);
    endtask

    function automatic real cycles_since_request(input real t);
        return (t - request_time) / CLOCK_PERIOD;
    endfunction

    // phase of an instant in the period counted from the request, or -1 off the clock grid
    function automatic int phase_of(input real t, input int period);
        real cycles;
        longint whole;
        cycles = cycles_since_request(t);
        whole = longint'($floor(cycles + 0.5));
        if (apart(cycles, whole, 1.0e-4)) return -1;
        return int'(whole % period);
    endfunction

    // checks that hold for every measurement that ran to done
    task automatic check_measurement(input string name, input int period, input int wait_count,
                                     input int wake, input int pairs);
        longint result_sum;
        longint offset_sum;
        int boundary;
        int count;
        int index;
        int pair;
        real gap;
        real floor_wait;
        real ripples;

        // after an odd N, CHOP is still high at the next start and falls with PD
        if (chop_edges.size() > 0 && pd_falls.size() > 0 && chop_edges[0] == pd_falls[0]) begin
            void'(chop_edges.pop_front());
        end

        // sums from the codes sent
        result_sum = 0;
        offset_sum = 0;
        count = codes.size();
        if (count != 2 * pairs) begin
            note(sums_reason, $sformatf("%s: %0d codes for %0d pairs", name, count, pairs));
        end
        if (polarities.size() != count) begin
            note(sums_reason, $sformatf("%s: %0d samples and %0d codes", name,
                                        polarities.size(), count));
        end else begin
            for (index = 0; index < count; index++) begin
                result_sum += polarities[index] ? -codes[index] : codes[index];
                offset_sum += codes[index];
            end
        end
        if (signed_sum(result) != result_sum || signed_sum(offset) != offset_sum) begin
            note(sums_reason, $sformatf("%s: result %0d and offset %0d half codes, %0d and %0d %s",
                                        name, signed_sum(result), signed_sum(offset),
                                        result_sum, offset_sum, "from the codes"));
        end

        // instants on the phase K + 1
        boundary = (OFFSET_COUNT + 1) % period;
        if (pd_falls.size() != 1) begin
            note(phase_reason, $sformatf("%s: PD fell %0d times", name, pd_falls.size()));
        end
        foreach (pd_falls[index]) begin
            if (phase_of(pd_falls[index], period) != boundary) begin
                note(phase_reason, $sformatf("%s: PD fell %0.3f cycles after the request", name,
                                             cycles_since_request(pd_falls[index])));
            end
        end
        foreach (chop_edges[index]) begin
            if (phase_of(chop_edges[index], period) != boundary) begin
                note(phase_reason, $sformatf("%s: CHOP edge %0.3f cycles after the request", name,
                                             cycles_since_request(chop_edges[index])));
            end
        end
        foreach (start_times[index]) begin
            if (phase_of(start_times[index], period) != boundary) begin
                note(phase_reason, $sformatf("%s: adc_start %0.3f cycles after the request", name,
                                             cycles_since_request(start_times[index])));
            end
        end
        if (strobe_faults != 0) begin
            note(phase_reason, $sformatf("%s: adc_start held for more than one cycle", name));
        end
        for (pair = 0; 2 * pair + 1 < start_times.size(); pair++) begin
            ripples = (start_times[2 * pair + 1] - start_times[2 * pair]) / front_end.RIPPLE_PERIOD;
            if (apart(ripples, $floor(ripples + 0.5), 1.0e-6)) begin
                note(phase_reason, $sformatf("%s: D0 and D1 of pair %0d %0.4f ripple periods apart",
                                             name, pair, ripples));
            end
        end

        // order D0 D1, D1 D0, ...
        if (start_times.size() != 2 * pairs) begin
            note(order_reason, $sformatf("%s: %0d adc_start strobes for %0d pairs", name,
                                         start_times.size(), pairs));
        end
        if (chop_edges.size() != pairs) begin
            note(order_reason, $sformatf("%s: %0d CHOP edges for %0d pairs", name,
                                         chop_edges.size(), pairs));
        end
        foreach (polarities[index]) begin
            if (polarities[index] != ((index / 2) % 2 != index % 2)) begin
                note(order_reason, $sformatf("%s: sample %0d taken with CHOP %0b", name, index,
                                             polarities[index]));
            end
        end

        // waits, each from its own event to the next adc_start
        if (pd_falls.size() == 1 && start_times.size() > 0) begin
            floor_wait = wake * period > WAIT_FLOOR ? wake * period : WAIT_FLOOR;
            gap = (start_times[0] - pd_falls[0]) / CLOCK_PERIOD;
            if (gap < floor_wait || gap >= floor_wait + period) begin
                note(waits_reason, $sformatf("%s: wake-up wait of %0.3f cycles for %0.0f", name,
                                             gap, floor_wait));
            end
        end
        floor_wait = wait_count * period > WAIT_FLOOR ? wait_count * period : WAIT_FLOOR;
        for (pair = 0; pair < chop_edges.size() && 2 * pair + 1 < start_times.size(); pair++) begin
            gap = (start_times[2 * pair + 1] - chop_edges[pair]) / CLOCK_PERIOD;
            if (gap < floor_wait || gap >= floor_wait + period) begin
                note(waits_reason, $sformatf("%s: chop wait of pair %0d %0.3f cycles for %0.0f",
                                             name, pair, gap, floor_wait));
            end
        end

        // toggle and next pair each at the first boundary after the sum of the sample before
        for (pair = 0; pair < chop_edges.size() && 2 * pair < accept_times.size(); pair++) begin
            gap = (chop_edges[pair] - accept_times[2 * pair]) / CLOCK_PERIOD;
            if (gap <= SUM_WIDTH || gap > SUM_WIDTH + period) begin
                note(waits_reason, $sformatf("%s: CHOP toggled %0.3f cycles after D%0d of pair %0d",
                                             name, gap, pair % 2, pair));
            end
        end
        for (pair = 1; 2 * pair < start_times.size() && 2 * pair <= accept_times.size(); pair++)
        begin
            gap = (start_times[2 * pair] - accept_times[2 * pair - 1]) / CLOCK_PERIOD;
            if (gap <= SUM_WIDTH || gap > SUM_WIDTH + period) begin
                note(waits_reason, $sformatf("%s: pair %0d started %0.3f cycles after %s", name,
                                             pair, gap, "the sample before"));
            end
        end

        // end of the measurement
        if (done_count != 1 || error_count != 0 || !done || error) begin
            note(end_reason, $sformatf("%s: %0d done and %0d error edges, done %0b error %0b", name,
                                       done_count, error_count, done, error));
        end
        if (!pd) begin
            note(end_reason, $sformatf("%s: PD low after done", name));
        end
        if (accept_times.size() > 0) begin
            if (pd_rises.size() != 1 || pd_rises[0] != accept_times[$]) begin
                note(end_reason, $sformatf("%s: PD not raised with the last adc_valid", name));
            end
            gap = (done_time - accept_times[$]) / CLOCK_PERIOD;
            if (done_count == 1 && (gap <= SUM_WIDTH || gap > SUM_WIDTH + 2)) begin
                note(end_reason, $sformatf("%s: done %0.3f cycles after the last adc_valid", name,
                                           gap));
            end
        end
    endtask

    // a measurement against the model: result within quantisation, offset removed
    task automatic measure_input(input string name, input int period, input int wait_count,
                                 input int wake, input int pairs, input real input_voltage);
        string reason;
        real expected;
        real measured;
        real ripple_codes;

        reason = "";
        run(period, wait_count, wake, pairs, input_voltage);
        check_measurement(name, period, wait_count, wake, pairs);

        if (!done || error) begin
            reason = $sformatf("done %0b error %0b", done, error);
        end else begin
            expected = front_end.GAIN * input_voltage / LSB;
            measured = signed_sum(result) / 2.0 / pairs;
            if (apart(measured, expected, 0.5 + MARGIN)) begin
                reason = $sformatf("result %0.3f codes a pair against %0.3f", measured, expected);
            end

            // the ripple does not reverse, so it stays in the offset
            ripple_codes = front_end.RIPPLE_AMPLITUDE / LSB;
            expected = front_end.OFFSET / LSB;
            measured = signed_sum(offset) / 2.0 / pairs;
            if (apart(measured, expected, 0.5 + ripple_codes + MARGIN)) begin
                note(reason, $sformatf("offset %0.3f codes a pair against %0.3f", measured,
                                       expected));
            end
        end
        report(name, reason);
    endtask

    // a measurement at either clamp of the adc
    task automatic measure_full_scale(input string name, input int pairs, input real input_voltage);
        string reason;
        longint expected;
        longint clamp;
        int index;

        reason = "";
        run(32, 20, 20, pairs, input_voltage);
        check_measurement(name, 32, 20, 20, pairs);

        foreach (codes[index]) begin
            clamp = polarities[index] == (input_voltage < 0.0) ? CODE_MAX : CODE_MIN;
            if (index < polarities.size() && codes[index] != clamp) begin
                note(reason, $sformatf("code %0d of sample %0d is off its clamp", codes[index],
                                       index));
            end
        end

        // N (2^15 - 1/2) in half codes
        expected = pairs * (CODE_MAX - CODE_MIN);
        if (input_voltage < 0.0) expected = -expected;
        if (!done || error) begin
            note(reason, $sformatf("done %0b error %0b", done, error));
        end else if (signed_sum(result) != expected || signed_sum(offset) != -pairs) begin
            note(reason, $sformatf("result %0d and offset %0d half codes, expected %0d and %0d",
                                   signed_sum(result), signed_sum(offset), expected, -pairs));
        end
        report(name, reason);
    endtask

    // a configuration that must be refused with PD left high
    task automatic refuse(input string name, input int period, input int wait_count, input int wake,
                          input int pairs, input int latest);
        string reason;
        real delay;

        run(32, 20, 20, 1, 0.0);
        check_measurement({name, "_lead"}, 32, 20, 20, 1);

        reason = "";
        run(period, wait_count, wake, pairs, 0.0);
        if (!error || error_count != 1) begin
            reason = $sformatf("error %0b after %0d error edges", error, error_count);
        end else begin
            delay = (error_time - request_time) / CLOCK_PERIOD;
            if (delay > latest) begin
                reason = $sformatf("error raised %0.3f cycles after the request", delay);
            end
        end
        if (pd_falls.size() != 0 || !pd) note(reason, "PD fell");
        if (start_times.size() != 0) begin
            note(reason, $sformatf("%0d adc_start strobes", start_times.size()));
        end
        if (done || done_count != 0) note(reason, "done raised");
        report(name, reason);
    endtask

    initial begin
        string reason;
        real delay;
        int pulses;
        int cycle;

        // reset
        repeat (5) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        released = 1'b1;
        reason = "";
        repeat (50) begin
            @(posedge clk);
            if (!at_reset_values()) note(reason, outputs());
        end
        report("reset_values", reason);

        // inputs of both signs, small and near full scale, offset of 150 mV at the output
        measure_input("input_zero", 32, 20, 20, 4, 0.0);
        measure_input("input_plus_small", 32, 21, 25, 3, 30.0e-6);
        measure_input("input_minus_small", 64, 10, 12, 2, -30.0e-6);
        measure_input("input_plus_mid", 32, 30, 20, 1, 8.0e-3);
        measure_input("input_plus_large", 32, 20, 20, 4, 22.0e-3);
        measure_input("input_minus_large", 64, 11, 10, 5, -22.0e-3);

        // both clamps
        measure_full_scale("full_scale_plus_255", 255, 40.0e-3);
        measure_full_scale("full_scale_minus_255", 255, -40.0e-3);
        measure_full_scale("full_scale_plus_5", 5, 40.0e-3);
        measure_full_scale("full_scale_minus_5", 5, -40.0e-3);

        // refused configurations, at the request or after the check of the shorter wait
        refuse("refuse_pairs_0", 32, 20, 20, 0, 0);
        refuse("refuse_pairs_256", 32, 20, 20, 256, 0);
        refuse("refuse_pairs_511", 32, 20, 20, 511, 0);
        refuse("refuse_period_3", 3, 20, 20, 4, 0);
        refuse("refuse_period_0", 0, 20, 20, 4, 0);
        refuse("refuse_wait_0", 32, 0, 20, 4, 0);
        refuse("refuse_wake_0", 32, 20, 0, 4, 0);
        refuse("refuse_wait_19", 32, 19, 25, 4, WAIT_FLOOR);
        refuse("refuse_wake_19", 32, 25, 19, 4, WAIT_FLOOR);
        measure_input("accept_wait_20", 32, 20, 25, 1, 5.0e-3);

        // adc time-out
        mute = 1'b1;
        run(32, 20, 20, 2, 5.0e-3);
        reason = "";
        if (!error || error_count != 1 || done) begin
            reason = $sformatf("error %0b after %0d edges, done %0b", error, error_count, done);
        end else if (start_times.size() != 1) begin
            reason = $sformatf("%0d adc_start strobes", start_times.size());
        end else begin
            delay = (error_time - start_times[0]) / CLOCK_PERIOD;
            if (delay < ADC_TIMEOUT || delay > ADC_TIMEOUT + 1) begin
                reason = $sformatf("error %0.3f cycles after adc_start", delay);
            end
        end
        if (!pd || pd_rises.size() != 1 || pd_rises[0] != error_time) begin
            note(reason, "PD not raised with error");
        end
        report("adc_timeout", reason);
        mute = 1'b0;

        // start pulses during a measurement, the last one held past done
        reason = "";
        pulses = 0;
        idle(TAIL);
        begin_measurement(32, 20, 20, 3, 10.0e-3);
        repeat (100) @(negedge clk);
        start = 1'b1;
        @(negedge clk) start = 1'b0;
        pulses++;
        for (cycle = 0; cycle < WAIT_FLOOR + 100 && pd; cycle++) @(negedge clk);
        while (!pd && pulses < 16) begin
            for (cycle = 0; cycle < 251 && !pd; cycle++) @(negedge clk);
            if (!pd) begin
                start = 1'b1;
                @(negedge clk) start = 1'b0;
                pulses++;
            end
        end
        start = 1'b1;
        for (cycle = 0; cycle < 100 && !done; cycle++) @(negedge clk);
        repeat (100) @(negedge clk);
        start = 1'b0;
        repeat (TAIL) @(posedge clk);
        check_measurement("start_ignored", 32, 20, 20, 3);
        if (pulses < 4) begin
            reason = $sformatf("%0d start pulses during the measurement", pulses);
        end else if (done_count != 1 || pd_falls.size() != 1 || start_times.size() != 6) begin
            reason = $sformatf("%0d done edges, %0d PD falls, %0d adc_start strobes", done_count,
                               pd_falls.size(), start_times.size());
        end else if (apart(signed_sum(result) / 6.0, front_end.GAIN * 10.0e-3 / LSB,
                           0.5 + MARGIN)) begin
            reason = $sformatf("result %0d half codes", signed_sum(result));
        end
        report("start_ignored", reason);

        // reset off the clock edges, with CHOP high, a conversion pending and a sum half added
        reason = "";
        idle(TAIL);
        begin_measurement(32, 20, 20, 4, 12.0e-3);
        for (cycle = 0; cycle < 3000 && start_times.size() < 2; cycle++) @(posedge clk);
        repeat (30) @(negedge clk);
        if (!chop || !dut.adding) note(reason, "CHOP low or no sum running before the reset");
        #7.0 rst_n = 1'b0;
        #1.0;
        if (!at_reset_values()) note(reason, outputs());
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        repeat (3000) @(posedge clk);
        if (pd_falls.size() != 1 || start_times.size() != 2 || done_count != 0
                || error_count != 0) begin
            note(reason, "the sequence went on after reset");
        end
        measure_input("reset_midway_after", 32, 20, 20, 2, 15.0e-3);
        if (!done || error) note(reason, "no correct measurement after reset");
        report("reset_midway", reason);

        // every measurement
        report("sums_match_codes", sums_reason);
        report("samples_on_phase", phase_reason);
        report("pair_order", order_reason);
        report("wait_lengths", waits_reason);
        if (pd_low_count != 0) begin
            note(end_reason, $sformatf("PD low with done or error at %0.3f ns", pd_low_time));
        end
        report("pd_high_at_end", end_reason);
        report("flags_held", flags_reason);
        reason = "";
        if (unknown_count != 0) begin
            reason = $sformatf("%0d clock edges with an unknown output, first at %0.3f ns",
                               unknown_count, unknown_time);
        end
        report("no_unknown", reason);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        if (failures != 0) $display("failed:%s", failed_names);
        $finish;
    end

    // stop a bench that hangs in simulated time
    initial begin
        #50.0e6;
        $display("bench stopped at %0.0f ns", $realtime);
        $finish;
    end

endmodule
