// Reset test of the sequencer: no output may be unknown once RST_N has gone low

`timescale 1ns / 1ps

module sequencer_reset;

    localparam real HALF_PERIOD_NS = 12.5;

    logic CLK;
    logic RST_N;
    logic steer_a, rst_a, hold_a, steer_b, rst_b, hold_b, half;

    sequencer core (.*);

    int unknowns = 0;
    int samples = 0;

    task automatic look(input string where);
        logic [6:0] outputs;
        outputs = {half, hold_b, rst_b, steer_b, hold_a, rst_a, steer_a};
        samples++;
        foreach (outputs[i])
            if ($isunknown(outputs[i])) begin
                unknowns++;
                if (unknowns <= 20)
                    $display("UNKNOWN at %.3f ns, %s: outputs (half hold_b rst_b steer_b hold_a rst_a steer_a) %b",
                             $realtime, where, outputs);
            end
    endtask

    // free-running CLK that the test can stop, read after every edge
    bit clock_on = 1'b0;
    bit reading = 1'b0;

    initial forever begin
        #(HALF_PERIOD_NS);
        if (clock_on)
            CLK = !CLK;
    end

    always @(CLK)
        if (reading)
            #0.001 look(RST_N ? "running" : "RST_N low, CLK running");

    // The clock and RST_N start unknown, as at power-up before the host drives
    // them, and the outputs are read from the moment RST_N is low.
    initial begin
        #5.0 RST_N = 1'b0;
        #0.001 look("RST_N low, CLK unknown");
        reading = 1'b1;
        #5.0 CLK = 1'b1;
        #5.0 CLK = 1'b0;
        clock_on = 1'b1;
        #100.0 RST_N = 1'b1;
        #0.001 look("release");
        #300.0;

        // reset at several points of the period, then a stopped clock
        for (int step = 0; step < 8; step++) begin
            #(3.0 + 6.25 * step) RST_N = 1'b0;
            #0.001 look("RST_N falls while running");
            #75.0 clock_on = 1'b0;
            #40.0 look("RST_N low, CLK stopped");
            clock_on = 1'b1;
            #7.0 RST_N = 1'b1;
            #0.001 look("release");
            #150.0;
        end

        $display("reset test: %0d samples of the 7 outputs", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
