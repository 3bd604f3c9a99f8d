// Self-checking bench of the sequencer driving the channel model

`timescale 1ns / 1ps

module sequencer_bench;

    localparam real PERIOD_NS = 25.0;
    localparam real SAMPLE_NS = 22.5;
    localparam real SETTLE_NS = 0.001;

    logic CLK = 1'b0;
    logic RST_N;
    logic steer_a, rst_a, hold_a, steer_b, rst_b, hold_b, half;
    real gm_current_ma = 0.0;
    real out_v;
    logic out_held;

    sequencer core (.*);
    channel_model channel (.*);

    int checks = 0;
    int failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20)
                $display("FAIL at %.3f ns: %s", $realtime, what);
        end
    endtask

    // what the bench expects: rising edges since release, and the period's own numbers
    int since_release = -1;
    realtime last_rise = 0.0, last_fall = 0.0;
    real high_ns = 12.5;
    real charge_before = 0.0;
    real expected_a_v, expected_b_v;
    logic half_before = 1'b0;

    function automatic bit same(input real first, input real second);
        return first - second < 1e-6 && second - first < 1e-6;
    endfunction

    function automatic bit running;
        return since_release >= 2;
    endfunction

    // every output against the phase table, and the rules that hold in any phase
    task automatic check_outputs(input string where);
        logic [6:0] want, seen;
        int period;
        period = since_release - 2;
        if (!running())
            want = 7'b0_0_1_0_0_1_1;
        else if (period % 2 == 0)
            want = {1'b1, 1'b1, !CLK, 1'b0, 1'b0, 1'b0, 1'b1};
        else
            want = {1'b0, 1'b0, 1'b0, 1'b1, 1'b1, !CLK, 1'b0};
        seen = {half, hold_b, rst_b, steer_b, hold_a, rst_a, steer_a};
        foreach (want[i])
            check(seen[i] === want[i], $sformatf("%s, period %0d: outputs (half hold_b rst_b steer_b hold_a rst_a steer_a) %b, not %b",
                                                 where, period, seen, want));

        check(steer_a ^ steer_b, {where, ": the gm is steered into exactly one half"});
        check(!(steer_a && hold_a) && !(steer_b && hold_b), {where, ": no half is steered while it holds"});
        check(!(hold_a && hold_b), {where, ": the mux selects one half at most"});
        check(half === hold_b, {where, ": HALF follows the half on the output"});
        if (running())
            check(!(steer_a && rst_a) && !(steer_b && rst_b), {where, ": no half is steered while in reset"});
    endtask

    // one CLK period: edges, a gm pulse clear of them, the sample point, and optionally RST_N
    task automatic period(input real charge, input real high, input real release_at, input real reset_at);
        fork
            rising_edge(charge, high);
            begin
                #5.0 gm_current_ma = charge / 10.0;
                #10.0 gm_current_ma = 0.0;
            end
            begin
                #(high);
                last_fall = $realtime;
                CLK = 1'b0;
                #(SETTLE_NS) check_outputs("after the falling edge");
            end
            begin
                #(SAMPLE_NS) check_sample();
            end
            if (release_at > 0.0) begin
                #(release_at);
                RST_N = 1'b1;
                since_release = 0;
                #(SETTLE_NS) check_outputs("after release");
            end
            if (reset_at > 0.0) begin
                #(reset_at);
                RST_N = 1'b0;
                since_release = -1;
                #(SETTLE_NS) check_outputs("after RST_N falls");
            end
            #(PERIOD_NS);
        join
    endtask

    // The half that integrated in the last period now holds, and its sample is
    // the pedestal plus the gain times that period's charge.
    task automatic rising_edge(input real charge, input real high);
        high_ns = high;
        last_rise = $realtime;
        CLK = 1'b1;
        if (since_release >= 0)
            since_release++;
        if (since_release == 2) begin
            expected_a_v = channel.pedestal_a_v;
            expected_b_v = channel.pedestal_b_v;
        end else if (running() && (since_release - 2) % 2 == 0)
            expected_b_v = channel.pedestal_b_v + channel.gain_b_v_per_pc * charge_before;
        else if (running())
            expected_a_v = channel.pedestal_a_v + channel.gain_a_v_per_pc * charge_before;
        charge_before = charge;

        #(SETTLE_NS);
        check_outputs("after the rising edge");
        if (running() && since_release > 2)
            check(half !== half_before, "HALF changes at every rising edge while running");
        half_before = half;
    endtask

    // the model holds a sample of the expected half each period after release
    task automatic check_sample;
        real want;
        if (!running()) begin
            check(!out_held, "no held sample is on the output in reset");
            return;
        end
        want = half ? expected_b_v : expected_a_v;
        check(out_held === 1'b1, "a held sample is on the output");
        check(out_v > want - 1e-9 && out_v < want + 1e-9,
              $sformatf("held sample of half %s is %.9f V, not %.9f V", half ? "B" : "A", out_v, want));
    endtask

    // edges of the outputs, watched from the first clock on
    bit watching = 1'b0;
    wire integrating_a = steer_a && !rst_a;
    wire integrating_b = steer_b && !rst_b;
    realtime window_a = 0.0, window_b = 0.0;
    realtime reset_a_rise = 0.0, reset_b_rise = 0.0;
    bit reset_a_from_release = 1'b0, reset_b_from_release = 1'b0;

    always @(posedge integrating_a) window_a = $realtime;
    always @(posedge integrating_b) window_b = $realtime;

    // each window runs from one rising edge to the next, whatever the duty cycle
    always @(negedge integrating_a)
        if (watching && RST_N)
            check(same($realtime - window_a, PERIOD_NS) && same($realtime, last_rise),
                  $sformatf("A's window of %.3f ns ends on a rising edge after one period", $realtime - window_a));
    always @(negedge integrating_b)
        if (watching && RST_N)
            check(same($realtime - window_b, PERIOD_NS) && same($realtime, last_rise),
                  $sformatf("B's window of %.3f ns ends on a rising edge after one period", $realtime - window_b));

    // steering moves only on a rising edge or with RST_N
    always @(steer_a, steer_b)
        if (watching)
            check(same($realtime, last_rise) || !RST_N, "the steering changes on a rising edge");

    // a reset opens on a falling edge while its half holds, and closes on a rising edge
    always @(posedge rst_a)
        if (watching && RST_N) begin
            check(same($realtime, last_fall) && CLK === 1'b0 && hold_a === 1'b1, "rst_a rises on a falling edge while A holds");
            reset_a_rise = $realtime;
            reset_a_from_release = 1'b0;
        end
    always @(posedge rst_b)
        if (watching && RST_N) begin
            check(same($realtime, last_fall) && CLK === 1'b0 && hold_b === 1'b1, "rst_b rises on a falling edge while B holds");
            reset_b_rise = $realtime;
            reset_b_from_release = 1'b0;
        end
    always @(negedge RST_N) begin
        reset_a_from_release = 1'b1;
        reset_b_from_release = 1'b1;
    end

    // The first window of A opens on the second rising edge after release,
    // when the synchronizer has passed RST_N on.
    always @(negedge rst_a)
        if (watching) begin
            check(same($realtime, last_rise), "rst_a falls on a rising edge");
            if (reset_a_from_release)
                check(since_release == 2, $sformatf("A starts on rising edge %0d after release, not the second", since_release));
            else
                check(same($realtime - reset_a_rise, PERIOD_NS - high_ns), "rst_a lasts the low half of the period");
        end
    always @(negedge rst_b)
        if (watching) begin
            check(same($realtime, last_rise), "rst_b falls on a rising edge");
            if (reset_b_from_release)
                check(since_release == 2, $sformatf("B leaves reset on rising edge %0d after release, not the second", since_release));
            else
                check(same($realtime - reset_b_rise, PERIOD_NS - high_ns), "rst_b lasts the low half of the period");
        end

    // each output changes at most once in a time step
    realtime changed [7];
    logic [6:0] outputs;
    assign outputs = {half, hold_b, rst_b, steer_b, hold_a, rst_a, steer_a};
    for (genvar i = 0; i < 7; i++) begin : glitch
        always @(outputs[i])
            if (watching) begin
                check($realtime != changed[i], $sformatf("output %0d changes twice at one time", i));
                changed[i] = $realtime;
            end
    end

    // charge of each period, spread over the full range of both polarities
    function automatic real charge_of(input int number);
        return channel.full_scale_charge_pc * ((number * 37) % 41 - 20) / 20.0;
    endfunction

    // each run: duty cycle, periods in reset, release and reset offsets in the period, periods run
    real run_high [5] = '{12.5, 10.0, 15.0, 12.5, 11.0};
    int run_wait [5] = '{4, 3, 2, 5, 3};
    real run_release [5] = '{14.0, 3.0, 24.0, 11.0, 19.0};
    int run_length [5] = '{24, 21, 22, 25, 30};
    real run_reset [5] = '{8.0, 20.0, 13.0, 17.0, 6.0};
    int number = 0;

    initial begin
        RST_N = 1'b0;
        wait (channel.loaded);
        #(SETTLE_NS) check_outputs("at power-up in reset");
        watching = 1'b1;

        foreach (run_high[run]) begin
            repeat (run_wait[run]) period(0.0, run_high[run], -1.0, -1.0);
            period(0.0, run_high[run], run_release[run], -1.0);
            repeat (run_length[run]) period(charge_of(number++), run_high[run], -1.0, -1.0);
            period(charge_of(number++), run_high[run], -1.0, run_reset[run]);

            // the clock stops for a while in reset
            #(SETTLE_NS) check_outputs("clock stopped in reset");
            #40.0 check_outputs("clock stopped in reset");
            #20.0;
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
