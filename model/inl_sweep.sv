// Interleaved linearity sweep of the channel model, run by the sequencer

`timescale 1ns / 1ps

module inl_sweep;

    localparam real PERIOD_NS = 25.0;
    localparam real FULL_SCALE_V = 2.0;
    localparam int STEPS = 40;
    localparam int POINTS = STEPS + 1;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic steer_a, rst_a, hold_a, steer_b, rst_b, hold_b, half;
    real gm_current_ma = 0.0;
    real out_v;
    logic out_held;

    sequencer sequencer (.*);
    channel_model channel (.*);

    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // charge of each running period, A in the even ones, and the samples read back
    real charges [$];
    real samples [$];

    // The gm current is a 10 ns pulse in the middle of the window, well clear of
    // the CLK edges at which the steering changes.
    task automatic run_period(input real charge, input bit into_a);
        @(posedge CLK);
        #5.0;
        if (steer_a !== into_a || steer_b !== !into_a)
            $fatal(1, "inl_sweep: the steering at %0t is not the one the sweep expects", $realtime);
        gm_current_ma = charge / 10.0;
        #10.0 gm_current_ma = 0.0;
        #7.5;
        if (!out_held)
            $fatal(1, "inl_sweep: no held sample at %0t", $realtime);
        samples.push_back(out_v);
    endtask

    real scale, midscale, pedestal_a, pedestal_b;
    int idle_a, idle_b, mid_a, sweep_start;

    initial begin
        wait (channel.loaded);
        scale = channel.full_scale_charge_pc;
        if (!$value$plusargs("midscale_pc=%f", midscale))
            midscale = scale / 2.0;

        // idle, mid-scale on each half (half of full scale unless +midscale_pc= gives the charge), idle, then the sweep of both halves
        repeat (8) charges.push_back(0.0);
        idle_a = charges.size() - 2;
        idle_b = charges.size() - 1;
        mid_a = charges.size();
        charges.push_back(midscale);
        charges.push_back(midscale);
        repeat (8) charges.push_back(0.0);
        sweep_start = charges.size();
        // the charge of a photomultiplier pulse is never negative: 0 to full scale
        for (int point = 0; point < POINTS; point++) begin
            charges.push_back(scale * point / STEPS);
            charges.push_back(scale * point / STEPS);
        end
        charges.push_back(0.0);

        // The sequencer releases on the second rising edge after RST_N, and the
        // sample of a period is read in the next one, when its half is selected.
        repeat (3) @(negedge CLK);
        RST_N = 1'b1;
        @(posedge CLK);
        foreach (charges[period])
            run_period(charges[period], period % 2 == 0);

        // samples[p + 1] holds the sample of the half that took charges[p]
        pedestal_a = samples[idle_a + 1];
        pedestal_b = samples[idle_b + 1];
        report();
        $finish;
    end

    // one best-fit line through both halves, each less its own pedestal
    real x [$], y [$];

    task automatic report;
        real sum_x, sum_y, sum_xx, sum_xy, slope, intercept, deviation, worst;
        int count;
        for (int period = sweep_start; period < sweep_start + 2 * POINTS; period++) begin
            x.push_back(charges[period]);
            y.push_back(samples[period + 1] - (period % 2 == 0 ? pedestal_a : pedestal_b));
        end
        count = x.size();
        sum_x = 0.0;
        sum_y = 0.0;
        sum_xx = 0.0;
        sum_xy = 0.0;
        foreach (x[i]) begin
            sum_x += x[i];
            sum_y += y[i];
            sum_xx += x[i] * x[i];
            sum_xy += x[i] * y[i];
        end
        slope = (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x * sum_x);
        intercept = (sum_y - slope * sum_x) / count;
        worst = 0.0;
        foreach (x[i]) begin
            deviation = y[i] - (slope * x[i] + intercept);
            if ($test$plusargs("curve"))
                $display("curve %s %.6f %.6f", (sweep_start + i) % 2 == 0 ? "a" : "b", x[i], 100.0 * deviation / FULL_SCALE_V);
            if (deviation < 0.0)
                deviation = -deviation;
            if (deviation > worst)
                worst = deviation;
        end
        $display("inl_pct = %.6f", 100.0 * worst / FULL_SCALE_V);
        $display("midscale_a_v = %.9f", samples[mid_a + 1]);
        $display("midscale_b_v = %.9f", samples[mid_a + 2]);
    endtask

endmodule
