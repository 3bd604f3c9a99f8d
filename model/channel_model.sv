// Real-number model of the interleaved channel. Each half integrates the gm
// current while it is steered, takes its sample at the rising edge of its hold,
// and is cleared by its reset but for a fraction of that sample. A sample leaves
// the channel as its pedestal plus the swing x above it, bent by the residual of
// its own mux branch: out = pedestal + x (1 + m2 x + m3 x^2).

`timescale 1ns / 1ps

module channel_model (
    input  logic steer_a,
    input  logic rst_a,
    input  logic hold_a,
    input  logic steer_b,
    input  logic rst_b,
    input  logic hold_b,
    input  logic half,
    input  real  gm_current_ma,
    output real  out_v,
    output logic out_held
);

    // parameters, in the file's names and units
    real gain_a_v_per_pc, gain_b_v_per_pc;
    real pedestal_a_v, pedestal_b_v;
    real k2_a, k3_a, k2_b, k3_b;
    real residue_a, residue_b;
    real comp_m2_a, comp_m3_a, comp_m2_b, comp_m3_b;
    real half_gain_diff_3sigma, half_offset_diff_3sigma_v;
    real full_scale_charge_pc;
    logic loaded = 1'b0;

    // mux branch around the half's pedestal: x is the swing above it
    function automatic real mux(input real x, input real m2, input real m3);
        return x * (1.0 + m2 * x + m3 * x * x);
    endfunction

    // integrator and track-and-hold: charge in, held sample out
    function automatic real response(input real charge, input real gain, input real k2, input real k3);
        return gain * charge + k2 * charge * charge + k3 * charge * charge * charge;
    endfunction

    // each half's pedestal and gain, with the die's half-to-half difference
    real pedestal_die_a_v, pedestal_die_b_v;
    real gain_die_a, gain_die_b;

    // state of each half: charge, carry from the last sample, and the held swing
    real charge_a_pc = 0.0, charge_b_pc = 0.0;
    real carry_a_v = 0.0, carry_b_v = 0.0;
    real held_a_v = 0.0, held_b_v = 0.0;

    initial begin
        load_parameters();
        pedestal_die_a_v = pedestal_a_v + half_offset_diff_3sigma_v / 2.0;
        pedestal_die_b_v = pedestal_b_v - half_offset_diff_3sigma_v / 2.0;
        gain_die_a = gain_a_v_per_pc * (1.0 + half_gain_diff_3sigma / 2.0);
        gain_die_b = gain_b_v_per_pc * (1.0 - half_gain_diff_3sigma / 2.0);
        loaded = 1'b1;
    end

    // switches and current as they stood since the last event
    realtime last_event = 0.0;
    real current_was_ma = 0.0;
    logic steer_a_was = 1'b0, steer_b_was = 1'b0;
    logic rst_a_was = 1'b0, rst_b_was = 1'b0;
    logic hold_a_was = 1'b0, hold_b_was = 1'b0;

    // One block takes every event, so the charge is brought up to date with the
    // switches as they were before any edge of this event is acted on.
    always @(gm_current_ma, steer_a, rst_a, hold_a, steer_b, rst_b, hold_b) begin
        real into_a, into_b;
        into_a = 0.0;
        into_b = 0.0;
        if (steer_a_was && steer_b_was) begin
            into_a = 0.5;
            into_b = 0.5;
        end else if (steer_a_was)
            into_a = 1.0;
        else if (steer_b_was)
            into_b = 1.0;

        // integrate the interval that just ended
        charge_a_pc += into_a * current_was_ma * ($realtime - last_event);
        charge_b_pc += into_b * current_was_ma * ($realtime - last_event);
        last_event = $realtime;

        // sample at the start of the hold
        if (loaded && hold_a && !hold_a_was)
            held_a_v = response(charge_a_pc, gain_die_a, k2_a, k3_a) + carry_a_v;
        if (loaded && hold_b && !hold_b_was)
            held_b_v = response(charge_b_pc, gain_die_b, k2_b, k3_b) + carry_b_v;

        // reset clears the integrator but for the residue of the held sample
        if (rst_a && !rst_a_was)
            carry_a_v = residue_a * held_a_v;
        if (rst_b && !rst_b_was)
            carry_b_v = residue_b * held_b_v;
        if (rst_a)
            charge_a_pc = 0.0;
        if (rst_b)
            charge_b_pc = 0.0;

        current_was_ma = gm_current_ma;
        steer_a_was = steer_a;
        steer_b_was = steer_b;
        rst_a_was = rst_a;
        rst_b_was = rst_b;
        hold_a_was = hold_a;
        hold_b_was = hold_b;
    end

    // mux and buffer
    assign out_v = half ? pedestal_die_b_v + mux(held_b_v, comp_m2_b, comp_m3_b)
                        : pedestal_die_a_v + mux(held_a_v, comp_m2_a, comp_m3_a);
    assign out_held = loaded && (half ? hold_b : hold_a);

    // Every name must be given once; anything else in the file stops the run,
    // because a fit that wrote a wrong or partial file must never be simulated.
    localparam int COUNT = 17;
    string names [COUNT];
    real values [COUNT];
    bit given [COUNT];

    task automatic load_parameters;
        string path, line, name, value, extra;
        int file, fields, line_number, index;

        names = '{"gain_a_v_per_pc", "gain_b_v_per_pc", "pedestal_a_v", "pedestal_b_v",
                  "k2_a", "k3_a", "k2_b", "k3_b", "residue_a", "residue_b",
                  "comp_m2_a", "comp_m3_a", "comp_m2_b", "comp_m3_b",
                  "half_gain_diff_3sigma", "half_offset_diff_3sigma_v", "full_scale_charge_pc"};

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "channel_model: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "channel_model: cannot open the parameter file %s", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#" || line[i] == "\n") begin
                    line = line.substr(0, i - 1);
                    break;
                end
            name = "";
            value = "";
            extra = "";
            fields = $sscanf(line, "%s %s %s", name, value, extra);
            if (name == "")
                continue;
            if (fields != 2 || !is_number(value))
                $fatal(1, "channel_model: %s line %0d is not 'name value': %s", path, line_number, line);
            index = -1;
            foreach (names[i])
                if (names[i] == name)
                    index = i;
            if (index < 0)
                $fatal(1, "channel_model: %s line %0d has an unknown name %s", path, line_number, name);
            if (given[index])
                $fatal(1, "channel_model: %s line %0d gives %s again", path, line_number, name);
            void'($sscanf(value, "%f", values[index]));
            given[index] = 1'b1;
        end
        $fclose(file);

        foreach (names[i])
            if (!given[i])
                $fatal(1, "channel_model: %s does not give %s", path, names[i]);

        gain_a_v_per_pc = values[0];
        gain_b_v_per_pc = values[1];
        pedestal_a_v = values[2];
        pedestal_b_v = values[3];
        k2_a = values[4];
        k3_a = values[5];
        k2_b = values[6];
        k3_b = values[7];
        residue_a = values[8];
        residue_b = values[9];
        comp_m2_a = values[10];
        comp_m3_a = values[11];
        comp_m2_b = values[12];
        comp_m3_b = values[13];
        half_gain_diff_3sigma = values[14];
        half_offset_diff_3sigma_v = values[15];
        full_scale_charge_pc = values[16];
        if (full_scale_charge_pc <= 0.0)
            $fatal(1, "channel_model: full_scale_charge_pc must be positive, not %g", full_scale_charge_pc);
    endtask

    // a decimal number with an optional sign, fraction and exponent, nothing else
    function automatic bit is_number(input string text);
        int i, digits;
        i = 0;
        digits = 0;
        if (i < text.len() && (text[i] == "+" || text[i] == "-"))
            i++;
        while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
            i++;
            digits++;
        end
        if (i < text.len() && text[i] == ".") begin
            i++;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
        end
        if (digits == 0)
            return 1'b0;
        if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
            i++;
            if (i < text.len() && (text[i] == "+" || text[i] == "-"))
                i++;
            digits = 0;
            while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
                i++;
                digits++;
            end
            if (digits == 0)
                return 1'b0;
        end
        return i == text.len();
    endfunction

endmodule
